# Detector decision lost inside the closed loop

## 1. Failure

The detector passed its own benches, but in the closed transistor loop at typical (build/work/detfix/dbg.sp, 38 ns) lead never rose above 0.22 V. The tracking integrator therefore read "ring fast" in every cycle.

In the first compared cycle refd led div by 24 ps. The arbiter chose up first, and the lead flop output late fell at 26.17 ns during the sample pulse. It rose again at 26.21 ns, just after sample fell.

A second fault was reported from the same run: from the second compared cycle on, up appeared to rise 71 ps after refd while dn followed div by 11 ps. This is not a detector fault (section 4).

## 2. Cause

The TSPC lead flop drives late only while sample is high. Between samples late floats and is held by a weak keeper. The keeper was driven from lead itself, which is the output of the NOR that clears the decision with restart. In the loop lead carries 2 fF of wire and a logic input, and the NOR with its stacked one-fin pull-up needs more than the 37 ps sample pulse to move it. When sample fell the keeper still saw the old lead level and restored late. The detector bench had only 1 fF on lead, where the NOR was just fast enough.

## 3. Fix

The NOR now drives an internal node (hold) that carries only the keeper gates and a one-fin inverter. A two-fin inverter after it drives lead, so the load on lead no longer slows the feedback. The NOR pull-up devices are two fins wide. The change adds two inverter delays to lead, which is read a whole reference cycle later.

The detector bench and the skew bench now load lead as the loop does, with 2 fF of wire and a logic input. Two netlist tests check that no gate inside the detector is connected to lead and that lead is driven by one inverter.

The loop run at typical was repeated with the fixed detector, once as generated and once with the reference phase step of section 4 removed (build/work/detfix/dbg_nostep.sp). The table below gives the decision in each compared cycle. Lead was read from 1 ns after the later edge to the next refd edge. In the first cycle hold rose 15 ps before sample fell.

| Run | refd rise (ns) | div rise (ns) | div less refd (ps) | lead |
|---|---|---|---|---|
| dbg.sp | 26.099 | 26.124 | +25 | 1 |
| dbg.sp | 30.159 | 30.128 | -31 | 0 |
| dbg.sp | 34.159 | 34.132 | -27 | 0 |
| dbg_nostep.sp | 26.099 | 26.124 | +25 | 1 |
| dbg_nostep.sp | 30.099 | 30.123 | +24 | 1 |
| dbg_nostep.sp | 34.099 | 34.121 | +22 | 1 |

The detector and skew benches, with the loop load on lead, give the figures below at the three corners. The skew limit is 3 ps.

| Corner | Detector zero (ps) | Pulse centre (ps) | Skew (ps) |
|---|---|---|---|
| typical | -0.56 | 42.0 | -0.05 |
| slow | -0.54 | 52.1 | 1.84 |
| fast | -0.07 | 35.2 | -0.69 |

## 4. Note

The lock deck applies a start-up phase step of 60 ps to the reference from edge 8 on (STEP_EDGE and the step of the run plan in saplock/lock.py). The refd edges after 30 ns are therefore 60 ps later than the 4 ns grid of the earlier edges (30.157 ns, not 30.097 ns). From the second compared cycle div led refd, so "dn first" and lead at 0 were correct. The edge flops follow their clocks by 11 ps in every cycle of the loop run and by 10.3 ps (typical) and 14.3 ps (slow) in every cycle of the detector bench, including cycles where the reset ended while refd was high.
