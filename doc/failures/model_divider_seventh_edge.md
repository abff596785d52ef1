# Model: the loop locked at seven times the reference

## 1. Failure

The first model run at 80 MHz locked band 1 at 0.797 V with 7 output edges a reference cycle, and the edge assertion failed in every locked cycle (mdll_run, +ref_mhz=80, hand-written tt parameters).

## 2. Cause

The model divider raised sel on the seventh falling fb edge after its clear. The clear follows the compared edge, so the seventh falling edge comes before the seventh rising one, and the detector compared the ring's seventh edge with the reference.

## 3. Fix

sel now rises on the eighth falling edge after the clear, as the transistor divider does, so the ring's own eighth rising edge is the compared one.

## 4. Runs

The same run then locked band 1 at 0.932 V with 8 edges in every locked cycle and no assertion failure, where the transistor loop locked band 1 at 0.93 V.
