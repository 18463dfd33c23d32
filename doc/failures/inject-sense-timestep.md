# Injection sweep stopped by the time step at the fast corner

## 1. Failure

With the correction sensor on the ring bench, the whole-cycle injection sweep at the fast corner stopped at 5.099 ns with "Timestep too small" on a node of a band-code driver (`python3 -m saplock.ring fast`, build/work/ringsense/fast2/fast_inject/waves.log). The same sweep without the sensor ran at a largest step of 3 ps at every corner.

## 2. Cause

The run stopped about 20 ps after the first swept pulse fell, which is where the sensor's latch regenerates. At -40 C and 0.735 V its edges are the fastest of the bench, and the step control of the trapezoidal method failed there. The node named in the message is only where the solver gave up.

## 3. Fix

An injection run that stops with "Timestep too small" is repeated once with a largest step of 2 ps, in a folder named with _retry, and its figures are used in place of the first run's.
