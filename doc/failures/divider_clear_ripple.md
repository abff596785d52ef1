# Divider: clear clocks the next ripple stage

## 1. Cause

The first counter was an up-counting ripple chain, each stage clocked by the rising edge of the previous qb. Clearing a stage that held 1 raised its qb, and that edge reached the next stage's master after the short clear pulse had ended, so the stage toggled. After the first both the count restarted at 4 instead of 0 and sel rose on the fourth falling edge of fb instead of the eighth.

## 2. Fix

Each stage is clocked by the rising edge of the previous q, so the counter counts down and a clear, which only pulls q low, never makes a clock edge. sel is decoded from state 1, which is still the eighth falling edge after the clear.

## 3. Run

Detector and divider deck at tt 27 C 1.8 V, fb at 700 MHz, refb at fb/8 and a quarter output cycle early, inject_en rising after six fb cycles (schematic).
