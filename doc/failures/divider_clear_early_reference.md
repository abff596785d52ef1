# Divider: the count clear erases the first edge after an early injection

## 1. Failure

With the reference a quarter output cycle early at 640 MHz, the first falling fb edge after the injected edge came before the divider's count clear had ended, by 331 ps at tt and 403 ps at ss. The divider counted that edge and the clear then erased it, so sel rose one fb edge late in the next cycle, and the detector did not reset in that cycle (divider_clear bench, schematic, no mismatch).

## 2. Cause

At lock the first falling fb edge after a comparison comes half an output period after the compared edge. For a reference early by x it comes x sooner, because the injected edge now follows refb in full. both rises 320 ps after the ring's own edge at ss, the clear starts 185 ps after both and lasts 235 ps, so the clear ends about 740 ps after the ring's edge, against 790 − 396 ps for x a quarter cycle. The previous guard held an early reference until n4 had fallen, which kept the first falling fb edge near its steady time and hid the case. It also timed the injected edge at lock, which the note on the pulse-width guard describes.

## 3. Fix

The count is now cleared on the first rising fb edge after both instead of by both itself. both sets a pending latch, a latch transparent while fb is low holds it over the next rising edge, and that edge starts a clear of five gates. The rising edge lies half an output period from either counting edge whatever the reference's skew, as long as both comes more than a setup time before it (t_rst plus a quarter cycle, about 940 ps at ss, against 1562 ps). The first falling edge after the injection is then counted before the clear, so sel is decoded from state 2 instead of state 1 and still rises on the seventh falling edge after the injection. In steady operation the count is already 0 when the clear comes, so the clear changes nothing unless an edge was miscounted. The one-shot on both now clears only the start flag.

Two intermediate versions failed. A flip-flop clocked by fb rising followed by a one-shot put the clear about 590 ps after the rising edge at ss, and it ended 27 ps after the next falling edge. Releasing the pending latch from the clear itself reached the latch before the slow fb edge had closed it, which cut the clear to a runt of a few picoseconds. The latch is therefore released two gates after the rising edge.

## 4. Runs

The divider_clear bench runs the whole MDLL with vctl held at the 640 MHz lock point, the pump off and the reference at exactly an eighth of the free ring's frequency, and steps the reference a quarter output cycle early in its fifth cycle. Before the fix it printed the time from the end of the clear to the first falling fb edge after refb. It now prints the time from the clear to the nearest falling fb edge, the smaller of the gap before its start and the gap after its end, in the cycle before the step (steady) and in the step cycle.

The results are listed below (schematic, no mismatch).

| Guard and clear | Corner | Steady | Step |
|---|---|---|---|
| n4 inverted, clear on both | tt | 185 ps | 180 ps |
| n4 inverted, clear on both | ss | 8 ps | 27 ps |
| n2, clear on both | tt | 179 ps | −331 ps |
| n2, clear on both | ss | 27 ps | −403 ps |
| n2, clear on rising fb, flip-flop | ss | −27 ps | −27 ps |
| n2, clear on rising fb, latch | tt | 239 ps | 240 ps |
| n2, clear on rising fb, latch | ss | 114 ps | 114 ps |

The transistor loop at tt with the new guard (loop bench, schematic) acquired from −335 ps without overshoot, by about 0.88 a cycle, and held −10 ps from cycle 49. After the quarter-cycle early step at cycle 56 the errors were +377, −64, −488 and −609 ps, vctl ran to 1.777 V, and the loop ended 191 ps off with 9 output edges a reference cycle. The bench stopped on the output period, so it printed no lock, spur or power figure.

With the clear on rising fb, the same loop at tt acquired from −338 ps and held −10 ps before the step. After the step at cycle 56 the errors were +376, −62, −41 and −40 ps, and over cycles 88 to 103 the lock error was 9.6 ps with 8 output edges in each cycle, a spur of −44.1 dBc and 4.01 mW (loop bench, schematic). The step cycle and the cycles around it held 8 output edges. Cycle 5 counted 7 at clk_out because the output edge nearest the reference edge crossed it during acquisition (−13 ps, then +19 ps), with 8 in every other cycle from cycle 3.

At ss the loop acquired from −268 ps and held −10 ps before the step. After the step the errors were +374, +53, −67 and −60 ps, and over cycles 88 to 103 the lock error was 8.2 ps with 8 output edges in each cycle, a spur of −52.2 dBc and 3.48 mW (loop bench, schematic). The cycles around the step held 8 edges, and cycle 3, the first after the hand-over, counted 7 at clk_out for the same reason as cycle 5 at tt.

At ff the loop acquired from −368 ps and held −2 ps before the step, but the step failed. No fb edge followed the early refb edge in the step cycle. fb stayed low from its falling edge 447 ps before refb until refb fell, so the cycle held 4 fb edges, and vctl then ran to 1.869 V with the loop locked 531 ps off (spur +5.4 dBc, loop bench, schematic). sel rose on the right edge, because the ring ran its 8 edges in the cycle before and stopped only on that edge. The loop bench saves no ring or divider node, so the cause is not shown by a run. The divider_clear bench at ff, with the ring 17 ps later at its lock point, injected in the step cycle and gave a clear margin of 330 ps.
