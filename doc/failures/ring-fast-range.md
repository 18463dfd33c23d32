# Lowest frequency too high at the fast corner

## 1. Failure

With a band unit of 2.0 fF per node the ring covered 6.67 to 1.95 GHz at typical, but the last band reached only 3.38 GHz at the fast corner, against a limit of 3.0 GHz.

## 2. Cause

At the low end the bank capacitors dominate, so the fast corner gains both the faster devices (1.39 times) and cap_scale = 0.8 on the banks. The low end moved 1.73 times from typical, while the high end, set by device capacitance, moved only 1.29 times.

## 3. Fix

The band unit was raised to 2.65 fF with 3 switch fins per unit, and the fine bank was scaled with it. The last band now reaches 2.83 GHz at fast and the first band 4.82 GHz at slow. Note that the band step at band 0 is 2.04% at typical, slightly above the 2% aim, because the range now needs a bank of 3.1 times the fixed node capacitance.
