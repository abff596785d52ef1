# loop_filter: preset divider drawing current while off

## 1. Cause

The first preset circuit switched the divider at its foot and reached vctl through two pfet_01v8_lvt switches in series, with the middle node grounded while preset was low. With the foot open the tap rose to vdd, and the tap-side lvt switch leaked 7.2 uA from vdd into the grounded middle node at ff 125 C 1.89 V (schematic, /tmp/pump/lf_leak.sp).

Moving the switch to the top of the divider with pfet_01v8 w=20 l=0.15 still drew 2.7 uA at the same corner, because the minimum-length header leaks that much with its gate at vdd.

## 2. Fix

The divider is switched by a pfet_01v8 w=20 l=0.3 header, and the tap falls to vss while preset is low. A single pfet_01v8_lvt then connects the tap to vctl, and it sees a negative gate-source voltage from vctl when off. With preset low the divider draws 0.3 nA and vctl sees 29 pA at 125 C (schematic, /tmp/pump/lf_bench.py). The header resistance was absorbed by using 4 upper and 10 lower units.
