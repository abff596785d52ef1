# Ring bench: CPU time over its share of CI

## 1. Failure

The ring bench took 658 to 771 s of CPU a corner in the sign-off run at commit 786d3b4, about a fifth of the 3.8 CPU hours that all benches of that run add up to, while CI on two cores has 120 minutes for the whole run.

## 2. Cause

- Every grid point counted five periods of fb after the 2 ns start and every drift point three, where two periods give the frequency of five within 0.15%.
- The whole detector loaded the ring. With inject_en and sel low it holds still, and only its two input gates see refb and fb, but its 196 devices took 44% of the run time.
- Every drift run was bounded at 0.8 and 1.25 times the grid's frequency, so it ran longer and with more steps a period than its own frequency asked for.

## 3. Fix

- Grid and drift runs count two periods of fb from the first crossing after 2 ns. The guard edges are read where they were (the guard's second rise after that crossing), which two periods and the spare quarter period still cover.
- The detector's two input gates, with the detector's own cell and sizes, take its place, and a bench driver holds both low as the idle detector does. A unit test compares them with the detector's netlist. The divider stays whole, because it counts fb and the load on its input inverter's output is part of what fb sees.
- Every drift run after band 0 is bounded within a factor of 1.1 around the grid's frequency times the ratio of drift to grid frequency that the band before gave at the same temperature and control voltage. A point outside its bounds is rerun as before.

## 4. Runs

Decks of the bench with four points each (bands 0 and 7 at 0.7 V and at the top of the window, 14 periods, schematic, commit 786d3b4, run by ngspice with signoff's settings):

- The detector's input gates in place of the whole detector gave the same frequency within 0.003% and the same guard times within 0.4 ps at tt, in 27.7 s against 49.1 s.
- The loads of ring_free in scripts/mdllbench.py gave frequencies 0.18 to 0.36% lower at tt, over the 0.2% that the bench's figures may move, so they are not used. The detector's input gates with the divider's input inverter alone gave 0.03 to 0.06% lower.
- Counted from the first crossing after 2 ns, two periods read 0.15% above five at ff for band 0 at 0.7 V and less elsewhere (0.09% at tt, 0.04% at ss). One period read up to 0.23% above.
- Time steps of 53 to 100 a period moved the two-period frequency by at most 0.013%.

The bench runs before and after the change, one `signoff sim ... ring --corner NAME --samples 0` each, are listed in section 6.5 of the datasheet.
