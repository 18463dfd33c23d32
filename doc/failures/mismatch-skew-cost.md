# Skew bench too slow to run on every mismatch seed

## 1. Failure

The mismatch bench must finish its 16 seeds at typical within 35 CPU-minutes. The skew bench, which gives each seed's detector flip, took 129 CPU-seconds for the first 9 ns of one run (build/work/mismatch/skewcost/t1), that is about 56 seconds a reference cycle. A window of five latenesses needs eight reference cycles, so the skew bench alone would cost about 7.5 minutes a seed and two hours over the sixteen seeds. The injection sweep adds about 80 seconds a seed.

## 2. Cause

The skew bench runs the refbuf, pulser, divider and detector for a whole 4 ns reference cycle for each lateness it tries, and its step is held to 1 ps, so every cycle takes at least 4000 steps of about 14 ms each. With the step held to 2 ps the same 9 ns took 72 seconds (build/work/mismatch/skewcost/t2), which is still about 32 seconds a cycle.

## 3. Fix

Not fixed. The bench measures the flip on the skew bench for the seeds named with `--skew-seeds` (every seed by default). Each other seed takes the flip without offsets, moved by its own refd shift after the pulse, which is read in its injection sweep at no cost. That covers the pulser's offsets but leaves out those of the detector and the divider. In the run of build/work/mismatch/typical, with m01 to m04 on the skew bench, the measured flips differed from the expected ones by -0.64, -1.04, +0.93 and +0.88 ps, which is within the skew bench's own 2 ps step. That run took 3250 CPU-seconds, of which the four skew runs took about 1160 (their logs' times), so the sixteen seeds without the skew bench cost about 35 minutes. A skew bench that places several latenesses in one reference cycle, or a detector whose zero does not rest on matched delays, would let every seed be measured within the budget.

The tracking loop now takes its decision from the correction sensor, and each seed's own injection sweep reads the sensor after every pulse. The mismatch bench therefore no longer runs the skew bench, and the `--skew-seeds` option and the estimated flip were removed.
