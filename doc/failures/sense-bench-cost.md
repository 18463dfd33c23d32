# Correction sensor bench too slow for a corner run

## 1. Failure

A corner run of the correction sensor bench took 521 CPU-seconds at typical, 488 at slow and 609 at fast (build/work/sense/typical, build/work/sense/slow2 and build/work/sense/fast). The aim is about 300 seconds, so that the three corners and eight offset seeds fit in the time given to this block.

## 2. Cause

Each run held four free-running transients of 5.5 ns (two for the secant search of the band, one at the chosen band and one without the sensor) and two sweeps of 16 and 15 pulses, each pulse taking six ring periods. The free runs cost about a third of the total, and the close sweep placed 15 points on a 1 ps grid where only the few nearest the neutral point set the decision zero.

## 3. Fix

The band search starts from the band and period slope found before at each corner, so one free run usually both picks the band and gives the period, and the secant search is kept for any other corner. The run without the sensor is made only with `--bare`, since the ring bench measures the sensor's load. The whole-cycle sweep has 9 pulses, and the close sweep has 9, on a 1 ps grid within 3 ps of the neutral point and at 6 ps on each side, which still reaches both correction peaks with the coarse points. A corner run then took 319 CPU-seconds at typical, 310 at slow and 347 at fast (build/work/sense2/typical, build/work/sense2/slow and build/work/sense2/fast), still above the aim. Each pulse costs about 9 seconds (356 CPU-seconds at typical with four more close points, build/work/sense2/typical_half), so the aim at fast needs about five pulses fewer or a cheaper time step, and neither has been tried.
