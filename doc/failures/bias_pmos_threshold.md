# bias: mirror PMOS out of headroom

## 1. Cause

The first beta multiplier used pfet_01v8 w=4 l=2 for its PMOS mirror. The regular PMOS threshold is close to 1 V in this kit, so the mirror needed a source-gate voltage of 1.43 V at 10 uA and its gate sat at 0.37 V (schematic, tt 27 C 1.8 V, deck /tmp/pump/bias_try.sp). At 1.71 V that leaves the degenerated NMOS almost no drain voltage.

## 2. Fix

The mirror is pfet_01v8_lvt w=4 l=1. Its gate now sits at 1.05 V at tt, and the cell gives 10.1 uA at tt, 10.3 uA at ss 125 C 1.71 V and 10.4 uA at ff -40 C 1.89 V into an nfet_01v8 w=2 l=1 with its drain at 0.9 V (schematic, /tmp/pump/bias_bench.py).
