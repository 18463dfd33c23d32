* ------------------------------------------------------------------------------
* ring_stage.sp    pseudo-differential starved delay cell
* ------------------------------------------------------------------------------

.subckt ring_stage inp inn outp outn vbp vdd vss

* starving devices
Nsn   supply_n vbp  vdd      vdd pmos_lvt l=40n nfin=440 ; wide so it starves lightly, 2x length for flicker
Nsp   supply_p vbp  vdd      vdd pmos_lvt l=40n nfin=440 ; matches Nsn

* main inverters
Npn   outn     inp  supply_n vdd pmos_lvt l=70n nfin=220 ; long channel sets f_high near 6.6 GHz and 3.5 mW
Nnn   outn     inp  vss      vss nmos_lvt l=70n nfin=220 ; equal to the PMOS for a symmetric swing
Npp   outp     inn  supply_p vdd pmos_lvt l=70n nfin=220 ; matches Npn
Nnp   outp     inn  vss      vss nmos_lvt l=70n nfin=220 ; matches Nnn

* cross-coupled pair
Nxpn  outn     outp supply_n vdd pmos_lvt l=70n nfin=88  ; 0.4 of the main inverter keeps the sides opposite
Nxnn  outn     outp vss      vss nmos_lvt l=70n nfin=88  ; 0.4 of the main inverter
Nxpp  outp     outn supply_p vdd pmos_lvt l=70n nfin=88  ; matches Nxpn
Nxnp  outp     outn vss      vss nmos_lvt l=70n nfin=88  ; matches Nxnn

* wire loads
Csupply_n supply_n vss {0.15f*cap_scale*wire_scale}
Csupply_p supply_p vss {0.15f*cap_scale*wire_scale}

.ends ring_stage
