# Ring bench over its CPU budget with the correction sensor

## 1. Failure

The ring part of the blocks bench must stay under about 9 CPU-minutes a corner. With the correction sensor loading the taps and its 1 ps grid across the sensor's flip, the ring bench took 660 CPU-seconds at typical, 330 in tuning and 329 in the injection sweep, against 478 (258 and 220) before the sensor was added (`python3 -m saplock.ring typical`, build/work/ringsense/typical2 against build/work/ring/typical).

## 2. Cause

Two things add to the cost. The sensor is a transistor netlist that every run of the bench carries, tuning included, and its netlist of 2026-12-21 01:00 UTC holds 46 devices against 33 in the one before. The tuning runs went from 272 to 330 CPU-seconds between the two netlists. The sensor's grid is a run of its own of seven pulses six periods apart, which took 85 seconds (the file times of typical2/typical_sense), because a grid placed in the close sweep of the same run landed too far off its 1 ps steps.

## 3. Fix

Not fixed. The grid could return to the close sweep at the cost of the flip's placement, which saves about 20 seconds. The larger saving lies in the tuning runs, where the sensor could be replaced by its tap load alone (the pair's and the dummies' gates) because tuning never reads lead, but that would make the tuning deck differ from the injection deck.
