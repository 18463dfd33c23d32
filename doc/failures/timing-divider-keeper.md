# Divider miscounted with a keeper on the first bit

## 1. Failure

With a weak PMOS keeper on the first bit's output, gated by the bit's own input-stage node, the divider counted 1, 4, 5, 6, 7, 8, 9, 12 after release. A second version, clocked so that it acted only while the clock was low, broke the forced terminal count and the count ran to 27 before the first output.

## 2. Cause

The input-stage node is the complement of the output only while the clock is low. While the clock was high the keeper fought the output stage and left the output at 0.12 to 0.26 V, and that partial level clocked the next bit twice. At the terminal count the same node no longer follows the output, because the count input also drives it, and the keeper pulled the forced bit back.

## 3. Fix

The keeper was removed. While restart is high every node of the counter is driven, which covers standby. A dynamic node floats only between the fall of restart and the releasing pulse, one reference period.

## 4. Note

Keepers that hold without fighting the evaluation were added later. They are described in the note "Divider keeper discharged x before y evaluated".
