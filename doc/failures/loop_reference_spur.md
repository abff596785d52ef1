# Loop: reference spur above its limit

## 1. Failure

The first locked transistor loop at tt, 27 C gave a reference spur of -30.2 dBc at 640 MHz against the limit of -32 dBc, with a lock error of only 8.4 ps (bench loop, `make loop`, schematic). A static error of 8.4 ps alone would give about -43 dBc.

## 2. Cause

The eight output periods inside a reference cycle are not equal. Over cycles 96 to 102 the first period after the injection was 1584 ps, the fifth 1542 ps and the others 1557 to 1567 ps, the same in every cycle. The long first period follows the injection and the guard in the mux. The short fifth period falls where the divider's upper count bits toggle, which suggests kickback from the divider's flip-flops through its fb input onto the ring. Neither has been confirmed by a separate run.

## 3. Fix

None yet, so the row stays open in signoff/pending. The next attempts are a buffer between fb and the divider's counter, and matching the injected cycle's edge to the free-running ones at the mux.

## 4. Attempts

| Attempt | Change | Spur at tt |
|---|---|---|
| 1 | first locked loop, guard and select fixes in the ring | -30.2 dBc (`make loop`, band 2) |
| 1 | the same design with ring wire loads, whole sign-off run | -30.2 dBc at tt, -29.3 at ss, -31.7 at ff |
