# Pulses around the unstable zeros landing off their plan

## 1. Failure

The pulses placed about 2.8 ps apart around each unstable zero of the correction curve left gaps of 3.1 ps to 6.1 ps around the zeros at slow (`python3 -m saplock.ring slow`, build/runs/ring_slow_first, figures zero_gap_early_ps and zero_gap_late_ps). At N = 15 they landed from 0.1 ps to 7.5 ps later than planned, and the error grew by about 0.5 ps with every pulse.

## 2. Cause

Every pulse moves the ring for good, so each later pulse is placed after the shift that the whole-cycle curve predicts for the earlier ones. That curve has a point every 22 ps at N = 15, and near the zeros it predicted shifts 0.2 ps to 0.5 ps smaller than the ring gave, always of the same sign, so the errors added up over the run.

## 3. Fix

The close run places its points around the neutral point first. Where a gap around a zero is still wider than 3 ps after it, the sensor's run adds pulses across that gap after its grid, placed from the curve of both runs, which is then dense near the zeros. The figures zero_fill_points and the gaps are printed.
