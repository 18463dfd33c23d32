==================================
saplock bank-feed resistance sweep
==================================

This page records one run of ``make bank-feed`` (``python3 -m saplock.bankfeed
--folder build/runs/bank_feed``) at commit dfadeb5, on 22 December 2026. Every
figure is a schematic (transistor) figure from ngspice on the ASAP7 models.

1. Circuit and runs
===================

The sweep runs the tuning bench (bench/tuning.sp) with bench/ring_feed.sp in
place of the ring. That parent is the ring of spice/ring.sp with a resistor of
r_feed times res_scale between every ring node and the net of its band bank,
and at stage 3 of its fine bank too. The node's wire capacitor is split
evenly across the resistor. Each run's corner header sets r_feed, and the
parent gives it no default, so a run without it stops with an error. The run
at 0 ohm takes spice/ring.sp itself, the ring that sign-off runs.

Each run measures the ring's two end codes as the blocks bench places them
(band 0 with fine 0, then band 127 with fine 255, one transient, steps of at
most 3 ps). A run passes when f_low is at most 3.0 GHz (range_low), f_high is
at least 4.5 GHz (range_high) and the ring stays in its mode, which means
that tap_n rises half a period after tap_p (0.5 ± 0.15 of a cycle) and that
the last band runs slower than the first. Each corner runs 0, 10, 20, 30, 50,
80, 120, 200 and 280 ohm, then bisects to 1 ohm between the last run that
passes and the first that fails. The limit of a corner is the last
resistance that passes below the first that fails.

A second sweep adds a resistor of r_link between every stage output and the
inputs of the next stage (bench/ring_link.sp), with r_feed held at the
limit of the first sweep. It runs 0, 25, 50, 75, 100, 150 and 200 ohm at
each corner and bisects in the same way. This link is the wire that runs
along the middle tile from stage to stage in the floorplan sketch of the
datasheet.

beta at N = 18 is then measured at every corner without resistance and at
the smallest limit of the three corners. The lock codes of N = 18 are found
on the tuning bench with the resistance in place, and beta is read from the
whole-cycle and close pulse runs of the ring bench, as the blocks bench reads
it before its sensor run.

2. Limits
=========

The limit of each corner is given below. The fast corner sets the limit for
layout, since its last band is the nearest to 3.0 GHz without resistance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Limit (ohm)
     - First failing (ohm)
     - f_low at 3.0 GHz (ohm, interpolated)
   * - typical
     - tt, 0.7 V, 25 °C, res_scale 1.0
     - 107
     - 108
     - 107.2
   * - slow
     - ss, 0.665 V, 125 °C, res_scale 1.2
     - 132
     - 133
     - 132.4
   * - fast
     - ff, 0.735 V, -40 °C, res_scale 0.8
     - 24
     - 25
     - 24.4

The resistances are drawn values, which the runs multiply by res_scale, so
the fast limit of 24 ohm is 19.2 ohm in the circuit.

3. Range ends
=============

The runs of each corner are listed below in GHz. A run marked "out of mode"
had its last band faster than its first.

.. list-table::
   :header-rows: 1

   * - r_feed (ohm)
     - f_low typical / slow / fast
     - f_high typical / slow / fast
   * - 0
     - 1.690 / 1.008 / 2.820
     - 7.237 / 5.198 / 9.408
   * - 10
     - 1.728 / 1.028 / 2.885
     - 7.240 / 5.200 / 9.411
   * - 20
     - 1.773 / 1.051 / 2.962
     - 7.243 / 5.203 / 9.415
   * - 22
     - not run / not run / 2.979
     - not run / not run / 9.415
   * - 23
     - not run / not run / 2.988
     - not run / not run / 9.416
   * - 24
     - 1.793 / 1.062 / 2.997
     - 7.244 / 5.204 / 9.416
   * - 25
     - not run / not run / 3.006 (fails)
     - not run / not run / 9.416
   * - 30
     - 1.826 / 1.078 / 3.053 (fails)
     - 7.246 / 5.206 / 9.418
   * - 50
     - 1.958 / 1.143 / 3.283 (fails)
     - 7.255 / 5.212 / 9.425
   * - 80
     - 2.283 / 1.289 / 3.846 (fails)
     - 7.267 / 5.222 / 9.438
   * - 100
     - 2.718 / not run / not run
     - 7.276 / not run / not run
   * - 105
     - 2.901 / not run / not run
     - 7.278 / not run / not run
   * - 107
     - 2.990 / not run / not run
     - 7.279 / not run / not run
   * - 108
     - 3.040 (fails) / not run / not run
     - 7.279 / not run / not run
   * - 110
     - 3.151 (fails) / not run / not run
     - 7.280 / not run / not run
   * - 120
     - 4.129 (fails) / 1.809 / 6.135 (fails)
     - 7.285 / 5.236 / 9.456
   * - 130
     - not run / 2.435 / not run
     - not run / 5.240 / not run
   * - 132
     - not run / 2.851 / not run
     - not run / 5.241 / not run
   * - 133
     - not run / 3.226 (fails) / not run
     - not run / 5.242 / not run
   * - 135
     - not run / 4.057 (fails) / not run
     - not run / 5.242 / not run
   * - 140
     - not run / 4.913 (fails) / not run
     - not run / 5.244 / not run
   * - 160
     - not run / 5.939, out of mode / not run
     - not run / 5.252 / not run
   * - 200
     - 8.707, out of mode / 6.531, out of mode / 10.690, out of mode
     - 7.326 / 5.268 / 9.495
   * - 280
     - 9.012, out of mode / 6.749, out of mode / 11.213, out of mode
     - 7.368 / 5.302 / 9.535

f_low rises slowly at first and then steeply, past about 80 ohm at typical
and fast and 120 ohm at slow, as the resistance hides the band bank from its
node. At 200 ohm and above the last band runs faster than the first at every
corner, because a node then sees the resistance more than the bank behind
it. f_high moves by under 0.1 % up to 24 ohm and by under 0.6 % up to each
corner's limit, since the banks' open plates are small.
tap_n stayed within 0.003 of half a cycle from tap_p in every run.

4. Injection strength
=====================

beta at N = 18 is listed below. It does not fall at the limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - r_feed (ohm)
     - Lock codes (band, fine)
     - Frequency (GHz)
     - beta
   * - typical
     - 0
     - 24, 175
     - 4.4987
     - 0.3210
   * - typical
     - 24
     - 26, 134
     - 4.4988
     - 0.3277
   * - slow
     - 0
     - 4, 176
     - 4.5021
     - 0.3269
   * - slow
     - 24
     - 5, 103
     - 4.5015
     - 0.3260
   * - fast
     - 0
     - 60, 192
     - 4.5000
     - 0.3099
   * - fast
     - 24
     - 65, 180
     - 4.5001
     - 0.3223

5. Links between stages
=======================

The runs with r_feed at 24 ohm and a link from each stage to the next are
listed below in GHz. A link slows the first band most, and the slow corner
sets the limit at 95 ohm, where f_high is 4.506 GHz (96 ohm gives 4.499 GHz).
Typical and fast pass every run up to 200 ohm. Since a link lowers f_low as
well, the bank-feed limit found without a link holds with one.

.. list-table::
   :header-rows: 1

   * - r_link (ohm)
     - f_low typical / slow / fast
     - f_high typical / slow / fast
   * - 0
     - 1.793 / 1.062 / 2.997
     - 7.244 / 5.204 / 9.416
   * - 25
     - 1.766 / 1.051 / 2.932
     - 6.912 / 5.003 / 8.933
   * - 50
     - 1.740 / 1.040 / 2.870
     - 6.600 / 4.819 / 8.474
   * - 75
     - 1.715 / 1.030 / 2.810
     - 6.302 / 4.642 / 8.032
   * - 87
     - not run / 1.025 / not run
     - not run / 4.560 / not run
   * - 93
     - not run / 1.023 / not run
     - not run / 4.519 / not run
   * - 94
     - not run / 1.022 / not run
     - not run / 4.513 / not run
   * - 95
     - not run / 1.022 / not run
     - not run / 4.506 / not run
   * - 96
     - not run / 1.022 / not run
     - not run / 4.499 (fails) / not run
   * - 100
     - 1.691 / 1.020 / 2.751
     - 6.017 / 4.473 (fails) / 7.612
   * - 150
     - 1.643 / 1.000 / 2.638
     - 5.498 / 4.157 (fails) / 6.858
   * - 200
     - 1.597 / 0.981 / 2.531
     - 5.046 / 3.876 (fails) / 6.220

beta was not measured with a link.
