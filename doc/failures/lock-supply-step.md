# Lock lost on a millivolt step of the supply

## 1. Failure

On transistors at typical and N = 18 (bench/supply_step.sp, kept codes band 24 and fine 182, tracking from edge 18), a step of the IP supply 1 ns after reference edge 22 with a 1 ns ramp lost lock 17.8 reference cycles after the step's start at -1 mV and 10.8 cycles after it at -3 mV. Before `lost` the fine code moved one LSB, to 181, at -1 mV (on edge 34, six cycles before the loss) and not at all at -3 mV.

## 2. Cause

The ring's free-running period between the pulses follows the supply at 0.184 to 0.185 % of frequency per mV (slower for a lower supply), against a peak hold range of 0.094 % at these codes. A -1 mV step thus moves the ring about four times past the half hold range, and the pulses cannot hold it. At tap_p the arrival lateness grew from 3.5 ps to 7.6, 13.5 and 17.6 ps over the first three pulses after a -1 mV step and reached 100 ps on the 16th, where the ring slipped a period. At -3 mV it grew by 12 to 25 ps a pulse and slipped on the 6th. The integrator moves the fine code one LSB (0.014 %) per 32 decisions, while the code that the recovery found lies 16 LSB (-1 mV) to 41 LSB (-3 mV) away, so the divided edge left the detector's window and stayed outside it for 8 cycles long before tracking could follow.

## 3. Fix

No loop of this bandwidth can hold such a step, so the logic recovers instead. On `lost` it searches the fine code at the kept band over eight windows with injection off. In both runs the search stayed at band 24 and ended at fine 166 (-1 mV) and 141 (-3 mV), injection came back 169.8 and 162.8 cycles after the step, and every pulse read after the ring's release was within 3.4 ps of the reference grid (back within 10 ps at 172.8 and 165.8 cycles). The figures and the runs are on the supply-step results page.

## 4. Second failure: `locked` is not declared again within the run

Neither run declared `locked` again before its end, 268.8 cycles after the step and about 100 cycles after injection returned, although the phase held within 3.4 ps. The search ends on a code faster than the one tracking rests at. After a -1 mV step late stayed 0 (early) at every decision but one while the integrator walked the code from 166 to 169, and it had not turned by the end. After -3 mV the code walked from 141 to 143, late first turned on edge 253, and the code was back at 141 at the end. The lock detector needs two turns of late inside one window of 64 cycles with the code within 2 LSB of its anchor, so at one LSB per 32 decisions `locked` comes more than 100 cycles after injection returns.

Not fixed yet. The candidates are the wake gear (one LSB per decision for its first decisions) after a recovery as after a wake, or a search whose last decision allows for the offset between the detector's free-running zero and the loop's rest.
