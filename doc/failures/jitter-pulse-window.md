# Pulser noise window from a held point

## 1. Failure

The jitter estimate gave each gate edge of the reference path a noise window of C·vdd/2 over the current that its output hold drew at the switching level, with the gate's input held at its final level. That is the edge the gate would make under a step input at full drive, and the design review of the logic and model (LM-6) found the pulser's window to be the shortest possible edge. At slow the windows ran from 2.8 ps (late rise) to 17.6 ps (d1 fall).

## 2. Cause

In the circuit every input ramps, so the plain gates switch at less than full drive and their edges last longer: late rise at slow is 5.5 ps from its rail to half the supply against 2.8 ps at the held point, and the pulse's own falling edge 11.8 ps against 7.3 ps. The two starved stages go the other way. Their held current is the near-threshold device's 13 to 20 µA, while in the edge the charge left on the node between the two pulldown devices drives about 40 µA, so d1 fall is 5.5 ps long against 17.6 ps at the held point.

## 3. Fix

The pulse noise bench runs one transient of the same reference path with a reference edge through two kit inverters. Each gate edge's window is the time that its output takes from the level it leaves to half the supply at its mean slope after the first 10 % of vdd, and its drive is the node's capacitance (from the held point's admittance) times its slope at half the supply. The device noise stays that of the held point. At slow the windows are 4.6 to 11.8 ps, the pulse is 40.6 ps wide in that transient, the pulse centre's rms from 10 kHz to 125 MHz went from 355 to 320 fs and the pulser's share of the output jitter from 0.155 to 0.139 ps (build/runs/jitter_slow).
