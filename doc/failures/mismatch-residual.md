# Loop residual over the mismatch seeds

## 1. Failure

With 20 mV sigma threshold offsets, the worst residual free-running error over the 16 seeds at typical is 0.102% (seed m01), above the 0.1% limit, and the loop's equilibrium lies beyond half the smaller-side hold range at four seeds: m01 (0.76), m08 (0.70), m09 (0.56) and m02 (0.56). Without offsets the same bench gives a skew of -3.3 ps, a residual of 0.048% and a ratio of 0.27 (`python3 -m saplock.mismatch --folder build/work/mismatch/typical --jobs 2 --skew-seeds m01,m02,m03,m04`).

## 2. Cause

The detector's zero rests on refd, which the pulser takes from the middle of its starved delay line, while the injection's neutral point follows the pulse that the whole line shapes. The line's near-threshold starving devices turn 20 mV into large delay changes, so refd moves against the pulse centre by up to 19 ps (m01, with refd 63.1 ps after the pulse against 43.7 ps without offsets). The skew then reaches 16.2 ps at m01 and -9.7 ps at m08, against 1 to 2 ps from the neutral point's own movement. The wider pulse of m01 also lowers beta to 0.20, which keeps its residual near the limit rather than far beyond it.

## 3. Fix

Not fixed in the replica detector. Its zero cannot hold to within about 6 ps of the neutral point under these offsets. The plan's alternative, a detector that senses the sign of the injection's own correction, has no matched delays for the offsets to move, and the same bench can measure it once it replaces the replica in the loop.

With the correction sensor in place of the replica detector as the tracking loop's decision, and 20 mV sigma offsets on every device of the sensor as well, the sensor's zero lies from -4.0 to +1.3 ps of the neutral point over the sixteen seeds at typical. The worst residual is 0.045% (m04, skew -2.7 ps) and the worst equilibrium ratio 0.28 (m04), so no seed misses either limit. Without offsets the skew is -1.7 ps, the residual 0.037% and the ratio 0.17 (`python3 -m saplock.mismatch --folder build/work/ringsense/mismatch`, on the sensor netlist of 2026-12-21 01:00 UTC). Seed m12 stopped that run and was measured on its own, with a skew of -2.3 ps, a residual of 0.041% and a ratio of 0.24 (see the note on the early correction peak of m12).
