# Search that ends at the top of a band short of the next

## 1. Failure

With N times the reference between the top of band 15 and the middle of band 16 at typical, the search ends at band 15, fine 255, the ring is held there (within 1 ps of the reference grid), and lock is never declared. After 2048 cycles of one-sided late, lost rises and the same search runs again. A relock trial two hold ranges off at N = 13 met the same hole at band 47. The logic bench keeps this as the listed case search_short.

## 2. Cause

The band search decides each band bit with the fine code at its middle, so it relies on every band's fine range reaching the next band's middle. At the major carries of the band code the model's band weights do not add up: at typical bands 15, 47, 79 and 111 end up to 0.010 % short of the next band's middle, and at slow six bands end up to 0.139 % short. There the fine code saturates at 255, late never turns, and the lock rule needs two turns.

## 3. Fix

Not fixed. A hop out of INJECT was tried: from band 15, fine 255 it lands at band 16, fine 142, 0.224 % slow of the ring at typical, beyond the hold range, so the ring slipped and the hop's loss rule set cal_fail. By the model's tuning, the hop's fixed offset of 113 codes lands 0.15 % to 0.39 % off the code it left at several bands at typical and slow, also beyond the hold range, so the same hole can meet a drift in lock. Band weights that hold the overlap at every carry, or a hop offset taken per carry, are the levers.

## 4. Fix, later

A fine search that ends at a fine end (0 or 255, and not outward at an end band) now moves the band one step that way and searches the fine code again, at most twice, before injection starts. With the band switches widened, no band at typical or fast ends short of the next band's middle in the model any more, and bands 15, 47, 79 and 111 still do at slow, so the logic bench's case search_short now runs on the slow fit: the target between the top of band 15 and the middle of band 16, the fine search reaches 254 at band 15, moves on, and locks at band 16 714 cycles after reset release (logic bench at 1dc1744 with the model files of that commit). The case is no longer a listed miss. A cold start that meets such a band costs eight windows more, about 150 cycles.
