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

Not fixed. Three converters were tried, each with bench runs, and all three were withdrawn, so cells/ring.spice keeps the converter described in section 2. The ring's stages, the mux, its guard and its branches were not touched.

Attempt 1 narrowed the native leg to 3/0.6 µm, so that it runs at 15 to 30 µA/µm near its zero-TC density, and put 6.1 kΩ of high-poly (+0.05%/K) in series with 4 kΩ of n-diffusion (+0.14%/K), whose rise when hot offsets the stages' own speed-up at ss. The lvt leg became 1/0.5 µm on 19 kΩ. The values came from DC sweeps of candidate converters at the three corners, mapped to frequency through the ideal-current ring runs above, and were checked with a short transient probe (bands 0, 3 and 7 at three control voltages) at ss. The converter's current at 0.7 V then rises by 9.7, 7.0 and 5.1% (ss, tt, ff) when hot. The drift fell at ss and tt, but the converter gave 8% less current at the ss preset, and band 0 there fell from 689 to 664 MHz, under the 690 MHz that the search's margin needs at 80 MHz.

Attempt 2 shortened the three resistors by 12% (5.4, 3.5 and 16.6 kΩ) to restore the current at the ss preset. Band 0 at the ss preset came back to 683.5 MHz on the ring bench and 684.2 MHz on the model bench, still short of 690 MHz, so the model bench stopped at ss with no band for 640 MHz. At ff the lowest frequency rose to 336.4 MHz, which misses the tuning_low row (at most 320 MHz), because the converter now gives more current at 0.7 V there.

Attempt 3 shortened the resistors by a further 6% (5.1, 3.3 and 15.6 kΩ). At ss it met band_search on the model (no miss, against 2 before) and lost lock in one ramp (against 2), with band 0 at 692.1 MHz on the ring bench. At ff the model's band 7 ran at 348 MHz at 0.7 V, so references of 40 to 43 MHz found no band, and the model bench gave 16 misses and 3 losses (against 5 and 3 before).

The ring bench's drift, in % at its three control voltages, and the least bound less step of the band-step rule are listed below.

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
| Attempt 3 | tt | 8.058 | 2.510 | 5.175 | 9.621% | −4.830% | 901.8 MHz |
| Attempt 3 | ss | 15.61 | 6.638 | 3.725 | 17.17% | −27.60% | 692.1 MHz |

The signed drift of attempt 2 (125 °C against −40 °C) was +10.8 to +16.1% at 0.7 V and +1.9 to +4.0% at the top at ss, +3.4 to +8.3% and −2.9 to −4.8% at tt, and −0.4 to −5.4% and −11.2 to −13.0% at ff, bands 0 to 7. The ring's relative gain in band 0 at ss fell from 1.07 to 0.82 /V at 0.7 V (attempt 3), and the model's α at 640 MHz was 0.103 at ss and 0.096 at ff, under the design window's 0.12.

The drift at ss and tt came down to about half, but no corner reached the 6% that the search's margin needs, and ff got worse at the top of the window, because the stages slow down when hot there while the converter's current now falls slightly. The drift left over runs in opposite directions at ss (faster hot) and ff (slower hot), so no resistor coefficient can cancel it at all three corners. A flatter converter also loses the offset that kept band 7 below 320 MHz at ff and band 0 above 690 MHz at ss. A converter whose temperature coefficient follows the process in the opposite sense to the stages, a ring whose stages are closer to full starving, or a wider band 0 at the ss preset is the next step. Any new converter must be copied into the pump's replica, which is a quarter of the present one.

## 4. Runs

Every run is schematic, with no mismatch. The converter currents, the ideal-current ring runs and the short transient probe of section 2 and attempt 1 came from scratch ngspice decks on each corner's kit models, which are not part of the project. Ring bench: `signoff sim signoff/presample_clock.toml ring --corner NAME --samples 0`, before the change at ss only (the tt and ff rows come from the failure note "Ring: band steps larger than their drift bound"), for attempts 1 and 2 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, and for attempt 3 at tt and ss. Model bench: `signoff sim signoff/presample_clock.toml model --corner NAME --samples 0` for attempt 2 at ss and attempt 3 at ss and ff. A loop bench at ss and a detector bench at tt were started on attempts 2 and 3 and stopped before their figures, once each attempt had failed.

| Run | Bench | Corner | Figures |
|---|---|---|---|
| Before | ring | ss | lowest 184.7 MHz, highest 701.0 MHz, overlap 48.51%, 677 s |
| Attempt 1 | ring | tt | lowest 233.6 MHz, highest 862.0 MHz, overlap 59.34%, 636 s |
| Attempt 1 | ring | ss | lowest 182.7 MHz, highest 675.7 MHz, overlap 42.55%, 589 s |
| Attempt 1 | ring | ff | lowest 314.5 MHz, highest 1163 MHz, overlap 72.11%, 699 s |
| Attempt 2 | ring | tt | lowest 248.7 MHz, highest 889.5 MHz, overlap 57.30%, 754 s |
| Attempt 2 | ring | ss | lowest 193.6 MHz, highest 694.2 MHz, overlap 39.13%, 710 s |
| Attempt 2 | ring | ff | lowest 336.4 MHz (tuning_low missed), highest 1206 MHz, overlap 71.04%, 793 s |
| Attempt 2 | model | ss | stopped: no band reaches 640 MHz with the margin at the preset (band 0 at 684.2 MHz) |
| Attempt 3 | ring | tt | lowest 256.0 MHz, highest 901.8 MHz, overlap 56.17%, 670 s |
| Attempt 3 | ring | ss | lowest 198.9 MHz, highest 702.4 MHz, overlap 37.34%, 626 s |
| Attempt 3 | model | ss | 0 misses, 1 loss, drift 15.7% (3.98% at the preset), Tref/bw 26.85 and 13.11, 229 s |
| Attempt 3 | model | ff | 16 misses, 3 losses, drift 15.1% (15.1% at the preset), no lock at 40 MHz, 260 s |
