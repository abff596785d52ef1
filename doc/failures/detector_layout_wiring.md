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

## 4. Runs

The delays are from `signoff sim signoff/presample_clock.toml detector --corner tt_027C_1v80 --samples 0`, once with `--schematic` and once with each layout extracted, on commits 15a4d6f (one row pair) and 2dece46 (five bands). The wiring figures are sums of the capacitors of `signoff extract signoff/detector.toml detector` on each net; the vctl range of the row pair covers its first order, with the switches at the two ends, and the order of 15a4d6f, with them in the middle.
