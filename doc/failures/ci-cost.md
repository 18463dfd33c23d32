# Sign-off run over its CPU budget

## 1. Failure

The whole CI run of 447f284 took about 290 CPU minutes, against 200. The sign-off run printed these CPU seconds: blocks 1157, 1192 and 1371 at typical, slow and fast, lock 3254, 2319 and 2951, mismatch 2268, and the band_weight fault reran the blocks bench at three corners for about 2980 more (its three logs under build/signoff/saplock/faults).

## 2. Cause

Read from the ngspice statistics (`rusage all`) of single runs and from the run folders of that sign-off run:

- Almost all of a run's time is the load of the BSIM-CMG devices: 85 s of 98 in the band sweep at typical, about 11 to 18 us for each transistor at each Newton iteration. The cost of a run is its time points times its transistors.
- The ring bench carried the pulser, the reference buffer and 20 kit inverters on its code lines in every run, including the frequency sweeps, which use none of them: about 110 of its 342 transistors.
- The lock bench's transistor runs stepped 2 ps through the five reference cycles before release as well, since the logic armed the ring four cycles after bias_en; a cycle before release cost as much as one after it.
- The divider bench ran its seven counts at a 2 ps step, the detector bench spent most of its 52 ns at 1 ps with nothing moving, and the residual run read 24 periods where 12 resolve the period to under 0.001% (the 24-period runs of that sign-off run, split in halves, agree to 0.0005%).
- The band_weight fault reruns the whole blocks bench at every corner, so every second of the blocks bench is paid twice.

## 3. Fix

- A tuning bench (bench/tuning.sp) for every frequency run: the ring with every load of its taps, released by one rel pulse, without the reference path; about 240 transistors. At typical, band 22 measures 4.568626 GHz there against 4.568567 GHz on the old ring bench (0.0013%), for 79 CPU seconds against 123.
- The code and enable lines of both ring decks take their level through a 2 kOhm resistor in place of a kit inverter.
- The lock bench's transistor runs arm the ring together with bias_en (ARM_CYCLES = 0 in the logic) and release it on the second reference edge, 3.9 ns after bias_en, where the ring bench's bias settles in 1.5 ns. The final ten-cycle window starts two cycles after release, and the power run reads one reference period, one period after release (3.438 mW at typical, as the two periods read before).
- The divider's counts at every ratio and, at typical, the fine steps around each carry run in the lock bench, which the band_weight fault does not rerun; the blocks bench keeps the divider's delay at ratio 16, which the model takes.
- The divider's counts run at 3 ps (4 ps and more stop the fast corner in the kit's clock inverter as restart falls); the delay at ratio 16 keeps 2 ps.
- The detector's pairs come 3 ns apart (2 and 2.5 ns stopped the fast corner with a time step too small), at a 3 ps longest step, which moves its zero by under 0.04 ps against 1 ps at every corner.
- The injection sweep spaces its pulses five periods apart with the line through the fourth to second rises before a pulse and the shift on the second to fourth after it.
- The residual is read over 12 periods and the lock code's neighbours over 6.
- The first shortened power run failed: its window ended on the last reference rise, which lay 5e-24 s past the run's end in floating point. The transistor runs now go on one source edge (20 ps) past their last rise.
- The mismatch bench runs one seed at a time, since the other benches share the cores.

In the sign-off run of `.ci/run` on a clean clone of 305d3a6 the blocks bench took 424, 407 and 521 CPU seconds at typical, slow and fast, the lock bench 2200, 1735 and 2075, the mismatch bench 1670, and the band_weight fault's rerun of the blocks bench 499, 479 and 634: 10645 CPU seconds, 177 CPU minutes, for the benches of the whole run (`make cost`), and 52 minutes of wall time on 8 cores. The lock bench is now the largest part, and in it the ten cycles on transistors (804 to 952 s a corner).

## 4. Second failure: the model, the logic and the step on transistors

The model and logic added their own cost: the transistor run started in lock grew from 13 to 23 reference periods to take the 30 ps reference step and compare 20 cycles with the model, the detector bench grew with its window flag (about 25 to 50 CPU s a corner), the blocks bench runs the jitter estimate at slow (about 130 CPU s), and two more planted faults (stop_swapped reruns the blocks bench at every corner, logic_reset the logic bench). At one fine LSB per 32 decisions the behavioural settling run in ngspice would have needed 300 cycles instead of 70, about 1.2 CPU s each.

A 10 ns piece of the lock deck took 45 to 48 CPU s alone, 58 to 66 CPU s with four simulators running, and 92 to 97 CPU s with eight (/tmp runs of bench/lock.sp with .save and without, made outside the sign-off run), so most of the earlier sign-off run's CPU was simulators slowing each other down. Keeping only the written vectors (.save) cut the deck's memory from 129 MB to 26 MB and its CPU by 7% alone, and by nothing with eight at once.

## 5. Fix of the second failure

- The benches share three simulator slots on the machine (lock files under the system's temporary folder, saplock/spice.py); a bench waits for a free slot before it starts ngspice. The benches' minutes in signoff/saplock.toml were raised to cover the waits.
- Every transient deck keeps only the vectors that it writes out or measures.
- The settling run closes the logic around the phase-domain model in cocotb (saplock/settle.py) in about 9 CPU s instead of the behavioural ring in ngspice.

In the sign-off run of `.ci/run` on a clean clone of bfbd448 the blocks bench took 325, 400 and 371 CPU seconds at typical, slow and fast (the slow one with the jitter estimate), the lock bench 1887, 1588 and 1785, the mismatch bench 1060 and the logic bench 16. The faults' reruns took 293 and 385 (band_weight at typical and fast), 302 and 399 (stop_swapped at typical and fast) and 9 (logic_reset); the two reruns at slow stopped early (doc/failures/blocks-fault-crash.md) and, run whole, would add about 800 more. In all 8819 CPU seconds, 147 CPU minutes, with about 160 expected once those two reruns complete, and 59 minutes of wall time, 46 of them for the spec check.

## 6. Third failure: CI near its limit, and the injection at three ratios

The whole CI run of 2b8e4e9 on a clean clone took 102 minutes of wall time against CI's limit of 120, and 241 CPU minutes. Three simulator slots kept most of the machine idle while the lock bench's transistor runs waited, and the faults reran the whole blocks bench at every corner.

Fixes in this change:

- One simulator slot a core (saplock/spice.py). A 10 ns piece of the lock deck took 130.7 CPU s alone and 129.8 to 132.6 CPU s each with six copies and three other simulators on eight cores, so more slots cost no CPU on this machine; the earlier measurement of a slowdown with eight was not reproduced.
- The blocks bench runs its benches side by side (the ring's chain of tuning, lock codes and injection at the three ratios beside the pulser, divider and detector), and the lock bench runs the divider counts, fine steps and power beside its fit, and the residual and step-start runs beside the transistor run. The CPU of each part is the sum of its own simulator runs.
- The transistor run started in lock is 18 reference periods instead of 23: the 20 ps step comes on the first pulse after the release, and 16 pulses are compared (1010 against 1427 CPU s at typical).

The injection measured at N = 12, 15 and 18 at their own lock codes, with points around both unstable zeros, costs 840 to 1300 CPU s a blocks bench run against about 160 before, and the two circuit faults rerun it at every corner. In the sign-off run of `.ci/run` on a clean clone of 809a37e the blocks bench took 1197, 1355 and 1723 CPU s at typical, slow and fast, the lock bench 2354, 2036 and 2110, the mismatch bench 1672 and the logic bench 23; the faults' reruns took 1101, 1197 and 1612 (stop_swapped) and 1441 (band_weight at fast) and 13 (logic_reset). In all 17834 CPU seconds, 297 CPU minutes, and 63 minutes of wall time on 8 cores (`make cost`, and the wall time that .ci/run prints). The band_weight reruns at typical and slow stopped early, so their CPU, about 2500 s more, is not in the sum. The run stays inside CI's limit on this machine, but misses both the 150 CPU minutes and the 60 minutes of wall time, and on a machine with two cores it would take about 170 minutes. The figure stays on the pending list (cost).

## 7. Fourth failure: the blocks bench stopped under the band_weight fault

In the same run the band_weight fault's reruns of the blocks bench stopped at typical and slow ("no band holds 3 GHz near band 57"), so the faults check failed although the fast rerun caught the fault (overlap -0.84 %). The injection's lock-code search raised where the target of a ratio lay in the gap that the faulty bank opens between two bands. A first fix took the nearer fine end there, and the injection sweep at those codes then stopped in turn, because the ring ran 2 % off the period that the pulses were placed on (a rerun of the fault at typical and slow outside the sign-off run). A ratio in a gap between two bands now has no lock codes: it is left out of the injection, the model takes its curve from the neighbouring measured ratios, the bench prints how many ratios fell in a gap (`ratios_in_gap`), and the gap fails the overlap row. Only a target past the end bands, or N = 18 in a gap (it places the release), still stops the bench. The search also keeps a band that holds the target where it ended on one that does not. Unit tests cover a gap and the end bands.

## 8. Third attempt: time that no figure reads

A third attempt cut simulated time inside each bench without moving a figure beyond its resolution, measured part by part at typical against reruns of 114d484 and the CI logs of 809a37e:

- The injection places its pulses around each unstable zero within 5 ps of a parabola's zero from the whole-cycle run, rather than within 10 ps of a line's, which missed the final zero by up to 5.6 ps against 3.1. Accepted time steps fell by 7 to 10 % a corner (841, 859 and 1302 CPU s before against 541, 700 and 983 in the same machine's runs), with beta, the peaks, the neutral point and the release unchanged and the zeros within 0.41 ps.
- The lock bench runs its deck on the KLU solver (the same time points, edges within 2e-16 s, 7 % less CPU on a 12 ns piece), takes the power run's band from the fit's tuning sweep and reads one period from 0.5 ns after the release (3.4390 against 3.4389 mW), reads both residual codes in one sweep from 2.5 ns after the release, and holds the divider counts' restart for 0.5 ns.
- The mismatch bench simulates each seed's free-running stretch once: the ring bench run pauses after it, the pulses are placed from it, and the run goes on (ngspice fed its commands through a pipe, kept in the run folder). Points that no seed's figures read are left out unless a peak is left unbracketed. Simulated time fell by 28 %, and the worst residual moved from 0.0477 to 0.0476 %.

Tried and not kept, each with its run:

- Pulses four periods apart with the shift read on the first and second rises after a pulse (as the mismatch bench reads it) cut the injection's time steps by about a fifth, and the shifts were settled there (rises 1 and 2 match rise 3 within 0.05 ps), but relock at typical went from 31 to 80 cycles: beta moved by 0.0017 and the sensor's skew at N = 18 by 0.12 ps, and the two together move the worst case to N = 18 at 0.875 of the hold range (pending relock_margin). Three periods apart gave the same miss.
- A largest step of 4 or 5 ps in the injection moved the release offset by 0.4 to 1.0 ps and beta at N = 12 from 0.290 to 0.306, and 3 ps in the lock bench's transistor run moved error_ps from 1.94 to 3.47 ps and the spur from -41.3 to -34.6 dBc.
- A shorter transistor run: the last ten cycles are the tail of the 20 ps step, and cut at 14, 12 and 10 compared pulses the lock error at typical reads 3.4, 7.2 and 14.6 ps (from the waves of 809a37e).
- Releasing the ring 1 ns after the start, where its bias has not settled (3.000 GHz read 2.998).
- Options (gmin, rshunt, itl4, reltol) against the fast corner's step stall in the injection runs, which stalled at the same time to six digits, and a retry at 2.5 ps, which stalled again.

In the sign-off run of `.ci/run` on a clean clone of 6a43c17 the blocks bench took 963, 1082 and 1365 CPU s at typical, slow and fast (the injection 619, 619 and 970), the lock bench 1964, 1649 and 1982, the mismatch bench 1164 and the logic bench 19. The faults' reruns took 513, 774 and 1075 (band_weight, which left the ratios in its gaps out of the injection and was caught at every corner, overlap -1.04, -1.15 and -0.84 %), 855, 913 and 1152 (stop_swapped, relock 80 cycles at every corner) and 3 (logic_reset). In all 15475 CPU seconds, 258 CPU minutes, against 297 before, and 49 minutes of wall time on 8 cores (the spec check 1867 s, the faults 946 s, the unit tests 149 s), which meets the 60 minutes. The 150 CPU minutes are still missed after three recorded attempts (sections 3 and 5, section 6 and this one), and on a machine with two cores the run would take about 130 minutes against CI's 120. The figure stays on the pending list (cost). A repeat of the whole run on a clean clone of 4f652c9, whose changes after 6a43c17 only share code between the simulator runs, gave the same figure in every row and took 16032 CPU seconds (267 CPU minutes) and 53 minutes of wall time, so the CPU sum varies by a few percent from run to run with the machine's load.

What is left is structural. Every CPU second of the blocks bench counts nine times (three corners, each rerun by both circuit faults), and its largest part is the injection at three ratios, whose pulse spacing and time step are held by the relock figure's sensitivity (pending relock_margin). The lock bench's transistor run (815 to 960 s a corner) is held by its ten-cycle window on the step's tail, and its refit repeats about 560 to 790 CPU s a corner of the blocks bench's runs, because benches share no results.

Failures met on the way, each fixed in this change:

- The first paused mismatch run altered the reference source's PWL while paused, and ngspice 45 sets no breakpoints for an altered PWL, so the run stepped over the new edges and the ring's rises drifted by up to 0.52 ps. Setting minbreak did not help. The run now stops just past every corner of the new edges and resumes from there, and its rises then match an uninterrupted run within 0.007 ps.
- A shorter tail after a seed's last pulse, half a period past the last rise read, failed at seed m12 ("too few tap_p rises around the pulse"), because a late wide point has its third rise up to three periods after its pulse. The tail stays a spacing after the last source edge.
- The lock bench's residual runs read a code's period from 1 ns after the ring's release, while the period still drifts for about 2 ns (0.0003 % at typical, up to 0.0019 % at slow). They now read from 2.5 ns. The ring sweeps elsewhere still read from 1 ns (pending sweep_start_drift).
- The divider's counts and its delay run at N = 16 shared one run folder in the lock bench, where both run side by side and a run writes its stimulus before it waits for a simulator slot, so one could overwrite the other's. The counts now run in folders of their own. The figures of the runs compared here show no overwrite.
