# Tuning sweep window with one rise at fast

## 1. Failure

With the band switches widened to 5 fins a unit, the blocks bench at fast (`signoff sim signoff/saplock.toml blocks --corner fast` at 3fd7ed6) stopped with "1 tap_p rises in the window at 3.845 ns, 2 needed". The window was that of band 1, fine 0 in the tuning sweep (fast_bands), 278 ps long after a settling time of 56 ps.

## 2. Cause

The tuning sweep held each code for 0.5 estimated periods of settling and 2.0 of measurement. At a period of 111 ps the measuring part spans about two periods, so whether it holds one rise or two depends on where the ring's phase falls when the code steps. The widened switches moved the ring's phase at that step, and the window held one rise. The same sweep had met the case by luck before.

## 3. Fix

The tuning sweep measures over 3.0 estimated periods a code, so every window holds at least two rises. A sweep of 64 codes costs about 13 % more ring time.
