# Slow first edge after release

## 1. Failure

The first tap_p rise came 52 ps after the centre of the rel pulse at typical, so the released edge would have landed about a quarter of a cycle away from the injection neutral point.

## 2. Cause

The tap_n clamp was driven one gate after the tap_p clamp. While tap_n stayed high, the cross pair of stage 1 kept pulling tap_p low, so tap_p could rise only after the second clamp let go (57 ps). The 6-fin driver of the 300-fin clamp gate added another 30 ps.

## 3. Fix

The tap_n clamp gate (clamp_b) is now driven straight from the latch node, so it lets go first, and both clamp drivers have 24 fins. The release NMOS pair was widened to 12 fins. The delay from the rel centre to the first tap_p rise is now 25 ps at typical, 33 ps at slow and 22 ps at fast.
