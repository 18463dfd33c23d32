* pulser bench: refbuf and pulser into the injection switch and the stop release

* ------------------------------------------------------------------------------
* pulser.sp    pulser testbench under the loop's load
* ------------------------------------------------------------------------------
* corner.spice holds the corner and the cells. stimulus.spice holds the
* sources ref_src, en_src and arm_src and the run length, .param tstop and
* tmax.

.include corner.spice
.include stimulus.spice

Vdd   vdd   0  pwl(0 0 100p {vdd})
Vdut  vdut  0  pwl(0 0 100p {vdd})

* ------------------------------------------------------------------------------
* Reference, enable and arm through kit inverters
* ------------------------------------------------------------------------------
Xref1  0 vdd ref_src ref_b  INVx1_ASAP7_75t_L
Xref2  0 vdd ref_b   ref    INVx1_ASAP7_75t_L
Xen1   0 vdd en_src  en_b   INVx1_ASAP7_75t_L
Xen2   0 vdd en_b    inj_en INVx1_ASAP7_75t_L
Xarm   0 vdd arm_src arm    INVx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Reference buffer and pulser
* ------------------------------------------------------------------------------
Xrefbuf ref refb vdut 0 refbuf
Xpulser refb inj_en pulse rel refd vdut 0 pulser

* ------------------------------------------------------------------------------
* Loads as in the loop
* ------------------------------------------------------------------------------
* pulse drives the injection switch and rel the stop release, both across a
* stand-in for stage 1's outputs: two nodes held apart by kit inverters, each
* with the ring's wire and a band bank at midscale. The stop clamps agree with
* the drivers, tap_p low and tap_n high.
Xinject tap_p tap_n pulse vdd 0 inj_switch
Xstop   arm rel tap_p tap_n vdd 0 ring_stop
Xtap_p  0 vdd vdd tap_p INVx1_ASAP7_75t_L
Xtap_n  0 vdd 0   tap_n INVx1_ASAP7_75t_L
Xband_p tap_p band_off band_off band_off band_off band_off band_off band_on vdd 0 band_bank
Xband_n tap_n band_off band_off band_off band_off band_off band_off band_on vdd 0 band_bank
Xband_on  0 vdd 0   band_on  INVx1_ASAP7_75t_L
Xband_off 0 vdd vdd band_off INVx1_ASAP7_75t_L

* refd drives the detector's refd input
Nload1 refd_b refd 0   0   nmos_lvt l=20n nfin=1
Nload2 refd_b refd vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_en    inj_en   0 {w_inj_en*cap_scale*wire_scale}
Cw_arm   arm      0 {w_ring_en*cap_scale*wire_scale}
Cw_refb  refb     0 {w_refb*cap_scale*wire_scale}
Cw_pulse pulse    0 {w_pulse*cap_scale*wire_scale}
Cw_rel   rel      0 {w_rel*cap_scale*wire_scale}
Cw_refd  refd     0 {w_refd*cap_scale*wire_scale}
Cw_tap_p tap_p    0 {(w_tap+w_tap_out)*cap_scale*wire_scale}
Cw_tap_n tap_n    0 {(w_tap+w_tap_out)*cap_scale*wire_scale}
Cw_on    band_on  0 {w_band*cap_scale*wire_scale}
Cw_off   band_off 0 {w_band*cap_scale*wire_scale}
Cload    refd_b   0 {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap
* Only the vectors written out are kept, which cuts the run's memory and time.
.save v(ref) v(pulse) v(rel) v(refd) v(arm) v(xstop.run) i(vdut)
.tran 0.5p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata waves.dat v(ref) v(pulse) v(rel) v(refd) v(arm) v(xstop.run) i(vdut)
quit
.endc
.end
