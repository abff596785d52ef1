# Ring: temperature drift beyond the band search's margin

## 1. Failure

At the slow and fast corners the model bench missed its own rows band_search and drift_hold. At ss the band search locked 50 MHz in band 3, which cannot reach the reference inside the control window at every temperature from −40 to 125 °C, and the ramp from 125 to −40 °C at that reference lost lock with vctl above the preset. At ff the search locked 40 MHz in band 7, whose bottom runs too fast at 125 °C, and 65, 76 and 77 MHz near the top of their bands, and three ramps lost lock. The typical corner met both rows. The other misses at ss (76 to 80 MHz, where the model locks with nine output edges a reference cycle or runs vctl to the supply) have a different cause and are listed in signoff/pending.

## 2. Cause

The ring's frequency at fixed band and vctl moves with temperature by far more than the plan assumed. The largest change over the model bench's table, in % of the slower value, is listed below with the change at the preset alone.

| Corner | Whole window | At the preset |
|---|---|---|
| tt 27 °C 1.8 V | 21.2% | 3.5% |
| ss 125 °C 1.71 V | 30.6% | 9.3% |
| ff −40 °C 1.89 V | 14.7% | 14.7% |

Two terms add up. The V-to-I's native leg (10/0.6 µm) ran at 2 to 4 µA/µm, far below its zero-TC density of about 40 µA/µm, so its Vgs fell by about 0.12 V from −40 to 125 °C at ss. The lvt leg sat in weak inversion at the bottom of the window, and its current rose by 65% over the range there. The converter's current at 0.7 V therefore rose by 27, 23 and 21% (ss, tt, ff) when hot, against 9, 6 and 3% at the top. The ring follows its current roughly as I^0.5, because its stages are not fully starved. The stages add a drift of their own at fixed current, which depends on the process: with an ideal current into nbias (a scratch run, not a design) the ring ran 2.5 to 7.7% faster hot at ss, within ±3% at tt and 5.9 to 12% slower hot at ff.

A margin that covers this cannot be had from the logic. Band 0 at the ss preset reaches 689 MHz, which allows m of 7.7% above 640 MHz, and the band steps against R − 2·m·f allow about 8.5% at ss, 10% at tt and 14.5% at ff. The search's margin is one constant for every corner, so the drift must fall to about 6% at every corner before the margin of 5 counts in 64 (7.8%) holds.

## 3. Fix

The V-to-I was redesigned in two steps, both bench runs at the three corners. The ring's stages, the mux, its guard and its branches are unchanged.

Attempt 1 narrowed the native leg to 3/0.6 µm, so that it runs at 15 to 30 µA/µm near its zero-TC density, and put 6.1 kΩ of high-poly (+0.05%/K) in series with 4 kΩ of n-diffusion (+0.14%/K), whose rise when hot offsets the stages' own speed-up at ss. The lvt leg became 1/0.5 µm on 19 kΩ. The values came from DC sweeps of candidate converters at the three corners, mapped to frequency through the ideal-current ring runs above, and were checked with a short transient probe (band 0, 3 and 7 at three control voltages) at ss. The converter's current at 0.7 V now rises by 9.7, 7.0 and 5.1% when hot. The drift fell at ss and tt, but the converter gave 8% less current at the ss preset, and band 0 there fell from 689 to 664 MHz.

Attempt 2 shortened the three resistors by 12% (5.4 kΩ, 3.5 kΩ and 16.6 kΩ), which restores the current at the ss preset (86.6 µA at 125 °C against 86.5 µA before). This is the circuit in cells/ring.spice.

The ring bench's drift over the window, in % at the bench's three control voltages, and the least bound less step of the band-step rule are listed below.

| Run | Corner | 0.7 V | Mid-window | Top | m | Bound less step | Band 0 at the preset |
|---|---|---|---|---|---|---|---|
| Before | tt | 20.87 | 7.955 | 1.582 | 22.43% | −24.72% | not rerun |
| Before | ss | 30.44 | 14.27 | 8.508 | 31.98% | −53.12% | 689.5 MHz |
| Before | ff | 10.96 | 5.888 | 11.25 | 12.82% | 3.366% | not rerun |
| Attempt 1 | tt | 8.896 | 1.742 | 4.565 | 10.46% | −4.625% | 862.0 MHz |
| Attempt 1 | ss | 16.99 | 7.807 | 4.498 | 18.55% | −28.61% | 664.4 MHz |
| Attempt 1 | ff | 5.578 | 10.90 | 14.26 | 15.82% | −7.654% | 1163 MHz |
| Attempt 2 | tt | 8.328 | 2.252 | 4.989 | 9.891% | −4.734% | 889.5 MHz |
| Attempt 2 | ss | 16.07 | 7.002 | 3.971 | 17.63% | −27.95% | 683.5 MHz |
| Attempt 2 | ff | 5.714 | 11.47 | 14.88 | 16.44% | −10.06% | 1206 MHz |

The signed drift of attempt 2 (125 °C against −40 °C) is +10.8 to +16.1% at 0.7 V and +1.9 to +4.0% at the top at ss, +3.4 to +8.3% at 0.7 V and −2.9 to −4.8% at the top at tt, and −0.4 to −5.4% at 0.7 V and −11.2 to −13.0% at the top at ff, bands 0 to 7. The tuning range and band overlap rows stay met (below). The ring's relative gain at ss fell from 1.07 to 0.84 /V at 0.7 V in band 0 and from 0.287 to 0.268 /V at the top.

The drift at ss and tt is about half of what it was, but no corner is under the 6% that the search's margin needs, and ff is worse at the top of the window, because the stages slow down when hot there while the converter's current now falls slightly. The remaining drift is split between corners in opposite directions (ss faster hot, ff slower hot), so no resistor coefficient can cancel it at all three. A converter whose temperature coefficient follows the process in the opposite sense to the stages, or stages closer to full starving, is the next step. The pump's replica (a quarter of the old converter) was not changed with it.

## 4. Runs

Ring bench, `signoff sim signoff/presample_clock.toml ring --corner NAME --samples 0`, schematic, at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, once before (ss only; the tt and ff rows come from the earlier note on the band steps) and once for each attempt.

| Run | Corner | Lowest | Highest | Least overlap | CPU |
|---|---|---|---|---|---|
| Before | ss | 184.7 MHz | 701.0 MHz | 48.51% | 677 s |
| Attempt 1 | tt | 233.6 MHz | 862.0 MHz | 59.34% | 636 s |
| Attempt 1 | ss | 182.7 MHz | 675.7 MHz | 42.55% | 589 s |
| Attempt 1 | ff | 314.5 MHz | 1163 MHz | 72.11% | 699 s |
| Attempt 2 | tt | 248.7 MHz | 889.5 MHz | 57.30% | 754 s |
| Attempt 2 | ss | 193.6 MHz | 694.2 MHz | 39.13% | 710 s |
| Attempt 2 | ff | 336.4 MHz | 1206 MHz | 71.04% | 793 s |

The model bench figures of attempt 2 are in section 5.
