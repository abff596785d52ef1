# Loop at 40 MHz: model agreement missed at tt and ff

## 1. Failure

`make loop-320` (`signoff sim signoff/presample_clock.toml loop_320 --corner C`, commit 316716a, detector extracted, the rest schematic) gave a late-step agreement of 52.8% at tt and 22.8% at ff against the 20% that the specification asks at every reference, and 7.8% at ss. Lock error (0.7 to 7.5 ps), spur (−47.9 to −55.7 dBc) and 8 edges in every cycle held at all three.

## 2. Cause

At tt the model's response to the quarter-cycle late step (780 ps) is about 1.4 times the transistors' in its first cycles (73, 91.5 and 77.6 ps against 52.5, 59.9 and 50.1 ps). After the early step the model skipped two cycles where the transistors skipped three, because the third cycle falls on the window's threshold. These runs predate the model's change to the detector's own lock point, its charge timing and its tables at the loop's band and vctl (failure note "Model: late-step agreement missed at ss, model locked 16 ps late"), which brought the 80 MHz agreement within 20% at every corner. The 40 MHz runs have not been repeated on that model, so how much of the miss remains is not known.

## 3. Fix

No further change was needed. `make loop-320` was rerun on commit 86cb93f, whose model locks at the fixture's own lock point, delivers the charge D/2 after the later edge and takes its tables at the loop's band and vctl. The transistor figures came out as before (the decks had not changed), and the late-step agreement was 17.7% at tt, 6.35% at ss and 14.8% at ff (runs l320_tt_027C_1v80, l320_ss_125C_1v71 and l320_ff_n40C_1v89, datasheet section 6.10), all within the 20%. At tt the model still skips 2 cycles after the early step where the transistors skip 3, which the late step's agreement does not read. The item agreement_320 left the open items. The same model at 67 MHz at ff gave 10.96% (run loop67_ff).
