# Injection pulse width spread by threshold offsets

## 1. Failure

With 20 mV sigma threshold offsets, the injection pulse of seed m01 at typical is 64.2 ps wide against 41.7 ps without offsets (build/work/mismatch/typical/m01/free and nominal/free). Its injection curve is stretched to match: beta falls from 0.33 to 0.20, and the early correction peak moves from 27 ps to 36 ps of lateness. Seeds m02 and m03 gave 42.4 ps and 34.5 ps. The bench's first sweep of m01, whose points were fixed in picoseconds, ended before both correction peaks and stopped the run.

## 2. Cause

The pulse width is the delay of the pulser's starved delay line. Its two starving devices sit near threshold (30% of vdd on their gates), where the current changes by about half for 20 mV. In m01 the stage 3 starving device carries +33 mV and the stage 1 one -47 mV. Every device carries the same 20 mV sigma whatever its size, so the wide starving devices get no relief from their area.

## 3. Fix

In the bench, the sweep points beyond 12 ps of the neutral point are scaled by the seed's own pulse width (read on the releasing pulse of its free run) over the width without offsets, so both peaks stay inside the sweep. The beta fit keeps its fixed points. The pulser itself is unchanged. The bench prints each seed's pulse width beside its beta and correction peaks, so that the spread and its effect on the hold range can be read.
