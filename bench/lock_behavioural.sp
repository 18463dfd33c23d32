* saplock settling run with a behavioural ring and divider
* ------------------------------------------------------------------------------
* lock_behavioural.sp    settling run, behavioural ring and divider
* ------------------------------------------------------------------------------
* The working folder holds corner.spice (corner and cells), stimulus.spice
* (reference source ref_source, .param tstop and maxstep, and the fit values
* that behavioural_ring.sp lists) and logic.vvp, the logic compiled with the
* preset codes and the ratio. The reference path, the pulser and the enable
* drivers are transistors. The ring, the divider and the correction sensor are
* phase models, and the sensor's late drives the logic's lead input.

.include corner.spice
.include stimulus.spice
.include behavioural_ring.sp
.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd      vdd       0 {vdd}
Vbench   vdd_bench 0 {vdd}
Vmid     mid       0 {vdd/2}

* ------------------------------------------------------------------------------
* Reference through two kit inverters, and reset
* ------------------------------------------------------------------------------
Xref1    0 vdd_bench ref_source ref_mid INVx1_ASAP7_75t_L
Xref2    0 vdd_bench ref_mid    ref     INVx1_ASAP7_75t_L
Cref     ref 0 {1f*cap_scale*wire_scale}
Vreset   rst_n 0 PWL(0 0 0.5n 0 0.52n {vdd})


* ------------------------------------------------------------------------------
* Code and enable drivers
* ------------------------------------------------------------------------------
* The logic sends every line inverted. ring_en and inj_en drive transistor
* gates, so a kit inverter restores each of them. The fine code and restart
* reach phase models only and are restored by B sources, which cost no time
* steps of their own.
Xdrv_ring_en  0 vdd ring_en_b ring_en INVx1_ASAP7_75t_L
Xdrv_inj_en   0 vdd inj_en_b  inj_en  INVx1_ASAP7_75t_L
Bdrv_fine0    fine0   0 V = vdd - v(fine0_b)
Bdrv_fine1    fine1   0 V = vdd - v(fine1_b)
Bdrv_fine2    fine2   0 V = vdd - v(fine2_b)
Bdrv_fine3    fine3   0 V = vdd - v(fine3_b)
Bdrv_fine4    fine4   0 V = vdd - v(fine4_b)
Bdrv_fine5    fine5   0 V = vdd - v(fine5_b)
Bdrv_fine6    fine6   0 V = vdd - v(fine6_b)
Bdrv_fine7    fine7   0 V = vdd - v(fine7_b)
Bdrv_restart  restart 0 V = vdd - v(restart_b)

Cw_ring_en    ring_en 0 {2f*cap_scale*wire_scale}
Cw_inj_en     inj_en  0 {2f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------
Xrefbuf  ref refb vdd 0 refbuf
Xpulser  refb inj_en pulse rel refd vdd 0 pulser
Cw_refb  refb  0 {1f*cap_scale*wire_scale}
Cw_pulse pulse 0 {1f*cap_scale*wire_scale}
Cw_rel   rel   0 {1f*cap_scale*wire_scale}
Cw_refd  refd  0 {1f*cap_scale*wire_scale}

* pulse, rel and arm loads
* The switch sits between two mid-supply nodes, as across stage 1 near its
* crossing. rel and ring_en see the release and arm gates of the stop.
Xinject  mid mid pulse vdd 0 inj_switch
Nrel     0   rel     0   0   nmos_lvt l=20n nfin=12 ; release gate of the stop
Narmed   0   ring_en 0   0   nmos_lvt l=20n nfin=12 ; arm gate in series with it
Nset     vdd ring_en vdd vdd pmos_lvt l=20n nfin=4  ; set gate of the stop

* ------------------------------------------------------------------------------
* Behavioural ring and divider
* ------------------------------------------------------------------------------
Xring    fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 pulse rel ring_en ref
+        phi free freq vdd 0 behavioural_ring
Xdivider free freq restart div vdd 0 behavioural_divider

* ------------------------------------------------------------------------------
* Correction sensor
* ------------------------------------------------------------------------------
* The transistor detector is left out: it is not in the tracking path, and
* its edges cost time steps.
Xsense   free pulse ref restart late vdd 0 behavioural_sense

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* Outputs move 150 ps after the reference edge, so ring_en arms the ring only
* after that edge's own pulse has ended. Band, ratio and bias_en stay digital,
* because the phase models do not read them.
.model logic_adc  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_dac  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p
.model logic_vlog d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=150p
Alogic_in  [late rst_n ref] [d_lead d_rst_n d_clk] logic_adc
Alogic     [d_lead d_rst_n d_clk]
+          [~d_band6 ~d_band5 ~d_band4 ~d_band3 ~d_band2 ~d_band1 ~d_band0
+           ~d_fine7 ~d_fine6 ~d_fine5 ~d_fine4 ~d_fine3 ~d_fine2 ~d_fine1 ~d_fine0
+           ~d_n4 ~d_n3 ~d_n2 ~d_n1 ~d_n0 ~d_bias_en ~d_ring_en ~d_inj_en ~d_restart] logic_vlog
Alogic_out [d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+           d_ring_en d_inj_en d_restart]
+          [fine7_b fine6_b fine5_b fine4_b fine3_b fine2_b fine1_b fine0_b
+           ring_en_b inj_en_b restart_b] logic_dac

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The run starts from zero, as the lock bench does. Steps longer than 5 ps
* stopped the run at the pulser's edges, so maxstep holds them to 5 ps. The
* control block ends in quit because batch mode would otherwise run the .tran
* a second time.
.tran 1p {tstop} 0 {maxstep} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.dat v(phi) v(free) v(freq) v(xring.q) v(xring.area) v(ref) v(late) v(pulse) v(rel) v(refd) v(div)
+ v(fine0_b) v(fine1_b) v(fine2_b) v(fine3_b) v(fine4_b) v(fine5_b) v(fine6_b) v(fine7_b)
quit
.endc
.end
