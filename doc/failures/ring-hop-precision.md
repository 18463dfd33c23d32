# Band hop sweep too coarse at the tuning sweep's time step

## 1. Failure

The first hop sweep ran each chain of codes with the settings of the tuning sweep: a largest step of a 32nd of the chain's fastest period, 1.2 periods to settle and 2.3 periods measured at each code. At typical, the up hops of bands 0 to 15 moved by up to 0.056 % (0.026 % rms) against the same chain run with a 128th of a period and 4.6 measured periods (runs in build/probe). The hop limit is about 0.05 %, so the figure must be good to about 0.005 %.

## 2. Cause

The period that a run gives at a code depends on where its time points fall on the ring's edges, so each window carries an error that changes from code to code. Its mean (0.44 % of the frequency at a 32nd of a period, 0.09 % at a 64th, against a 128th) is shared by the two codes of a hop and drops out of the jump, but its scatter does not. Crossings found by a cubic through four points, in place of the linear interpolation, gave the same scatter, so the error lies in the simulated waveform and not in the crossing.

## 3. Fix

The following table compares the up hops of bands 0 to 15 at typical with the run at a 128th of a period and 4.6 measured periods. The runs marked with a star covered bands 0 to 31, and their CPU is not comparable.

| Largest step (period) | Measured periods | Largest change (%) | RMS change (%) | CPU (s) |
|-----------------------|------------------|--------------------|----------------|---------|
| 1/32                  | 2.3              | 0.056              | 0.026          | 100 *   |
| 1/32                  | 4.6              | 0.028              | 0.009          | 182 *   |
| 1/64                  | 2.3              | 0.014              | 0.007          | 178 *   |
| 1/96                  | 2.3              | 0.008              | 0.003          | 105     |
| 1/128                 | 2.3              | 0.005              | 0.002          | 161     |
| 1/64                  | 4.6              | 0.002              | 0.001          | 139     |

The hop sweep now takes a 64th of the fastest period of each chain and measures 4.6 periods at each code.
