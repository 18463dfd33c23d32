# Correction sensor zero 2.1 ps early from tap coupling into the integrator

## 1. Failure

The first differential integrator (1-fin tail, 1.5 fF on a and b, no dummies) turned its decision at -6.12 ps against a neutral point of -3.99 ps at typical, a skew of -2.13 ps (`python3 -m saplock.sense typical --folder build/work/sense/dev2`). The zero of b - a, read at the fall of the pulse, was 1.42 ps early. Both are outside the 1.5 ps that the tracking loop can take from this block.

## 2. Cause

The waveforms of that run show a rising by 35 mV above its precharge level in the first half of the pulse, while tap_p rose under it and Nia was still off, and b moving by nothing of the kind. The gate-drain coupling of each pair device adds a step to its own node whenever its tap moves, and between the end of the precharge and the end of the pulse tap_p always rises and tap_n always falls, so the steps do not cancel in b - a.

## 3. Fix

A 1-fin dummy with its source and drain on a takes its gate from tap_n, and one on b takes tap_p, so every tap edge couples into a and b alike and only their common level moves (both rose by 25 mV in `build/work/sense/dev3`). With a 2-fin tail and 2 fF on a and b the skew at typical is -0.95 ps (`build/work/sense/typical`). The pulser changed between these runs (the pulse width went from 47.9 to 39.7 ps), so the two runs do not separate the share of each change.
