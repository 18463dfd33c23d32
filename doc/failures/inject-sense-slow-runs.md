# Correction sensor flip moving between runs at the slow corner

## 1. Failure

At slow the sensor's flip, read against the tap_p neutral point, differed between the runs of one injection sweep. At N = 12 (`python3 -m saplock.ring slow`, build/runs/ring_slow_second) the close run read lead 1 at -6.6 ps and 0 at +1.7 ps, while all seven pulses of the grid run, from -5.8 ps to +0.9 ps, read 0, so sense_skew_ps_n12 came out at -6.27 ps. An earlier run at fine code 93 (build/runs/ring_slow_first) gave +0.32 ps. At N = 18 the grid run read 0 at -2.6 ps where the close run had read 1 at -3.1 ps. The whole-cycle run places pulses near the neutral point in no set order.

## 2. Cause

The sensor holds its last decision over a band of inputs around its flip. Pulses swept 1.5 ps apart at the lock codes, first rising after an early pulse and then falling after a late one, gave these flips (build/work/slowgrid/slow_n12_hyst_0.5e-9 and build/work/typgrid/typical_n18_hyst_0.5e-9; the repeated grid is slow_n12_grid3 and the longer reference high time slow_n12_hyst_1.2e-9).

| Corner, ratio | lead 1 to 0, rising | lead 0 to 1, falling | Band held |
|---|---|---|---|
| slow, N = 12 | between +0.4 and +1.9 ps | between -7.2 and -7.5 ps | about 8 ps |
| typical, N = 18 | between -1.5 and 0.0 ps | between -1.6 and -3.1 ps | about 1.6 ps |

Every pulse of the slow run repeated the same decisions when the same grid was swept three times in one run, and a reference high time of 1.2 ns instead of 0.5 ns changed none of them, so the band is not a settling effect of the bench. Its cause inside the sensor was not looked for.

## 3. Fix

The sweep reads the flip only from pulses in rising order after an early one: the close points, and the grid, which now begins with a pulse 12 ps early of it. sense_skew_ps is therefore the flip from lead 1 to lead 0. The band itself is not measured by the sweep, and the phase-domain model does not hold it.
