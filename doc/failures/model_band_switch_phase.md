# Model: hand-over phases bunched and left gaps

## 1. Failure

The logic bench's 16 hand-over phases, set by delaying the reference by sixteenths of the ring's cycle, left a gap of 0.375 ring cycles between them, so part of the ring's cycle was never tried (acquire_phase_cover missed).

## 2. Cause

The ring model took a new band only at its next half period, so a band switch during the search landed whole half periods early or late depending on where it fell, and the ring's phase at the hand-over jumped with the reference delay.

## 3. Fix

A band switch now scales the rest of the running half period by the ratio of the old frequency to the new one, as the switched capacitors do inside a stage. The ring's phase at the hand-over then moves by exactly the reference delay times the starting band's frequency.

## 4. Runs

The 16 phases then lay a sixteenth apart (widest gap 0.063 ring cycles) and every case locked (logic bench, tt).
