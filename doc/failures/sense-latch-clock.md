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

## 4. Attempt 1, not kept: a latch clock of the sensor's own

The latch was given its own clock, ck = NOR(pulse, fb), with a flag fb set by the pulse, cleared while the reference is low and held by a weak stacked keeper, so that the latch is held in reset from the reference's fall until the pulse has ended and fires on a full-swing edge. A floor on the integrator's common mode (a symmetric NOR on a and b driving a PMOS mirror that refills both alike once both fall below 0.36 to 0.43 V) and latch outputs buffered into a set-reset NOR pair, which removed the held state's pull on the latch (the 1.6 ps hold band at typical and over 8 ps at slow fell to 0.36 and 0.77 ps), came with it.

On the sensor bench it decided within 150 ps at every corner and crossing (ss_cold 73.7 ps, ff_hot 49.1 ps, slow_wire2 130.7 ps). Merged with the present pulser and divider, it kept relock (30 and 29 cycles at typical and slow) and the mismatch residual (0.058 %), but the lock bench at slow gave a model agreement of 20.1 % against the row's 20, and every fast run of the blocks and lock benches stopped with "Timestep too small" at the ring's release (1.9665 ns), even with injection runs repeated at a 1 ps step. It was not kept. The sensor's decision zero at slow also moved 5.5 ps early, because the latch reads b - a 5.2 ps after the pulse's mid-fall, while the tail still draws charge on the slow pulse's fall.

The stall was traced by hand on copies of the fast release run (ring testbench, one change a run). The sensor was idle when the step collapsed: the pulse had just begun to rise, the ring's stop node was falling and the stages overshot the rails by up to 93 mV as the ring was released, and the solver named a singular matrix at the pulser's dummy gates. No one device of the new sensor caused it. Adding 0.3 fF on refb made the sensor of be6adba stall too, and the unchanged deck ran through at a largest step of 2.9 ps or less. The release at fast therefore sits close to a convergence failure whatever sensor is used, and femtofarads on refb or the pulse decide whether it is hit.

The design of attempts 1 and 2 is kept on the local branch sense, that of attempt 3 on sense3.

## 5. Attempt 2, not kept: the same sensor on mended benches

The stall was taken up first (doc/failures/fast-pulse-stall.md). It sits on the edge of convergence near every pulse at fast, and no device or simulator setting removes it for good, so the benches now repeat a stalled run once with the trapezoidal rule damped (xmu 0.4). With that repeat the sensor of attempt 1 runs through at fast: its injection runs at N = 12, 15 and 18 stalled and passed on the repeat (blocks bench at fast, branch sense2 at 31e65b8). The blocks bench then stopped in the sensor's figures at N = 12 and N = 15, because the sensor grid's pulses landed up to 10 ps early of their plan and bunched within 2 ps (from the whole-cycle curve, which is sparse there), so that too few points lay near the neutral point. The neutral line now widens its span where that happens (877d292), and with it the bench at fast still stopped at N = 12 with 3 points within 9 ps of the neutral point (blocks bench at fast, branch sense2 rebased on 877d292), so attempt 2 has no row figures at fast.

On the sensor bench at N = 18 (schematic, `python3 -m saplock.sense CORNER` on branch sense2 at 31e65b8) the decision came 92 ps after the pulse at slow against 64 ps for the present sensor, and its zero lay 2.39 ps early of the neutral point against 0.12 ps (present sensor at 877d292). The analog zero of b - a lay within 0.3 ps of the present sensor's at slow (-1.13 against -1.44 ps), so the move is in the latch's reading. Power rose from 0.49 to 1.20 uW at slow.

## 6. Attempt 3, not kept: the present sensor with only the latch clock changed

To find which part moves the zero, the present sensor was given the flagged clock ck = NOR(pulse, fb) alone, with the pull-up stack as strong as the inverter it replaced, and kept its integrator, its precharge and its set-reset NAND pair (branch sense3, one commit on 35d916a). On the sensor bench at N = 18 its zero lay 2.72 ps early at slow and 1.49 ps early at fast, against 0.12 and 0.38 ps for the present sensor, with decisions 70 and 35 ps after the pulse (64 and 30 ps) and 0.86 and 0.90 uW (0.49 and 0.51 uW). The flagged clock alone therefore moves the zero early at slow by as much as the whole of attempt 1, which is the direction that already stops the blocks bench at slow with every wire doubled. It was not run on the blocks or lock benches.

## 7. Where this leaves the sensor

The sensor is unchanged, so its zero, beta and hold range are those of the blocks bench in the sign-off run of 3438e27 (schematic), given in the table below.

| Corner | Skew at N = 12 / 15 / 18 (ps) | beta at N = 12 / 15 / 18 | Peak hold range at N = 12 / 15 / 18 (%) |
|---|---|---|---|
| typical | +0.48 / -0.69 / -0.84 | 0.272 / 0.292 / 0.319 | 0.108 / 0.101 / 0.093 |
| slow | +1.71 / -0.01 / -0.38 | 0.331 / 0.342 / 0.302 | 0.142 / 0.125 / 0.101 |
| fast | -0.38 / -0.17 / -0.94 | 0.233 / 0.271 / 0.313 | 0.083 / 0.080 / 0.078 |

The present sensor stays: its latch is reset during the pulse and fired by the pulse's fall through a high-trip inverter. With the pulse held at 25 to 50 ps it decides within the stated 150 ps in 23 of the 24 cases that `make sense-decisions` runs at c70a8e0 (slowest 111 ps at slow_wire2, N = 12, and 90 ps at slow, N = 18). At slow_wire2, N = 18 the bench's sweeps never saw lead turn from 0 back to 1, so it reads no decision time there. The three attempts agree that a latch held in reset until the pulse ends reads the integrator later and puts the zero 2.3 to 2.7 ps earlier at slow. The present sensor holds its last decision over a band of up to 8 ps at slow, which can move its zero read in rising order late, so part of the difference may be that band rather than the read point. Its zero read in falling order was not measured at slow in this work. A latch clock that keeps the read point, for example one taken from the pulser's NAND node ahead of the pulse's fall, needs a port from the pulser and is left open (pending sense_clock).
