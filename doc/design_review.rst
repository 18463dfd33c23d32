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
     - Logic bench cases cold_start_12 and cold_start_18 (the logic around
       the phase-domain model), the blocks bench's ``cold_start_us`` (row
       cold_start) and the directed bench's search windows
       (tests/rtl/logic_tb.sv).
   * - DR-2
     - Band search read the detector's memory of earlier windows, not the
       frequency, and ended at band 0 with cal_fail.
     - blocks the design
     - Every window stops the ring, restarts divider and detector and
       releases the ring with the next pulse.
     - Release bench (blocks bench, ``release_delay_ps``). The directed
       bench checks every window's stop, arm, release and decision edge; the
       logic bench's cold starts run the windows in the model.
   * - DR-3
     - Band search judged at fine midscale while the range rows count the
       fine end, so a working ring sets cal_fail.
     - misses a row
     - cal_fail is decided after FINE, only when the fine code ends
       saturated outward at an end band.
     - Logic bench cases range_slow and range_fast (cal_fail with the codes
       at the end band) and the cold starts at N = 12 and 18 (no cal_fail).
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
     - Release bench, the blocks bench's ``relock_cycles`` (row relock,
       the logic's wake in the model over every ratio and wake phase), the
       logic bench case wake_kept, and the lock run, which starts by this
       release through the same logic.
   * - DR-8
     - A band hop in lock dropped injection, and a gap between bands hopped
       forever.
     - blocks the design as a chip clock
     - Hops keep injection and tracking on; a hop that returns to the band
       just left sets cal_fail.
     - Logic bench cases drift_slow_return (no cal_fail), drift_fast_return
       and band_gap (cal_fail); the directed bench's hop and gap cases. The
       hop window is 8192 cycles (finding ML-2 below).
   * - DR-9
     - The ring's jitter share needed a best-in-class figure of merit.
     - misses a row
     - Ring budget 3.6 mW at typical.
     - The blocks bench's ``jitter_ps`` at slow (row jitter), an estimate
       from the ring's ISF and .noise at the cycle's bias points, with
       ``ring_fom_dbc`` and the phase noise by source (datasheet section 6).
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
     - Logic bench cases wake_fast and wake_slow (ring 1% off its kept
       frequency on wake) and second_point; the directed bench's loss
       cases.
   * - R2-3
     - The lock run could pass with tracking dead, since injection alone
       holds the ring inside the hold range.
     - The lock run fails unless the fine code moves at least 2 LSB towards
       zero error and lead takes both values before the final window.
     - Built into the lock bench.
   * - R2-4
     - A ratio changed in standby keeps the codes of the old ratio.
     - Store the ratio the codes belong to and recalibrate on a change.
     - Logic bench case ratio_in_standby; the directed bench's ratio
       cases.
   * - R2-5
     - A band hop in lock can jump beyond the hold range where the two
       banks scale differently over corners.
     - Both banks use the same ideal capacitors behind NMOS switches, with
       no current-switching band bit.
     - Fixed in the banks. The check that each hop jumps less than half the
       hold range waits for the ring bench's hop figure, listed as pending.
   * - R2-6
     - Ordinary drift sets cal_fail on a returning hop.
     - A returning hop sets cal_fail only within 8192 reference cycles of
       the previous hop, in one rule with the FINE end condition.
     - Logic bench case drift_slow_return (a return after the window, no
       cal_fail).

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
     - The detector's window flag (outside) is 1 while the divider's edge
       lies more than about 50 ps from refd, which the tap_n point's half
       ring cycle always does, and eight such cycles raise lost, which
       restarts the search. The start-up step of the lock run is chosen to
       stay inside the tap_p point's basin.
     - Logic bench case second_point; the directed bench's case released on
       the second point; sensor bench figures ``second_early_leads`` and
       ``second_late_leads``; detector bench figures ``window_late_ps`` and
       ``window_early_ps``.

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
     - Built as a window flag in the detector (outside), from the PFD's own
       up and dn pulses sampled a delay after refd and after div. Lock
       needs the flag low for all 256 cycles of its window, and eight
       cycles in a row with the flag high raise lost, which starts a
       recovery at the kept band. The integrator does not take lead outside
       the window; the recovery's search does the coarse work instead. Logic bench cases
       wake_fast and wake_slow.
   * - SR-2
     - A lost rule that reads the replica detector's one-sided lead raises
       false loss of lock once the loop settles on the sensor's zero, which
       lies up to 16 ps from the replica's at a mismatch seed.
     - blocks the design
     - State which signal each lock rule reads, and use the windowed
       detector of SR-1 in place of a one-sided count.
     - Lost reads the window flag (eight cycles in a row) and the sensor's
       own decision one-sided for 256 cycles, never the replica's lead.
       Lead serves the calibration windows only.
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
     - Built: INJECT starts with a stop, arm and release with inj_en on
       (directed bench, INJECT release edge); the one-sided count is 256
       cycles.
   * - SR-5
     - The phase-domain model and lock detector must carry the sensor's fit
       at every ratio and corner, its mismatch spread, and cases for a free
       beat, INJECT in the tap_n basin and wake with drift.
     - misses the model rows
     - Add these to the model and the logic bench.
     - The logic bench has the free beat (wake_fast, wake_slow), INJECT on
       the tap_n point (second_point) and wake with drift. The model takes
       the correction curve measured at N = 18 as the same fraction of the
       ring period at every ratio and carries no mismatch spread of the
       sensor's zero; both stand on the pending list (model_sensor_fit).

The reviewer found no fault in the sensor's kickback onto the taps (about
0.03 ps a pulse), its timing at 250 MHz at every corner, its behaviour with
injection off, in standby and on wake, or in band hops. It asked for three
figures that are not printed yet: the latch's input common mode at the pulse
fall at fast and cold, the sensor's zero at the crossings of the
specification's ranges, and a synchroniser or falling-edge sampling of the
decision in the tracking integrator.

5. Findings of the logic and model benches
==========================================

The logic bench closes the RTL around the phase-domain model fitted at each
corner, and its first runs showed the faults below in the plan's logic. Each
was fixed in the design, and each fix changes the plan's numbers or rules, so
the changed logic was read again as an architecture change (section 6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - ML-1
     - At one fine LSB per four decisions the model gave a tracking
       bandwidth of 25 to 26 MHz at every corner, against 5 MHz.
     - One LSB per 32 decisions (TRACK_FRAC 5): 2.6 to 3.3 MHz. The
       sensor's one-sided loss count rose to 256 cycles, above the
       approach from a FINE result.
     - Blocks bench ``tracking_bw_mhz`` (row tracking_bandwidth) at every
       ratio and corner.
   * - ML-2
     - A band hop lands 142 LSB from the other end, so no return can come
       within the plan's 256 cycles, and a band gap hopped for ever.
     - The return window is 8192 cycles, above the fastest return (4544
       cycles) and far below any real drift.
     - Logic bench cases drift_slow_return and drift_fast_return; directed
       bench configurations product and gap.
   * - ML-3
     - A hop into a band gap slips the ring, lost starts a search that finds
       the same band, and the loop hops into the gap again every 376
       cycles without cal_fail.
     - A loss of lock within the window of a hop sets cal_fail and puts the
       codes back at the end of the band just left.
     - Logic bench case band_gap; directed bench configuration gap_product.
   * - ML-4
     - A wake 1% off and a loop released on the second stable point were
       declared locked while the ring beat (the sensor's decision
       alternates, design review SR-1).
     - The detector's window flag outside: lock needs it low for the 256
       cycles of its window, eight cycles high raise lost.
     - Logic bench cases wake_fast, wake_slow and second_point; detector
       bench ``window_late_ps`` and ``window_early_ps``.
   * - ML-5
     - After a FINE cal_fail, tracking moved the fine code off its end.
     - The FAILED state holds the integrator, with injection on.
     - Logic bench cases range_slow and range_fast.
   * - ML-6
     - The transistor run's 2 ps time step slows the ring by about 0.035%
       against the tuning bench's 1 ps, 1.4 ps a reference period at
       typical, more than the start code's own drift, so the model, taking
       the tuning bench's period, ran away from a 30 ps step that the
       transistors closed (agreement 182%).
     - The model comparison takes the ring's period at the start code from
       the tuning bench at the transistor run's own step, and the lock
       bench prints the drift that the run's edges show between pulses
       beside it.
     - Lock bench ``step_model_drift_ps`` against ``step_run_drift_ps``, and
       row model_agreement.

6. Review of the logic and model changes
========================================

The changes of section 5, the detector's window flag and the settling run
in the model were read as an architecture change by a reviewer who had no
part in them and was given the specification, the plan and the changed
files. The reviewer ran the logic around the model in cocotb at the fitted
parameters of every corner, and no transistor run. Its findings and their
state are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - State
   * - RL-1
     - A hop loads fine 113 or 142 whatever the band, but the binary band
       bank's carries change the real band step, so in the fitted model a
       hop lands up to 14.7, 21.7 and 15.4 LSB off at typical, slow and
       fast. The ring is still held, but the sensor's decision stays
       one-sided while the code walks back, and the one-sided loss count of
       256 cycles raised lost inside the hop window, so the logic failed on
       ordinary drift (typical N = 13, fast N = 14). A ring scaled by 0.08%
       in standby at fast N = 12, inside the hold range, also raised a
       false lost and a search. At slow N = 14 the hop from band 15 to 16
       lands 0.39% off, beyond the hold range.
     - blocks the design as a chip clock
     - Raise the one-sided count above a walk across the whole hold range,
       which the window flag makes safe; show the hop's landing error on
       the ring bench for every band.
     - The one-sided count is 2048 cycles (a walk across 40 LSB is 1280),
       and the 16 logic cases pass at every corner with it. A hop that lands
       beyond the hold range still slips, loses lock inside the window and
       fails; that rests on the hop size, which stands on the pending list
       (hop_size) for the ring bench to measure.
   * - RL-2
     - The transistor run started three LSB fast takes a +30 ps step, and
       both push the ring early onto the weak flank of the correction curve.
       In the model with the tuning bench's period the step stalled near
       -34 ps at typical and slipped to the second stable point at slow.
     - misses a row
     - Start on the dither code, or check the plan in the model before the
       transistor run.
     - Part of the stall came from the model's ring period: the transistor
       run's ring is slower by its 2 ps time step (finding ML-6). The rest
       was real: a lock bench run at slow from three codes fast still held
       15.3 ps of error in its last ten cycles. The transistor run now
       starts on the dither's nearer code and takes the sign of its first
       decision from the step; at slow its last ten cycles hold 2.0 ps and
       the model follows it within 7% (a transistor run of that plan outside
       the sign-off run). Row model_agreement and rows lock_typical and
       lock_corners cover it.
   * - RL-3
     - The settling run has no transistor block left: ring, divider, pulser
       and sensor are all the model's, where the two-run scheme names the
       oscillator and dividers.
     - misses a row
     - Keep the reference path on transistors, or list the deviation.
     - Listed on the pending list (settle_pulser). The pulser's effect
       enters the model through the correction curve, measured with the
       pulser on transistors under its loop load.

The reviewer found the bandwidth definition conservative (a sinusoidal
drift in the time-domain model gave a -3 dB point of 2.3 to 2.6 MHz against
the linearised 2.9 to 3.2 MHz), the worst cold start at 1.98 µs, relock at
six cycles at every corner, tracking fast enough for any die temperature
ramp (0.04 to 0.11% a microsecond), the hop window out of reach of ordinary
drift, outside low everywhere inside the hold range (7.4 ps of margin at
worst), and no sequence of standby, ratio change, reset, loss and hop that
leaves the logic stuck.

7. Findings of the review of the logic and model
================================================

The logic, the phase-domain model and the jitter estimate were read again as
a designer would at a review, with the logic and model cases run on the
committed fits. Each finding was shown with a failing case. The table gives
the case, the fix now in the design and the run or test that covers it. The
figures of the covering runs are in the datasheet, from the sign-off run that
it names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LM-1
     - The agreement figure took from each curve its own mean over the last
       ten cycles, so a model resting at the wrong phase passed; a sensor
       zero moved 5 ps changed it by 0 to 4 %. The model compared was a
       separate fit at the lock band.
     - misses a row
     - Both curves are read at each pulse against the reference grid, the
       transistor run's from the pulse's delay after the tap_p rise as the
       injection bench reads its curve, with no offset removed. The lock
       bench refits the model by model.fit from its own runs, as the blocks
       bench does. The per-pulse decay is printed for both.
     - Row model_agreement (``model_error_pct``, ``step_decay``,
       ``step_model_decay``). The same run against a curve 0.8 times as
       strong gives 14.7 % and against a curve moved 5 ps gives 24.7 to
       25.5 % (doc/failures/lock-model-agreement.md). ``make agreement``
       runs steps of ±20 and ±40 ps at N = 12 and 18. The sensor's zero does
       not show in a 16-pulse run, since the integrator moves one code in 32
       decisions.
   * - LM-2
     - Relock was read from a wake whose kept code matched the ring, so it
       was the arming delay at every corner. A ring 0.08 % off its kept
       frequency needed 34 to 35 cycles, and 0.09 % needed 65.
     - misses a row
     - Relock is read against the reference grid, worst over three wake
       phases, N = 12 to 18 and a standby drift of up to one smaller-side
       hold range either way. A wake from standby runs the integrator at one
       fine LSB a decision for 24 decisions, then the normal gain returns.
     - Row relock (``relock_cycles``) and ``relock_drift_pct`` in the blocks
       bench at every corner; the directed bench checks the gear's steps and
       its end; doc/failures/logic-relock-drift.md gives the figures before
       the gear.
   * - LM-3
     - The correction curve measured at N = 18 stood for every ratio, which
       overstated the correction at N = 12 by 20 to 27 %.
     - misses a row
     - The injection bench measures the curve, beta and the sensor at N = 12,
       15 and 18, each at its own lock codes, and the model takes each
       ratio's curve, interpolated between them for the others.
     - ``beta_n12``, ``beta_n15``, ``beta_n18`` and the per-ratio hold
       ranges in the blocks bench at every corner; every model row is worst
       over N = 12 to 18.
   * - LM-4
     - The tracking bandwidth was a describing-function figure on the
       noiseless dither, which is not a sine.
     - degrades margin
     - The row is read from the model's response to a half-LSB step of the
       ring's period, on the integrator's state, averaged over 24 runs,
       worst over ratio and sign, with the ring's walk over a cycle from the
       jitter estimate at slow. The linearised figure is printed beside it.
     - Row tracking_bandwidth (``tracking_bw_mhz``) and
       ``tracking_bw_linear_mhz``; tests/test_tracking.py. Read on the fine
       code itself, whose dither shifts its duty within about three cycles,
       the first 70 % of a half-LSB step comes faster than on the
       integrator's state; the row reads the integrator, as the design
       review's own time-domain figures do.
   * - LM-5
     - The curve was sparse near its unstable zeros, where large steps land.
     - misses a row
     - Points about 3 ps apart within 10 ps of each unstable zero, at every
       ratio. The model prints the largest step on either side that it
       recovers without a slip.
     - ``zero_early_ps_nN``, ``zero_late_ps_nN`` and ``pull_in_ps`` in the
       blocks bench at every corner.
   * - LM-6
     - Most of the jitter figure was the tracking dither, read as random
       jitter, and the random part was read at one ratio and on the injected
       edge alone.
     - misses a row
     - ``jitter_random_ps`` (rms over every output edge of a reference
       period, beta of each ratio, the pulser's noise windows from its
       transient) and ``jitter_dither_ps`` are printed apart, and the row is
       their sum in quadrature.
     - Row jitter at slow; ``make jitter-flicker`` gives the random part
       with flicker raised 10 and 100 times; tests/test_jitter.py.
   * - LM-7
     - With the window flag held low, a wake 1.5 % off was declared locked
       and held while the ring slipped.
     - degrades margin
     - No guard fits that does not rest on the same flag: in a beat the fine
       code stays within 2 LSB and the sensor's decision keeps turning. The
       datasheet states the window flag as a single point of failure of the
       lock indication.
     - Logic bench case wake_outside_stuck, kept as a listed miss.
   * - LM-8
     - A loss just after a hop at the end band left the codes one band short
       of the ring.
     - degrades margin
     - The loss rule keeps the codes it has when the fine code has gone past
       the code the hop loaded.
     - Logic bench case drift_past_end (doc/failures/logic-fail-codes.md).
   * - LM-9
     - The hold range is under a degree and under a millivolt of supply, and
       nothing said what supply the IP needs.
     - degrades margin
     - The tuning bench prints the supply pushing and the temperature
       coefficient at the lock codes of N = 18, and what the hold range
       covers. The datasheet states the supply the IP needs.
     - ``pushing_pct_per_mv``, ``tempco_pct_per_c``, ``hold_supply_mv`` and
       ``hold_temp_c`` in the blocks bench at every corner.

The review of the logic also found that the band search can end short of a
band, which a fine search that moves one band at a fine end now mends
(doc/failures/logic-search-band-end.md, section 4), and that the model's
detector does not wrap lead over whole reference periods (model_lead_wrap,
on the pending list). The injection bench found that the correction sensor
holds its decision over a band of inputs around its flip, which the model
now copies (WL-6).

8. Review of the wire loads and crossings
=========================================

The wire loads, the margins and crossings campaigns and the circuit changes
that followed them were read again with one whole sign-off run on a clean
clone, the pages of both campaigns and runs of the project's own benches on
cases that they do not run. Each finding was shown with a failing case. The
table gives the case, the fix now in the design, or the reason for none, and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WL-1
     - With every wire doubled at slow, the lock bench's count run ended
       107.8 ps after the last clock edge, before div (108 ps from clock)
       crossed mid-rail, which read as a miscount at N = 15. The real limit
       was the carry from 15 to 16 through four ripple bits, the terminal
       count and its inverter before the next edge: N = 16 counted 17 at
       4.5 GHz.
     - misses a row
     - The count runs end 300 ps after the last edge. The divider decodes
       the odd state 2m + 1, m = (N - 1) / 2 rounded down, whose upper bits
       settled two edges earlier, and retimes it directly at odd ratios and
       through a sample flop at even ones, so only bit 0 and one gate lie
       between two edges (doc/failures/divider-carry-chain.md).
     - ``divider_count_errors`` and ``divider_slack_ps`` of the lock bench at
       every corner; ``make divider CORNER=slow_wire2`` (N = 12 to 18 at
       N x 250 MHz, 4.5 and 5.2 GHz); tests/test_timing.py.
   * - WL-2
     - The pulse width spanned 19 ps (ff, 0.735 V, 125 °C) to 124 ps (ss,
       0.665 V, -40 °C), and the pulse clocked the sensor's latch: at ss and
       -40 °C the decision came 416 ps after the pulse, at ff and 125 °C the
       latch never recovered.
     - blocks the design at two crossings
     - The width comes from three plain stages built and loaded like ring
       stages, within 25 to 50 ps at every corner and crossing
       (doc/failures/pulser-width-tracking.md). With it the sensor decides
       within the stated 150 ps at every corner and crossing, slowest 111 ps
       at slow with doubled wires, except slow with doubled wires at N = 18,
       where the sensor bench reads no decision time. A latch clock of the sensor's own was tried three times
       and not kept: each put the sensor's zero 1.5 to 2.7 ps earlier at
       slow and fast, and the first also moved the model's agreement at
       slow to 20.1 % (doc/failures/sense-latch-clock.md, pending
       sense_clock). The fast corner's time step stalls near a pulse with
       no one device to blame, and a stalled bench run is repeated once
       with a damped trapezoidal rule (doc/failures/fast-pulse-stall.md).
     - ``make pulse-widths`` (twelve corners against the window);
       ``pulse_width_ps`` of the blocks bench at every corner; ``make
       sense-decisions`` (``lead_settle_ps`` of the sensor bench at N = 12
       and 18 at twelve corners against 150 ps).
   * - WL-3
     - A wake with the ring 1.5 hold ranges off lost lock at slow and fast
       and took 400 to 520 cycles through a full band search.
     - misses a row
     - After a wake the integrator waits 4 cycles (WAKE_HOLD) where it
       waited 16, and the gear's 48 decisions count from there. The relock
       row is the worst over a standby drift of 0, ±0.5, ±1.0 and ±1.5 hold
       ranges at three wake phases and every ratio, at every corner
       (doc/failures/logic-relock-drift.md, section 7).
     - ``relock_cycles`` and ``relock_drift_share`` of the blocks bench at
       every corner; the directed bench's wake checks and its planted bug
       wake_hold_long (tests/test_rtl.py).
   * - WL-4
     - Every loss of lock restarts the whole band search, and a ring supply
       step of -1 mV lost lock within 15 cycles on transistors.
     - degrades margin
     - A loss starts a recovery at the kept band: a fine search of eight
       windows with injection off, moving one band and searching again at
       a fine end (at most twice), then injection on the code found. Only
       a recovery that loses lock again before lock is declared, or still
       ends at a fine end, searches the whole range. The output is held
       for one reference period at the start of each window, which stands
       on the pending list (loss_recovery).
     - Logic bench cases step_slow_* and step_fast_* (ring steps of 0.2,
       0.5 and 1 % either way in lock), wake_fast, wake_slow and
       second_point; the directed bench's loss checks and its planted bugs
       recovery_whole and recovery_again; the supply-step run on
       transistors (``make supply-step``, doc/supply_step.rst).
   * - WL-5
     - Band hops jump 4 to 9 times half the hold range, because one hop code
       serves every band-bit pattern.
     - misses a row
     - The band switches carry 5 fins a unit (R*C near 2.6 ps, as the fine
       switches' 2.4 ps) where they carried 3, so the code a hop needs no
       longer climbs by 10 codes over the fast bands. The logic keeps a hop
       distance in a table of 18 entries a direction, one for each of the
       three low band-bit patterns and one for each hop of patterns 3 to 6,
       and replaces an entry at every hop with the distance that tracking
       settles to; a hop runs the gear as a wake does
       (doc/failures/ring-hop-learned-codes.md).
     - Row hop_size from the blocks bench at every corner (each entry's two
       fastest hops, judged with the code of the neighbouring hop of the
       entry); ``make hops`` and doc/hops.rst; logic bench case three_hops;
       the directed bench's hop entries and learning, with the planted bugs
       learn_off, learn_sense, pattern_bit, entry_shared and entry_reset.
   * - WL-6
     - The model's agreement had 9 % of margin at slow and failed at two
       crossings, because the model's sensor carries no hysteresis.
     - misses a row at the crossings
     - The model's sensor holds its decision over the band that the
       injection bench's falling sweep measures at each corner and ratio.
       The slow disagreement itself came from the lock bench's start code,
       read 1 ns after the ring's release, and from the model leaving out
       the releasing pulse's correction; both are mended
       (doc/failures/lock-agreement-release.md). With the band the dither
       became a slow cycle over 3 to 6 codes, so the lock detector's window
       is 256 cycles over a code range of 6 LSB with one turn, and the
       tracking response is read with staggered steps and a step ladder
       (doc/failures/model-sense-hysteresis.md).
     - Row model_agreement from the lock bench at every corner and at the
       six crossings (doc/crossings.rst); ``sense_hysteresis`` in the model
       files that the blocks bench writes.
   * - WL-7
     - The whole hold range is about half a millivolt of ring supply,
       because the stages run as supply-driven inverters.
     - beyond the specification
     - No fix in this release. A supply-independent starving current or a
       regulated ring supply, with a wider injection switch, is the path
       (pending supply_hold).
     - ``hold_supply_mv`` and ``hold_temp_c`` in the blocks bench at every
       corner.
   * - WL-8
     - 50 Ω between every ring node and its banks took f_low at fast to
       3.33 GHz, over range_low.
     - misses a row in layout
     - The floorplan places every bank at its stage's output, and the
       datasheet (section 4.9) states the limits for layout: at most 24 Ω
       drawn from a ring node to its banks and 95 Ω from a stage to the next
       (doc/failures/ring-bank-feed.md).
     - ``make bank-feed`` and its record doc/bank_feed.rst;
       tests/test_bankfeed.py.
