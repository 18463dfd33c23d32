# Sensor grid of the injection sweep landing off its 1 ps steps

## 1. Failure

The ring bench places the correction sensor's flip between the two sweep points where lead turns from 1 to 0, so the points there must lie about 1 ps apart. With the grid of nine points appended to the close sweep of the same run, the points landed 0.95 to 1.74 ps apart at typical, and at slow the flip fell in a gap of 1.55 ps, which places it only within 0.78 ps (`python3 -m saplock.ring typical` and `slow`, build/work/ringsense/typical and build/work/ringsense/slow). The mismatch bench showed the same with its grid placed early and late in turn around the centre, at 0.46 to 1.89 ps apart (build/work/ringsense/spacing/s4).

## 2. Cause

Every pulse moves the ring for good, so each later pulse is placed after the shift that the earlier ones are expected to cause. On the ring bench that shift was read from the whole-cycle curve, whose points lie 18 ps apart and whose neutral point is off by about 1 ps. Near the neutral point it predicted -1.3 ps where the ring moved by -2.1 ps, and every such error moves all later pulses. On the mismatch bench the prediction was a line of slope 0.3 through a guessed neutral point, and the errors of alternate early and late pulses did not cancel.

## 3. Fix

The ring bench runs the grid on its own, seven points 1 ps apart, centred between the two points of the whole-cycle and close sweeps where lead turns nearest the neutral point, and it places them from the curve of both sweeps. The mismatch bench places its grid in rising order with a line of slope 0.35, so that an error in the guessed neutral point stretches the grid evenly, and a seed whose flip still falls in a gap wider than 1.5 ps gets a second grid run around it. Both benches print the gap around the flip (sense_zero_gap_ps, zero_gap_ps).
