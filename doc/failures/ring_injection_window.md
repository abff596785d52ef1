# Ring: the injection window's select, sample and clear

## 1. Design

The mux's level guard was replaced by an edge-qualified window (cells/ring.spice, ring_window). In a cycle whose sel is high and whose skip is low, out's rise sets a latch while refb is still low. The latch node armb drives sel_i through one inverter, and arm, its complement, drives selb_i. n2's rise after the injected edge clears the latch while refb and fb are both high. A reference already high at the sample is not injected in that cycle, and the ring's own edge passes.

The figures below come from the window bench (benches/window.py) on schematic cells with the detector extracted, no mismatch, at 640 MHz, with vctl held where the ring runs at eight times the reference. The select time is from out's rise at mid-swing until sel_i is above 90% and selb_i below 10% of the supply. The lead is from that point to refb's rise, and the clear margin is from the select's return to the fall of fb that follows the injected edge. Each attempt is listed in the order it was tried.

## 2. Attempts

### 2.1 Latch fed back through a NOR of n2, armb and the enable

armb was pulled down by a stack of out, refb inverted and an enable (sel and not skip, two gates after the divider). arm was a three-input NOR of n2, armb and the enable's complement, and it drove selb_i. The NOR's three series pull-up devices raised arm 356 ps after armb fell at tt, and selb_i fell 400 ps after armb. The ring's own edge passed through the fb branch before the select changed, and n1 then rose again for 170 ps before refb pulled it down, so the bench stopped on a mux output with no fall near refb.

An earlier form without the enable in the NOR left the latch set at power-up with sel low. The mux then waited for a reference that the ring bench never gives, and the free ring did not start at the preset.

### 2.2 arm as the inverse of armb, cleared on out's fall

arm became an inverter of armb, and out's fall pulled armb up against a weak hold through a 2 µm pfet. At tt sel_i crossed mid-swing 163 ps after out, but the select returned only 19 ps before fb fell, because out's starved edge turned the clearing pfet on slowly. At ss that would come after fb's fall.

### 2.3 Clear from n2 through an unstarved inverter

n2's rise, one stage before out's fall, now clears the latch through an unstarved inverter and a 4 µm pfet. The clear margin rose to 209, 165 and 252 ps at tt, ss and ff. At ss the select took 348 ps to settle and led refb by 0.5 ps. The enable came two gates after the divider's sel, which itself rises about 140 ps after n1 at ss, so it reached the stack with out's rise.

### 2.4 sel in the stack, smaller drivers

sel and skip inverted took stack devices of their own, so that no gate stands between the divider and the sample. With 4/2 µm drivers the select settled in 292 ps at ss (1.83 stage delays) and led refb by 52 ps. Most of the time was armb's fall, 120 ps to mid-swing, under 10 µm of clearing pfet drains and 24 µm of driver gates.

### 2.5 Low-threshold clock device and a lighter armb (kept)

The clock device is an lvt nfet, which conducts earlier on out's slow edge. The hold device is 0.42/0.3 µm, so the clearing pfets can be smaller, and the clear on skip was dropped, because skip low already blocks the stack and n2 clears the latch in every cycle. arm's inverter is 4/2 µm and each driver 6/3 µm.

The results are listed below.

| Corner | Select | Select in stage delays | Lead before refb | Clear margin |
|---|---|---|---|---|
| tt | 179 ps | 1.13 | 143 ps | 187 ps |
| ss | 247 ps | 1.55 | 102 ps | 139 ps |
| ff | 124 ps | 0.79 | 191 ps | 250 ps |

The select at ss still takes longer than the 1.4 stage delays aimed at, but it settles 102 ps ahead of refb at lock, twice the lead that full injection was seen to need. The detector bench on two mismatch samples gave an injection share of 103.4 and 104.2% at ss and 102.7 and 101.2% at tt, where the guard had given 22 to 80% (`signoff sim signoff/presample_clock.toml detector --samples 2`, at ss on commit ff6fa96 and at tt on commit 316716a, detector extracted).

## 3. Early references

At 640 MHz the reference 1.9, 2.3 and 2.5 stage delays early against the nominal edge gave the figures below. Skews are measured against the ring's own compared edge, which settles later than the nominal edge by a few tens of picoseconds, so they come out smaller than the applied shift.

| Corner | Skew | Injected | n1 pulse | fb peak |
|---|---|---|---|---|
| tt | 1.77, 2.20, 2.33 | yes, no, no | 3.84, 4.83, 4.83 | 101, 99, 99% |
| ss | 1.42, 1.85, 1.93 | yes, no, no | 3.75, 4.92, 4.92 | 101, 98, 98% |
| ff | 1.84, 2.29, 2.43 | yes, no, no | 3.11, 4.75, 4.75 | 97, 100, 100% |

Every cycle held 8 output edges. At ff the injected pulse of 3.11 stage delays reached fb at 97% of the supply, close to the 2.5 stage delays that died in the scratch run of the design review's DR-23.
