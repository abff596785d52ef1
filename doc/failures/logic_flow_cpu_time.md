# Logic flow: CPU time of the first cut

## 1. Failure

The first cut of the logic_flow bench (commit a73fefa) took 318 s of CPU and 196 s of wall time on four of the design machine's cores (`NUM_CORES=4 signoff sim signoff/presample_clock.toml logic_flow`, under taskset -c 2-7). The other benches of the rest of CI's budget already take 432 of its 600 s, so the flow alone would have used most of what is left.

## 2. Cause

The stage logs of ORFS, in the same configuration with two threads (run base2 below), show where the time goes.

- Pin access ran twice, once in global routing and again in detailed routing, at about 85 s of CPU each. Its cost follows the 138 distinct cell placements against the tracks, not the 800 nets.
- Timing repair on global routing's estimate took 39 s, chasing a setup margin of 0.1 ns on paths that the routed design, extracted with OpenRCX, meets by more than 0.4 ns at the slow corner.
- The detailed router needed four iterations (472, 171, 100 and 0 violations) at 17 to 27 s each.

## 3. Fix

- The detailed router takes the access points that global routing stored in the database (`-no_pin_access` in DETAILED_ROUTE_ARGS). Every iteration left the same violations as before, and the routed design times to the same 0.1 ps.
- The second timing repair, after global routing, is skipped (SKIP_INCREMENTAL_REPAIR = 1), and the setup margin of the first repair is back at 0. The slow corner's setup slack falls from 0.471 to 0.262 ns, and hold is unchanged.
- The core utilisation went from 45 to 55%, so the die shrank from 130 to 118 µm a side. The router needed five iterations there (358, 122, 123, 12 and 0 violations) in about the same time as the four before.

Denser cores did not save time. At 60 and 65% the die was 113 and 109 µm a side, but detailed routing took 7 and 45 s more CPU than at 55% (four iterations from 329 violations, and five from 287), and the whole flow 19 and 51 s more.

## 4. Runs

The variants ran ORFS's `make ... route` on flow/config.mk of commit a73fefa with the settings listed as make overrides, two threads each and two variants at a time on cores 2 to 7. Each routed design was timed by benches/logic_flow.tcl at the slow corner (ss_100C_1v60, maximum RC) and the fast corner (ff_n40C_1v95, minimum RC) with the 5% derate.

The table below lists the runs. CPU is the flow's user time, without the three timing sessions of the bench (about 3 s).

| Run | Settings | CPU | Wall | Setup, slow | Hold, fast | Die |
|---|---|---|---|---|---|---|
| base2 | as committed at a73fefa | 346 s | 271 s | 0.521 ns | 0.088 ns | 16,909 µm² |
| dense2 | utilisation 55%, density 0.75, setup margin 0 | 318 s | 252 s | 0.471 ns | 0.071 ns | 13,924 µm² |
| nopa | base2's global routing, detailed routing again with `-no_pin_access` | 92 s for routing against 185 s | 84 s | 0.521 ns | 0.088 ns | 16,909 µm² |
| candA | dense2 and `-no_pin_access` | 245 s | 213 s | 0.471 ns | 0.071 ns | 13,924 µm² |
| candB | candA and SKIP_INCREMENTAL_REPAIR = 1 | 196 s | 170 s | 0.262 ns | 0.071 ns | 13,924 µm² |
| u60 | candB at 60%, density 0.80 | 215 s | 191 s | 0.397 ns | 0.082 ns | 12,803 µm² |
| u65 | candB at 65%, density 0.85 | 247 s | 223 s | 0.392 ns | 0.083 ns | 11,852 µm² |

candB is the configuration of commit daa133d. Its bench, run as CI runs it on two cores (`signoff sim signoff/presample_clock.toml logic_flow --out out` under taskset -c 2,3), printed the same figures as candB and took cpu_s = 206.9 s in 209 s of wall time. signoff gives a command bench one core, so OpenROAD ran on one thread, with 75 s for global routing (72 s of it pin access) and 86 s for detailed routing.
