# Hold range short of the lock-run start at slow and fast

## 1. Failure

With the real pulser, the hold range from the smaller peak of the correction stays below 0.12% at slow and 0.09% at fast at N = 18, while beta is held at 0.35 or less. The sizes kept give 0.103% at slow, 0.100% at typical and 0.079% at fast.

## 2. Cause

The correction curve is lopsided. On the late side of the neutral point (pulse after the edge, ring too fast) it peaks at 0.31 times beta times the pulse width at every corner, against 0.36 to 0.47 on the early side. Beta rises in proportion to the switch fins, so with beta at 0.35 and the pulse at its 40 ps limit the late peak can reach about 4.3 ps, which is 0.11% of the reference period. Beta also spreads over the corners (0.34, 0.32 and 0.26 at slow, typical and fast with a 23-fin switch), because the ring bias follows res_scale and the fast ring is stronger against the switch. A switch strong enough for the fast corner puts slow and typical above 0.35.

A second switch on another stage does not help. Its curve is the same one shifted by a multiple of an eighth of the cycle, and every available shift puts its opposite-signed peak on the stable slope of stage 1.

## 3. Fix

The pulse was widened to about 38 ps at every corner by starving the delay line harder, and its bias was lowered to 30.5% of vdd so that the fast corner gains width. The switch is 23 fins. Typical meets its target, and slow and fast remain short. Note that the late side limits a ring that starts fast. At slow it holds 3 fine LSB (0.081%) but not 4, and at fast it holds 4 fine LSB (0.052%) with margin. The early side holds 0.121%, 0.125% and 0.120% at slow, typical and fast.
