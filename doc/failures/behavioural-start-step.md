# Start-up step carries the settling run to the second stable point

## 1. Failure

The settling run at typical (ratio 18, hand-set fit tests/cases/behavioural_typical.json, fine code preset 220, 4 LSB slow of the fitted lock code 216, 80 ps reference step on edge 12, 100 cycles, run build/work/behavioural/typical/typical_settle18) did not settle. lead stayed 0 from cycle 1 to 59, the fine code walked the wrong way from 220 to 230, and it then walked back to 220 with lead at 1 until the end. The code turned once.

## 2. Cause

The release placed the pulse centre 0.02 cycle after the tap_p rise, close to the injection's neutral point at 0.983 cycle. The 80 ps step moved it to 0.32 cycle, past the unstable zero of the fitted correction near 0.17 cycle (about 38 ps after the neutral point at 4.5 GHz). There the correction is negative, so the injection pulled the ring towards the second stable point near 0.48 cycle, where div comes about 80 to 100 ps before refd. The pulse centre held near 0.40 cycle until the code had made the ring slow enough to slip out, and the ring then slid towards the same point again.

The step was sized when the release landed 20 to 50 ps after the neutral point. With the release now within a few ps of it, the same step crosses the unstable zero.

## 3. Fix

The start-up step is now chosen from the fit by start_step() in saplock/behavioural.py. A positive step makes the reference edges later, so the pulse lands later in the ring cycle. The step is 45 ps in size, towards the side of the neutral point whose unstable zero lies farther away, and it is refused when it would pass 75% of the way to that zero. At typical the unstable zeros lie about 69 ps early and 43 ps late of the neutral point (first-version fit), so the step is -45 ps, and a step on the late side is refused. The settling run with a 30 ps step is recorded in build/work/behavioural/typical/typical_settle18_step30.
