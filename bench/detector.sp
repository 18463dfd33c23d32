* detector bench: lead and the window flag against the div edge less the refd edge, and the restart clear

* ------------------------------------------------------------------------------
* detector.sp    detector testbench
* ------------------------------------------------------------------------------
* corner.spice holds the corner and the cells. stimulus.spice holds the
* sources refd_src, div_src and rst_src and the run length, .param tstop and
* tmax.

.include corner.spice
.include stimulus.spice

Vdd   vdd   0  pwl(0 0 100p {vdd})
Vdut  vdut  0  pwl(0 0 100p {vdd})

* ------------------------------------------------------------------------------
* Inputs through kit inverters
* ------------------------------------------------------------------------------
Xrefd1 0 vdd refd_src refd_b INVx1_ASAP7_75t_L
Xrefd2 0 vdd refd_b   refd   INVx1_ASAP7_75t_L
Xdiv1  0 vdd div_src  div_b  INVx1_ASAP7_75t_L
Xdiv2  0 vdd div_b    div    INVx1_ASAP7_75t_L
Xrst   0 vdd rst_src  restart INVx1_ASAP7_75t_L

* ------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------
Xdetector refd div restart lead up dn outside vdut 0 detector

* lead carries 2 fF of wire and a logic input, as in the loop
Nload1 lead_x lead 0   0   nmos_lvt l=20n nfin=1
Nload2 lead_x lead vdd vdd pmos_lvt l=20n nfin=1

* outside carries the same
Nload3 outside_x outside 0   0   nmos_lvt l=20n nfin=1
Nload4 outside_x outside vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_refd refd      0 {w_refd*cap_scale*wire_scale}
Cw_div  div       0 {w_div*cap_scale*wire_scale}
Cw_rst  restart   0 {w_restart*cap_scale*wire_scale}
Cw_lead lead      0 {2f*cap_scale*wire_scale}
Cload   lead_x    0 {0.15f*cap_scale*wire_scale}
Cw_out  outside   0 {2f*cap_scale*wire_scale}
Cload2  outside_x 0 {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Gear integration, because trapezoidal steps collapse where the two sources
* have breakpoints a fraction of a picosecond apart.
.options method=gear
* Only the vectors written out are kept, which cuts the run's memory and time.
.save v(refd) v(div) v(lead) v(up) v(outside) i(vdut)
.tran 0.5p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata waves.dat v(refd) v(div) v(lead) v(up) v(outside) i(vdut)
quit
.endc
.end
