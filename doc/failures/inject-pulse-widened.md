# Injection pulse widened by the early release gate

## 1. Failure

The first early release took rel from a NAND of refb and the delay line's last node d3. The injection pulse then measured 47.8, 45.8 and 49.0 ps at typical, slow and fast in the injection bench (`python3 -m saplock.ring CORNER --folder build/work/ring/r2_CORNER`), against the 25 to 40 ps that the plan gives.

## 2. Cause

d3 is the output of a starved stage, with one PMOS fin and a two-fin NMOS that falls through the near-threshold device. The release NAND added five fins of gate to it, which doubled its load, and its fall ends the pulse. The pulse therefore ended about 10 ps later.

## 3. Fix

rel is now a NOR of the first delay inverter (refb inverted) and a chain of four small inverters behind late, so nothing is added to the delay line. late is driven with four fins, the drive that refbuf gave the delay line before. The pulse is 39.6, 40.4 and 38.2 ps at typical, slow and fast (build/work/ring/r3_CORNER).
