# Detector zero lost with the floorplan's refd wire

## 1. Failure

With refd carrying the floorplan's 4.2 fF and div its earlier 1 fF, the detector bench at slow saw lead low at every offset of its sweep (-20 to +20 ps at the sources), and at fast the zero moved to +5.2 ps. At typical the window flag read 1 at -50.6 ps and 0 at -51.3 ps in two runs, so its step could not be bracketed. These are blocks bench runs at typical, slow and fast on the ring with the widened starving devices.

## 2. Cause

The pulser's refd buffer is a copy of the divider's output buffer, so that the detector's two inputs have the same delay and slope. The longer refd wire alone broke that match. refd arrived about 20 ps later than div at slow for the same source offset, which moved the zero off the sweep. The slower refd edge also made the flag's step depend on the previous pair.

## 3. Fix

The div wire is routed beside refd at the same length (w_div = w_refd = 4.2 fF in spice/wires.sp), as the two inputs of a phase detector usually are. The detector bench then gave zeros of -0.08, -0.09 and -0.08 ps at typical, slow and fast, and -0.58 ps at slow with doubled wires. The window edges were 47.9 and 52.1 ps at typical and 77.8 and 84.7 ps at slow (runs of timing.detector_bench alone at each corner).
