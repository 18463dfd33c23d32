* divider bench: count from restart, with an optional clock pause

* ------------------------------------------------------------------------------
* divider.sp    divider testbench
* ------------------------------------------------------------------------------
* corner.spice holds the corner and the cells. stimulus.spice holds the clock
* and restart sources, the ratio bits code0 to code4 and the run length,
* .param tstop and tmax. A clock pause may add a source Vpace, which only
* places breakpoints so that the step stays short while the clock runs and
* grows during the pause.

.include corner.spice
.include stimulus.spice

Vdd   vdd   0  pwl(0 0 100p {vdd})
Vdut  vdut  0  pwl(0 0 100p {vdd})

* ------------------------------------------------------------------------------
* Clock, restart and code through kit inverters
* ------------------------------------------------------------------------------
Xclk1  0 vdd clk_src clk_b INVx1_ASAP7_75t_L
Xclk2  0 vdd clk_b   clk   INVx1_ASAP7_75t_L
Xrst   0 vdd rst_src restart INVx1_ASAP7_75t_L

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
* Divider and its load
* ------------------------------------------------------------------------------
Xdivider clk n0 n1 n2 n3 n4 restart div vdut 0 divider

* detector edge flop clock input
Nload1 div_x div 0   0   nmos_lvt l=20n nfin=2
Nload2 div_x div vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_clk  clk     0 {1f*cap_scale*wire_scale}
Cw_rst  restart 0 {w_restart*cap_scale*wire_scale}
Cw_n0   n0      0 {2f*cap_scale*wire_scale}
Cw_n1   n1      0 {2f*cap_scale*wire_scale}
Cw_n2   n2      0 {2f*cap_scale*wire_scale}
Cw_n3   n3      0 {2f*cap_scale*wire_scale}
Cw_n4   n4      0 {2f*cap_scale*wire_scale}
Cw_div  div     0 {w_div*cap_scale*wire_scale}
Cload   div_x   0 {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The run starts from zero with restart held, because the dynamic nodes have
* no unique operating point at the fast corner. Steps longer than a few
* picoseconds across a driver edge stop the run in the extracted kit
* drivers with a time step too small, so tmax stays at 2 ps while the clock
* runs.
.options method=gear
* Only the vectors written out are kept, which cuts the run's memory and time.
* decb and rd are the decode at the flop that samples it, decb at even ratios
* and rd at odd ones, for the decode's slack to its clock edge.
.save v(clk) v(div) v(restart) i(vdut) v(xdivider.decb) v(xdivider.rd)
.tran 0.5p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata waves.dat v(clk) v(div) v(restart) i(vdut) v(xdivider.decb) v(xdivider.rd)
quit
.endc
.end
