# Logic bench: a case never judged and stale parameters

## 1. Failure

The logic bench held 32 cases but ended after 31. Its end count, TOTAL_CASES in tb/mdll_tb.sv, was kept by hand at 31, so the run finished as soon as 31 cases had printed and no_band_slow, the case where no band fits below the slowest band, was never judged. The Python bench took the listed cases as they came and had nothing to count them against, so the missing case went unnoticed and the row read failures = 1 over 31 cases.

The bench's parameter file, tests/cases/model_params_tt.svh, had also been made by `make logic-params` before the detector was drawn, so it carried the detector, injection and loop figures of the schematic detector while the results table gave the logic rows as extracted. Nothing tied the file to the cells it came from.

## 2. Fix

Every case now declares its name at time zero in its own block, and the testbench prints the number declared as `cases = N` before any case ends. The run ends when every declared case has been judged once. A case judged under an undeclared name, judged twice, declared after time zero or not finished by the time-out prints as a miss. benches/logic.py reads `cases = N` and fails the bench when the listed cases differ from N, missing or extra, or when a name is listed twice. It also prints cases and cpu_s.

`make logic-params` now writes a header under the file's banner with the run, the commit, the extracted and schematic cells as the sign-off configuration sets them, and a sha256 digest of the sources the parameters depend on. scripts/params_digest.py computes the digest over cells/*.spice, benches/driver.spice, layout/detector.py, model/*, rtl/mdll_ctrl.sv, the project modules that benches/model.py imports, and the configuration's cell and simulator tables. The header is made before the model bench runs, and the stamp fails if the sources changed during the run, if the run wrote no parameters, or if the run's netlist does not hold the configured cells as extracted. A unit test fails when the sources no longer match the digest in the header, and a rerun of the target is then all that is needed.

The logic, the model and the cases are unchanged.

## 3. Runs

The run at 2a72083 was made with `signoff sim signoff/presample_clock.toml logic --corner tt_027C_1v80 -j 1`, and the runs at f618f94 and bb5a3ed with `python3 benches/logic.py` in a copy of each commit. The same sign-off command at f618f94 gave the same figures. The logic bench has no kit corner, so its rows are judged at tt alone.

| Commit | Parameters | Cases judged | Failures | Unknown outputs | CPU |
|---|---|---|---|---|---|
| f618f94 | schematic detector, made before the layout | 31 of 32 | 1 (trim_out_of_range) | 0 | 26.8 s user, not printed |
| bb5a3ed | schematic detector, made before the layout | 32 of 32 | 1 (trim_out_of_range) | 0 | cpu_s = 43.9 |
| 2a72083 | extracted detector, make logic-params at be169b2 | 32 of 32 | 0 | 0 | cpu_s = 48.0 |

no_band_slow passed in both runs that judged it (27.061 MHz, NO_BAND, STATUS 64, band 7 count 113), so the dropped case hid no fault in the logic. With the parameters of the extracted detector, trim_out_of_range ends in TRIM_FAIL at code 31 with 53.06 ps left, as the case expects, where the schematic parameters had left it in NO_BAND with 207.55 ps (failure note on the early pump offset). The CPU time grows because no_band_slow waits 1000 cycles at 27 MHz, 37 µs against the 22.5 µs of the longest case before it, and every instance runs until the last case ends. All three runs were made under a load of 2 to 6 on the 8 cores.

The new parameters hold W_S at its design value of 150 ps, because the model bench's wide flag did not flip over its timing skews with the extracted detector, as the file's own comment says. The schematic parameters had a measured 175 ps.

`make logic-params` took 365 s of wall time and 358 s of user CPU at commit be169b2, and its two runs at bb5a3ed and be169b2 wrote the same parameters. The planted fault logic_band_compare, applied to a copy of commit 2a72083, made count_at_threshold a miss (failures = 1, cases = 32).
