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

The hop sweep now takes a 64th of the fastest period of each chain and measures 4.6 periods at each code. With 9.2 measured periods, the hops of bands 48 to 63 (up) and 112 to 126 (down) at typical moved by up to 0.006 % and 0.004 %.

## 4. First window of each chain

The runs at typical and slow with these settings started the first window of each chain 1 ns after the release, as the tuning sweep does. The ring's period was still falling there, from 479.2 ps at 3.0 ns to 477.9 ps at 5.4 ns at band 48 at slow, and the first code of each chain read a frequency up to 0.08 % low. The hop up from band 0 at slow moved from 0.409 % to 0.339 % when the chain started 3.5 ns after the release, and the hop down from band 48 from 0.049 % to 0.011 %. The other hops of those two chains moved by up to 0.011 %. Every chain now starts its first window 3.5 ns after the release.

## 5. Time step at fast

At fast, the up chain of bands 80 to 95 stopped 71 ps into the supply ramp with "Timestep too small" on the band0 line, at a largest step of 4.13 ps, and stopped again at the same point when run alone. The chain of bands 112 to 126 stopped the same way at 70 ps. With a step 0.8 times as long it ran to the end. A chain that stops with a time step too small is now run once more on a step 0.8 times as long, in a folder whose name ends in _retry.
