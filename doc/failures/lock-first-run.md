# First closed loop slipped at typical

## 1. Failure

The first transistor lock run at typical (ratio 18, fine code preset 3 LSB slow, 60 ps start-up phase step) pulled the phase in by injection, but the fine code then walked the wrong way, one LSB every four cycles, until the ring slipped a cycle against the divider near 150 ns. The run stopped with "edges ... fall on one grid point".

## 2. Cause

Two faults added up. The detector's lead output never rose above 0.22 V in the loop, so the integrator always read "ring fast" (see the detector note). The injection also held only about 0.08% at typical, and less at slow, because the pulse reached only part of the supply at the 21-fin switch.

## 3. Fix

The detector's decision node was isolated from the output load, and the injection was strengthened (23-fin switch, stronger pulser output stage). The lock run also checks that tracking moves the fine code at least 2 LSB towards the lock code and that lead takes both values before the final window, so a loop held by injection alone cannot pass.
