# Crossings: band 0's reach cold at ss and the lowest band hot at ff

## 1. Failure

In the crossing round on commit 647e376 (`make crossings`, schematic, no mismatch) two ring figures missed. At ss, −40 °C, 1.71 V band 0 ran at 653.7 MHz at the preset, so the detector and divider_clear benches stopped with no band for 640 MHz, and the band search would end in NO_BAND at an 80 MHz reference. At ff, 125 °C, 1.71 V the lowest band reached only 324.7 MHz, over the 320 MHz of tuning_low. At ss, 125 °C, 1.71 V with low resistors and capacitors the trim covered 2.4 ps less than the error before trim at 80 MHz, and 13.4 ps stayed after trim.

## 2. Cause

The first two are the ring's temperature drift at fixed band and vctl (failure note "Ring: temperature drift beyond the band search's margin"). At ss the ring is about 5% slower cold than hot at the preset, and at ff the stages slow down when hot, so the slowest band's bottom moves up. The third follows the injection share at 640 MHz, 0.20 there, which shrinks the trim's range at the compared edge (DR-14, DR-15).

## 3. Fix

None yet. They are listed as crossing_reach, crossing_tuning_low and crossing_trim_cover in signoff/pending, beside drift_margin and injection, whose fixes they wait on.

## 4. Runs

`taskset -c 2-7 make crossings JOBS=5` on commit 647e376; the figures are in doc/crossings.rst.
