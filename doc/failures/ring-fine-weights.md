# Fine code not monotonic in transient

## 1. Failure

The first fine bank used binary capacitors trimmed so that the small-signal weights were exactly binary (an AC check gave steps from 0.99 to 1.01 of the mean). In the ring at typical the step from code 7 to 8 was -0.16 of the mean step and the step from 127 to 128 was 2.4 times the mean.

## 2. Cause

The bits were not scaled copies of each other. Bits 0 to 3 had one switch fin, and the 0.15 fF plate wire was comparable to their capacitors, so the plate shunt ratio ran from 1.1 (bit 0) to 0.02 (bit 7) and the switch R*C from 1 ps to 4 ps. An open plate swings by the node swing divided by one plus its shunt ratio, and a large swing takes the plate below ground, where the open switch conducts. Each bit therefore lost a different share of its capacitance.

## 3. Fix

Every fine cell is now a scaled copy of one unit: its capacitor, its ideal plate shunt and its switch fins all scale with the weight, so the shunt ratio (0.555) and the R*C (2.4 ps) are the same for every bit. The unit is 0.187 fF of frequency weight. Bit 0 is a single unit on tap p3 only, and the bit 0 cell of the n3 bank is tied off as a dummy. The worst step is now 0.92 of the mean at typical.
