# Injection sweep at N = 15 taking the tap_n point as neutral

## 1. Failure

The first three-ratio injection run at typical stopped at N = 15 with "lead never turns from 1 to 0 near the neutral point" (`python3 -m saplock.ring typical`, build/runs/ring_typical_first/typical_n15_sense). The close sweep had been placed around a neutral delay of 128 ps, 0.48 of the 266 ps cycle, where the sensor's decision is reversed, because that is the tap_n stable point. The tap_p point lay at 263 ps (0.99 of the cycle).

## 2. Cause

The whole-cycle sweep places its twelve pulses without the shifts they cause, so they land unevenly (7 ps to 29 ps apart at N = 15). The line of a stable point took the points within 1.5 spacings of it, and only two fell near the tap_p point, so that point was dropped and the tap_n point was the only one left to choose. At N = 18 the same rule had held by chance.

## 3. Fix

The whole-cycle run takes the points within 2.5 spacings of each stable point, and every run now refuses a neutral point more than a quarter cycle from the tap_p rise.
