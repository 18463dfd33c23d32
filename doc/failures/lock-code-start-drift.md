# Lock code search lost in the ring's start-up drift at slow

## 1. Failure

The sign-off run of 00e0c9b stopped the lock bench at slow: the fine codes measured at band 4 did not bracket 4.5 GHz after three sets of codes. The blocks bench at slow, which takes its lock codes from other sweeps, passed.

## 2. Cause

Since the starving devices were widened, the ring's period moves by up to 0.5 % in the first 2.5 ns after its release at slow (4.479 GHz in the first cycles against 4.501 GHz settled, at fine 184 of band 4 in that run), where it moved by 0.002 % before. The code search read its first window from 1 ns after the release, so the first code of each set read low by about 0.3 %, some ten fine LSB, and the sets did not bracket the target.

## 3. Fix

The code search and the residual runs read their windows from 3.5 ns after the release (CODE_LEAD and RESIDUAL_LEAD), as the hop sweep does. The ring sweeps of the blocks bench still read from 1 ns, which the pending row sweep_start_drift records.
