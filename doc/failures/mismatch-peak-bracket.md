# Early correction peak not bracketed at seed m12

## 1. Failure

The mismatch run with the correction sensor stopped after its sixteen seeds because seed m12 gave "the sweep ends at the early correction peak, so the peak is not bracketed" (`python3 -m saplock.mismatch --folder build/work/ringsense/mismatch`). The other fifteen seeds were measured and printed, but the run printed no summary.

## 2. Cause

To pay for the sensor's grid, the early point at -41 ps was left out of the seeds' sweep, so the earliest point was -30 ps scaled by the seed's pulse width. The early peak of m12 lay at or beyond that point.

## 3. Fix

The point at -41 ps is back in the seeds' sweep, and m12 was run again on its own (`python3 -m saplock.mismatch --seeds m12 --folder build/work/ringsense/mismatch_m12`).
