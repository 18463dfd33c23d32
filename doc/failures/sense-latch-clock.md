# Correction sensor at the crossings, and a latch clock of its own

## 1. Failure

With the pulser of be6adba, the sensor bench stopped at two crossings of the specification's ranges. At ss_cold (ss, 0.665 V, -40 °C, passives 1.2) the pulse was 125 ps wide, the tail drained both integrator nodes (a and b ended at 0.052 and 0.103 V at the first pulse), the latch input pair had no gate drive, and lead turned 408 ps after the pulse. At ff_hot (ff, 0.735 V, 125 °C, passives 0.8) the pulse was 19 ps wide, and the latch clock, the inverted pulse, was low for 10 ps and reached only 0.22 V, so a latch output never recovered and lead never turned.

## 2. Cause

Both faults follow from the pulse width, which spanned 19 to 124 ps over the ranges (doc/failures/pulser-width-tracking.md), and from a latch whose reset lasts exactly as long as the pulse.

## 3. Fix kept

The pulse width now comes from plain stages loaded like ring stages and stays within 25 to 50 ps at every corner and crossing. With it the sensor of be6adba decides in time at both crossings. The table gives schematic figures of the sensor bench at N = 18 (`python3 -m saplock.sense CORNER` at commit 3438e27).

| Corner | Pulse width (ps) | Decision after the pulse (ps) | Sensor skew (ps) | Sign errors |
|---|---|---|---|---|
| ss_cold | 36.5 | 53.3 | +1.77 | 0 of 9 |
| ff_hot | 32.8 | 43.5 | -2.96 | 0 of 9 |
| ss_hot_fast_passives | 44.3 | 50.8 | -0.56 | 0 of 11 |
| ff_cold_slow_passives | 27.6 | 33.1 | +0.08 | 0 of 11 |
| tt_passives_low | 33.7 | 38.5 | -0.63 | 0 of 12 |

At slow_wire2 the same bench stopped with "lead never turns from 1 to 0 near the neutral point", so the sensor's zero lies outside the bench's close grid there (pending wire_margins). tt_passives_high was not run.

## 4. Attempt not kept: a latch clock of the sensor's own

The latch was given its own clock, ck = NOR(pulse, fb), with a flag fb set by the pulse, cleared while the reference is low and held by a weak stacked keeper, so that the latch is held in reset from the reference's fall until the pulse has ended and fires on a full-swing edge. A floor on the integrator's common mode (a symmetric NOR on a and b driving a PMOS mirror that refills both alike once both fall below 0.36 to 0.43 V) and latch outputs buffered into a set-reset NOR pair, which removed the held state's pull on the latch (the 1.6 ps hold band at typical and over 8 ps at slow fell to 0.36 and 0.77 ps), came with it.

On the sensor bench it decided within 150 ps at every corner and crossing (ss_cold 73.7 ps, ff_hot 49.1 ps, slow_wire2 130.7 ps). Merged with the present pulser and divider, it kept relock (30 and 29 cycles at typical and slow) and the mismatch residual (0.058 %), but the lock bench at slow gave a model agreement of 20.1 % against the row's 20, and every fast run of the blocks and lock benches stopped with "Timestep too small" at the ring's release (1.9665 ns), even with injection runs repeated at a 1 ps step. It was not kept. The sensor's decision zero at slow also moved 5.5 ps early, because the latch reads b - a 5.2 ps after the pulse's mid-fall, while the tail still draws charge on the slow pulse's fall.

The stall was traced by hand on copies of the fast release run (ring testbench, one change a run). The sensor was idle when the step collapsed: the pulse had just begun to rise, the ring's stop node was falling and the stages overshot the rails by up to 93 mV as the ring was released, and the solver named a singular matrix at the pulser's dummy gates. No one device of the new sensor caused it. Adding 0.3 fF on refb made the sensor of be6adba stall too, and the unchanged deck ran through at a largest step of 2.9 ps or less. The release at fast therefore sits close to a convergence failure whatever sensor is used, and femtofarads on refb or the pulse decide whether it is hit.

A second attempt should start from the release run at fast (a repeat at a shorter step, as the injection runs have, or a release whose edges do not overshoot the rails) and then move the sensor's read point ahead of the pulse's fall, so that the zero at slow stays where it was.
