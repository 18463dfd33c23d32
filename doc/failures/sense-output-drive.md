# Correction sensor output too slow for its wire

## 1. Failure

At slow with doubled wires, the blocks bench stopped because lead (the sensor's output) read 0.083 V, not a logic level, 400 ps after a pulse. Its fall took 337 ps from 90% to 10%.

## 2. Cause

The output NOR had a 1-fin pull-down, sized for the 1 fF wire of the first floorplan. The floorplan's wire from the sensor beside stage 1 to the logic is 5.2 fF, which becomes 12.5 fF with wire_scale = 2 and cap_scale = 1.2.

## 3. Fix

The NOR's pull-down devices went to 3 fins and its pull-up stack to 8, and the set-reset latch that drives it from 1 to 2 fins. The same run, repeated by hand on the changed sensor, gave a fall of 115 ps and rises of 112 to 130 ps. The latch's decision and so the sensor's zero are ahead of these stages.
