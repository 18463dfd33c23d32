# Bench runs stopped with "timestep too small"

## 1. Failure

The divider deck could not find an operating point at the fast corner. The detector deck stopped at 10.99 ns, and again at 24.99 ns with a 2 ps step limit, with "Timestep too small" on the 0 V source that tied vss to ground.

## 2. Cause

At the fast corner the dynamic nodes of the divider have no unique DC state. In the detector sweep the refd and div sources have breakpoints a fraction of a picosecond apart, and trapezoidal steps collapsed there.

## 3. Fix

Every timing bench starts from zero with a 100 ps supply ramp (`uic`) while restart is held, and uses node 0 as its ground. The detector bench integrates with Gear. A 0.5 ps step limit also passed but took 5 minutes instead of 1.
