# Injection weaker against the widened stages

## 1. Failure

After the starving devices were widened to 600 fins and the banks scaled by 1.10, the blocks bench at fast gave beta 0.289 at N = 18 against 0.318 before, a smaller-side hold range of 0.083% against 0.094%, and relock in 39 cycles against a limit of 40.

## 2. Cause

Beta follows the switch's conductance against the stage's drive. The wider starving devices give the stage more drive at every corner, most at fast, where the supply headroom was the limit.

## 3. Fix

The injection switch went from 23 to 25 fins, which scales beta back by about the 9% that was lost. The figures of the changed ring are those of the datasheet's section on injection.
