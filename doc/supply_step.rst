Supply-step recovery on transistors
===================================

This page is written by ``saplock.supply (python3 -m saplock supply-step)``, here as ``python3 -m saplock
supply-step --read --model build/runs/supply/model_typical.json --page``. Every figure is a schematic
(transistor) figure at the typical corner and N = 18, read from the waves of the runs listed in section 4.

1. Run
------

The lock bench's deck runs with the IP supply stepped (bench/supply_step.sp), while the reference drivers stay
on their own fixed supply. The logic starts in lock on the kept codes of the sign-off lock bench (band 24,
fine 182), releases the ring on the second reference edge and starts tracking 16 cycles later. The supply step
begins 1 ns after reference edge 22 with a ramp of 1 ns and holds to the end of the run, 290 reference cycles
after its start. The step comes before the lock detector's first declaration, so the cycles to locked are
those to its first declaration after the loss.

2. Recovery
-----------

Cycles are reference periods from the start of the step. A pulse is back within the reference grid when its
arrival lateness and that of every later pulse stay within 10 ps, over at least 20 pulses. The first pulse
after each arm of the ring releases it and is not read. The end codes are band / fine as injection comes back,
and the peak is the largest lateness of any pulse read after that. The recovery figures of each step are given
in the following table, with the last cycle that its waves reach.

=========  =======  ==============  =========  =================  ===============  ===========  ===========
Step (mV)  To lost  Search windows  End codes  Back within 10 ps  Peak after (ps)  To locked    Waves reach
=========  =======  ==============  =========  =================  ===============  ===========  ===========
-1         17.8     8               24 / 166   172.8              3.4              not reached  268.8
-3         10.8     8               24 / 141   165.8              3.2              not reached  268.8
=========  =======  ==============  =========  =================  ===============  ===========  ===========

A figure marked not reached did not occur before the run's last cycle.

3. Ring frequency
-----------------

The ring's frequency change is read from its free-running period between the pulses at the tap, before the
step and from one cycle after the ramp until the loss, over the cycles at the fine code held at the step. A
positive change per mV means that the ring runs faster at a higher supply. The figures are given in the
following table.

=========  =========  =====================  ==========  =============
Step (mV)  Fine code  Cycles before / after  Change (%)  Change (%/mV)
=========  =========  =====================  ==========  =============
-1         182        17 / 10                -0.185      0.185
-3         182        17 / 8                 -0.553      0.184
=========  =========  =====================  ==========  =============

4. Runs
-------

The lateness is read against the neutral point of the lock bench's model at typical
(build/runs/supply/model_typical.json). The pulser moves with the supply, so the spread of the pulses' lag
behind their reference edges over each run is given with its folder and commit in the following table. Waves
marked partial were read from partial.dat of a run that had not ended.

=========  =======================================  =======  ========  =====================
Step (mV)  Folder                                   Commit   Waves     Pulse lag spread (ps)
=========  =======================================  =======  ========  =====================
-1         ``build/runs/supply/typical_step_m1mv``  7d858ec  complete  0.21
-3         ``build/runs/supply/typical_step_m3mv``  7d858ec  complete  0.42
=========  =======================================  =======  ========  =====================
