* saplock closed loop on transistors
* ------------------------------------------------------------------------------
* lock.sp    whole multiplier with its logic in the loop
* ------------------------------------------------------------------------------
* The working folder holds corner.spice (corner, cells, ring and saplock),
* stimulus.spice (reference and reset sources, .param tstop and maxstep) and
* logic.vvp, the logic compiled with the kept codes and the ratio.

.include corner.spice
.include stimulus.spice
* KLU solves the matrix of this deck 7% faster than Sparse 1.3, the default
* here, for the same time points and edges within 1e-16 s.
.options method=trap klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd      vdd       0 {vdd}
Vbench   vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Reference through two kit inverters
* ------------------------------------------------------------------------------
Xref1    0 vdd_bench ref_source ref_mid INVx1_ASAP7_75t_L
Xref2    0 vdd_bench ref_mid    ref     INVx1_ASAP7_75t_L
Cref     ref 0 {1f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Multiplier and its loads
* ------------------------------------------------------------------------------
Xdut     ref band0_b band1_b band2_b band3_b band4_b band5_b band6_b
+        fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b fine6_b fine7_b
+        n0_b n1_b n2_b n3_b n4_b bias_en_b ring_en_b inj_en_b restart_b
+        lead late outside clk_out vdd 0 saplock
Cload    clk_out 0 {10f*cap_scale}
Clead    lead    0 {1f*cap_scale*wire_scale}
Clate    late    0 {1f*cap_scale*wire_scale}
Cout_flag outside 0 {1f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The tracking integrator takes the correction sensor's decision (late), the
* calibration windows the detector's (lead) and the lock detector its window
* flag (outside). Every code
* and enable line leaves the logic inverted, and the kit inverters inside
* saplock restore it. Outputs move 150 ps after the reference edge, so ring_en
* arms the ring only after that edge's own pulse has ended. The run never
* enters standby.
Vstandby standby 0 0
.model logic_adc  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_dac  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p
.model logic_vlog d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=150p
Alogic_in  [outside late lead standby rst_n ref] [d_outside d_late d_lead d_standby d_rst_n d_clk] logic_adc
Alogic     [d_outside d_late d_lead d_standby d_rst_n d_clk]
+          [~d_band6 ~d_band5 ~d_band4 ~d_band3 ~d_band2 ~d_band1 ~d_band0
+           ~d_fine7 ~d_fine6 ~d_fine5 ~d_fine4 ~d_fine3 ~d_fine2 ~d_fine1 ~d_fine0
+           ~d_n4 ~d_n3 ~d_n2 ~d_n1 ~d_n0 ~d_bias_en ~d_ring_en ~d_inj_en ~d_restart
+           d_locked d_lost d_cal_fail] logic_vlog
Alogic_out [d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0
+           d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+           d_n4 d_n3 d_n2 d_n1 d_n0 d_bias_en d_ring_en d_inj_en d_restart
+           d_locked d_lost d_cal_fail]
+          [band6_b band5_b band4_b band3_b band2_b band1_b band0_b
+           fine7_b fine6_b fine5_b fine4_b fine3_b fine2_b fine1_b fine0_b
+           n4_b n3_b n2_b n1_b n0_b bias_en_b ring_en_b inj_en_b restart_b
+           locked lost cal_fail] logic_dac
Cstatus_locked   locked   0 {1f*cap_scale*wire_scale}
Cstatus_lost     lost     0 {1f*cap_scale*wire_scale}
Cstatus_cal_fail cal_fail 0 {1f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The stop latch and the open bank plates keep the DC solution from
* converging, so the run starts from zero. The control block ends in quit
* because batch mode would otherwise run the .tran a second time.
* Only the vectors written out are kept, which cuts the run's memory and time.
* Only the power run reads the block ammeters, but one list serves every run
* of the deck.
.save v(clk_out) v(ref) v(lead) v(late) v(fine0_b) v(fine1_b) v(fine2_b) v(fine3_b)
+ v(fine4_b) v(fine5_b) v(fine6_b) v(fine7_b) i(vdd) v(xdut.tap_p) v(xdut.pulse) v(xdut.refd) v(xdut.div)
+ v(locked) v(lost) v(cal_fail) v(outside)
+ i(v.xdut.vmeter_drivers) i(v.xdut.vmeter_reference) i(v.xdut.vmeter_bias) i(v.xdut.vmeter_ring)
+ i(v.xdut.vmeter_output) i(v.xdut.vmeter_divider) i(v.xdut.vmeter_detector) i(v.xdut.vmeter_sensor)
.tran 1p {tstop} 0 {maxstep} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.dat v(clk_out) v(ref) v(lead) v(late) v(fine0_b) v(fine1_b) v(fine2_b) v(fine3_b)
+ v(fine4_b) v(fine5_b) v(fine6_b) v(fine7_b) i(vdd) v(xdut.tap_p) v(xdut.pulse) v(xdut.refd) v(xdut.div)
+ v(locked) v(lost) v(cal_fail) v(outside)
+ i(v.xdut.vmeter_drivers) i(v.xdut.vmeter_reference) i(v.xdut.vmeter_bias) i(v.xdut.vmeter_ring)
+ i(v.xdut.vmeter_output) i(v.xdut.vmeter_divider) i(v.xdut.vmeter_detector) i(v.xdut.vmeter_sensor)
quit
.endc
.end
