* ------------------------------------------------------------------------------
* ring_stage.sp    pseudo-differential starved delay cell
* ------------------------------------------------------------------------------
* Every device is a stack of two 20 nm gates, which halves the flicker noise
* of a single gate and lowers the drive towards the power budget.

.subckt ring_stage inp inn outp outn vbp vdd vss

* starving PMOS
Nsn1  sn       vbp  vdd      vdd pmos_lvt l=20n nfin=600 ; wide for headroom, which sets f_high at the slow corner with doubled wires
Nsn2  supply_n vbp  sn       vdd pmos_lvt l=20n nfin=600
Nsp1  sp       vbp  vdd      vdd pmos_lvt l=20n nfin=600 ; matches Nsn
Nsp2  supply_p vbp  sp       vdd pmos_lvt l=20n nfin=600

* main inverters
Npn1  pn       inp  supply_n vdd pmos_lvt l=20n nfin=220 ; fins set f_high and the power
Npn2  outn     inp  pn       vdd pmos_lvt l=20n nfin=220
Nnn1  outn     inp  nn       vss nmos_lvt l=20n nfin=220 ; equal to the PMOS for a symmetric swing
Nnn2  nn       inp  vss      vss nmos_lvt l=20n nfin=220
Npp1  pp       inn  supply_p vdd pmos_lvt l=20n nfin=220 ; matches Npn
Npp2  outp     inn  pp       vdd pmos_lvt l=20n nfin=220
Nnp1  outp     inn  np       vss nmos_lvt l=20n nfin=220 ; matches Nnn
Nnp2  np       inn  vss      vss nmos_lvt l=20n nfin=220

* cross-coupled pair
Nxpn1 xpn      outp supply_n vdd pmos_lvt l=20n nfin=88  ; 0.4 of the main inverter keeps the sides opposite
Nxpn2 outn     outp xpn      vdd pmos_lvt l=20n nfin=88
Nxnn1 outn     outp xnn      vss nmos_lvt l=20n nfin=88
Nxnn2 xnn      outp vss      vss nmos_lvt l=20n nfin=88
Nxpp1 xpp      outn supply_p vdd pmos_lvt l=20n nfin=88
Nxpp2 outp     outn xpp      vdd pmos_lvt l=20n nfin=88
Nxnp1 outp     outn xnp      vss nmos_lvt l=20n nfin=88
Nxnp2 xnp      outn vss      vss nmos_lvt l=20n nfin=88

* wire loads
Csupply_n supply_n vss {0.15f*cap_scale*wire_scale}
Csupply_p supply_p vss {0.15f*cap_scale*wire_scale}
Csn       sn       vss {0.15f*cap_scale*wire_scale}
Csp       sp       vss {0.15f*cap_scale*wire_scale}
Cpn       pn       vss {0.15f*cap_scale*wire_scale}
Cnn       nn       vss {0.15f*cap_scale*wire_scale}
Cpp       pp       vss {0.15f*cap_scale*wire_scale}
Cnp       np       vss {0.15f*cap_scale*wire_scale}
Cxpn      xpn      vss {0.15f*cap_scale*wire_scale}
Cxnn      xnn      vss {0.15f*cap_scale*wire_scale}
Cxpp      xpp      vss {0.15f*cap_scale*wire_scale}
Cxnp      xnp      vss {0.15f*cap_scale*wire_scale}

.ends ring_stage
