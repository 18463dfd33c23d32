# A beating ring declared locked

## 1. Failure

In the logic bench, a wake with the ring 1% off its kept frequency and a loop released on the second stable point both ended with locked high and the ring beating against the reference (cases wake_fast, wake_slow and second_point at typical).

## 2. Cause

The lock rules read only the sensor. In a beat the sensor's decision alternates with the beat, so the code stays within ±2 LSB, late turns and no one-sided count builds up. The detector's lead cannot tell either, since in lock it is constant at the sign of the detector's own skew.

## 3. Fix

The detector samples its own up and dn pulses a delay after refd and after div and gives outside, which is 1 when the divider's edge lies more than a window (51 ps at typical, 78 ps at slow, 38 ps at fast) from refd. In lock it stays low. A beat slips the divider by a ring period and the second stable point puts it half a period off, so outside rises. Lock needs outside low for all 64 cycles of its window, and eight cycles in a row with outside high raise lost.
