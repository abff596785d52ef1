# Ring: band steps larger than their drift bound

## 1. Failure

Each step between adjacent bands at the preset must be at most R − 2·m·f, where R is the faster band's reach below the preset, f its frequency there and m the drift margin. The ring bench now measures m as the largest frequency change over −40 to 125 °C at fixed vctl and band, plus one count of the band search (1/64). At tt and ss the bound is negative for every band, so no step can meet it. At ff every step meets its bound.

The figures of the three runs are listed below.

| Corner | m | Drift at 0.7 V | Drift mid-window | Drift at the top | Least bound less step |
|---|---|---|---|---|---|
| tt_027C_1v80 | 22.43% | 20.87% | 7.955% | 1.582% | −24.72% of f |
| ss_125C_1v71 | 31.98% | 30.42% | 14.27% | 8.507% | −53.08% of f |
| ff_n40C_1v89 | 12.82% | 10.96% | 5.888% | 11.25% | 3.366% of f |

## 2. Cause

Most of the drift sits at the bottom of the control window. There the V-to-I legs run below their zero-temperature-coefficient point, and the ring at 0.7 V is 20 to 30% faster at 125 °C than at −40 °C. m is the largest drift anywhere in the window, so 2·m·f is 45% of f at tt and 64% at ss, while band 0 reaches only 34% below the preset at tt and 26% at ss.

Band capacitor weights cannot mend this, because the bound is negative before any step is subtracted.

## 3. Fix

Not fixed. The rule needs a smaller drift at the bottom of the window, a margin taken only over the part of the window where the loop can lock, or a wider reach below the preset. The row band_step stays out of the sign-off configuration until it is met.

Three V-to-I converters tried against the drift (failure note "Ring: temperature drift beyond the band search's margin") brought m down to 9.621 to 10.46% at tt and 17.17 to 18.55% at ss, but raised it to 15.82 to 16.44% at ff, and the least bound less step stayed negative at every corner (at best −4.625% of f at tt, −27.60% at ss and −7.654% at ff). They were withdrawn, so the figures above still hold.

## 4. Runs

Ring bench (`signoff sim signoff/presample_clock.toml ring --corner CORNER --samples 0`) at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, one run each, schematic, and the runs of the withdrawn converters listed in the drift note.
