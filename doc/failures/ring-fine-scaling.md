# Fine carries grew after the fine bank was scaled

## 1. Failure

To bring the fine LSB under 0.02% at typical, every capacitor of the fine bank, the ideal plate shunts included, was scaled by 0.88. The fine code stayed monotonic, but the step at each carry grew with the bit: 1.34, 1.40, 1.44 and 1.44 of the mean step at codes 15, 31, 63 and 127 at typical, against 0.91 to 1.09 before (`python3 -m saplock.ring typical --folder build/work/ring/r3_typical`, against build/work/ring/r1_typical).

## 2. Cause

The shunt of the bit 0 and bit 1 cells is their plate wire and switch drain alone, which do not scale. Scaling every capacitor raised the shunt ratio of the small cells more than that of the large ones, so the cells were no longer scaled copies, and the small bits lost a larger share of their weight.

## 3. Fix

The coupling capacitors are scaled by 0.92 and the ideal shunts are kept at their old values. Each cell's total shunt then stays at the same share of its capacitor (0.60), so the weights are binary again. The largest fine step is 1.20, 1.12 and 1.15 of the mean at typical, slow and fast, and the LSB is 0.0200% at typical (`python3 -m saplock.ring CORNER --folder build/work/ring/CORNER`).
