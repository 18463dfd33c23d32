# Lock run at fast still slewing at its end

## 1. Failure

At the fast corner the lock run (ratio 18, fine code preset 4 LSB slow at 234, 80 ps reference step on edge 12, 72 cycles) ended with the fine code at 231, having moved only 1 LSB below the preset before the final window. The bench requires 2 LSB, so it stopped with "tracking did not correct the frequency".

## 2. Cause

The injection pulls an 80 ps step in by only 1 to 6 ps a cycle at fast, so the ring was still early (lead = 0) when tracking started on edge 22. The integrator then moved the code 5 LSB the wrong way, to 239, before the phase crossed the detector's zero on edge 39, and it spent the rest of the run coming back. The loop was still moving at the end.

## 3. Fix

Not fixed yet. The lock rows that need the fast run stand on the pending list. The candidates are a start-up step applied after the tracking hold has ended, a longer run, or a stronger pull-in at fast (the smaller correction peak is 0.079% there).
