# Ring period drifting after release

## 1. Failure

After release at 0.6 ns the ring period fell from 159.6 ps to 149.4 ps over 1.5 ns at band 0, which corrupted the first frequency window.

## 2. Cause

vbp was still settling. The first bias ran 64 uA through a 2 kOhm reference with a 100 fF decoupling capacitor on vbp, which gave a time constant near 0.8 ns with the gate load of the eight starving PMOS.

## 3. Fix

The decoupling capacitor was removed and the reference was changed to 1 kOhm with an 8-fin diode, which keeps vbp near 0.15 V at twice the current (0.09 mW). vbp now settles within 1.5 ns of power-up, and the ring bench releases the ring at 2 ns.
