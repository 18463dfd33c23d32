# Injection curve of the mismatch bench broken by its own pulses

## 1. Failure

The first sweep of the mismatch bench at typical, without offsets (build/work/mismatch/dev/nominal/sweep), placed a pulse every 4 ring periods and read each shift with a line through the two rises just before the pulse and the third and fourth rises after it. The curve it gave was not smooth. A pulse 1.3 ps after a tap_p rise read +11.1 ps while its neighbours read -0.3 and +4.5 ps, and the fit gave beta 0.91 and a late peak of 11.1 ps. The seed m01 gave the same shape (beta 0.87).

## 2. Cause

A 47 ps pulse that is centred just after a tap_p rise starts before that rise crosses mid-supply, so the rise just before the pulse is already moved by it. The line fitted through it had the wrong slope, and the error grew with each period after the pulse. At 4 periods the fourth rise after a pulse also carries the next pulse.

## 3. Fix

The line is fitted through the third and second rises before the pulse, and the shift is read on the second and third rises after it. Rebuilt from the same waveforms, the curve is smooth: beta 0.30, neutral lateness 3.9 ps, and peaks of 5.7 ps (early) and 4.2 ps (late) without offsets, with beta 0.29 for m01. The rises read this way are settled: the second and third rises after every pulse agree within 0.02 ps.
