# Highest frequency lost at the slow corner with the floorplan's wire loads

## 1. Failure

The wire loads of the ring nodes were raised from 1 fF to the floorplan estimate (4.0 to 4.2 fF, with 3.4 fF more on each tap towards the divider and output buffer). The first band at fine 0 then ran at 4.81 GHz at slow, against 5.04 GHz before, and with every wire doubled (wire_scale = 2) at 4.46 GHz, under the 4.5 GHz of range_high. These are single runs of the ring's end codes (ring.ends) at slow and at slow with wire_scale = 2.

## 2. Cause

At the first band the node capacitance is the stages' own and the open banks' plates, about 71 fF at slow, so every femtofarad of wire costs about 1.4 % of f_high. At slow the stage also runs short of headroom at 0.665 V across the two-gate starving stack, which a smaller bias resistor hardly changes (0.9 kohm and 0.8 kohm gave 4.48 and 4.50 GHz with doubled wires).

## 3. Fix

The starving PMOS were widened from 440 to 600 fins, which lifted f_high at slow with doubled wires to 4.86 GHz. This also raised the last band at fast to 3.02 GHz, over the 3.0 GHz of range_low, so the band and fine capacitors were scaled up by 1.10 together, which keeps the band weights binary and the fine range in band steps. The switch fins were kept, so R*C rose by the same factor, to about 4.4 ps. With both changes the ring's end codes gave, at wire_scale = 1, f_high 5.22 GHz at slow and f_low 2.85 GHz at fast (scaled by 1.085 in that trial run), and 4.84 GHz at slow with doubled wires. The bench figures of the changed ring are in the datasheet's section on wire loads.
