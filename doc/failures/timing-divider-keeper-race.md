# Divider keeper discharged x before y evaluated

## 1. Failure

The first keepers of the ripple bits were enabled by a copy of the bit clock delayed by two inverters (ckd). At the fast corner and 6 GHz, ratio 12 (build/work/timing/dev_fast/divider_12_6.00ghz), bit 1 toggled once after restart and then stayed low, so div never rose.

## 2. Cause

At the fast corner ckd rose about 10 ps after the bit clock. The x keeper pulled x low while y was still falling, y stopped near 0.4 V, and the y keeper, which was gated by x and q, then pulled y back high. A delay chain cannot separate the end of the evaluation from the start of the keeper at every corner.

## 3. Fix

x and y are each held only at the level they already have, sensed through their own minimum inverter (xb and yb). The x keeper and the y pull-down keeper act only while the clock is high, and the y pull-up keeper only while x is low. None of them is on while y evaluates, and each one switches off before the precharge. The output q of every TSPC stage has a keeper that acts only while its clock is low. Bit 0 and the retiming flop rest with the clock low whenever the ring is stopped (tap_p is clamped low), so they need only that q keeper. Ratios 12 and 17 then counted right at 6 GHz at the fast corner.
