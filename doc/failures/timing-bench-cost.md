# Timing benches over their CPU aim

## 1. Failure

The timing part of the block benches (pulser, seven divider ratios, the clock pause at slow, detector and skew sweep) should take about 5 CPU minutes a corner. `python3 -m saplock.timing CORNER --folder build/work/timing/CORNER` took 1,517 s at typical, 1,529 s at slow and 1,459 s at fast, without the 6 GHz divider runs.

## 2. Cause

The CPU time per corner is given in the table below, in seconds.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| Pulser | 64 | 66 | 65 |
| Divider, seven ratios | 391 | 385 | 393 |
| Clock pause | 60 | 57 | not run |
| Detector | 155 | 146 | 179 |
| Skew sweep | 847 | 876 | 823 |

Every run is held to a 2 ps step (1 ps in the detector), because longer steps stop in the extracted kit drivers (note "Paused divider bench stopped with a time step too small"). The skew sweep runs 24 reference periods through about 450 devices. The divider keepers roughly doubled the device count of the divider.

## 3. Fix

Not fixed. Two changes are open. The skew sweep can be centred on the flip predicted from the block figures (skew_sum_ps) with 9 points instead of 21, which halves its time. A charge tolerance of 1e-16 C (chgtol) let the divider run at a 10 ps step limit without stopping at typical, ratio 12 (build/work/timing/trial/chg16, 3,325 points against 7,628), but it has not been tried at the other corners or benches.
