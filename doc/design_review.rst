==============================
saplock design review findings
==============================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case.
The table gives the case, its severity, the fix that the design carries and
the test or run that covers it. Where the covering bench is not built yet, the
row says so, and the part stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - FINE run as an integrator with injection off gives two integrators and
       no proportional path; the code orbits ±43 LSB and cold start takes
       5.3 to 9.6 µs.
     - blocks the design
     - FINE is a successive-approximation search over eight restarted
       windows; with injection on, injection is the proportional path.
     - Not built yet: the sequencer and the model's cold-start run.
   * - DR-2
     - Band search read the detector's memory of earlier windows, not the
       frequency, and ended at band 0 with cal_fail.
     - blocks the design
     - Every window stops the ring, restarts divider and detector and
       releases the ring with the next pulse.
     - Release bench (blocks bench, ``release_delay_ps``). The windows
       themselves wait for the sequencer.
   * - DR-3
     - Band search judged at fine midscale while the range rows count the
       fine end, so a working ring sets cal_fail.
     - misses a row
     - cal_fail is decided after FINE, only when the fine code ends
       saturated outward at an end band.
     - Not built yet: the sequencer and its logic bench.
   * - DR-4
     - Bank ratio ignored the spread of the bank capacitors and of the bias
       resistor; the fast corner could not reach 3.0 GHz.
     - misses a row
     - Ring tunes at least 3.5 to 1 at typical, 7-bit band and 8-bit fine
       banks sized at the fast corner with cap_scale 0.8.
     - Ring tuning in the blocks bench (rows range_low, range_high,
       band_overlap) at every corner.
   * - DR-5
     - Detector zero was not the injection's neutral point, and the skew
       budget did not close (0.15% residual).
     - misses a row
     - refd is taken from the pulser's delay line at mid-width through a
       replica of the tap buffer and retiming flop; beta held at 0.2 to 0.25.
     - Blocks bench figures ``detector_flip_ps``, ``neutral_lead_ps`` and
       ``skew_ps`` (their difference); lock bench row residual. Mismatch
       waits for its bench.
   * - DR-6
     - Lock run started 8 LSB off, outside the hold range, and slipped.
     - misses a row
     - Lock run starts 2 to 4 LSB off, inside the hold range measured by
       the injection bench.
     - Lock bench figure ``preset_offset_lsb`` against the blocks bench
       figure ``hold_range_peak_pct`` (the hold range from the smaller
       correction peak).
   * - DR-7
     - ring_en from a logic flop started the ring at an unbudgeted phase on
       wake, near the injection's null.
     - misses a row
     - ring_en only arms the ring and the first pulse releases it; the
       divider restarts on the same edge and the integrator is held for
       16 cycles.
     - Release bench, and the lock run, which starts by this release.
   * - DR-8
     - A band hop in lock dropped injection, and a gap between bands hopped
       forever.
     - blocks the design as a chip clock
     - Hops keep injection and tracking on; a hop that returns to the band
       just left sets cal_fail.
     - Not built yet: the sequencer and its logic bench.
   * - DR-9
     - The ring's jitter share needed a best-in-class figure of merit.
     - misses a row
     - Ring budget 3.6 mW at typical.
     - Not built yet: the jitter estimate of the model. Ring power is
       printed by the blocks bench (``ring_power_mw``).
   * - DR-10
     - Lock run CPU time was understated, 40 to 100 minutes a corner.
     - degrades margin
     - Start inside the hold range, phase step in the same run, only the
       fits the comparison needs.
     - Lock bench figure ``cpu_s`` (printed, no row).

2. Cases from the second review
===============================

A second reading of the plan gave six more cases. They are listed with their
state in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - State
   * - R2-1
     - With injection off the gated pulse never releases the stopped ring,
       so calibration never starts.
     - The pulser has an ungated release output ``rel`` for ring_stop;
       only ``pulse`` to the injection switch is gated by inj_en.
     - Fixed in the pulser; the release bench runs with inj_en low.
   * - R2-2
     - A ring that slips whole cycles against the divider on wake is never
       recovered; lost is raised but nothing acts on it.
     - lost restarts BAND and FINE with the divider restarted.
     - Not built yet (sequencer); listed on the pending list.
   * - R2-3
     - The lock run could pass with tracking dead, since injection alone
       holds the ring inside the hold range.
     - The lock run fails unless the fine code moves at least 2 LSB towards
       zero error and lead takes both values before the final window.
     - Built into the lock bench.
   * - R2-4
     - A ratio changed in standby keeps the codes of the old ratio.
     - Store the ratio the codes belong to and recalibrate on a change.
     - Not built yet (sequencer); listed on the pending list.
   * - R2-5
     - A band hop in lock can jump beyond the hold range where the two
       banks scale differently over corners.
     - Both banks use the same ideal capacitors behind NMOS switches, with
       no current-switching band bit.
     - Fixed in the banks. The check that each hop jumps less than half the
       hold range waits for the ring bench's hop figure, listed as pending.
   * - R2-6
     - Ordinary drift sets cal_fail on a returning hop.
     - A returning hop sets cal_fail only within a stated time of the
       previous hop, in one rule with the FINE end condition.
     - Not built yet (sequencer); listed on the pending list.

3. Findings on the first loop
=============================

The landed first loop was read as a designer reads a design at review: its
netlists, benches, pending list and the waveforms of a whole sign-off run.
Each finding below names its failing case, the fix now in the design and the
bench or test that covers it. Figures quoted as covering a finding are those
of section 4 of the datasheet, with the run named there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - Typical, N = 18, preset 4 LSB slow: the fine code walked 213 to 202
       and the run ended at the first turn, with the equilibrium at 84% of
       the smaller-side hold range (0.100%). The replica detector's zero sat
       5.4 ps from the injection's neutral point, and over 16 mismatch seeds
       its skew spread to 16 ps.
     - The tracking decision comes from corr_sense, which senses the sign of
       the injection's own correction, so its zero needs no matched delays.
       The lock bench's settling run goes on by count until the fine code
       has turned at least twice and dithers, and reads its figures there.
     - Blocks bench: ``sense_skew_ps`` and ``equilibrium_ratio`` from the
       injection sweep on the ring's own edges. Lock bench: ``track_turns``,
       ``equilibrium_pct`` against ``hold_range_peak_pct``, and row
       residual at the dither's worse code. Mismatch bench: row
       mismatch_residual and ``equilibrium_ratio_worst`` over 16 seeds.
   * - LR-2
     - The first tap_p rise after release came 19.6, 35.3 and 15.5 ps after
       the rel centre, 20 to 50 ps late of the neutral point, so slow
       started 9.7 ps off and fast stopped at its tracking check.
     - rel rises one gate after the buffered reference, and the pulse, the
       mid-width tap and refd follow a copy of the edge four inverters
       later.
     - Blocks bench ``release_offset_ps`` (signed) at every corner. Lock
       bench row lock_start.
   * - LR-3
     - Gates of 40 to 100 nm in the ring, bias, stop, divider and detector.
     - Every transistor is at 20 nm; the ring's devices are stacks of two
       gates, the bias diode a stack of two, the keepers stacks of three to
       five. The banks were scaled to re-centre the range.
     - tests/test_netlists.py fails on any device that is not at l=20n.
       Blocks bench rows range_low, range_high and band_overlap.
   * - LR-4
     - The divider had no keepers and was not tested with its clock paused.
     - Keepers that hold x, y and q only at the level they already have,
       clocked so that none acts during evaluation or precharge.
     - Blocks bench ``divider_count_errors`` (N = 12 to 18) at every corner
       and ``divider_pause_errors`` (1 µs pause mid-count) at slow.
   * - LR-5
     - The pulser bench loaded pulse with a 4-fin gate, not the 23-fin
       switch.
     - The pulser bench drives the injection switch and the ring stop
       themselves across a held tap pair.
     - Blocks bench ``pulse_width_ps``, ``pulse_centre_ps`` and
       ``refd_delay_ps``.
   * - LR-6
     - The blocks bench took about 40 CPU minutes a corner and the lock run
       45; a settled transistor run would take longer.
     - Two-run lock bench: a behavioural settling run fitted at the corner,
       and ten reference cycles on transistors started in lock. The blocks
       bench sweeps only the bands next to each carry and where N = 12 and
       18 land, and leaves out the skew sweep of the calibration detector.
       Frequency runs use a tuning deck without the reference path, the
       transistor runs arm the ring with the bias and release it on the
       second reference edge, and the divider's counts and the fine steps,
       which no row or model parameter reads, run in the lock bench, so that
       the band_weight fault does not pay for them again
       (doc/failures/ci-cost.md).
     - Every bench prints ``cpu_s`` and ``wall_s``, and ``make cost``
       prints them after a sign-off run. The lock bench prints
       ``transistor_s_per_cycle`` and ``settled_transistor_minutes``.
   * - LR-7
     - Benches were text assembled in Python.
     - Plain decks under bench/, which include corner.spice and
       stimulus.spice from their run folder.
     - Every bench runs through them; each run folder can be rerun by
       hand.
   * - LR-8
     - A loop that lands on the tap_n stable point, half a ring cycle away,
       goes unnoticed.
     - corr_sense reads the wrong sign around the tap_n point, so tracking
       pushes the ring off it. The start-up step of the lock run is chosen
       to stay inside the tap_p point's basin. Loss-of-lock detection waits
       for the lock detector.
     - Sensor bench figures ``second_early_leads`` and
       ``second_late_leads``; the lock detector's case is on the pending
       list (half_cycle_lock).

4. Review of the change to the tracking detection
=================================================

Moving the tracking decision from the replica detector to corr_sense changes
the architecture, so the change was read again by a reviewer who had no part
in it and was given the specification, the plan and the change. Nothing was
simulated for the review; its cases were worked by hand from the ring bench's
curves and the fit files of the behavioural run. The findings and their state
are given below. Where the fix belongs to the sequencer or the lock detector,
which are not built yet, it stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - State
   * - SR-1
     - A ring 0.4% off (wake after drift in standby, a supply step) beats
       through both stable points, and the sensor's decision alternates
       about every 7 cycles. Its net pull is about 0.003 LSB a cycle, so the
       code never moves and a ±2 LSB lock rule would call it locked. The
       sensor captures in one pass only within about 0.16 to 0.18%.
     - blocks the design
     - Keep the TSPC detector running in LOCKED as a windowed coarse
       detector (about ±T_ring/4): outside the window the integrator takes
       its lead and lost counts; lock needs the window held for 64 cycles.
     - Open: belongs to the sequencer and lock detector (pending rows
       coarse_detector and lock_detector).
   * - SR-2
     - A lost rule that reads the replica detector's one-sided lead raises
       false loss of lock once the loop settles on the sensor's zero, which
       lies up to 16 ps from the replica's at a mismatch seed.
     - blocks the design
     - State which signal each lock rule reads, and use the windowed
       detector of SR-1 in place of a one-sided count.
     - Open (pending row coarse_detector).
   * - SR-3
     - Eight seeds moved the sensor's zero by up to 5 ps, which gives a
       sigma near 2.9 ps. A 3 sigma seed at slow would put the loop at
       about 11 ps of skew, 1.8 times half the hold range, with a residual
       near 0.12%. The sensor's zero at N = 12 is not measured.
     - misses a row at 3 sigma
     - More unit devices in the pair and the latch input, or more
       integration gain; measure more seeds and N = 12.
     - The pair and latch input were split into separate unit devices.
       The mismatch bench's 16 seeds give the row's figure. More seeds and
       N = 12 stand on the pending list (sense_mismatch_budget).
   * - SR-4
     - If INJECT starts on a ring left running from the last FINE window,
       16 cycles of a 0.08% error carry its phase 51 ps, past the tap_p
       point's 40 ps weak-side basin, and the loop escapes the tap_n point
       only after about 40 to 50 cycles, longer than a 32-cycle lost count.
     - blocks cold start
     - INJECT starts with a stop, arm and release, so that its first edge
       lands on the tap_p point; any one-sided count must exceed the
       longest escape.
     - Open: belongs to the sequencer (pending row sequencer).
   * - SR-5
     - The phase-domain model and lock detector must carry the sensor's fit
       at every ratio and corner, its mismatch spread, and cases for a free
       beat, INJECT in the tap_n basin and wake with drift.
     - misses the model rows
     - Add these to the model and the logic bench.
     - Open (pending rows model and sequencer).

The reviewer found no fault in the sensor's kickback onto the taps (about
0.03 ps a pulse), its timing at 250 MHz at every corner, its behaviour with
injection off, in standby and on wake, or in band hops. It asked for three
figures that are not printed yet: the latch's input common mode at the pulse
fall at fast and cold, the sensor's zero at the crossings of the
specification's ranges, and a synchroniser or falling-edge sampling of the
decision in the tracking integrator.
