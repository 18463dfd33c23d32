=================
saplock datasheet
=================

1. Description
==============

saplock is an injection-locked clock multiplier. A 250 MHz reference is
multiplied by an integer ratio N of 12 to 18 into a 3.0 to 4.5 GHz clock on the
ASAP7 low-threshold FinFET models, at 0.7 V ±5% from -40 to 125 °C. This
datasheet describes the pre-layout design. Every figure below is from a
schematic (transistor) simulation in ngspice unless it is marked as a model
figure, and no figure comes from a layout.

A four-stage pseudo-differential ring sets the frequency. Its band bank (7
bits, all eight ring nodes) and fine bank (8 bits, stage 3 only) are ideal
capacitors scaled by cap_scale behind NMOS switches, so a band step is worth the
same number of fine steps at every corner. Each rising reference edge makes a
pulse of about 38 ps that shorts stage 1's outputs through a 23-fin NMOS switch
and pulls the ring edge towards the reference. A TSPC divider counts the ring's
rising edges, and a TSPC phase-frequency detector with an arbiter compares the
divided edge with refd, a copy of the pulse centre delayed like the divider.
Its decision, lead, moves the fine code once a reference cycle through the
tracking integrator, so the free-running frequency stays at N times the
reference and the injection corrects almost nothing in steady state.

The ring is held by a stop device while ring_en is low. Once ring_en rises the
ring is armed, and the next reference pulse (rel, which is never gated by
inj_en) releases it. The divider and detector leave restart on the edge before,
so the divider counts from the released edge and the detector ignores that one
reference edge.

2. Pins
=======

The top level (spice/saplock.sp) has the pins below. The logic drives every code
and enable line inverted, and one kit inverter (INVx1_ASAP7_75t_L) on each line
restores it at the block.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference
   * - band0_b to band6_b
     - in
     - Band code, inverted; a higher code adds capacitance
   * - fine0_b to fine7_b
     - in
     - Fine code, inverted; a higher code adds capacitance
   * - n0_b to n4_b
     - in
     - Ratio N, inverted
   * - bias_en_b, ring_en_b, inj_en_b, restart_b
     - in
     - Enables, inverted
   * - lead
     - out
     - 1 when the reference edge came first (ring too slow)
   * - clk_out
     - out
     - Multiplied clock into 10 fF
   * - vdd, vss
     - supply
     - 0.7 V ±5%

3. Logic
========

The logic runs on the reference clock. For the transistor lock run it is
lock_logic (rtl/lock_logic.sv), a wake sequence from preset codes around the
tracking integrator (rtl/track.sv). The start-up sequencer with band search,
the lock detector and the code registers are not built yet.

.. list-table::
   :header-rows: 1

   * - Reference edge after reset
     - Action
   * - 1
     - bias_en and inj_en rise, ring held, restart high
   * - 5
     - ring_en rises (arms the ring), restart falls
   * - 6
     - the pulse of this edge releases the ring
   * - 22 onward
     - one tracking decision per edge; lead = 1 moves the fine code down, one
       LSB per four decisions

4. Results
==========

The block figures come from ``signoff sim signoff/saplock.toml blocks`` at
each corner, before the replica slew capacitor was added to the pulser (it
moves only the refd delay and the bench's skew figure). The lock figures come
from the lock bench of a whole ``signoff run`` (``.ci/run`` on a clean clone of
commit e8d1328). All are schematic figures.

The range, the injection and the blocks are summarised in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Highest frequency, band 0, fine 0 (GHz)
     - 6.58
     - 4.81
     - 8.49
   * - Lowest frequency, band 127, fine 255 (GHz)
     - 1.59
     - 0.90
     - 2.83
   * - Smallest band overlap (%)
     - 0.78
     - 0.83
     - 0.68
   * - Largest band step (%)
     - 2.05
     - 2.73
     - 1.36
   * - Largest fine LSB (%)
     - 0.020
     - 0.027
     - 0.013
   * - Injection strength beta
     - 0.32
     - 0.34
     - 0.26
   * - Hold range from the smaller correction peak, N = 18 (%)
     - 0.100
     - 0.103
     - 0.079
   * - Release delay, rel centre to first tap_p rise (ps)
     - 19.6
     - 35.3
     - 15.5
   * - Pulse width (ps)
     - 37.8
     - 37.9
     - 37.0
   * - Ring power near 4 GHz (mW)
     - 3.47
     - 2.02
     - 6.05

The lock run at N = 18 gave the figures below. It starts from codes found on
the ring bench, with the fine code 4 LSB on the slow side, releases the ring on
the sixth reference edge, shifts the reference by 80 ps on the twelfth, and
runs 72 reference cycles. The run took about 25 minutes of one core on a
loaded machine, and the whole lock bench 35 minutes (``cpu_s`` = 2099 at
typical), so the two-run scheme is not used.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
   * - Peak phase error, last 10 cycles (ps)
     - at most 10
     - 2.6
     - 2.5
     - no figure
   * - Phase error at the start (ps)
     - at least 40
     - 61.9
     - 9.7
     - no figure
   * - Residual free-running error (%)
     - at most 0.1
     - 0.084
     - 0.003
     - no figure
   * - Reference spur (dBc)
     - at most -30
     - -46.3
     - -44.3
     - no figure
   * - Fine code, preset to end
     - 
     - 212 to 202
     - 170 to 166
     - 234 to 231
   * - Power at 4 GHz, N = 16 (mW)
     - at most 10
     - 3.6
     - 2.1
     - no figure

At typical the fine code walked from 212 down to 202 and lead first returned
to 0 on the last cycle, so the loop reached its equilibrium only at the end of
the run. In the loop the detector's zero sits 5.4 ps before the injection's
neutral point (the replica slew capacitor was trimmed for about 4 ps), which
accounts for most of the 0.084% residual. At fast the run stopped at its own
tracking check: the 80 ps start-up step was
pulled in only by edge 39, the integrator was driven the wrong way meanwhile,
and the fine code was still returning at the end. At slow the released edge
landed about 50 ps late and drifted, and the start-up step brought it back near
the neutral point, so the start was only 9.7 ps off. Both stand on the pending
list.

.. image:: img/lock_typical.png

5. Open items
=============

The rows and parts not met or not built yet are kept in signoff/pending,
which CI prints. The chief ones are the phase-domain model (relock, cold
start, tracking bandwidth, jitter and the model comparison), the start-up
sequencer and its logic bench, the mismatch bench, the OpenROAD flow and the
planted faults.
