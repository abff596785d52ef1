# Ring: tuning range too narrow for the band steps

## 1. Failure

With the native V-to-I leg alone (nfet_03v3_nvt w=10 l=0.6 on 10 kohm), the starving current rose by a factor of 1.67 from 0.7 V to 1.25 V at ss 125 C 1.71 V, while the ring frequency rose by only 1.30. A band then reached 23% below the preset, and the first band steps were larger than 0.8 of that reach.

The failing pairs are listed below.

| Pair of bands | Step over reach |
|---|---|
| 0 to 1 | 0.86 |
| 1 to 2 | 0.83 |

## 2. Cause

The inverters switch near threshold at 1.71 V and 125 C, so they set part of every edge, and the ring compresses the current ratio. Wider starving devices do not help, because their drain capacitance turns the virtual rails into a reservoir (see the note on the starving reservoir).

## 3. Fix

An nfet_01v8_lvt leg (w=20 l=0.5 on 10 kohm) was placed in parallel with the native leg, now on 20 kohm. Its current starts later, so the summed current rises by about 2.4 over the window. The inverters were widened to w=12/6 at minimum length so that the starving current sets more of each edge. Band 0 now tunes by 1.45 at ss from 0.7 V to the 1.19 V preset.

## 4. Runs

The failure comes from the quick sweep deck of the ring alone with agreed gate loads on fb, refb and out (band weights 12, 28 and 64 fF, ss 125 C 1.71 V with high R and C, schematic). The fixed figures come from the ring bench at the same corner (schematic).
