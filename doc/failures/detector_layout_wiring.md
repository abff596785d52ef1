# Detector layout: wiring that doubled the detector's delays

## 1. Failure

The first drawing of the detector placed all 196 transistors in one pair of rows, nfets below and pfets above a single channel, with the up side on the left, the shared reset and arbiter in the middle and the down side on the right as its mirror image. It passed DRC and LVS, but the cell was 204.7 µm long and its nets carried 10 to 56 fF of wiring. The delay cells, the reset and the switch drive all ran at about twice their schematic delays.

| Figure, tt, no mismatch | Schematic | One row pair | Five bands |
|---|---|---|---|
| Delay cell D, up and down | 207.6 and 207.7 ps | 406.7 to 426.8 ps | 313.2 to 317.1 ps |
| Reset time | 397.1 to 397.6 ps | 804.2 to 851.8 ps | 722.6 to 727.1 ps |
| Switch turn-on | 143.9 to 144.7 ps | 298.2 to 299.0 ps | 252.7 to 252.9 ps |
| Wiring on upd, dnd | — | 22.4 and 21.8 fF | 11.0 and 11.0 fF |
| Wiring on rstn | — | 37.0 fF | 20.6 fF |
| Wiring on vctl | — | 11.7 to 56.1 fF | 7.0 fF |

## 2. Cause

Every terminal reaches its net's track through a stub across the channel, and each net runs along one track of a channel that is as long as the whole cell. The cross-coupled XOR inputs (upd, updb, dnd, dndb) ran from one side's delay cell past the shared logic to the other side's XOR, and the pump switches at the two ends put vctl and vbuf along the full length, where rstn coupled 12 fF into vctl in one arrangement.

## 3. Fix

The cell is now five bands stacked bottom to top: the early flag, the up side, the shared reset and arbiter, the down side and the window flag. The down band is the up band mirrored about the centre band, so the two paths keep equal wiring (11.0 fF on both upd and dnd). Nets that leave a band climb on metal-3 straps in lanes kept free of devices every 6 µm. The cell is 84.5 by 64.2 µm and its longest nets carry about 21 to 24 fF (rstn, bothd). A wider track pitch (0.9 µm in place of 0.6 µm) was tried and raised the wiring, because the stubs grew longer than the coupling fell.

## 4. Arbiter offset and lock offset after the first fix

With the five bands the detector bench at ss still ended with arbiter balance points of −40 to +8 ps over its 10 samples (schematic: −6 to +10 ps), and one sample's trimmed error reached 36.7 ps at 40 MHz, because the trim steers the lock point onto the arbiter's balance point. The arbiter's two halves sat at different distances from the lanes where a and b arrive, so a carried 13.1 fF and b 16.5 fF, and its cross-coupled outputs were not mirror images.

The arbiter is now drawn as two mirror-image halves about one strap gap, and a and b arrive in that gap's two lanes, so a and b carry 10.6 and 10.8 fF and q1 and q2 10.6 and 10.5 fF. Every device's channel-side edge now lies on one line in its row, which shortens the stubs of narrow devices, and the tracks are drawn at the minimum width with a pad at each contact. The input inverters that drive a and b were doubled to 2 and 4 µm, so that the arbiter's inputs keep their edges with the wiring. At tt without mismatch the arbiter's balance point came back to −2.06 ps (schematic −2.0 ps) and the detector's lock point to −8.0 to −0.7 ps (schematic +4.5 to +10.8 ps).

| Figure, ss, 10 samples, 40 and 80 MHz | Schematic | Five bands | Mirrored arbiter |
|---|---|---|---|
| Arbiter balance point | −5.9 to 9.9 ps | −46.8 to 7.4 ps (9 samples) | −21.8 to 8.9 ps |
| Static phase error after trim | 0.44 to 19.96 ps | 0.06 to 36.7 ps (9 samples) | 0.56 to 19.09 ps |

## 5. Bench changes the extracted cell needed

- The detector timing deck of the characterisation started on the reset loop's balanced operating point (both outputs at 1.52 V and rstn at 0.88 V), which the extracted cell left only at 3 ns, inside the first comparison, so the model's characterisation stopped. The deck now sets the flip-flop outputs low and rstn high as initial conditions.
- One ss sample's lock point lay 57 ps early, and the detector bench's further runs placed their skews by the seen skews although the detector sees fb − refb about 11 ps later than the placed ring edge, so four runs in a row missed lock ± 20 ps. Further skews are now placed by the offset that the first run shows.

## 6. Runs

The delays are from `signoff sim signoff/presample_clock.toml detector --corner tt_027C_1v80 --samples 0`, once with `--schematic` and once with each layout extracted, on commits 15a4d6f (one row pair) and 2dece46 (five bands). The ss table comes from the same bench with `--corner ss_125C_1v71 --samples 10` on commit 2dece46 (five bands; sample 7 stopped on the skew placement above) and on commit 10b199e (mirrored arbiter), against the sign-off run of commit 215b6f6 (schematic). The wiring figures are sums of the capacitors of `signoff extract signoff/detector.toml detector` on each net; the vctl range of the row pair covers its first order, with the switches at the two ends, and the order of 15a4d6f, with them in the middle.

## 7. Loop figures with the level guard

These rows stood in the datasheet's comparison of the schematic and extracted detector until the injection window replaced the guard. The extracted figures come from `.ci/run` on a clean clone of commit 5863426 (10 mismatch samples where the row asks for them) and the schematic ones from the sign-off run of commit 215b6f6, both with the level guard.

| Figure | Schematic | Extracted |
|---|---|---|
| Static phase error after trim, 30 samples | 0.30 to 19.96 ps | 0.14 to 19.09 ps |
| Lock error, tt and every corner | 6.28 ps, 6.28 to 10.08 ps | 9.76 ps, 9.76 to 28.97 ps |
| Reference spur at 640 MHz | −53.9 to −38.8 dBc | −46.1 to −34.0 dBc |
| Power of the analog blocks, tt | 3.58 mW | 3.69 mW |

The lock error at ss and ff grew from about 10 to 25 to 29 ps and the spur at ss rose by 4.8 dB, with 2 dB left to its limit. The detector's power was 6% of the whole.
