# Model: late-step agreement missed at ss, model locked 16 ps late

## 1. Failure

On the loop bench at commit 6ab63e4 the model's response to the late reference step differed from the transistors' by 39.6% of the transistors' peak at ss_125C_1v71 and 17.1% at tt_027C_1v80, against the specification's 20% (row model_agreement). The transistors' first error after the late step was 44.1 ps at ss and the model's 44.4 ps, but the transistors had settled near −10 ps before the step and the model near +9 ps, so the responses were 53.8 and 35.6 ps.

The settled errors of that run are listed below, in ps, with the detector lock points at trim 0 that the same runs measured.

| Corner | Transistors, final | Model, final | Search A's lock | Model's lock (OFFSET_S) |
|---|---|---|---|---|
| tt | −3.3 | +15.8 | −22.0 | −0.9 |
| ss | −6.0 | +10.2 | −21.1 | −6.0 |
| ff | −1.7 | +7.3 | −20.2 | −8.1 |

## 2. Cause

Six faults of the model and its characterisation were found. The first three set the lock point and the size of the step's response, and the last three its timing.

1. The model's detector took its net pump time from e − OFFSET_S, so it locked at the injected edge's offset at the mux output. Its error e is fb − refb at the detector, in the same coordinates as the fixture's skews, and the detector's own lock point is where the fixture's net charge crosses zero. At ss the two lay 14.3 ps apart (−6.0 against −20.3 ps).
2. The loop bench took the model's tables at the band search's operating point, while the transistor loop and the model ran at the bench's own band. At tt the tables came from band 1 at 0.913 V and the loop ran in band 2 at 1.132 V, and at ff from band 4 at 1.108 V against band 5 at 1.223 V. The detector's lock moved by 14 ps at tt (−7.1 against −21.3 ps) and by 10 ps at ff (−10.4 against −20.2 ps) between those points, and the trim current per code at tt by 19% (6.66 against 7.90 nA).
3. The net pump time was tabulated only to 0.13 of an output period on the late side (−201 ps at 640 MHz) and extended with a slope of 1. At ss that gave −590 ps of net pump time at the late step, where a fixture skew of −0.27 of a period measures −1064 ps. The model's vctl fell 4.8 mV on the late step, the transistors' 8.49 mV. At ss the fixture's net pump time is about 2.2 times the error up to 180 ps either side of lock and |e| + 680 ps (1.7 D) beyond 280 ps on both sides, so a 400 ps error pumps for about 1080 ps.
4. The pole between vctl and the ring's current (TAU_BIAS) was fitted with a flat frequency ahead of the vctl step, but the step comes 10 ns after the ring's start, while the bias lines still settle, and the first period is the start bubble's. The fit read 9.86 ns at ss for a response that a fit of the start-up decay with the same pole reads as 13.2 ns (7.86 against 8.84 ns at tt, 5.71 against 5.82 ns at ff).
5. The injected edge's shift table was taken less its value at zero skew. The refb branch of the mux is faster than the ring's own edge, by 17.3 ps at ss and 6.2 ps at tt, so every injected cycle carries that jump and a skipped one does not. In the transistor loop at ss the fb period after the compared edge was 1549 ps against 1564 to 1568 ps for the others. Over the first skipped cycle of the early step the transistors' error fell by 6.5 ps, the model's by 30.7 ps, and by 13.4 ps with the jump kept.
6. The model delivered the pump's charge at the detector's reset, T_RST after the later edge (1266 ps at ss), while the switches conduct from the first edge to about D after the later one.

## 3. Fix

The model's detector locks at LOCK_S, the zero crossing of the fixture's net charge at trim 0, which replaces OFFSET_S in model_params.svh. The loop bench hands its band and start-up vctl to the characterisation, so the fixture, the pump's trim current and the detector timing are taken where the loop runs. The fixture gains far skews of −0.2 and −0.27 of an output period, two comparisons more. The bias pole is fitted over the periods after the start bubble with a start-up decay of the same time constant. The injection table keeps the jump at zero skew, and the reported injection shares at 0.5 to 2.5 stage delays leave it out. The charge is delivered D/2 after the later edge, and the reset, the arbiter and the wide flag stay at T_RST.

The bench's timing was kept. The transistors settle within 5 ps of their final error 29 to 30 cycles after the early step and within 2 ps after 34 to 35 cycles at tt, ss and ff, so the late step at cycle 82 comes within 2 ps of lock at every corner. The mean of the 8 cycles before it still lies 3.3 to 3.7 ps below the final error, which shows as the transistors' response ending near +4 ps. After the late step the transistors settle within 5 ps in 16 to 19 cycles.

## 4. Runs

Every agreement in the first table is the model in Icarus on the stimulus of the loop bench, against the transistor responses of the runs at commit 6ab63e4 (schematic, detector extracted). The parameters after the first row come from the characterisation repeated alone at the loop's band and vctl on the same run's header and netlist, with the later fixes applied to its parameters in turn. Those runs were made outside signoff with its three ngspice settings (failure note "Benches: a run folder's .spiceinit hid signoff's ngspice settings"), and their ring frequencies at tt came out up to 1.3% above the bench's (964.9 against 952.9 MHz in band 0 at the preset), while ss matched within 0.02%.

| Model | ss | tt |
|---|---|---|
| As run at 6ab63e4 | 39.6% | 17.1% |
| Lock at LOCK_S, tables at the loop's band and vctl, far late skews | 24.3% | 12.7% |
| With the bias pole through the start-up decay | 19.5% | 16.8% |
| With the jump kept in the injection table | 19.3% | 16.5% |
| With the charge D/2 after the later edge | 14.5% | 10.3% |

The loop bench then ran at ss and tt on commit 5bc7b0a (`signoff sim signoff/presample_clock.toml loop --corner NAME`, schematic, detector extracted). The transistor loop's figures were unchanged from commit 6ab63e4 (trim code −12 at both corners), and the model's are listed below. ff was not rerun on the bench. The model rerun in Icarus on a characterisation repeated alone at ff's band 5 and 1.223 V with every fix gave 9.5%, against 9.05% in the run at 6ab63e4.

| Corner | model_agreement | Model's error before the late step | Transistors' | Bench CPU |
|---|---|---|---|---|
| ss | 14.67% | −4.2 ps | −8.0 ps | 900 s |
| tt | 15.67% | −5.0 ps | −5.2 ps | 1023 s |

The model bench at tt (`make logic-params`, on commits 5bc7b0a and d6854b2 alike) gave a reference over bandwidth of 17.47 at 320 MHz and 21.87 at 640 MHz (18.04 and 21.96 before), with bandwidth_320, bandwidth_640, cold_start, band_search, drift_hold and random_jitter met.

With all fixes the model's errors after the early step at ss were −196, −191, −183, −166 and −146 ps, against the transistors' −187, −191, −180, −160 and −138 ps, and before them −190, −176, −161, −141 and −122 ps. The largest remaining difference at ss lies in the second cycle after the late step (46.1 against 38.3 ps), where the transistors' error dips, and in the tail, where the model settles faster near lock.

## 5. Open

At tt the model's first two cycles after the late step stay 6.5 and 3.9 ps below the transistors' (31.6 and 37.6 against 38.1 and 41.5 ps), which is most of the 15.67%. The model locks at 1.134 V, just above the ring table's point at 1.1165 V, where the table's slope is that of the chord to the preset, 353 MHz/V, against 446 MHz/V below the point. The loop's gain therefore steps by a quarter across that point. In the characterisation repeated outside signoff, whose ring ran 1.3% faster, the model locked at 1.098 V, below the point, and its first cycle came 5 ps higher. A ring table with a continuous slope, or more control points, would remove that step.
