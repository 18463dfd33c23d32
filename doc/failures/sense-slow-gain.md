# Correction sensor zero 2.4 ps early at the slow corner

## 1. Failure

At slow (`python3 -m saplock.sense slow --folder build/work/sense/slow2`) the decision turned 2.45 ps before the neutral point, outside the 1.5 ps allowed. The zero of b - a read at the fall of the pulse was 0.91 ps early. At typical and fast the decision skews are -0.95 and -1.41 ps.

## 2. Cause

The gain is not what sets the skew. With the pairs split into 1-fin devices and a 4-fin NOR pull-up, the slow skew was -2.93 ps (build/work/sense2/r1_C). Smaller integrating capacitors (1.5 fF), which raised the gain from 16.8 to 21.4 mV per ps, left it at -2.89 ps (build/work/sense2/r1_B against r1_A). A PMOS that lifts the tail once the pulse has fallen, so that the pair stops drawing charge from a while tap_p is high, left it at -2.85 ps (build/work/sense2/r1_A against r1_C).

The decision is set by the charge that reaches a and b before the latch has regenerated. The tail conducts from the point where the pulse rises past its threshold to the point where it falls back, and the pulse rises fast and falls late, so that window is centred after the injection's own. The plain clock inverter trips near half of vdd, and at 0.665 V and 125 C the latch then takes several picoseconds more to decide, so the last part of the window, in which tap_p is already high and a is being discharged, counts in full. The zero moves early by the time the window's centre moves late.

## 3. Fix

The clock inverter trips high (a 2-fin PMOS over a stack of two 1-fin NMOS), so the latch decides early in the pulse fall. The slow skew went from -2.93 to +0.37 ps (build/work/sense2/r2_D). Weaker skews of the same inverter, each with a 6-fin latch tail, gave -1.32 ps (a 1-fin PMOS over the stack, build/work/sense2/r2_E) and -1.30 ps (a 2-fin PMOS over one 1-fin NMOS, build/work/sense2/r2_F). At fast the pulse falls in a few picoseconds, so the trip point moves the zero much less there. An NMOS that also pulls the tail up from the latch clock, to end the window as the latch fires, moved the slow skew back to -0.40 ps (build/work/sense2/r3_G_slow), because the high-tripping clock also falls late in the pulse rise and the device then holds the tail up at the start of the window. It was not kept.

On the netlist that was kept the decision skews are -1.34 ps at typical, +0.32 ps at slow and -1.53 ps at fast (build/work/sense2/typical, build/work/sense2/slow and build/work/sense2/fast). The fast figure is 0.03 ps outside the 1.5 ps allowed, and a close sweep on a 0.5 ps grid put it at -1.75 ps (build/work/sense2/fast_half). At fast the zero of b - a read at the pulse fall is itself 1.26 ps early, so the rest lies in the window of the integrator and not in the latch.
