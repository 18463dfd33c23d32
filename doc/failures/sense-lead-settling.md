# Correction sensor lead slow to reach the rail at the slow corner

## 1. Failure

The slow run of the correction sensor bench (`python3 -m saplock.sense slow --folder build/work/sense/slow`) stopped in its whole-cycle sweep: after the pulse at 9.594 ns lead still moved from 0.541 to 0.665 V inside the reading window, which began 150 ps after the pulse fell. The decision itself was clear (a and b 170 mV apart), and lead reached 90% of vdd about 215 ps after the pulse began.

## 2. Cause

lead is driven by the output NOR, whose pull-up is a stack of two 2-fin PMOS. At 0.665 V and 125 C the stack charges the 4.8 fF wire and the logic input in about 200 ps. At typical lead crosses half of vdd 68 ps after the pulse falls.

## 3. Fix

The bench reads lead from 400 ps after each pulse, because the logic takes lead at the next reference edge, 4 ns later, and it prints the time lead takes to cross half of vdd as lead_settle_ps. The NOR pull-up is now a stack of two 4-fin PMOS. With it lead settles 89 ps after the pulse fall at slow (`python3 -m saplock.sense slow --folder build/work/sense2/slow`), 59 ps at typical and 43 ps at fast (build/work/sense2/typical and build/work/sense2/fast).
