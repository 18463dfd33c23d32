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

RESULTS

5. Open items
=============

The rows and parts not met or not built yet are kept in signoff/pending,
which CI prints. The chief ones are the phase-domain model (relock, cold
start, tracking bandwidth, jitter and the model comparison), the start-up
sequencer and its logic bench, the mismatch bench, the OpenROAD flow and the
planted faults.
