* skew bench: ring-edge lateness at which lead flips, through refbuf, pulser, divider and detector

* ------------------------------------------------------------------------------
* skew.sp    loop skew testbench
* ------------------------------------------------------------------------------
* corner.spice holds the corner and the cells. stimulus.spice holds the
* sources ref_src, clk_src and rst_src, the ratio bits code0 to code4 and the
* run length, .param tstop and tmax. clk_src stands in for the ring.

.include corner.spice
.include stimulus.spice

Vdd   vdd   0  pwl(0 0 100p {vdd})

* ------------------------------------------------------------------------------
* Reference, ring clock, restart and code through kit inverters
* ------------------------------------------------------------------------------
Xref1  0 vdd ref_src ref_b  INVx1_ASAP7_75t_L
Xref2  0 vdd ref_b   ref    INVx1_ASAP7_75t_L
Xclk1  0 vdd clk_src clk_b  INVx1_ASAP7_75t_L
Xclk2  0 vdd clk_b   tap_p  INVx1_ASAP7_75t_L
Xrst   0 vdd rst_src restart INVx1_ASAP7_75t_L
Xen    0 vdd 0       inj_en INVx1_ASAP7_75t_L
Xarm   0 vdd 0       arm    INVx1_ASAP7_75t_L

Vn0   n0_src 0 {vdd*(1-code0)}
Vn1   n1_src 0 {vdd*(1-code1)}
Vn2   n2_src 0 {vdd*(1-code2)}
Vn3   n3_src 0 {vdd*(1-code3)}
Vn4   n4_src 0 {vdd*(1-code4)}
Xn0   0 vdd n0_src n0 INVx1_ASAP7_75t_L
Xn1   0 vdd n1_src n1 INVx1_ASAP7_75t_L
Xn2   0 vdd n2_src n2 INVx1_ASAP7_75t_L
Xn3   0 vdd n3_src n3 INVx1_ASAP7_75t_L
Xn4   0 vdd n4_src n4 INVx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Timing path
* ------------------------------------------------------------------------------
Xrefbuf   ref refb vdd 0 refbuf
Xpulser   refb inj_en pulse rel refd vdd 0 pulser
Xdivider  tap_p n0 n1 n2 n3 n4 restart div vdd 0 divider
Xdetector refd div restart lead up dn outside vdd 0 detector

* ------------------------------------------------------------------------------
* Loads as in the loop
* ------------------------------------------------------------------------------
* The pulser drives the injection switch and the stop release across a
* stand-in for stage 1's outputs, as in the pulser bench.
Xinject stage_p stage_n pulse vdd 0 inj_switch
Xstop   arm rel stage_p stage_n vdd 0 ring_stop
Xstage_p  0 vdd vdd stage_p INVx1_ASAP7_75t_L
Xstage_n  0 vdd 0   stage_n INVx1_ASAP7_75t_L
Xband_p stage_p band_off band_off band_off band_off band_off band_off band_on vdd 0 band_bank
Xband_n stage_n band_off band_off band_off band_off band_off band_off band_on vdd 0 band_bank
Xband_on  0 vdd 0   band_on  INVx1_ASAP7_75t_L
Xband_off 0 vdd vdd band_off INVx1_ASAP7_75t_L

* lead carries 2 fF of wire and a logic input
Nload1 lead_x lead 0   0   nmos_lvt l=20n nfin=1
Nload2 lead_x lead vdd vdd pmos_lvt l=20n nfin=1

* outside carries the same
Nload3 outside_x outside 0   0   nmos_lvt l=20n nfin=1
Nload4 outside_x outside vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_refb  refb     0 {w_refb*cap_scale*wire_scale}
Cw_pulse pulse    0 {w_pulse*cap_scale*wire_scale}
Cw_rel   rel      0 {w_rel*cap_scale*wire_scale}
Cw_refd  refd     0 {w_refd*cap_scale*wire_scale}
Cw_tap   tap_p    0 {w_tap_out*cap_scale*wire_scale}
Cw_div   div      0 {w_div*cap_scale*wire_scale}
Cw_lead  lead     0 {2f*cap_scale*wire_scale}
Cw_out   outside  0 {2f*cap_scale*wire_scale}
Cw_out_x outside_x 0 {0.15f*cap_scale*wire_scale}
Cw_rst   restart  0 {w_restart*cap_scale*wire_scale}
Cw_en    inj_en   0 {w_inj_en*cap_scale*wire_scale}
Cw_arm   arm      0 {w_ring_en*cap_scale*wire_scale}
Cw_n0    n0       0 {2f*cap_scale*wire_scale}
Cw_n1    n1       0 {2f*cap_scale*wire_scale}
Cw_n2    n2       0 {2f*cap_scale*wire_scale}
Cw_n3    n3       0 {2f*cap_scale*wire_scale}
Cw_n4    n4       0 {2f*cap_scale*wire_scale}
Cw_sp    stage_p  0 {(w_tap+w_tap_out)*cap_scale*wire_scale}
Cw_sn    stage_n  0 {(w_tap+w_tap_out)*cap_scale*wire_scale}
Cw_on    band_on  0 {w_band*cap_scale*wire_scale}
Cw_off   band_off 0 {w_band*cap_scale*wire_scale}
Cload    lead_x   0 {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=gear
* Only the vectors written out are kept, which cuts the run's memory and time.
.save v(ref) v(pulse) v(tap_p) v(refd) v(div) v(lead)
.tran 0.5p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata waves.dat v(ref) v(pulse) v(tap_p) v(refd) v(div) v(lead)
quit
.endc
.end
