# Correction sensor zero 3.6 ps early with replica switches

## 1. Failure

The first correction sensor integrated each tap on its own: a 1-fin copy of the injection switch, gated by the pulse, discharged a precharged node while its tap was low, one node for tap_p and one for tap_n, and a StrongARM compared the two at the end of the pulse. At typical (`python3 -m saplock.sense typical --folder build/work/sense/dev1`) its decision turned at -7.47 ps against a neutral point of -3.83 ps, a skew of -3.64 ps. Its sign was right from the early correction peak to the late one, and it gave 31 mV of b - a per ps.

With 4 fF integrating capacitors in place of 1.5 fF the same circuit gave only about 12 mV per ps, which puts a 28 mV latch offset at more than 2 ps.

## 2. Cause

Each copy compares its own tap with a fixed level, the pulse less a threshold (about 0.45 V), and not tap_p with tap_n. Stage 1 is not symmetric around its crossing: tap_n falls before tap_p rises, and the two meet near 0.27 V, 3.7 ps ahead of the tap_p rise at vdd/2. The injection's neutral point sits where the differential crossing is at the centre of the pulse (-3.7 ps), while the copies weigh the times at which each tap passes 0.45 V.

## 3. Fix

The integrator is a differential pair on tap_p and tap_n whose tail is gated by the pulse. It steers the tail current by the sign of tap_p - tap_n, so the window is the pulse and the comparison is the differential crossing itself.
