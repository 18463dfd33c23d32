# Lock bench stopped by two sweeps of the ring's ends in one folder

## 1. Failure

In a whole `.ci/run` on a clean clone of 2f3f1a7 the lock bench at typical stopped at its end with "ngspice exited with 1; see .../typical_ends/waves.log", although that log shows a complete run. The same circuits and bench had passed the run of 3438e27.

## 2. Cause

The lock bench runs its power run, fit and fine steps side by side in threads, and each of them asks ring.ends for the ring's end periods. The cache of ends was filled without a lock, so two threads could miss it together and run the same sweep in the same folder at once, each writing its stimulus and waveforms over the other's. One ngspice then failed, and the log left in the folder is the other's.

## 3. Fix

ring.ends fills its cache under a lock, so the first thread runs the sweep and the others wait for its result. A unit test runs ends from three threads with the simulator replaced and expects one sweep.
