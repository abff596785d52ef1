# Clock_out bench: CPU time over its budget

## 1. Failure

The clock_out bench took 61 to 114 s of CPU a sample in the last CI run and about 55 s a sample on a quieter machine, against a budget of 25 s a sample.

## 2. Cause

ngspice's own accounting (`rusage` after every transient in a copy of the deck of tt sample 1, detector extracted) showed nine transients a sample with 10,286 time points in all, at about 5.3 ms a point, after 2.5 s of netlist expansion. Three things set that cost.

- The whole extracted detector, 196 transistors and 736 wire capacitors, was simulated although it holds still with inject_en and pump_en low, and only its input gates load refb and fb. It doubled the cost of every time point.
- Every band trial ran three periods of the target after the 2 ns start, and counted two of them, although most trials are far enough from the target for one period to decide them.
- The duty run left four cycles to settle before its four measured cycles, where the duty is settled after one.

The truncation error, not the step limit, sets most time steps (60 to 85 a nanosecond), so a coarser step limit gains little. `bypass=1` gave no gain on a duty run.

## 3. Stand-in hazard

The first stand-in, the detector's input gates and wire loads as the ring bench uses them, moved the duty of tt sample 1 from 50.00 to 48.97% at 320 MHz and from 51.53 to 50.34% at 640 MHz. ngspice draws the kit's mismatch numbers while it expands the netlist, device by device in netlist order, so without the detector's 188 other devices the divider, clock buffer and load that follow it drew other numbers and became another sample. Moving the whole detector to the end of the netlist moved the duty at 320 MHz by 0.77 percentage point.

Each kit device takes a fixed count of draws: four for nfet_01v8 and pfet_01v8 and three for the two lvt cells, with parameters written as plain numbers. An expression in braces on the instance line changes the count. The stand-in therefore keeps the input gates in their places and puts, in the place of every other detector device, a port-less subcircuit whose resistor value takes the same count of agauss draws. The buffer's devices then carry the same delvto to ten digits as with the whole detector. A line with a brace expression or a cell without a known count stops the bench, and a unit test checks the counts in ngspice against each cell. A schematic detector, which is hierarchical, is still simulated whole.

The same form for the divider was withdrawn, because its cells pass their widths as expressions and so draw other counts.

## 4. Fix

- The extracted detector gives way to its input gates and their wire loads from the ring bench's stand-in, with the draws of every other device kept in place. The idle detector's low `both` output comes from a bench driver placed after the load, so its draws come last.
- A band trial counts one period of fb and ends 0.65 periods after it. Where that period reads within 1% of a target, the trial is repeated over two periods exactly as before, so every band choice is decided by the same figure as before. The ring bench found one period within 0.23% of five.
- A secant point counts one period, and a point below V_BAND has its time step bounded by the band's own trial frequency.
- The duty run settles two cycles before its four measured cycles.

A band trial of one period with no repeat chose band 3 in place of band 2 at 640 MHz in ff sample 2, where band 3 reads 639.7 MHz over two periods and 640.02 MHz over one, and moved that duty from 51.39 to 50.93%. The repeat near a target was added for that.

## 5. Runs

The runs are `signoff sim signoff/presample_clock.toml clock_out --corner CORNER --samples 2 -j 1` with the detector extracted, before at commit f618f94 and after at commit b6047cb. The machine was shared by other workers throughout (load 1 to 3 in the runs below), and the same deck varied by up to 40% in CPU time from run to run, so the CPU figures compare runs made under similar load. The duty figures are read from each run's waveform files with the bench's own reading. The tolerance held on the duty is 0.1 percentage point.

The table below gives every sample.

| Corner | Sample | CPU before (s) | CPU after (s) | Duty 320 before (%) | Duty 320 after (%) | Duty 640 before (%) | Duty 640 after (%) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 1 | 66.4 | 27.0 | 50.004 | 50.001 | 51.533 | 51.535 |
| tt_027C_1v80 | 2 | 57.2 | 26.8 | 49.458 | 49.462 | 50.789 | 50.782 |
| ss_125C_1v71 | 1 | 64.3 | 23.5 | 49.952 | 49.947 | 52.302 | 52.297 |
| ss_125C_1v71 | 2 | 72.2 | 24.4 | 49.729 | 49.722 | 51.569 | 51.562 |
| ff_n40C_1v89 | 1 | 68.9 | 28.0 | 50.822 | 50.826 | 51.596 | 51.596 |
| ff_n40C_1v89 | 2 | 64.4 | 31.9 | 50.176 | 50.202 | 51.386 | 51.377 |

The largest change of a duty figure is 0.026 percentage point. Every band is the same as before. The printed control voltages moved by at most 0.6 mV, the frequencies at the load by at most 0.07% and the powers by at most 0.002 mW. The tt sample 1 deck now runs 7026 time points in place of 10,286. The same bench before the change took 43 and 51 s at tt on the machine at a load under 1, and no run of the new form was made at that load.
