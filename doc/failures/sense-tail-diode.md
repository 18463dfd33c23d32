# Correction sensor without gain when its tail was lifted by a diode

## 1. Failure

The differential integrator of the correction sensor had its tail source lifted by a 4-fin diode, so that its window would open where the injection switch turns on at the crossing. At typical (`python3 -m saplock.sense typical --folder build/work/sense/dev3`) b - a at the end of the pulse changed by only 1.9 mV per ps of pulse delay, against 23 mV per ps without the diode. The latch then decided on a few millivolts, and the analog zero lay 5.9 ps from the neutral point.

## 2. Cause

The injection switch shorts tap_p and tap_n for the whole pulse, so the higher tap stays between 0.4 and 0.6 V while the pulse is high. With the tail source about a threshold above ground, the pair gate needs more than about 0.5 V to conduct, and a and b barely moved until the last few picoseconds of the pulse.

## 3. Fix

The tail source is at ground again, and the tail has 2 fins with 2 fF on a and b. The cross-connected dummies added in the same run were kept, because they made the tap coupling into a and b equal (both rose by 25 mV during the pulse, where a alone had risen by 35 mV before).
