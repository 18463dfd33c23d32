# Codes at cal_fail one band short of the ring

## 1. Failure

A drift at 0.9 of the tracking slew past the fastest code, from a lock at band 1, ended with cal_fail at band 1, fine 0, although the loop had hopped to band 0 and walked the fine code to 0 there before it lost lock (logic bench case drift_past_end at typical).

## 2. Cause

A loss within the window of a hop fails on the end code of the band left, on the grounds that the band hopped to cannot hold the ring (a band gap). Here the band hopped to did hold the ring and the fine code followed it to the end of that band, so the band left was the farther of the two.

## 3. Fix

The loss rule keeps the codes it has when the fine code has gone on past the code the hop loaded (below 113 after a hop down, above 142 after a hop up), and goes back to the end of the band left otherwise. In a gap the fine code walks back from the hop's code, so the band_gap case still ends on the band left. With the fix the case ends at band 0, fine 0, cal_fail set 4267 cycles after the hop. The run without the fix is in build/cases_nofix of the logic branch.
