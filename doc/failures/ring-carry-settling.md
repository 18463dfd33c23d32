# Band steps misread at binary carries

## 1. Failure

The band sweep gave a step of 0.34% from band 63 to 64 and 1.69% from 64 to 65, against about 1.0% on either side, with a similar pair at band 32.

## 2. Cause

When a band switch opens, its plate starts at ground and needs about three ring periods to reach its running level, during which the frequency is up to 0.9% off. The sweep waited 0.6 periods after each code step, which was enough only where no large bit opened.

## 3. Fix

The bench now waits 2.5 more periods after any step that opens a band bit of weight 8 or more. The largest change between the first and last period of a window fell from 0.22% to 0.04%. Note that the same settling happens after a band hop in the closed loop, where it is about 3 periods long.
