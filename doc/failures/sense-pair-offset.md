# Correction sensor zero moved 5 ps by threshold offsets

## 1. Failure

With a 20 mV sigma threshold offset on every device of the correction sensor, seed 6 of the typical run (`python3 -m saplock.sense typical --seeds 8 --folder build/work/sense/seeds`) put the decision zero 5.16 ps before the neutral point, and the zero of b - a 3.56 ps before it. The nominal sensor is 0.95 ps early. The aim is a spread well under 2 ps.

## 2. Cause

Seed 6 drew +35.5 mV on Nia and -51.1 mV on Nib, a pair difference of 87 mV (3.1 sigma of a difference). The pair compares tap_p with tap_n while the injection switch shorts them, which flattens their difference near the crossing to about 25 mV per ps, so the pair alone moves the zero by about 3.5 ps. The StrongARM input pair adds its own offset over the integrator gain (24 mV of b - a per ps at typical), which moved seed 2 by 1.8 ps with the analog zero on the neutral point. Every device draws its own 20 mV whatever its size, so wider devices do not help.

## 3. Fix

The steering pair (Nia1 to Nia4, Nib1 to Nib4) and the latch input pair (Nla1 to Nla4, Nlb1 to Nlb4) are each built of four separate 1-fin devices a side, so every side averages four draws. The sensor now holds 46 devices. The seeds below were run at typical (`python3 -m saplock.sense typical --seeds 8 --folder build/work/sense2/typical`), where the nominal skew is -1.34 ps. The close sweep has a 1 ps grid within 3 ps of the neutral point and the next points 6 ps out, so a zero beyond 3 ps is known only to within 1.5 ps. Seeds 4, 5 and 7 were run again with a 0.5 ps grid reaching 5.5 ps early (build/work/sense2/seed4_half, seed5_half and seed7_half), where the nominal reads -1.59 ps.

The skew of each seed is listed below, with the differences of the side means of the two pairs.

| Seed | Skew (ps) | Steering pair (mV) | Latch input pair (mV) |
|---|---|---|---|
| 0 | -0.60 | -9.2 | +10.0 |
| 1 | -1.34 | -0.5 | +5.0 |
| 2 | +0.17 | -17.3 | -1.2 |
| 3 | +0.17 | +0.9 | +9.7 |
| 4 | -3.18 (-2.37 on the fine grid) | +13.0 | -12.3 |
| 5 | -3.19 (-2.37 on the fine grid) | +2.3 | -9.3 |
| 6 | -0.59 | -18.5 | +13.0 |
| 7 | -3.18 (-2.37 on the fine grid) | -6.2 | -21.2 |

The worst seed lies 1.85 ps from the nominal on the coarse grid and 0.8 ps on the fine one, against 4.2 ps before. The seeds with the largest early skews have a negative latch input offset, and seeds 4 and 5 also drew 58 mV and 28 mV across the single cross-coupled PMOS and NMOS pairs of the latch. Splitting those pairs into 1-fin devices as well would take the next share, and has not been tried.
