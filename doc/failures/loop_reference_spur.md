# Loop: reference spur above its limit

## 1. Failure

The first locked transistor loop at tt, 27 C gave a reference spur of -30.2 dBc at 640 MHz against the limit of -32 dBc, with a lock error of only 8.4 ps (bench loop, `make loop`, schematic). A static error of 8.4 ps alone would give about -43 dBc.

## 2. Cause

The eight output periods inside a reference cycle were not equal. Over cycles 96 to 102 the first period after the injection was 1584 ps, the fifth 1542 ps and the others 1557 to 1567 ps, the same in every cycle. The fifth period holds the reference's falling edge.

A free-running ring with the injection off and an 80 MHz reference on ref_in showed the same thing: every period that held a reference edge was up to 30 ps long or 15 ps short, 45 ps from longest to shortest, against 0.9 ps with ref_in held still. Two paths were found by switching them off one at a time.

- The mux's reference branch and ring branch shared one starving pair. refb switching in the deselected branch pulled charge through its data devices from the shared rails, so the ring's own edge passing the other branch at that moment was slowed or sped up. With the mux's reference input held still, the spread fell from 45 ps to 14 ps.
- The refb replicas kicked the ring's bias lines, about 30 mV peak to peak on pbias and nbias.

## 3. Fix

Each branch of the mux has its own starving pair and guard devices (ring_mux_branch), and pbias and nbias each carry 2 pF of cap_mim_m3_1. A branch on its own rail was about 4% slower than the shared stage, which left band 0 below the band search's threshold at ss, so the branch starving devices are 10x the bias diodes (w=60 and w=20) where ring_stage has 6x. The free-running spread fell to 5 ps.

## 4. Attempts

| Attempt | Change | Spur at tt |
|---|---|---|
| 1 | first locked loop, guard and select fixes in the ring | -30.2 dBc (`make loop`, band 2) |
| 1 | the same design with ring wire loads, whole sign-off run | -30.2 dBc at tt, -29.3 at ss, -31.7 at ff |
| 2 | split mux branches with their own starving pairs, 2 pF on each bias line | -44.4 dBc at tt, -39.4 at ss, -54.0 at ff (two-core `.ci/run` at commit e533793, schematic) |

The 2 pF on each bias line puts a pole of a few nanoseconds into the ring's control path. After the quarter-cycle step at cycle 56 the error now stays positive for four cycles and swings to about -160 ps before it settles by cycle 75, where the shared-rail design crossed zero after two cycles and swung to about -90 ps (tt, doc/plots/lock_transient.png against its earlier version). The model's bandwidth rows must carry this pole.

The free-running spreads come from a deck of the ring with its next stages' input gates, band 1, vctl 0.95 V, tt, 27 C, schematic. A loop run at tt made outside signoff, without its ngspice settings, gave -48.5 dBc in band 2 with the same circuit; the table holds the sign-off run's figures.
