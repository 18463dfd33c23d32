# Fine steps misread with a coarse time step

## 1. Failure

To cut the cost of the tuning bench, the fine sweep at band 0 was run with a larger maximum time step. With period/50 the smallest fine step over the mean read 0.47 at typical (`python3 -m saplock.ring typical --folder build/work/ring/r4_typical`), and with period/40 it read -1.37 at typical and -1.72 at fast (`python3 -m saplock.ring CORNER --only tuning --folder build/work/ring/t6_CORNER`), against 0.91 with a 1 ps step in build/work/ring/r1_typical.

## 2. Cause

One fine LSB is about 0.03 ps of a 144 ps period. With a time step coarser than about period/60 the transient's own period noise from one window to the next is of that size, so a code step could read as reversed. The band sweep does not see this, because a band step is about 70 times larger.

## 3. Fix

The fine sweep runs at period/70 (about 2 ps) with windows of 2 settling and 5 measured periods, and starts 1.5 ns after release. The smallest step reads 0.85, 0.88 and 0.96 of the mean at typical, slow and fast (build/work/ring/CORNER), while the band sweep stays at period/32.
