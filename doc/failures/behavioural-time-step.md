# Settling run aborts on long time steps

## 1. Failure

The first settling decks with a behavioural ring and divider stopped within the first reference cycles with "Timestep too small ... cause unrecorded" (runs build/work/behavioural/smoke/free208 and build/work/behavioural/typical/typical_settle18). With a longest step of 50 ps they stopped at the first reference edge, with 10 ps or 20 ps a few edges later, and with 5 ps about 88 ps after a falling reference edge or where the divider count wrapped. ngspice exits with 0 in that case, so only the log shows the abort.

## 2. Cause

Several causes were found, one after the other.

1. The pulser fails to converge when a step longer than about 5 ps meets one of its edges. The deck without the pulser ran with 50 ps steps, and the deck with it failed at 10 ps. Windows of short steps around the reference edges did not help, because lead and the logic's outputs also move later in the cycle.
2. The phase models used floor() and the arctangent of a ratio, both of which jump. The arctangent jumped while both phase means decayed towards zero after a pulse, and the divider's count jumped where floor() wrapped it.
3. The pulse measures sat on 1 fF, so the truncation error never limited the step while they were cleared.
4. Stand-in gate loads for the stop left its internal nodes floating, which stopped the run when ring_en rose.

Note that a check of the log by stdout alone hides the abort, because ngspice prints it on stderr. Early trials that looked clean were read that way and had to be repeated.

## 3. Fix

The deck integrates with trap and holds the longest step at 5 ps (maxstep from stimulus.spice). The pulse phase comes from the half-angle form of the arctangent over a shift table that spans -1 to 1 period, the divider marks its high cycle with a cosine of the count, the pulse measures sit on 1 nF and clear over 100 ps, and the stop gates are tied to their own rails. With these the 100-cycle run and the fit checks at typical ran to the end (build/work/behavioural/typical). A trial with Gear integration and 2 ps steps stopped at cycle 5 on the divider's source, so Gear is not used.

The cost is about 6 CPU seconds a reference cycle, not the 1.5 aimed at, because every time point costs about 5 ms and the step cannot grow between the edges. A source that put breakpoints every 5 ps near the reference edges, with 50 ps steps elsewhere, needed as many points, since every breakpoint restarts the step at a tenth of the spacing, and it still stopped when lead or the logic's outputs moved outside those windows.

The correction sensor now takes the tracking decision, so the transistor detector was taken out of the settling deck, and the fine code and restart lines are restored by B sources in place of kit inverters. The pulser, the reference path and the enable drivers stay transistors. This brought the cost to 2.55 CPU seconds a reference cycle at typical (30 cycles, build/work/behav2/trial/ms5, 904 time points a cycle). Longer steps still stop the run: with a longest step of 20 ps at the first reference edge (build/work/behav2/trial/ms20), with 10 ps at the first pulse fall (build/work/behav2/trial/ms10). A guard that held the step to a few ps for some hundred ps after each reference edge, by a windowed sine on a capacitor, and let it grow to 25 ps elsewhere, stopped 87 ps after the fifth falling reference edge (build/work/behav2/trial/guard25, deck kept as build/work/behav2/lock_behavioural_guard.sp). Its cause was not found, so the deck keeps the 5 ps step and the aim of 2 CPU seconds a cycle is not met.

At fast the 5 ps step is not short enough either. The settling run stopped at the first injection pulse, 6.07 ns into the run (build/work/behav2/fast/fast_settle18_72, first try, python3 build/work/behav2/corner_run.py), and the fit checks stopped at the first reference edge with "trouble with node refb" (build/work/behav2/checks_fast/check_injection, first try). With a 3 ps step both ran to the end. The deck's runs therefore try once more on 3 ps steps when a run stops on its time step, and count the CPU seconds of both tries. The cost at fast is 4.3 CPU seconds a cycle (build/work/behav2/fast/fast_settle18_72, figures in build/work/behav2/settle_fast3.out).

