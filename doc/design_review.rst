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
