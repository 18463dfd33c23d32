# Relock slower than 40 cycles near the edge of the hold range

## 1. Failure

With the relock figure taken over a standby drift of the ring's free-running frequency from minus to plus the smaller-side hold range at each ratio (N = 12 to 18), and read against the reference grid, the logic around the model at typical relocked within 40 cycles only up to a drift of 0.074 % at N = 12, against a hold range of 0.149 % there (`relock_drift_pct` 0.074). At one hold range of drift the phase error never came within 10 ps in the 80 cycles after wake at most ratios, so `relock_cycles` was 80.

## 2. Cause

The injection alone holds the edge within 10 ps of the reference grid only while the correction needed stays below about 55 % (N = 12) to 77 % (N = 18) of its peak. Beyond that the fine code must move towards the ring's new frequency, and the integrator moves it one LSB per 32 decisions, starting 16 cycles after the release. A hold range is 4 to 27 fine LSB, so the walk takes hundreds of cycles.

## 3. Fix

A wake from standby runs the integrator in a gear for its first 24 decisions: GEAR_FRAC 0, one fine LSB per decision. After that the accumulator's five fraction bits (TRACK_FRAC 5) return, so the tracking bandwidth in lock is unchanged. A gear of half an LSB per decision (GEAR_FRAC 1) was not enough at fast, where a hold range is up to 27 LSB: 65 cycles at N = 12. A cold start, a new search and a start from reset with bench codes preset keep the normal gain.

The figures below come from the model parameters under tests/cases, with every drift, wake phase (0.1, 0.5 and 0.9 of a cycle) and ratio, the drift search bisecting four times over 0 to 2 hold ranges.

| Corner  | Relock before (cycles) | Relock after (cycles) | relock_drift_pct after (%) | Smallest drift over hold range |
|---------|------------------------|-----------------------|----------------------------|--------------------------------|
| typical | 80 (no relock)         | 36                    | 0.112 (N = 18)             | 1.12                           |
| slow    | not run                | 29                    | 0.118 (N = 17)             | 1.12                           |
| fast    | not run                | 38                    | 0.106 (N = 18)             | 1.00 (N = 12, fast side)       |

The runs are in build/runs/relock_nogear (GEAR_CYCLES 0) and build/runs/relock_typical, relock_slow and relock_fast of the logic branch. The directed bench checks the gear's steps and its end on a wake, and the integrator's own bench checks the stride.

## 4. Second failure: the measured curve at N = 12

With the correction curve measured at N = 12 at its own lock codes (the injection bench at three ratios), the hold range there is 0.122 % at typical, not the 0.149 % that the curve of N = 18 gave. In the blocks bench at typical the wakes at plus one hold range (a fast ring) at wake phases 0.5 and 0.9 never relocked at N = 12, and `relock_drift_pct` fell to 0.107 % (0.875 of the hold range). The gear of 24 decisions ended before the fine code had reached the ring's new frequency, and the loop then lost lock and searched again. The same run also left N = 16 without a cold start, because the relock trials of N = 15 left their standby drift on the ring model of the next ratio (a bench fault, mended in saplock/logic_cases.py).

The gear now lasts 40 decisions. At N = 12 with the typical fit of that blocks bench run, relock is 30 cycles and the largest drift that relocks is 0.137 %, 1.125 hold ranges (logic around the model at GEAR_CYCLES 40 against 24, otherwise the same).

## 5. Third failure: a gear that outlasts the crossing

A gear of 40 decisions brought N = 12 back at typical but left N = 18 at plus one hold range beyond 40 cycles, because a whole-LSB step a decision after the code has crossed the ring's frequency dithers the phase past the 10 ps window. The gear now ends at the first decision after its twelfth that differs from the twelfth, or after 40 decisions. The settle count was chosen on the fits of the blocks bench at all three corners with the injection measured at N = 12, 15 and 18 (runs of this change outside the sign-off run, the logic around each fit with the count as a define):

| Gear (decisions, settle count) | typical | slow | fast |
|---|---|---|---|
| 24, no early end | 80 (N = 12) | 28 | not run |
| 40, 4 | 30 | 47 (N = 18) | 34 |
| 40, 10 | 80 (N = 12) | 28 | 34 |
| 40, 12 | 31 | 28 | 34 |
| 40, 16 | 80 (N = 18) | 28 | 34 |

Relock in cycles, worst over N = 12 to 18, three wake phases and a standby drift of up to one hold range either way. Only a settle count of 12 meets the row at every corner, and its neighbours each miss at one corner, so the relock row at a full hold range of drift has little margin. The pending list carries it (relock_margin).

## 6. Fourth failure: whole-LSB overshoot with no drift

With the ring's starving devices widened, the banks scaled up and the floorplan's wire loads, the blocks bench gave relock in 54 cycles at slow (N = 13 to 16) and 80 at fast (N = 13, one hold range of drift). At slow the wake with no drift at all was the slow one. The trace of the logic around the slow fit at N = 15 showed the gear stepping the fine code a whole LSB a decision from the kept code, overshooting by up to 4 LSB because the phase answers a code step over several cycles, and ending on the settle-count rule at 4 LSB off, where the phase error sat at 10.2 ps until the normal tracking walked it back.

The gear now halves its step at every reversal of the decision after its first 4 decisions (GEAR_SETTLE 4), down to the one fraction bit of lock, and still lasts at most 40 decisions. A ring that drifted far is walked at a whole LSB a decision until the decision turns, and one that did not drift settles without a limit cycle. On the fits of the blocks bench at each corner (runs of this change outside the sign-off run, the logic around each fit with the gear rule swapped):

| Gear rule | typical | slow | fast | fast, wire_scale 2 |
|---|---|---|---|---|
| settle count 12, whole LSB | 30 | 54 (N = 13) | 80 (N = 13) | 80 (N = 12) |
| settle count 12, half LSB | 35 | 31 | 41 | 80 (N = 12) |
| halving after 1, 4 or 8 decisions | 30 | 28 | 34 | 80 (N = 12) |
| halving after 12 decisions | 30 | 28 | 40 (N = 14) | 80 (N = 12) |

Relock in cycles, worst over N = 12 to 18, three wake phases and a standby drift of up to one hold range either way. The result no longer depends on the settle count between 1 and 8.

The blocks bench runs after the divider's resizing gave new fits, on which the halving gear of 40 decisions relocked in 40 cycles at fast (N = 14), on the row's limit. A gear of 48 decisions gives:

| Gear (settle count, decisions) | typical | slow | fast | typical, wire_scale 2 | fast, wire_scale 2 |
|---|---|---|---|---|---|
| halving after 2, 4, 6 or 8, 40 | 30 | 28 | 40 (N = 14) | 37 | 80 (N = 12) |
| halving after 2 or 4, 48 | 30 | 28 | 35 | 37 | 80 (N = 12) |
| halving after 6 or 8, 48 | 30 | 28 | 35 or 40 | 80 (N = 18) | 80 (N = 12) |

The gear now halves after 4 decisions and lasts at most 48. At fast with doubled wires the wake at one hold range of drift at N = 12 fails with every rule; the margins page records it.

## 7. Fifth failure: a drift of 1.5 hold ranges loses lock on wake

Around the fits of the sign-off run of 3438e27, a wake with the ring 1.5 hold ranges fast lost lock at slow and fast (outside 19 to 25 cycles after the wake, lost at 29 to 33) and searched the whole band range, 400 to 520 cycles. The integrator waited 16 cycles after the release before its first decision, so the ring beat for 16 cycles before the gear could move, and the window flag ran out soon after.

After a wake the integrator now waits 4 cycles (WAKE_HOLD), which is what the released edge needs to settle; a cold start, a new search and the lock bench's preset keep the hold of 16. The gear's 48 decisions count from the shorter hold. The relock row is now the worst over a standby drift of 0, ±0.5, ±1.0 and ±1.5 hold ranges, at three wake phases and every ratio. Around the committed fits (logic bench --figures at 8a90723, tests/cases/model_*.json) it gives 24, 23 and 29 cycles at typical, slow and fast, and the largest drift that still relocks within 40 cycles is 1.75, 1.625 and 1.625 hold ranges. Around the crossing fits of doc/crossings.rst it gives 21 to 38 cycles (38 at ff, 125 °C, N = 12, the wake at +1.5 hold ranges), and at ff, -40 °C with the slow corner's passives 23 cycles where the 16-cycle hold gave 80. With every wire doubled at slow it still fails at every drift (the sensor's skew, pending wire_margins).
