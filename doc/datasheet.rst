=================
saplock datasheet
=================

1. Description
==============

saplock is an injection-locked clock multiplier. A 250 MHz reference is
multiplied by an integer ratio N of 12 to 18 into a 3.0 to 4.5 GHz clock on the
ASAP7 low-threshold FinFET models, at 0.7 V ±5% from -40 to 125 °C. This
datasheet describes the pre-layout design. Every figure below is from a
schematic (transistor) simulation in ngspice unless it is marked as coming from
the phase-domain model (fitted to those simulations). Only the logic's
figures of section 4.14 come from a layout, its routed layout in the stock
OpenROAD flow; nothing analog is drawn, so no figure comes from an extracted
analog layout.

The blocks and the signals between them are shown below.

::

    ref -> refbuf -> pulser ---- pulse (gated by inj_en) ---> inj_switch across stage 1, corr_sense
             |         |-------- rel (ungated) -------------> ring_stop (armed by ring_en)
             |         '-------- refd (pulse centre replica) ------------------.
             '-- refb ---------> corr_sense (precharge)                        |
                                                                               |
    bias_en -> bias -- vbp --> ring: 4 stages,                                 |
                               band bank 7 b on all 8 nodes,                   |
                               fine bank 8 b on stage 3                        |
                                 | tap_p          | tap_n                      |
                                 +--> corr_sense <+                            v
                                 |         '-- late ------------.   detector (TSPC PFD)
                                 v                              |      ^          | lead, outside
                      divider /N (TSPC, keepers) ----- div -----|------'          |
                                                                |                 |
                                                                v                 v
                    logic (rtl/): sequencer, tracking integrator, lock detector, registers
                                           | band, fine, n, bias_en, ring_en, inj_en, restart,
                                           v every line inverted
                    kit inverters (INVx1_ASAP7_75t_L), one a line, at the blocks they drive

    tap_n -> outbuf -> clk_out (10 fF)

A four-stage pseudo-differential ring sets the frequency. Stage 1 takes stage
4's outputs crossed, which gives the ring its inversion, and its own outputs
(tap_p, tap_n) feed the divider, the sensor and the output buffer. Every device
is at the kit's 20 nm gate length, and the ring's inverters, cross-coupled
pairs and 600-fin starving PMOS are stacks of two gates. The starving PMOS
mirror a resistor-referenced bias (vbp), which bias_en turns on. The band bank
(7 bits, on all eight ring nodes, with switches of 5 fins a unit) and the fine
bank (8 bits, on stage 3 only, with bit 0 on p3 alone) are ideal capacitors
scaled by cap_scale behind NMOS switches, so a band step is worth the same
number of fine steps at every corner.

Each rising reference edge makes a pulse that shorts stage 1's outputs through
a 25-fin NMOS switch and pulls the ring edge towards the reference. The pulse
is 34.0, 45.2 and 27.4 ps wide at typical, slow and fast (blocks bench,
sign-off run of 3438e27, section 4.3). Its width is set by three delay stages
built like ring stages, which keep it within 25 to 50 ps at every corner.

The free-running frequency is kept at N times the reference by a tracking
integrator that moves the fine code once a reference cycle. Its decision comes
from corr_sense, which integrates stage 1's differential voltage over each
injection pulse and latches the sign at the pulse's fall. The decision (late)
is 1 when the ring's edge came after the point where one pulse moves the ring
by nothing, so the loop settles where the injection corrects almost nothing,
and its equilibrium rests on no delay matched between two paths. A TSPC
divider clocked by tap_p and a TSPC phase-frequency detector compare the
divided ring with refd. The pulser makes refd from a tap at the pulse centre
through copies of the divider's tap buffer and retiming flop, which place it
on the injection's neutral point, 4 to 5 ps after the pulse centre. The
detector gives lead, which serves the calibration windows with injection off,
and the window flag outside, which the lock detector reads.

The ring is held by a stop latch while ring_en is low, with clamps that hold
tap_p low and tap_n high. Once ring_en rises the ring is armed, and the next
reference edge releases it through rel, which rises two gates after the
buffered reference (an inverter and a NOR) and is never gated by inj_en. The
pulse and refd follow a copy of the same edge four inverters later, so the
released edge lands within a few picoseconds of the injection's neutral point.
The divider and detector leave restart on the edge before, so the divider
counts from the released edge.

The output buffer, two tapered inverters on tap_n, drives clk_out into 10 fF.
The logic (section 3) runs on the reference clock and sets the codes and
enables.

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
     - Detector decision, 1 when the reference edge came first (ring too
       slow); used by the calibration windows
   * - late
     - out
     - Correction sensor decision, 1 when the ring edge came after the
       injection's neutral point (ring too slow); used by the tracking
       integrator
   * - outside
     - out
     - Detector window flag, 1 when the divider's edge came more than about
       50 ps (typical) before or after refd; used by the lock detector
   * - clk_out
     - out
     - Multiplied clock into 10 fF
   * - vdd, vss
     - supply
     - 0.7 V ±5%

The supply pin vdd feeds eight internal supply branches, each through a 0 V
ammeter (spice/saplock.sp, section Supply branches). The ammeters let a bench
read the power of each block group, and the lock bench's power run checks
that the groups add up to the power that the supply delivers. They change
nothing at the pins. The branches are given below.

.. list-table::
   :header-rows: 1

   * - Branch (ammeter)
     - Blocks
   * - Vmeter_drivers
     - The 24 kit inverters on the code and enable lines
   * - Vmeter_reference
     - Reference buffer and pulser
   * - Vmeter_bias
     - Bias
   * - Vmeter_ring
     - Ring stages, band and fine banks, injection switch and stop latch
   * - Vmeter_output
     - Output buffer
   * - Vmeter_divider
     - Divider
   * - Vmeter_detector
     - Phase-frequency detector
   * - Vmeter_sensor
     - Correction sensor

3. Logic
========

The logic (rtl/) runs on the reference clock with an asynchronous active-low
reset. It holds five parts: the sequencer (rtl/sequencer.sv), the tracking
integrator (rtl/track.sv), the lock detector (rtl/lock_detect.sv), the code
registers (rtl/registers.sv) and the hop distances (rtl/hop_table.sv), under
the top level saplock_logic. Every
output is a flop on the rising reference edge and reaches the blocks about
150 ps later, after that edge's own injection pulse. Its ports are given
below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - Reference clock, asynchronous reset
   * - standby
     - in
     - 1 stops the ring and keeps every code
   * - ratio[4:0]
     - in
     - N, 12 to 18; another value is refused and raises cal_fail
   * - lead
     - in
     - Detector decision, 1 when the ring is slow; read by the calibration
       windows
   * - late
     - in
     - Sensor decision, 1 when the ring edge is late; read by the tracking
       integrator and the loss rule
   * - outside
     - in
     - Detector window flag, 1 when the divider's edge lies more than the
       window from refd; read by the lock detector
   * - band[6:0], fine[7:0], n[4:0]
     - out
     - Codes; a higher band or fine code adds capacitance
   * - bias_en, ring_en, inj_en, restart
     - out
     - Block enables
   * - locked, lost, cal_fail
     - out
     - Status

The registers that a user or a verification engineer sees are given below.
Every one is reset by rst_n alone and takes the reset value shown unless the
bench presets of section 3.2 are compiled in. The sequencer's own state, its
window count and its record of the last hop are internal and are not listed.

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset
     - Standby
     - Function
   * - band
     - 7 bits
     - 0
     - kept
     - Band code. A band search starts at 64, and the searches, the band moves
       at a fine end and the band hops load it.
   * - fine
     - 8 bits, the top of a 13-bit accumulator
     - 128 (accumulator 4112)
     - kept
     - Fine code, the top eight bits of the integrator's accumulator of
       8 + TRACK_FRAC bits. A load sets the accumulator half an LSB above the
       code. Each tracking decision moves it by one, or by the gear's step,
       down when late is 1 and up when late is 0.
   * - n
     - 5 bits
     - 0
     - kept
     - Ratio. It takes ratio[4:0] when that lies within 12 to 18 and differs
       from n, or when no ratio has been taken yet. A refused value leaves it
       as it was.
   * - have_ratio
     - 1 bit
     - 0
     - kept
     - Set by the first valid ratio. Until then the logic waits in IDLE.
   * - valid
     - 1 bit
     - 0
     - kept
     - Codes valid. Set when a fine search ends in INJECT, and cleared by a
       new ratio, the start of a search, a loss of lock and a failure. A wake
       with valid set takes the wake path, and one without it makes a cold
       start.
   * - Hop up distances, entries 0 to 17
     - 18 registers of 8 bits
     - HOP_UP, by pattern
     - kept
     - Distance of a hop up, which loads the fine code with 255 less the
       distance. Learned in use (section 3.1).
   * - Hop down distances, entries 0 to 17
     - 18 registers of 8 bits
     - HOP_DOWN, by pattern
     - kept
     - Distance of a hop down, which loads the fine code with the distance.
       Learned in use (section 3.1).
   * - bias_en, ring_en, inj_en, restart
     - 1 bit each
     - 0, 0, 0, 1
     - set to 0, 0, 0, 1
     - Block enables (section 3.1)
   * - locked
     - 1 bit
     - 0
     - cleared
     - Set when lock is declared. Cleared by a loss of lock, standby, a start,
       a new search and a failure.
   * - lost
     - 1 bit
     - 0
     - kept
     - Set by a loss of lock and cleared when lock is declared again.
   * - cal_fail
     - 1 bit
     - 0
     - kept
     - Calibration failure or refused ratio (section 3.1)

A band hop between bands b and b + 1 is filed by its pattern, the count of
trailing ones of b (0 to 6), because the band step follows the band bits that
the hop flips. The three low patterns (112 of the 127 hops) share one entry
each, and every hop of patterns 3 to 6 has an entry of its own, which makes 18
entries for each direction. Each entry resets to its pattern's byte of HOP_UP
or HOP_DOWN, with pattern 0 in the low byte, as given below. A distance is
learned only when it lies within 64 to 191 (LEARN_LOW and LEARN_HIGH of
hop_table).

.. list-table::
   :header-rows: 1

   * - Pattern
     - Lower band b (binary)
     - Hops
     - Entries
     - HOP_UP reset
     - HOP_DOWN reset
   * - 0
     - ends in 0
     - 64
     - 0
     - 113
     - 110
   * - 1
     - ends in 01
     - 32
     - 1
     - 114
     - 112
   * - 2
     - ends in 011
     - 16
     - 2
     - 116
     - 114
   * - 3
     - ends in 0111
     - 8
     - 3 to 10, 3 plus bits 6 to 4 of b
     - 116
     - 114
   * - 4
     - ends in 01111
     - 4
     - 11 to 14, 11 plus bits 6 and 5 of b
     - 116
     - 114
   * - 5
     - ends in 011111
     - 2
     - 15 and 16, 15 plus bit 6 of b
     - 115
     - 114
   * - 6
     - 0111111 (band 63)
     - 1
     - 17
     - 115
     - 114

The timing is set by the parameters of saplock_logic below. Those marked
define can also be set by a compile-time define of the same name, which is
how the benches change them. Parameters are fixed when the logic is built, so
they have no reset value and standby does not affect them. A cycle is one
reference period of 4 ns.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Set by
     - Function
   * - ARM_CYCLES
     - 4
     - define
     - Cycles in START from bias_en to ring_en at a cold start or a wake. At 0
       the ring is armed with the bias.
   * - TRACK_HOLD
     - 16
     - define (parameter HOLD_CYCLES)
     - Cycles from the release in INJECT to the first tracking decision, after
       a search. The lock detector starts with the first decision.
   * - WAKE_HOLD
     - 4
     - define
     - The same hold after a wake. A band hop sets the hold count to it, so
       tracking goes on without a pause.
   * - TRACK_FRAC
     - 5
     - define (parameter FRAC)
     - Fraction bits of the integrator, 32 decisions a fine LSB.
   * - GEAR_FRAC
     - 0
     - define
     - Fraction bits of the gear's first step, one fine LSB a decision.
   * - GEAR_CYCLES
     - 48
     - define
     - Decisions after a wake or a band hop for which the gear runs at most.
   * - GEAR_SETTLE
     - 4
     - define
     - Decisions at the start of the gear whose reversals do not halve its
       step.
   * - WINDOW_CYCLES
     - 16
     - parameter
     - Calibration window. lead is read 17 cycles (WINDOW_CYCLES + 1) after
       the release, and a window with its stop and arming takes 19 cycles.
   * - LOCK_CYCLES
     - 256
     - define
     - Lock window, over which the fine code must span at most 6 LSB (SPREAD
       of lock_detect), late must turn and outside must stay low.
   * - LOST_CYCLES
     - 2048
     - define
     - One-sided decisions of late in a row that raise lost.
   * - OUTSIDE_CYCLES
     - 8
     - define
     - Cycles of outside in a row that raise lost.
   * - HOP_CYCLES
     - 8192
     - parameter
     - Return window of a band hop. A hop back to the band just left, or a
       recovery whose search ends at the fine end toward it, within this time
       sets cal_fail.
   * - RECOVER_MOVES
     - 2
     - parameter
     - Band moves of a fine search that ends at a fine end. A recovery still
       at a fine end after them starts a whole band and fine search.
   * - HOP_UP, HOP_DOWN
     - as in the hop table
     - parameter
     - Reset distances of the hop table by pattern, pattern 6 in the high
       byte.

3.1 Operating modes
-------------------

The modes of the logic are given below, with the levels of the enables and
status outputs in each and its timing. A timing set by a parameter says so,
and a measured one names its run. The paragraphs after the table describe
each mode.

.. list-table::
   :header-rows: 1

   * - Mode (state)
     - Entered
     - bias_en / ring_en / inj_en
     - Status
     - Timing, cycles of 4 ns
   * - Reset (IDLE)
     - rst_n low, asynchronously. The logic then waits in IDLE until
       ratio[4:0] is valid.
     - 0 / 0 / 0, restart 1
     - locked 0, lost 0, cal_fail 0. cal_fail is 1 from the first edge while
       the ratio is refused.
     - The cold start begins on the first edge with a valid ratio.
   * - Cold start (START, BAND, FINE, INJECT)
     - A valid ratio after reset, or a wake without valid codes or with a new
       ratio. A new valid ratio outside standby starts at BAND with the bias
       kept on.
     - START 1 / 0 / 0. BAND and FINE 1 / 1 / 0, with ring_en low for one
       cycle at the start of each window. INJECT 1 / 1 / 1.
     - locked 0, lost unchanged, cal_fail 0
     - Set by parameters: ARM_CYCLES (4) in START, seven BAND and eight FINE
       windows of 19 cycles (WINDOW_CYCLES + 3), a hold of TRACK_HOLD (16)
       after the release in INJECT and a lock window of LOCK_CYCLES (256). Each
       band move at a fine end adds eight windows. Measured: about 560 cycles,
       2.2 µs at typical and slow and 3.1 µs at fast (model around the logic,
       blocks bench at 1dc1744).
   * - Locked (LOCKED)
     - From INJECT, when the lock detector declares lock.
     - 1 / 1 / 1
     - locked 1, lost 0, cal_fail 0
     - One decision a cycle, 32 a fine LSB (TRACK_FRAC). late turns every 40
       to 130 cycles.
   * - Standby (STANDBY)
     - standby high, from any mode, on the next edge.
     - 0 / 0 / 0, restart 1
     - locked 0. lost and cal_fail keep their values.
     - No limit. The codes, ratio, valid flag and hop distances are kept.
   * - Wake (START, then INJECT)
     - standby low with valid codes and the ratio unchanged.
     - START 1 / 0 / 1, then 1 / 1 / 1
     - locked 0 and lost unchanged until lock is declared.
     - Set by parameters: ARM_CYCLES (4) to the arming, the release on the
       next edge, a hold of WAKE_HOLD (4) and the gear for at most
       GEAR_CYCLES (48) decisions. Measured: relocked within 26, 31 and 29
       cycles (0.10 to 0.12 µs) at typical, slow and fast after a standby
       drift of up to 1.5 hold ranges, against a limit of 40 cycles (model
       around the logic, blocks bench at 1dc1744). locked follows at the end
       of the first settled window of LOCK_CYCLES.
   * - Loss of lock and recovery (FINE at the kept band, then INJECT)
     - In INJECT or LOCKED after the hold, when outside stays high for
       OUTSIDE_CYCLES (8) cycles in a row (32 ns) or late stays one-sided for
       LOST_CYCLES (2048) cycles (8.2 µs).
     - 1 / 1 / 0, with ring_en low for one cycle at the start of each window,
       then 1 / 1 / 1 in INJECT
     - lost 1 and locked 0 from the loss until lock is declared again
     - Set by parameters: eight FINE windows of 19 cycles, eight more for
       each of up to RECOVER_MOVES (2) band moves, and a hold of TRACK_HOLD
       (16) in INJECT. Measured in the logic bench (model around the logic)
       after a step of the ring's period in lock: lost 9 to 23 cycles after
       the step, the phase back within 10 ps of the reference grid after 163
       to 177 cycles (0.65 to 0.71 µs, or 316 where the search moves one
       band) and locked after 434 to 448 cycles (1.74 to 1.79 µs, or 587).
       On transistors at typical and N = 18, supply steps of -1 and -3 mV
       lose lock after 17.8 and 10.8 cycles and are back within 10 ps after
       172.8 and 165.8 cycles (``make supply-step``, section 4.8).
   * - Band hop (LOCKED)
     - In LOCKED, when the fine code reaches 0 with the band above 0, or 255
       with the band below 127.
     - 1 / 1 / 1 throughout
     - locked stays 1.
     - The band and fine code load on one edge, and tracking goes on without
       a pause, in the gear for at most GEAR_CYCLES (48) decisions. The
       distance is learned at the end of the first settled window of
       LOCK_CYCLES at the new band. A return within HOP_CYCLES (8192 cycles,
       32.8 µs) sets cal_fail. These times are set by parameters.
   * - Calibration failure (FAILED)
     - A fine search that ends saturated outward at an end band, a return to
       the band just left within HOP_CYCLES by a hop or a recovery, or a loss
       of lock at the outer end of the range. A refused ratio raises cal_fail
       alone, and the mode in progress goes on.
     - 1 / 1 / 1, with the integrator held
     - cal_fail 1, locked 0, lost 1 where a loss led to the failure
     - Held until reset, a new valid ratio or a wake, which searches again
       because the codes are not valid. After a refused ratio cal_fail falls
       on the first edge with a valid ratio.

After reset the codes are not valid, and the sequencer makes a cold start.
START turns the bias on and waits four cycles. BAND finds the band by
successive approximation over seven windows with the fine code at midscale
and injection off, and FINE the fine code over eight windows. Every window
stops the ring for one cycle with the divider and detector in restart, arms
the ring and drops restart on the next edge, so that the following pulse (the
ungated release) starts the ring, and reads lead after 16 cycles. INJECT
starts with the same stop, arm and release with injection on, so that its
first edge lands on the injection's neutral point, loads the integrator with
the FINE result and holds it for 16 cycles. The integrator then moves its
13-bit accumulator by one for each decision of late, and its top eight bits
are the fine code, one LSB per 32 decisions. The sensor holds its decision
over a band of inputs below its flip (section 4.1), so in lock the fine code
cycles over 3 to 6 codes and late turns every 40 to 130 cycles. The lock
detector therefore declares locked when, over a window of 256 cycles, the
fine code spans at most 6 LSB, late turns at least once and outside stays
low throughout; a walk of the integrator covers 8 LSB in 256 decisions, so
it never passes. Cold start takes about 560 reference cycles (2.2 µs at
typical and slow, 3.1 µs at fast, blocks bench at 1dc1744).

A fine search that ends at a fine end (0 or 255) without being outward at an
end band moves the band one step that way and searches the fine code again,
at most twice, because a band's fine range can end short of the next band's
middle code, where the band search's decision sits.

In LOCKED a fine code that reaches an end moves the band by one and loads the
fine code one band step the other way, with injection and tracking kept on.
The band step differs by band-bit pattern, because the binary band cells
carry wires and switch drains that do not scale with their weights. The
logic keeps hop distances by pattern (the count of trailing ones of the
lower band, 0 to 6) and direction, in 18 entries of 8 bits for each
direction whose reset values come from the parameters HOP_UP and HOP_DOWN
(section 3). After a hop the gear runs as after a wake, and at the first
settled lock window at the band hopped to (the same window rule that
declares lock) the logic replaces that entry's distance with the one the
loop settled to (255 less the fine code after a hop up, the fine code after
a hop down). A distance below 64 or above 191 is not learned. So the first
hop of each entry after reset lands with the reset value, and every later
one with the distance learned.

Standby turns the bias, ring and injection off and keeps the band, fine code,
ratio and hop distances. On wake with valid codes and the same ratio the bias
starts, the ring is armed after four cycles and released by the next pulse
with the divider restarted and injection on, and the integrator is held for 4
cycles, which is what the released edge needs to settle. It then runs in a
gear that starts at one fine LSB a decision, because the ring's frequency
moves while it is stopped (section 4.8 gives the supply and temperature
change that the relock row holds for). Every reversal of the decision after
the fourth halves the gear's step, down to the normal gain of one LSB per 32
decisions, which also returns after 48 decisions. A cold start and a new
search never use the gear. A ratio changed in standby is searched for on
wake, and a new valid ratio outside standby starts a new search at once.

lost is raised when outside stays high for eight cycles in a row, or late
stays one-sided for 2048 cycles, in INJECT or LOCKED after the hold. A loop on
the second stable point half a ring cycle away, a slip or a beat puts the
divider a ring period or half of one off refd, so outside rises. lost starts
a recovery at the kept band: the ring stops, a fine search of eight windows
runs with injection off at the kept band (moving one band at a fine end, as
above), and INJECT starts on the code it finds. Only when the recovery's
search still ends at a fine end after two band moves, or when the loop loses
lock again before lock is declared, does a whole band and fine search start.
A loss at the outer end of the range (band 0 with fine 0, or band 127 with
fine 255) sets cal_fail without a search. During a recovery the output runs
free between the windows and is held for one reference period at the start
of each window, as in the cold start's search.

cal_fail is raised in three cases. The first is FINE ending saturated
outward at an end band (band 0 with fine 0 and the last window slow, or band
127 with fine 255 and the last window fast), which leaves the codes there.
The second is a band hop in LOCKED that returns to the band just left within
8192 cycles of the previous hop, or a recovery within that time whose fine
search ends at the fine end toward the band left, which means that the ring
lies in a gap between the two bands' ranges. The codes then go back to the
end of the band left, or stay where the search ended if the ring went on
past the band hopped to. Either way they are the codes nearest the ring. The
third is a refused ratio, which keeps the old ratio and codes. In the first
two cases injection stays on and the integrator holds, and the flag stays
until reset, a new valid ratio or a wake. A refused ratio clears the flag
when a valid ratio comes back.

3.2 Bench presets
-----------------

The lock bench on transistors runs the same logic through d_cosim, compiled
with the defines KEPT_BAND, KEPT_FINE and KEPT_RATIO, so that its registers
leave reset holding the codes as kept through standby, with valid set, and
its first start takes the wake path. Because that start comes from reset and
not from standby, it runs without the gear and holds the integrator for
TRACK_HOLD cycles. The settling run keeps the product's ARM_CYCLES and
TRACK_HOLD. The transistor runs arm the ring with the bias (ARM_CYCLES 0, so
the second edge releases the ring, 3.9 ns after bias_en), because each
reference cycle on transistors costs about a minute of CPU. The runs started
in lock take their first decision three cycles after the release
(TRACK_HOLD 3), and the power run and the supply-step runs (``make
supply-step``) sixteen cycles after it.

4. Results
==========

The table below gives every row of the specification at typical, slow and
fast from the release sign-off run of commit ebf90fb (`signoff run
signoff/saplock.toml --release`, whole, with its four planted faults), whose
last line was SIGNOFF PASS. The circuits and logic of that commit are those of
the runs that the sections below name, apart from the supply ammeters of
section 4.13, which carry no voltage. Rows marked model come from the
phase-domain model fitted in the same run to the transistor benches at the
same corner (relock and cold start run the logic itself around it). Rows
marked logic come from Icarus, and rows marked flow from the stock OpenROAD
flow at its own slow and fast corners. Every other row is schematic
(transistors in ngspice). No figure comes from an extracted layout, because
nothing analog is drawn on ASAP7.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
   * - Lowest frequency, last band (GHz)
     - at most 3.0
     - 1.67
     - 1.00
     - 2.79
     - schematic, tuning bench
   * - Highest frequency, first band (GHz)
     - at least 4.5
     - 7.01
     - 5.03
     - 9.15
     - schematic, tuning bench
   * - Band overlap (%)
     - at least 0.5
     - 1.22
     - 1.34
     - 1.06
     - schematic, tuning bench
   * - Band hop over half the hold range (project row)
     - at most 1
     - 0.35
     - 0.47
     - 0.46
     - schematic, ring bench
   * - Relock from standby (cycles)
     - at most 40
     - 26
     - 31
     - 29
     - model around the logic
   * - Cold start with band search (µs)
     - at most 5
     - 2.25
     - 2.25
     - 3.08
     - model around the logic
   * - Tracking bandwidth (MHz)
     - at most 5
     - 2.00
     - 2.00
     - 2.32
     - model
   * - Integrated jitter, 10 kHz to 100 MHz (ps rms)
     - at most 3.0
     -
     - 2.35
     -
     - model estimate (random 0.41, dither 2.32)
   * - Integrated jitter, stretch (ps rms)
     - at most 2.5
     -
     - 2.35
     -
     - model estimate, gates nothing
   * - Mismatch residual, worst of 16 seeds (%)
     - at most 0.1
     - 0.0619
     -
     -
     - schematic and model
   * - Start of the lock run (ps)
     - at least 40
     - 44.1
     - 42.9
     - 44.0
     - settling run, model around the logic
   * - Lock, peak phase error over the last ten cycles (ps)
     - at most 10
     - 2.26
     - 2.79
     - 2.49
     - schematic, lock bench
   * - Residual free-running error (%)
     - at most 0.1
     - 0.0098
     - 0.0251
     - 0.0181
     - schematic, tuning bench at the lock run's codes
   * - Reference spur at N = 18 (dBc)
     - at most -30
     - -42.2
     - -41.3
     - -41.9
     - schematic, lock bench
   * - Power at 4 GHz, N = 16 (mW)
     - at most 10
     - 3.62
     -
     -
     - schematic, lock bench
   * - Model against transistors, 20 ps step (%)
     - at most 20
     - 4.1
     - 6.5
     - 4.1
     - schematic and model
   * - Logic cases, failures
     - at least 6, 0
     - 32, 0
     -
     -
     - logic, around the model
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - logic, Icarus
   * - Violations after routing
     - 0
     - 0
     -
     -
     - flow
   * - Worst setup and hold slack, slow and fast, 5% derate (ns)
     - at least 0
     - 2.180, 0.018
     -
     -
     - flow

The planted faults of that run were all caught: a band cell of the wrong
weight (band_overlap, -1.72 % at slow), the ring's stop device wired to the
tap pair the wrong way round (relock, 80 cycles), the lock detector's lost flag left out
of reset (logic_reset, one unknown output), and the logic's constraints
written with the output clock's 250 ps period in place of the reference's
4000 ps (flow_setup, -1.077 ns).

Section 4.1 gives the figures of the blocks bench runs at commit 1dc1744
(`signoff sim signoff/saplock.toml blocks --corner CORNER`, one corner at a
time), on the circuits resized for the floorplan's wire loads (section 4.9)
and with the band switches widened to 5 fins a unit. Sections 4.2 to 4.8
still give the figures of the sign-off runs of commits 6a43c17 and 305d3a6,
made before that resizing (with 440-fin starving devices, banks 1.10 times
smaller, a 23-fin injection switch, and the smaller sensor output, divider
and buffers), except where a paragraph names a later run, and are not
refreshed in this release; the README's table gives the closed-loop rows of
the runs at 1dc1744 and afa780f. Sections 4.10 and 4.11 give the doubled wire
loads and the crossings. Figures are schematic (transistor) figures unless a
row names the phase-domain model.

4.1 Oscillator and injection
----------------------------

The tuning bench (the ring with every load of its taps, released by one rel
pulse) gives the range and the steps of the banks, and the ring bench (with
the reference buffer, pulser and sensor) the injection's strength and the
release, at every corner. The injection is measured at N = 12, 15 and 18,
each at its own lock codes.

.. image:: img/tuning.png

The plot above shows the free-running frequency of every band at the two ends
of the fine code at typical, slow and fast. The strips are the model's fit
to the tuning bench, and the markers the tuning bench's own points on
transistors, from the blocks benches of the release run of ebf90fb. The fit
lies within 0.14, 0.30 and 0.07 % of the measured points (generator
``python3 doc/plots.py tuning``).

.. list-table::
   :header-rows: 1

   * - Figure (blocks bench)
     - Limit
     - Typical
     - Slow
     - Fast
   * - Highest frequency, band 0, fine 0 (GHz)
     - at least 4.5
     - 7.01
     - 5.03
     - 9.15
   * - Lowest frequency, band 127, fine 255 (GHz)
     - at most 3.0
     - 1.67
     - 1.00
     - 2.79
   * - Smallest band overlap (%)
     - at least 0.5
     - 1.22
     - 1.34
     - 1.06
   * - Largest band step (%)
     -
     - 2.26
     - 2.81
     - 1.68
   * - Largest fine LSB (%)
     -
     - 0.0204
     - 0.0248
     - 0.0151
   * - Largest band hop with learned distances (%) and half the smaller-side hold range (%)
     - hop at most the half hold range
     - 0.0154 / 0.0445
     - 0.0229 / 0.0489
     - 0.0175 / 0.0382
   * - First band hop with the reset distances (%)
     -
     - 0.0231
     - 0.0613
     - 0.0206
   * - Injection strength beta, N = 12 / 15 / 18
     -
     - 0.275 / 0.289 / 0.309
     - 0.323 / 0.329 / 0.299
     - 0.233 / 0.273 / 0.310
   * - Hold range from the smaller correction peak, N = 12 / 15 / 18 (%)
     -
     - 0.105 / 0.098 / 0.089
     - 0.136 / 0.117 / 0.098
     - 0.082 / 0.079 / 0.076
   * - Sensor hold band, N = 12 / 15 / 18 (ps)
     -
     - 3.53 / 1.87 / 2.43
     - 6.92 / 5.98 / 4.95
     - 2.50 / 1.73 / 1.84
   * - Correction peaks early / late, N = 18 (ps)
     -
     - 5.63 / 3.56
     - 6.55 / 3.91
     - 4.81 / 3.06
   * - Unstable zeros from the neutral point, N = 18 (ps)
     -
     - -71.4 / +40.1
     - -70.2 / +41.6
     - -72.8 / +38.2
   * - Released edge against the neutral point (ps, late positive)
     - within ±10
     - -2.53
     - -6.74
     - +0.26
   * - Ring power near 4 GHz (mW)
     -
     - 3.51
     - 2.22
     - 5.56

The late unstable zero at N = 18 lies 38 to 42 ps from the neutral point, so a
reference step of 40 ps later edges slips the ring. The band hop is the jump
of the free-running frequency when the logic moves the band by one and the
fine code by the distance that its hop table holds for that hop (section 3.1).
The blocks bench measures the two fastest hops of every table entry and
direction and judges each with the distance that the neighbouring hop of the
same entry needed, as a steady drift leaves the table; a hop with an entry of
its own is judged with its own distance. ``make hops`` judges every band hop
so (doc/hops.rst). The first hop of an entry after reset lands with the reset
distance, up to 0.061 % off at slow, about 1.3 times half the hold range;
the gear that a hop runs pulls that in (logic bench case three_hops). The
widened band switches (R*C near 2.6 ps) keep a band cell's weight at the
fast bands' short edges; with 3 fins a unit the code a hop needed climbed by
about 10 codes over bands 0 to 30 (doc/failures/ring-hop-learned-codes.md).
The correction sensor holds its decision over a band of inputs below its
flip, which the injection bench reads from a falling sweep after the rising
one and the model's sensor now copies; it makes the tracking dither a slow
cycle over 3 to 6 fine codes (doc/failures/model-sense-hysteresis.md). Its
flip is read from pulses in rising order after an early one.

4.2 Tracking detection
----------------------

The sensor's zero and the injection's neutral point are read from the same
injection sweep on the ring's own edges, with the sensor loading the taps and
the pulse line as in the top level. The equilibrium is the free-running error
at N = 18 that the injection's correction at the sensor's zero balances, and
its ratio to the smaller correction peak must stay at or under 0.5.

.. list-table::
   :header-rows: 1

   * - Figure (blocks bench)
     - Typical
     - Slow
     - Fast
   * - Sensor zero less neutral point (ps)
     - -1.30
     - +0.01
     - -1.48
   * - Equilibrium error (%, ring fast positive)
     - -0.012
     - +0.001
     - -0.012
   * - Equilibrium over the smaller-side hold range
     - 0.12
     - 0.01
     - 0.13

4.3 Reference path and divider
------------------------------

The pulse width is set by three plain stages built like ring stages (two
20 nm gates in series, each node loaded like a ring node), so it follows the
speed of the ring's own gates and stays within 25 to 50 ps at every corner,
with every wire doubled and at the crossings of the ranges (``make
pulse-widths``). The divider decodes the odd state 2m + 1, with m = (N - 1) / 2
rounded down, whose upper bits settled two clock edges before, and retimes it
at once at odd ratios and through a sample flop at even ones, so no carry
chain lies between two clock edges. The pulser bench loads pulse with the
injection switch and rel with the ring stop. The divider counts right at
every ratio, and at slow it keeps its count through a 1 µs pause of its clock
mid-count; these counts run in the lock bench, and the blocks bench keeps the
delay at N = 16. The table gives the figures of the sign-off run of 3438e27
(schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Pulse width (ps, blocks bench)
     - 34.0
     - 45.2
     - 27.4
   * - Pulse centre after the reference edge (ps, blocks bench)
     - 74.6
     - 107.3
     - 54.6
   * - Divider count errors, N = 12 to 18 (lock bench)
     - 0
     - 0
     - 0
   * - Divider count errors after a 1 µs pause (lock bench)
     -
     - 0
     -
   * - Divider decode slack, worst over N = 12 to 18 (ps, lock bench)
     - 168.4
     - 145.4
     - 182.3
   * - Divider clock-to-output delay, N = 16 (ps, blocks bench)
     - 47.6
     - 71.1
     - 33.5

The pulse width at the other corners (``make pulse-widths`` at 5f18e99 on the
same pulser) is 35.1, 47.1 and 27.9 ps with every wire doubled at typical,
slow and fast, and 36.7, 32.8, 44.4, 27.7, 33.8 and 34.3 ps at ss_cold,
ff_hot, ss_hot_fast_passives, ff_cold_slow_passives, tt_passives_low and
tt_passives_high. With every wire doubled at slow the divider still counts
right at 5.2 GHz with 73 ps of decode slack (``make divider
CORNER=slow_wire2``, doc/failures/divider-carry-chain.md).

4.4 Mismatch
------------

The mismatch bench gives every transistor of corr_sense, the calibration
detector, the pulser, the divider's timing path, ring stage 1 and the
injection switch a threshold offset drawn at 20 mV sigma, for 16 fixed seeds
at typical, and reads each seed's sensor zero and neutral point from its own
injection sweep. The residual adds one fine LSB (0.020%) for the dither.

.. list-table::
   :header-rows: 1

   * - Figure (mismatch bench, typical)
     - Limit
     - Value
   * - Worst residual over 16 seeds (%)
     - at most 0.1
     - 0.0476 (m01)
   * - Sensor skew range over the seeds (ps)
     -
     - -4.31 (m11) to +1.33 (m10)
   * - Worst equilibrium over the smaller-side hold range
     - at most 0.5
     - 0.31 (m01)
   * - Residual without offsets (%)
     -
     - 0.037

Each seed's offsets are drawn from the seed and the device's own path, so a
device added to a block leaves every other device's offset as it was; the
draws of this run differ from those of earlier runs, which drew in the order
the devices were met.

The replica detector that set the equilibrium before spread from -9.7 to
+16.2 ps over the same kind of seeds, which is why tracking now rests on the
sensor (doc/failures/lock-replica-skew.md).

Under the earlier draws, the lock bench was run once on the cells of the then
worst seed, m04, with ``make lock-seed SEED=m04`` on commit 8da29c5 at typical,
outside the sign-off run (log build/lock_m04.log, not committed). Its settling run started
44.6 ps off, turned 5 times and dithered between fine codes 126 and 127, at an
equilibrium of -0.020% (0.22 of the smaller-side hold range of 0.092%), and the
tuning bench at the worse of the two codes gave a residual of 0.025%, against
the mismatch bench's prediction of -0.025% and 0.045% (the latter adds one
fine LSB). The ten cycles on transistors, started at code 123, ended at 125
with the first decision right, no count error, a peak phase error of 1.96 ps
and a reference spur of -51.6 dBc. The sensor's zero lay -2.15 ps from the
neutral point there, against -2.61 ps in the mismatch bench's own sweep.

4.5 Closed loop
---------------

A settled closed-loop run on transistors would take several CPU hours a
corner (one transistor cycle costs 40 to 50 CPU seconds, and the settling run
needs about 300 cycles at one fine LSB per 32 decisions), so the lock bench
uses the specification's two-run scheme at every corner. Each figure below
names its run.

The settling run closes the logic (the RTL in Icarus through cocotb) around
the phase-domain model, fitted at the same corner by model.fit from the lock
bench's own block runs (the tuning sweep, the injection bench at the run's
ratio and lock codes, the pulser, the divider's delay and the detector, with
the three fine codes next to the lock code anchoring the period at the lock
band). It starts from the wake path with the fine code 2 to 4 LSB off the
lock code, inside the hold range, and a start-up step of the reference phase
chosen so that the run starts more than 40 ps off while the step stays inside
the tap_p point's basin. It runs by count until the fine code has turned at
least twice after its approach and dithers, and its figures are read over
the last 16 cycles. The tuning bench is then run at the dither's two codes.

The transistor run restarts the whole loop on transistors through the same
logic, from kept codes at the dither's nearer code, with the ring armed
together with the bias and released by the second reference edge. On the
first pulse after the release the reference steps 20 ps later, and the run
goes on for 16 pulses. The ring edge's lateness is read at each pulse as the
injection bench reads its curve, against the reference grid, and compared
pulse by pulse with the model's at the same codes with no offset of either
removed (row model_agreement). The model's ring takes its period at the
start code from the tuning bench at the transistor run's own 2 ps step
(design review ML-6). The last ten cycles are the lock-error window, by
which the step has decayed to a few picoseconds. The run must show the
divider's count in every cycle and a first tracking decision of the right
sign. Beside these runs the lock bench runs the divider bench at every ratio
from 12 to 18 (and at slow, the 1 µs clock pause), at typical the fine steps
around each carry of the fine code, and a short run at N = 16 for power.

The lock bench gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure (lock bench, N = 18)
     - Run
     - Limit
     - Typical
     - Slow
     - Fast
   * - Phase error at the start (ps)
     - settling (model)
     - at least 40
     - 44.6
     - 43.4
     - 43.6
   * - Turns of the fine code after its approach
     - settling (model)
     - at least 2
     - 33
     - 23
     - 39
   * - Dither centre (fine code)
     - settling (model)
     - 
     - 136.7
     - 186.2
     - 99.6
   * - Settling run locked at edge
     - settling (model)
     - 
     - 148
     - 148
     - 148
   * - Equilibrium error at the dither centre (%)
     - tuning bench
     - 
     - -0.0100
     - +0.0028
     - -0.0145
   * - Residual free-running error, worse dither code (%)
     - tuning bench
     - at most 0.1
     - 0.0143
     - 0.0152
     - 0.0179
   * - Smaller-side hold range (%)
     - injection sweep
     - 
     - 0.101
     - 0.101
     - 0.093
   * - Peak phase error, last 10 cycles (ps)
     - transistors
     - at most 10
     - 1.94
     - 1.21
     - 2.31
   * - Reference spur (dBc)
     - transistors
     - at most -30
     - -41.3
     - -47.7
     - -40.9
   * - Divider count errors in the run
     - transistors
     - 0
     - 0
     - 0
     - 0
   * - Lateness at the first pulse after the 20 ps step (ps)
     - transistors
     - 
     - -19.9
     - -19.8
     - -19.6
   * - The same in the model (ps)
     - model
     - 
     - -20.8
     - -21.6
     - -19.6
   * - Decay of the step a pulse
     - transistors
     - 
     - 0.683
     - 0.681
     - 0.705
   * - The same in the model
     - model
     - 
     - 0.699
     - 0.729
     - 0.711
   * - Model against transistors over 16 pulses (%)
     - model and transistors
     - at most 20
     - 5.7
     - 11.4
     - 2.5
   * - Ring drift a period at the start code, model (ps)
     - tuning bench at 2 ps
     - 
     - +1.99
     - +1.20
     - +2.12
   * - Ring drift a period, read between pulses (ps)
     - transistors
     - 
     - +2.04
     - +1.00
     - +2.18
   * - Divider count errors, N = 12 to 18
     - divider bench
     - 0
     - 0
     - 0
     - 0
   * - Power at 4 GHz, N = 16 (mW)
     - transistors
     - at most 10
     - 3.44
     - 
     - 
   * - CPU of the lock bench (s)
     - 
     - 
     - 1964
     - 1649
     - 1982

Outside the sign-off run, ``make agreement`` compares larger steps at N = 18
and 12 at typical on transistors with the model fitted at that corner, each
started in lock on the measured lock code and read over 16 pulses. It was
run on the model fit of this change before the three-ratio injection landed,
and six of its eight cases were run; N = 12 at ±40 ps was not. The ±40 ps
runs at N = 18 have not settled after 16 pulses, so their last-ten-cycle
error says nothing of lock.

.. list-table::
   :header-rows: 1

   * - Step (make agreement, typical)
     - Model against transistors (%)
     - Decay a pulse, transistors / model
   * - N = 18, +20 ps
     - 7.19
     - 0.695 / 0.714
   * - N = 18, -20 ps
     - 6.77
     - 0.696 / 0.699
   * - N = 18, +40 ps
     - 9.26
     - 0.950 / 0.952
   * - N = 18, -40 ps
     - 12.26
     - 0.945 / 0.924
   * - N = 12, +20 ps
     - 11.87
     - 0.681 / 0.681
   * - N = 12, -20 ps
     - 10.67
     - 0.676 / 0.694
   * - N = 12, ±40 ps
     - not run
     - 

The loop was designed from the measured oscillator gain: one fine LSB is
0.0139, 0.0227 and 0.0079% at the lock band in this run,
which at beta of about 0.33 moves the ring's phase in lock by about 2.4 ps. The
integrator takes 32 decisions a code step, so the dither spans one or two
codes and its phase stays within a picosecond or so. The preset offset is as many
LSB as fit in three quarters of the smaller-side hold range, from 2 to 4.

.. image:: img/lock_typical.png

The plot above shows the settling run at typical of the release run of
ebf90fb, the logic around the model.

.. image:: img/step_typical.png

The plot above shows the ring edge's lateness at each pulse after the 20 ps
step in the transistor run of the release run of ebf90fb at typical, with the
model's beside it (generator doc/plots.py).


4.6 Phase-domain model
----------------------

The phase-domain model (saplock/model.py) follows the ring's phase once a
reference cycle: its free drift at the codes that the logic drives (the
period against the band and fine codes fitted to the tuning bench's carry
bands), the injection's correction from the whole-cycle curve of the
injection bench (both stable points), the sensor's decision at its measured
zero, the divider counting ring edges from the released edge, the
detector's lead and window flag at their measured offsets, the release at
its measured offset, and optionally a random phase term. The injection bench
measures the correction curve, beta and the sensor at N = 12, 15 and 18, each
at its own lock codes, with points about 3 ps apart within 10 ps of each
unstable zero, and the model takes each ratio's curve, interpolated linearly
in N between the measured ratios for the others. One fitting function
(model.fit) gives the parameters of the model rows, of the lock bench's
settling run and comparison, and of the logic bench. The blocks bench fits
it at each corner in the same run and runs the logic around it in Icarus
through cocotb for relock and cold start, over N = 12 to 18.

Relock is read against the reference grid, worst over three wake phases,
N = 12 to 18 and a drift of the ring while it is stopped of up to one
smaller-side hold range either way, so that the kept codes are off the
ring's new frequency. ``relock_drift_pct`` is the largest drift on either
side that still relocks within 40 cycles. The tracking bandwidth is read in
the time domain: the model's response to a half-LSB step of the ring's
period, on the integrator's state and averaged over 24 runs spread over one
fine LSB, gives a 63 % time tau, and the bandwidth is f_ref/(2 pi tau),
worst over the ratios and both signs. At slow the runs carry the ring's
random walk over a reference cycle from the jitter estimate, and elsewhere
none, which gives the fastest response. The describing-function figure, the
sensor's gain 2/(pi A) on the model's own noiseless dither of amplitude A,
is printed beside it. Read on the fine code itself, whose dither shifts its
duty within about three cycles, the first 70 % of a half-LSB step arrives
faster than on the integrator's state, which the row reads.
``pull_in_ps`` is the largest reference step on either side that the model
recovers without a slip, worst over the ratios.

The jitter row is integrated jitter from 10 kHz to 100 MHz at the slow
corner, worst over N = 12 to 18, with two parts printed apart. The random
part (``jitter_random_ps``) is a model estimate: the ring's impulse
sensitivity function from 30 small charge kicks in one transient, the device
noise from .noise at 24 bias points of the cycle, and the timing noise of the
refbuf and pulser gates with each gate's noise window taken from a transient
of the reference path, shaped per reference cycle by the injection's beta at
each ratio and read as the rms over every output edge of a reference period.
The tracking dither (``jitter_dither_ps``) is the deterministic limit cycle
of the noiseless model. The row is the two in quadrature. ngspice has no
periodic noise analysis and its devices are silent in transient, so no figure
here is the jitter of a noisy run. The kit's model cards carry no noise
parameters, so flicker noise is the BSIM-CMG model's default. With every
device's flicker raised 10 and 100 times the random part at slow becomes
0.53 and 1.06 ps against 0.44 ps (``make jitter-flicker``, a run outside the
sign-off run with beta and dither as given).

The model figures of the blocks bench are given below. The jitter estimate
runs at slow, the corner that the specification names.

.. list-table::
   :header-rows: 1

   * - Figure (blocks bench)
     - Run
     - Limit
     - Typical
     - Slow
     - Fast
   * - Relock from wake, worst ratio, wake phase and standby drift (cycles)
     - model around the RTL
     - at most 40
     - 31
     - 28
     - 34
   * - Largest standby drift that relocks within 40 cycles (%)
     - model around the RTL
     - 
     - 0.113
     - 0.112
     - 0.106
   * - Cold start, worst ratio (µs)
     - model around the RTL
     - at most 5
     - 1.73
     - 1.48
     - 1.73
   * - Tracking bandwidth, worst ratio (MHz)
     - model, step response
     - at most 5
     - 2.36
     - 2.23
     - 2.42
   * - Tracking bandwidth, linearised (MHz)
     - model, describing function
     - 
     - 3.81
     - 3.55
     - 3.82
   * - Pull-in, smaller side, worst ratio (ps)
     - model
     - 
     - 41.1
     - 45.2
     - 41.6
   * - Tracking dither, worst ratio (ps rms)
     - model, noiseless
     - 
     - 0.36
     - 0.70
     - 0.23
   * - Band fit error on held-out bands (%)
     - model fit
     - 
     - 0.147
     - 0.173
     - 0.162
   * - Detector window, late (ps)
     - detector bench
     - 
     - 47.9
     - 77.9
     - 37.8
   * - Detector window, early (ps)
     - detector bench
     - 
     - 52.1
     - 77.1
     - 37.2
   * - Integrated jitter 10 kHz to 100 MHz, worst ratio (ps rms)
     - model estimate and dither
     - at most 3 (slow)
     - 
     - 0.82
     - 
   * - Random part, rms over every edge (ps)
     - model estimate
     - 
     - 
     - 0.43
     - 
   * - Ring part after injection (ps)
     - model estimate
     - 
     - 
     - 0.41
     - 
   * - Pulser and reference path part (ps)
     - model estimate
     - 
     - 
     - 0.14
     - 
   * - Random part, worst edge / injected edge (ps)
     - model estimate
     - 
     - 
     - 0.50 / 0.35
     - 
   * - Tracking dither part (ps)
     - model, noiseless
     - 
     - 
     - 0.70
     - 
   * - Ring phase noise at 1 MHz (dBc/Hz)
     - model estimate
     - 
     - 
     - -91.0
     - 
   * - Ring figure of merit (dBc/Hz)
     - model estimate
     - 
     - 
     - -160.9
     - 
   * - CPU of the blocks bench (s)
     - 
     - 
     - 963
     - 1082
     - 1365

.. image:: img/phase_noise_slow.png

The plot above shows the output phase noise by source at slow, at N = 14,
the ratio with the worst jitter, from the blocks bench of the release
run of ebf90fb (generator ``python3 -m saplock.jitter plot``). It is a model
estimate from the ring's impulse sensitivity and .noise, shaped by the
injection.

4.7 Logic
---------

The logic bench runs the reset test of the whole logic in Icarus and 32
self-checking cases of the logic around the model, at the typical corner's
fitted parameters (tests/cases/model_typical.json, written by model.fit in
the blocks bench run of 1dc1744 and copied unchanged) or, where a case names
it, at the slow or fast corner's. Every case states its expected result
before it runs. A case that is known to fail stays in the bench as a listed
miss, which is printed with its reason and is not counted as a failure. The
figures below are those of the logic bench at afa780f.

.. list-table::
   :header-rows: 1

   * - Figure (logic bench)
     - Limit
     - Value
   * - Cases run
     - at least 6
     - 32
   * - Failed cases
     - 0
     - 0
   * - Listed misses
     -
     - 1
   * - Output bits unknown after reset
     - 0
     - 0

The cases are cold start at N = 12 and 18, wake with the codes kept, wake
with the ring 1% fast and 1% slow of its kept frequency (lost, a recovery at
the kept band, locked), a ratio changed in standby, a slow drift whose
returning hop comes after the window (no cal_fail) and a faster one inside
it (cal_fail), a drift across three band hops each way (locked throughout),
a band gap (cal_fail on the band left), a drift past band 0 (cal_fail with
the codes at band 0, fine 0, the nearest the ring reached), a target where a
band's fine range ends short of the next band's middle (the search moves on
and locks), a ring that cannot reach the target at either end (cal_fail at
the end band), ratios 11 and 19 (refused), reset in the middle of BAND,
standby in the middle of FINE, INJECT released on the second stable point
(lost, a recovery, locked on the right point), and steps of the ring's
period of ±0.2, ±0.5 and ±1 % in lock at slow and fast.

In every step case the loop loses lock 9 to 23 cycles after the step,
recovers at the kept band (one band on for -1 % at fast) without a band
search, has its phase back within 10 ps of the reference grid 163 to 177
cycles after the step (316 where the search moves one band), and declares
lock again 434 to 448 cycles after it (587), at codes within 4 LSB of the
stepped ring's.

One case is a listed miss. In wake_outside_stuck the window flag is held low
on a wake with the ring 1.5% off. The lock detector's window flag (outside)
is the only guard against a ring that beats against the reference: in a
beat the fine code stays within a few LSB of its kept code and the sensor's
decision keeps turning, so no other rule raises lost. A fault that holds
outside low lets the loop declare and hold locked while the ring slips, so
the window flag is a single point of failure of the lock indication.

4.8 Supply and temperature
--------------------------

The tuning bench measures the free-running frequency at the lock codes of
N = 18 at each corner, at the corner's supply and temperature, 5 mV lower and
5 °C higher. In the blocks bench runs of 1dc1744 the frequency rises by 0.18%
per mV of supply and falls by 0.09 to 0.12% per °C over the corners, so the
smaller side of the hold range at N = 18 (0.076 to 0.098%) covers a supply
change of only 0.47 to 0.54 mV, or a temperature change of 0.5 °C at fast to
1.1 °C at slow (the blocks bench's ``hold_supply_mv`` and ``hold_temp_c``).
Drifts slower than the tracking bandwidth (about 2 MHz) are followed by the
fine code. Supply noise above the tracking bandwidth is not tracked, and the
ring supply must hold it below about 0.5 mV peak, with margin for the phase
error it leaves.

The relock row holds for a standby drift of up to 1.5 hold ranges either
way, at every ratio and wake phase: a supply change of 0.71 to 0.81 mV or a
temperature change of 0.77 °C at fast to 1.6 °C at slow while the ring is
stopped, relocked within 26, 31 and 29 cycles at typical, slow and fast
(model around the logic, blocks bench at 1dc1744). The largest drift that
still relocks within 40 cycles is 1.75 hold ranges at typical and 1.625 at
slow and fast. A wake after a larger change loses lock and recovers at the
kept band.

A step of the IP's supply in lock loses lock and recovers at the kept band.
On transistors at typical and N = 18 (``make supply-step``, doc/supply_step.rst,
runs of the logic of 829b60a on the circuits before the band switches were
widened), a step of -1 mV in 1 ns slows the ring by 0.185 % and loses lock
17.8 cycles after the step starts, and -3 mV (0.553 %) 10.8 cycles after. In
both the recovery's eight windows find a code at the kept band (fine 166 and
141 from 182), injection returns 169.8 and 162.8 cycles after the step, and
the phase is back within 10 ps of the reference grid from 172.8 and 165.8
cycles on, within 3.4 ps thereafter. The model around the logic, with the
ring's period stepped by the same 0.185 and 0.554 % (logic bench
``--ring-step`` at afa780f, the typical fit of 1dc1744), loses lock 20 and 11
cycles after the step and is back within 10 ps 174 and 165 cycles after it,
so the model loses lock 2 cycles later than the transistors at -1 mV and at
the same cycle at -3 mV. The recovery time after a loss of lock is therefore
about 165 to 175 cycles (0.66 to 0.70 µs) to the phase within 10 ps, and
locked is declared about 270 cycles later, when the lock detector's first
256-cycle window has passed (logic bench step cases). The output is held for
one reference period at the start of each of the eight windows.

4.9 Wire loads
--------------

Nothing analog is drawn on this kit, so every net between blocks carries a
wire capacitor estimated from a floorplan sketch of the IP, and every net
inside a block carries the 0.15 fF of a local net. All of them scale with
cap_scale and wire_scale. The estimates are set once, in spice/wires.sp,
which every bench includes through its corner file.

The sketch takes the devices at the kit's gate pitch of 54 nm and fin pitch
of 27 nm, or 2.5e-3 um² for each fin of each gate with its share of contacts
and diffusion breaks (the standard-cell site of 0.054 by 0.270 um over its
six fins). A ring stage has 4,864 fin-gates, about 12.2 um², or a cell of
3.5 um. The capacitors are taken as metal-finger capacitors at 2 fF/um², so a
band bank of 331 fF needs about 166 um², a tile of 12.9 um. The IP is then a
square of 3 by 3 tiles, with every bank at its own ring node:

* the middle tile holds the four stages, one in each of its corners, with
  the stop latch, the injection switch, the pulser and the correction sensor
  between them beside stage 1;
* the two band banks of a stage take the corner tile and the edge tile that
  meet at the stage's corner, turning as a pinwheel round the middle tile,
  and their switch rows lie along the side that the two tiles share, so each
  bank starts at its stage's output and runs 12.9 um out from it;
* the tiles of p3 and n3 are lengthened to 15.2 um, and the fine cells take
  the first 2.3 um of their rows, next to stage 3;
* the bias, reference buffer, divider, detector, output buffer and logic
  sit outside, along one side.

Both nodes of a stage run out along their banks' shared side and on to the
next stage, 9.4 um along the edge of the middle tile. The earlier sketch had
the stages in a 7.0 um square in the middle of that tile and routed each
node 3.5 um to the next stage and 5.9 um to a corner tile before its bank
began, so the ring nodes keep their lengths, while the feed from a stage to
its bank's first cell falls from 9.4 um to none and to its last cell from
22.3 um to 12.9 um. The band lines now reach the banks at the four stages,
and the bias line reaches stages that are farther apart.

Wires are taken at 0.19 fF/um, the largest figure of M2 to M4 in the flow's
RC table for the kit (0.185, 0.154 and 0.189 fF/um). The following table
gives each estimate and the load that the netlist's wire file
(spice/wires.sp) holds. Where the estimate fell below the earlier value, the
earlier value is kept; the divider's output is routed beside refd at the same
length, so that the detector's two inputs match. Before the floorplan every
net between blocks carried 1.0 fF and every line from the logic 2.0 fF.

.. list-table::
   :header-rows: 1

   * - Net
     - Path
     - Length (um)
     - Wire (fF)
     - Netlist (fF)
   * - Ring nodes of stages 1, 2 and 4 (tap_p, tap_n, p2, n2, p4, n4)
     - along its bank's switch row 12.9, to the next stage 9.4
     - 22.3
     - 4.2
     - 4.2
   * - Ring nodes of stage 3 (p3, n3)
     - along a 15.2 um row with the fine cells, to the next stage 9.4
     - 24.6
     - 4.7
     - 4.7
   * - tap_p, tap_n out of the ring
     - across an edge tile to the divider and output buffer
     - 18.9
     - 3.6
     - 3.6
   * - vbp
     - bias outside across an edge tile 12.9, to the four corners of the
       middle tile 38.7
     - 51.6
     - 9.8
     - 9.8
   * - refb
     - reference buffer outside to the pulser and sensor
     - 22.4
     - 4.2
     - 4.2
   * - refd, div
     - pulser to the detector outside; divider to detector at the same length
     - 22.4
     - 4.2
     - 4.2
   * - late
     - sensor to the logic
     - 27.4
     - 5.2
     - 5.2
   * - pulse
     - pulser to the injection switch and sensor
     - 5
     - 1.0
     - 1.0
   * - rel
     - pulser to the stop latch
     - 3
     - 1.0 (kept)
     - 1.0
   * - band0 to band6
     - across an edge tile 12.9, round the middle tile to its four corners
       38.7, out along the four switch rows 53.9
     - 105.5
     - 20.0
     - 20.0
   * - fine0 to fine7
     - across an edge tile 12.9, along the middle tile to stage 3 19.4, over
       the fine cells of p3 and n3 2.3
     - 34.6
     - 6.6
     - 6.6
   * - restart
     - to the sensor, with a branch to the divider and detector
     - 29.4
     - 5.6
     - 5.6
   * - inj_en, ring_en
     - to the pulser and to the stop latch
     - 24.4
     - 4.6
     - 4.6

The earlier sketch routed the vbp, band and fine lines over 25.9, 69.5 and
26 um (4.9, 13.2 and 4.9 fF). The netlist takes the new lengths.

The larger loads took the first band at slow to 4.81 GHz, and with every wire
doubled to 4.46 GHz, under the 4.5 GHz of range_high. The starving devices
were widened from 440 to 600 fins and the band and fine capacitors scaled by
1.10 to keep the last band at fast under 3.0 GHz, the injection switch went
from 23 to 25 fins to keep beta, and the sensor's output stage, the divider's
ripple bits and the div and refd buffers were sized for their wires. Each
change has its note under doc/failures/ (ring-wire-range, inject-beta-stages,
sense-output-drive, timing-detector-inputs, timing-divider-ripple).

The wire loads carry no resistance, and a resistance between a ring node and
its banks hides part of the bank from the node and raises the last band.
Layout must therefore keep the series resistance from each ring node (the
stage's output) to its band bank, and at stage 3 to its fine bank, at or below
24 Ω as drawn, and from each stage output to the inputs of the next stage at
or below 95 Ω. In the flow's RC table for the kit, minimum-width M4 is
20.3 Ω/um and a via 17.2 Ω. A switch row fed at one end with its cells spread
evenly counts as a third of its end-to-end resistance, so a 12.9 um row of
minimum-width M4 alone counts 87 Ω. The rows of the sketch therefore need a
feed strap of about five minimum widths (17 Ω on 12.9 um, 21 Ω on 15.2 um),
reached from the stage through several vias in parallel. The feed limit is set
by range_low at fast, where 25 Ω takes the last band to 3.006 GHz, and it
includes that corner's res_scale of 0.8, which leaves 19.2 Ω in the circuit.
The other corners allow 107 Ω (typical) and 132 Ω (slow), past which f_low
climbs steeply, and from 200 Ω the last band runs faster than the first. The
link between stages, 9.4 um in the sketch, is limited by f_high at slow, which
falls to 4.506 GHz at 95 Ω with the feed at 24 Ω (three minimum widths of M4
give 64 Ω). The following table gives the schematic (transistor) figures of
``make bank-feed`` at commit dfadeb5, on the tuning bench for the range ends
and the ring bench for beta at N = 18, with the resistance lumped between each
node and its banks (doc/bank_feed.rst holds every run, the links among them).
beta was not measured with a link.

.. list-table::
   :header-rows: 1

   * - Series resistance (Ω)
     - f_low (GHz, typical / slow / fast)
     - f_high (GHz, typical / slow / fast)
     - beta at N = 18 (typical / slow / fast)
   * - 0
     - 1.690 / 1.008 / 2.820
     - 7.237 / 5.198 / 9.408
     - 0.321 / 0.327 / 0.310
   * - 10
     - 1.728 / 1.028 / 2.885
     - 7.240 / 5.200 / 9.411
     - not run
   * - 20
     - 1.773 / 1.051 / 2.962
     - 7.243 / 5.203 / 9.415
     - not run
   * - 24 (limit)
     - 1.793 / 1.062 / 2.997
     - 7.244 / 5.204 / 9.416
     - 0.328 / 0.326 / 0.322
   * - 30
     - 1.826 / 1.078 / 3.053
     - 7.246 / 5.206 / 9.418
     - not run
   * - 50
     - 1.958 / 1.143 / 3.283
     - 7.255 / 5.212 / 9.425
     - not run
   * - 120
     - 4.129 / 1.809 / 6.135
     - 7.285 / 5.236 / 9.456
     - not run

4.10 Doubled wire loads
-----------------------

The blocks, lock and mismatch benches were run with every wire capacitor of
the IP doubled (wire_scale = 2), at typical, slow and fast, outside the
sign-off run (``make margins`` at commit 877d292, whose circuits are those of
the sign-off run of 3438e27). doc/margins.rst is the generated page with the
limit, the figure and margin at wire_scale 1 (from that sign-off run) and 2,
and the log of each run, for every row and for hold_range_peak_pct,
relock_drift_pct, pull_in_ps and equilibrium_pct. The rows that move most
are listed below (schematic, and model for relock and tracking bandwidth).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Wire 1 (typical / slow / fast)
     - Wire 2 (typical / slow / fast)
   * - range_high (GHz)
     - at least 4.5
     - 7.21 / 5.17 / 9.39
     - 6.77 / 4.78 / 8.96
   * - relock (cycles)
     - at most 40
     - 30 / 29 / 31
     - 30 / 80 / 31
   * - tracking_bandwidth (MHz)
     - at most 5
     - 2.37 / 2.26 / 2.37
     - 2.37 / 125 / 2.38
   * - lock_start (ps)
     - at least 40
     - 43.7 / 42.4 / 44.2
     - 43.8 / 39.3 / 44.9
   * - model_agreement (%)
     - at most 20
     - 4.1 / 19.6 / 5.5
     - 4.8 / 29.8 / 7.7
   * - residual (%)
     - at most 0.1
     - 0.009 / 0.019 / 0.011
     - 0.058 / 0.096 / 0.019
   * - divider decode slack (ps)
     - none
     - 168.4 / 145.4 / 182.3
     - 152.2 / 115.6 / 173.4

The divider counts right at every ratio with doubled wires, and typical and
fast meet every row but hop_size. At slow the correction sensor's decision
zero lies 15.8, 12.7 and 8.5 ps later than the injection's neutral point at
N = 12, 15 and 18, against less than 2 ps with the stated wires. At the same
corner the model relocks in 80 cycles and its tracking fit leaves its range,
and the lock bench misses its start and the model's agreement. Whether the
skew causes these misses has not been traced. The mismatch bench
with doubled wires gives a worst residual of 0.092 %. These stand on the
pending list (wire_margins).

4.11 Crossings of the ranges
----------------------------

The blocks bench and the lock run were run once at six crossings of the
specification's ranges, outside the sign-off run (``make crossings`` at
commit 4a170dd, every run side by side). doc/crossings.rst is the generated
page with every figure and the log of each run. Every row is met at every
crossing, hop_size included. The figures that the changes of this release
moved are summarised below (schematic, and model for relock).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Setting
     - Relock (cycles)
     - Model agreement (%)
     - Start of the lock run (ps)
   * - ss_cold
     - ss, 0.665 V, -40 °C, passives 1.2
     - 21
     - 2.6
     - 40.8
   * - ff_hot
     - ff, 0.735 V, 125 °C, passives 0.8
     - 34
     - 9.5
     - 43.2
   * - ss_hot_fast_passives
     - ss, 0.665 V, 125 °C, passives 0.8
     - 33
     - 5.4
     - 42.2
   * - ff_cold_slow_passives
     - ff, 0.735 V, -40 °C, passives 1.2
     - 24
     - 7.0
     - 43.7
   * - tt_passives_low
     - tt, 0.7 V, 25 °C, passives 0.8
     - 28
     - 4.3
     - 42.5
   * - tt_passives_high
     - tt, 0.7 V, 25 °C, passives 1.2
     - 22
     - 4.2
     - 43.3

At ff, -40 °C with the slow corner's passives, relock took 80 cycles and one
ratio's cold start never locked before the wake's shorter hold and the fine
search that moves on at a fine end. The start of the lock run at ss_cold
keeps 2.1 % of margin against its 40 ps. The jitter estimate is 2.08 ps at
ss_cold and 0.92 ps at ss, 125 °C with fast passives, where the sensor's
hold band makes most of it.

4.12 Sensor decision time
-------------------------

The correction sensor must settle lead within 150 ps after the pulse, a
third of the shortest reference high half in any bench. ``make
sense-decisions`` runs the sensor bench at N = 12 and 18 at the three
sign-off corners, the three corners with doubled wires and the six crossings.
The table gives its slowest decisions (schematic, at commit c70a8e0).

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision at N = 12 (ps)
     - Decision at N = 18 (ps)
     - Skew at N = 12 / 18 (ps)
   * - typical
     - 52.1
     - 57.0
     - +0.53 / -0.08
   * - slow
     - 80.1
     - 90.4
     - +0.84 / -0.85
   * - fast
     - 38.7
     - 39.0
     - +0.53 / -1.32
   * - typical_wire2
     - 83.1
     - 74.3
     - +2.80 / +1.09
   * - slow_wire2
     - 111.1
     - no decision time
     - not read / not read
   * - fast_wire2
     - 51.0
     - 53.4
     - -0.10 / -0.82
   * - ss_cold
     - 74.0
     - 68.5
     - +3.26 / +1.87
   * - ff_hot
     - 42.0
     - 41.6
     - -1.03 / -1.11
   * - ss_hot_fast_passives
     - 68.0
     - 70.8
     - -0.76 / -1.21
   * - ff_cold_slow_passives
     - 41.5
     - 41.7
     - +0.33 / +0.34
   * - tt_passives_low
     - 52.0
     - 48.8
     - -0.22 / -0.61
   * - tt_passives_high
     - 60.0
     - 57.2
     - +0.65 / +0.17

Every case decides within the limit except slow_wire2 at N = 18, where the
sensor bench's sweeps never saw lead turn from 0 back to 1, so it gives no
decision time there (its zero lay 8.5 ps late in the blocks bench). That case
stands on the pending list (wire_margins). The skew is the sensor bench's
own reading at its close grid and is not judged here.

4.13 Power by block
-------------------

Each block group draws its supply through its own 0 V ammeter in the top
level (section 2), and the lock bench's power run reads every branch over the
same reference period as the whole supply. The parts must add up to the
supply's power within 0.01 mW, or the run fails. The table below gives the
power at typical, N = 16 (4 GHz), from the release run of ebf90fb
(schematic). The logic is not in the transistor deck, so its power is the
OpenROAD flow's estimate at its slow and fast corners (section 4.14).

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
     - Share (%)
   * - Ring: stages, band and fine banks, injection switch, stop
     - 3.510
     - 96.9
   * - Bias
     - 0.066
     - 1.8
   * - Output buffer into 10 fF
     - 0.025
     - 0.7
   * - Divider
     - 0.015
     - 0.4
   * - Reference buffer and pulser
     - 0.0056
     - 0.15
   * - Detector
     - 0.0020
     - 0.05
   * - Correction sensor
     - 0.0004
     - 0.01
   * - Code and enable drivers (24 kit inverters)
     - 0.00001
     - 0.0
   * - Whole IP (supply)
     - 3.623
     - 100

4.14 Logic layout
-----------------

The logic (rtl/) is taken through the kit's stock OpenROAD flow by
flow/run.py with the design configuration flow/config.mk and the
constraints flow/constraint.sdc. Synthesis maps to the slow Liberty corner,
and the flow repairs and times the design at its slow and fast corners with
a derate of 5% on every cell and net delay. The reference clock has a period
of 4000 ps with 20 ps of uncertainty. Every input is given a fifth of the
period behind the clock and a BUFx2 driver, and every output a fifth of the
period and a load of 25 fF, the kit inverter at the block and the band line
at slow. The floorplan takes a core utilisation of 40% and a placement density
of 0.60, with the flow's only seed fixed.

The table below gives the figures of the release run of ebf90fb, read from
the flow's own reports (the detailed router's DRC report, checked against
the router's log, and the final timing report at slow and fast).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after synthesis
     - 3108
   * - Violations after detailed routing
     - 0
   * - Worst setup slack, slow and fast (ns)
     - 2.180 (slow)
   * - Worst hold slack, slow and fast (ns)
     - 0.018 (fast)
   * - Shortest clock period, worse corner (ps)
     - 1820
   * - Power at 250 MHz, flow estimate (mW)
     - 0.29 (slow), 0.45 (fast)

The flow's make lvs fails as installed, so the flow ends at its final report
and no LVS of the logic is run. The hold slack of 18 ps at fast is small
against the 20 ps of hold margin that the flow repairs to, and it is met.

.. image:: img/logic_layout.png

The plot above shows the routed logic, metal 2 and above, drawn from the
flow's final GDS by flow/layout_png.py through the klayout module of
$PYTHON_EXE (``make flow`` redraws it).

5. Design choices after the first loop
======================================

The replica detector that set the tracking loop's equilibrium rested on two
chains of matched delays, and over 16 mismatch seeds its zero spread by 26 ps.
The correction sensor that replaces it for tracking integrates the ring's own
differential voltage over the injection pulse itself, so its zero moves only
with the offsets of its own pair and latch, which are built from separate
unit devices. Its spread over the same 16 seeds is 5.3 ps. The replica
detector stays for the calibration windows, where injection is off and lead
gives the sign of a frequency error after 16 restarted cycles. The change was
reviewed as an architecture change (doc/design_review.rst, section 4).

The sensor cannot tell a beat from lock, and the detector's lead cannot
either, so the detector also samples its own up and dn pulses a delay after
refd and after div and gives a window flag (outside) that the lock detector
reads. The tracking integrator takes 32 decisions a fine LSB, because at
four the model's tracking bandwidth was 25 MHz. A band hop's return window
is 8192 cycles, above the fastest return that tracking can make, and a loss
of lock inside it fails on the end of the band left. These changes were
reviewed again as an architecture change (doc/design_review.rst, sections 5
and 6). A wake from standby runs the integrator in a gear that starts at one LSB a
decision and halves its step at every reversal of the decision after its
first four, for at most 48 decisions, because the ring drifts while it is
stopped and 32 decisions a code cannot follow a drift of a whole hold range
within the relock limit (doc/design_review.rst, section 7). An earlier gear
of whole-LSB steps that ended at its first reversal after twelve decisions
overshot by up to 4 LSB on a wake with no drift at slow once the ring had been
resized for its wires (doc/failures/logic-relock-drift.md, section 6).

After a wake the gear now starts 4 cycles after the release instead of 16,
so that a ring 1.5 hold ranges off is walked back before the window flag
gives up (doc/failures/logic-relock-drift.md, section 7). A loss of lock
recovers at the kept band by a fine search instead of a whole band search,
which would cost about 400 cycles where the kept band is nearly always the
right one after a millivolt or a degree. The band hop loads a distance per
table entry that the logic learns at every hop, since one distance for
every hop missed by 4 to 9 times half the hold range, and the band switches
were widened so that the distance a hop needs no longer depends on the band
at the fast bands. With the sensor's hold band in the model, the dither is a
slow cycle over several codes, and the lock detector's window grew from 64
to 256 cycles (design review WL-3 to WL-6).

6. Open items
=============

The rows and parts not met or not built yet are kept in signoff/pending,
which CI prints. Every row of the specification is met in the release run
of ebf90fb. The open parts are the margins that doubled wires take away at
slow (the sensor's zero 8.5 to 15.8 ps late, relock, the lock run's start
and the model's agreement, measured before the changes of this release), the
first band hop after reset, which lands with the reset distance, a recovery
that keeps the output running throughout, the sensor's own latch clock
(three attempts, none kept), the sensor's mismatch spread, the hold range of
about half a millivolt of supply, and a settling run whose pulser and sensor
are the model's. Sections 4.2 to 4.8 still give figures of earlier runs, as
section 4 says.
