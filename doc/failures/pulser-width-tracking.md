# Pulse width lost at the crossings of the ranges

## 1. Failure

The pulser bench on the pulser of be6adba gave a pulse of 39.5, 40.5 and 38.0 ps at typical, slow and fast, but 123.1 ps at ss, 0.665 V, -40 °C and 18.8 ps at ff, 0.735 V, 125 °C. With every wire doubled it was 47.0 to 57.1 ps. The pulse also clocks the correction sensor, which failed at both crossings (design review of the wire loads and crossings, finding WL-2): the long pulse drained both integrator nodes, and the short one left the latch clock at 0.22 V.

## 2. Cause

Stages 1 and 3 of the delay line fell through NMOS devices whose gate (vb) sat at 30.5 % of vdd from a resistor ratio, close to their threshold. Their current rises with temperature, which cancelled the plain gates' spread only for the sign-off pairings of ss with hot and ff with cold. At ss and -40 °C vb is 203 mV, under the raised threshold, so d1 and d3 fall on subthreshold current and late to d3 takes 81.5 ps against 26.6 ps at typical. At ff and 125 °C the same bias is well above the lowered threshold, and late to d3 takes 14.3 ps.

## 3. Fix

The width now comes from three plain stages built as ring stages are, every device a stack of two 20 nm gates. Each stage node carries the next stage and a dummy gate of 0.4 of it, as the cross pair loads a ring node, and stage 3 carries a heavier dummy that keeps d2, and so the refd tap, at the pulse centre. With the load mostly gate capacitance the width spreads 1.72 times over all twelve corners, against 2.35 times for 2-fin stacked stages with no dummy gate, because wire capacitance follows cap_scale and wire_scale while the stages' own speed does not. The NOR pull-down that ends the pulse went from 4 to 16 fins, so that the slow fall of the switch gate no longer adds to the width. The NAND, the late driver and the tap's first inverter were widened to keep the pulse centre and the tap near their old places. The resistor divider and its static current are gone, and the pulser draws 5.5 µW at typical against 8.6 µW.

The window is 25 to 50 ps at every corner. The widths below are schematic (transistor) figures of the pulser bench, from `make pulse-widths` at 5f18e99 and from the same bench with the pulser of be6adba.

| Corner | Before (ps) | After (ps) |
|---|---|---|
| typical | 39.5 | 34.1 |
| slow | 40.5 | 45.2 |
| fast | 38.0 | 27.4 |
| typical_wire2 | 52.5 | 35.1 |
| slow_wire2 | 57.1 | 47.1 |
| fast_wire2 | 47.0 | 27.9 |
| ss_cold | 123.1 | 36.7 |
| ff_hot | 18.8 | 32.8 |
| ss_hot_fast_passives | 34.5 | 44.4 |
| ff_cold_slow_passives | 44.2 | 27.7 |
| tt_passives_low | 36.5 | 33.8 |
| tt_passives_high | 42.5 | 34.3 |

The timing that the loop rests on is kept, as the next table shows for typical, slow and fast (`make pulser CORNER=...` at 5f18e99). refd stays within 0.4 ps of its old place against the pulse centre. rel rises at the same moment and ends 4 to 5 ps later, and the release starts from its rise.

| Figure (ps) | Typical before / after | Slow before / after | Fast before / after |
|---|---|---|---|
| pulse_centre_ps | 75.0 / 74.6 | 102.8 / 107.3 | 57.3 / 54.7 |
| refd_delay_ps | 123.7 / 123.7 | 178.8 / 183.3 | 89.8 / 87.5 |
| refd_delay_ps less pulse_centre_ps | 48.7 / 49.1 | 76.1 / 76.0 | 32.5 / 32.9 |
| rel_width_ps | 38.2 / 42.5 | 54.6 / 59.6 | 28.0 / 31.9 |

The blocks bench at typical (`signoff sim signoff/saplock.toml blocks --corner typical` at 5f18e99) gives beta 0.272 / 0.292 / 0.318 and a hold range of 0.108 / 0.101 / 0.093 % at N = 12 / 15 / 18, against 0.290 / 0.309 / 0.321 and 0.118 / 0.108 / 0.098 % at be6adba, because the typical pulse is 5.5 ps shorter. release_offset_ps is -3.09 (-3.33 before) and the sensor's skew from the neutral point at N = 18 is -0.87 ps (-2.38 before), with no wrong sign. The pulse at fast is 10.6 ps shorter than before, so beta and the hold range there can fall further than at typical. The blocks bench has not been run at slow, fast or the crossings on this pulser.
