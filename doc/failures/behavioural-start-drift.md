# Preset drift carries the start-up step past the unstable zero at slow

## 1. Failure

The settling run at slow (fit tests/cases/behavioural_slow.json, preset 190, 3 LSB slow of the lock code 187, start-up step -45 ps, 72 cycles, python3 build/work/behav2/corner_run.py, figures in build/work/behav2/settle_slow.out) did not settle. The sensor reported a late ring edge from cycle 7 to cycle 69, and the fine code walked from 190 past the lock code down to 178, 0.22% fast, without turning. The run folder build/work/behav2/slow/slow_settle18_72 was later reused by the passing run, so only the printed codes and decisions remain.

## 2. Cause

The step was sized from the neutral point, but until tracking starts the injection holds a preset code off neutral. A code 3 LSB slow drifts 2.6 ps a reference period, which the injection cancels about 10 ps early of neutral at slow. The -45 ps step then put the pulse about 55 ps early of neutral, where the correction (below 2 ps) no longer outweighs the drift, so the phase kept sliding to the unstable zero 72 ps early and on to the second stable point. The sensor's decision there is reversed, and tracking walked the code the wrong way.

## 3. Fix

start_step() in saplock/behavioural.py now starts from the point where the injection holds the preset code and lands the pulse 45 ps from the sensor's flip. A landing point must lie within 75% of the way to the unstable zero on its side, and there the correction must outweigh the preset's drift towards that zero. start_plan() tries the preset on the slow side of the lock code first and on the fast side where the slow side has no landing point. At slow it takes preset 184 (3 LSB fast) and a -56 ps step, and the run settles with 7 turns and an initial phase error of 43.9 ps (build/work/behav2/slow/slow_settle18_72, figures in build/work/behav2/settle_slow2.out).
