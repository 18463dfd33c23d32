* isf bench: free-running ring kicked by small charges on its nodes

* ------------------------------------------------------------------------------
* isf.sp    impulse sensitivity of the free-running ring
* ------------------------------------------------------------------------------
* The tuning bench with four kick inputs. Each kick line carries a short
* current pulse of known charge into one ring node, and the shift of the
* edges after it gives the ring's timing sensitivity at that point of its
* cycle. Injection stays off.
*
* corner.spice holds the corner and the cells. stimulus.spice holds the code
* and control sources of the tuning bench, the kick sources src_kick_p2,
* src_kick_tap_p, src_kick_p3 and src_kick_p4 (1 V for 1 mA into the node),
* and the run length, .param tstop and tmax.

.include corner.spice
.include stimulus.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Both supplies ramp up over 100 ps, because a step at zero time with uic
* stopped the fast corner with a time step too small in the kit drivers.
Vring    vdd_ring 0 PWL(0 0 100p {vdd})
Vaux     vdd_aux  0 PWL(0 0 100p {vdd})

* ------------------------------------------------------------------------------
* Code and control drivers
* ------------------------------------------------------------------------------
* A code or enable line holds its level through every window that a run
* measures, so a resistor of a kit inverter's output resistance stands in for
* its driver.
.param rdrv=2k
Rdrv_band0   src_band0   band0   {rdrv}
Rdrv_band1   src_band1   band1   {rdrv}
Rdrv_band2   src_band2   band2   {rdrv}
Rdrv_band3   src_band3   band3   {rdrv}
Rdrv_band4   src_band4   band4   {rdrv}
Rdrv_band5   src_band5   band5   {rdrv}
Rdrv_band6   src_band6   band6   {rdrv}
Rdrv_fine0   src_fine0   fine0   {rdrv}
Rdrv_fine1   src_fine1   fine1   {rdrv}
Rdrv_fine2   src_fine2   fine2   {rdrv}
Rdrv_fine3   src_fine3   fine3   {rdrv}
Rdrv_fine4   src_fine4   fine4   {rdrv}
Rdrv_fine5   src_fine5   fine5   {rdrv}
Rdrv_fine6   src_fine6   fine6   {rdrv}
Rdrv_fine7   src_fine7   fine7   {rdrv}
Rdrv_en      src_en      en      {rdrv}
Xdrv_arm     0 vdd_aux src_arm     arm     INVx1_ASAP7_75t_L
Xdrv_rel     0 vdd_aux src_rel     rel     INVx1_ASAP7_75t_L
Xdrv_restart 0 vdd_aux src_restart restart INVx1_ASAP7_75t_L
* pulse rests low, as the pulser holds it with injection off
Xdrv_pulse   0 vdd_aux vdd_aux     pulse   INVx1_ASAP7_75t_L
* refb rests low between reference edges
Rrefb        refb 0 {rdrv}

Cw_band0    band0   0 {w_band*cap_scale*wire_scale}
Cw_band1    band1   0 {w_band*cap_scale*wire_scale}
Cw_band2    band2   0 {w_band*cap_scale*wire_scale}
Cw_band3    band3   0 {w_band*cap_scale*wire_scale}
Cw_band4    band4   0 {w_band*cap_scale*wire_scale}
Cw_band5    band5   0 {w_band*cap_scale*wire_scale}
Cw_band6    band6   0 {w_band*cap_scale*wire_scale}
Cw_fine0    fine0   0 {w_fine*cap_scale*wire_scale}
Cw_fine1    fine1   0 {w_fine*cap_scale*wire_scale}
Cw_fine2    fine2   0 {w_fine*cap_scale*wire_scale}
Cw_fine3    fine3   0 {w_fine*cap_scale*wire_scale}
Cw_fine4    fine4   0 {w_fine*cap_scale*wire_scale}
Cw_fine5    fine5   0 {w_fine*cap_scale*wire_scale}
Cw_fine6    fine6   0 {w_fine*cap_scale*wire_scale}
Cw_fine7    fine7   0 {w_fine*cap_scale*wire_scale}
Cw_en       en      0 {2f*cap_scale*wire_scale}
Cw_arm      arm     0 {w_ring_en*cap_scale*wire_scale}
Cw_restart  restart 0 {w_restart*cap_scale*wire_scale}
Cw_refb     refb    0 {w_refb*cap_scale*wire_scale}
Cw_pulse    pulse   0 {w_pulse*cap_scale*wire_scale}
Cw_rel      rel     0 {w_rel*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
Xbias    en vbp vdd_aux 0 bias
Xring    band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+        vbp pulse rel arm tap_p tap_n vdd_ring 0 ring
Xoutbuf  tap_n clk_out vdd_aux 0 outbuf

Cw_vbp   vbp     0 {w_vbp*cap_scale*wire_scale}
Cw_tap_p tap_p   0 {w_tap_out*cap_scale*wire_scale}
Cw_tap_n tap_n   0 {w_tap_out*cap_scale*wire_scale}
Cclk_out clk_out 0 {10f*cap_scale}

* divider input inverter on tap_p
Ndiv_p   div_in tap_p vdd_aux vdd_aux pmos_lvt l=20n nfin=2
Ndiv_n   div_in tap_p 0       0       nmos_lvt l=20n nfin=2
Cw_div_in div_in 0 {1f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Correction sensor
* ------------------------------------------------------------------------------
* The sensor loads the taps, pulse and refb as in the top level, and its output
* drives a wire and one logic input.
Xsense   tap_p tap_n pulse refb restart lead_sense vdd_aux 0 corr_sense
Cw_lead  lead_sense 0 {w_late*cap_scale*wire_scale}
Xlogic   0 vdd_aux lead_sense lead_x INVx1_ASAP7_75t_L
Cw_lead_x lead_x 0 {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------------------
* Nodes inside the ring are reached by their flattened names.
Gkick_p2    0 xring.p2 src_kick_p2    0 1m
Gkick_tap_p 0 tap_p    src_kick_tap_p 0 1m
Gkick_p3    0 xring.p3 src_kick_p3    0 1m
Gkick_p4    0 xring.p4 src_kick_p4    0 1m

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The stop latch and the open bank plates keep the DC solution from
* converging, so the run starts from zero with uic.
.options method=trap
* Only the vectors written out are kept, which cuts the run's memory and time.
.save v(tap_p) v(tap_n) v(xring.p2) v(xring.n2) v(xring.p3) v(xring.n3) v(xring.p4) v(xring.n4)
+ v(vbp) v(rel) i(vring)
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata waves.dat v(tap_p) v(tap_n) v(xring.p2) v(xring.n2) v(xring.p3) v(xring.n3) v(xring.p4) v(xring.n4)
+ v(vbp) i(vring)
quit
.endc

.end
