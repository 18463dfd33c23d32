* ------------------------------------------------------------------------------
* bias.sp    resistor-referenced bias for the ring starving PMOS
* ------------------------------------------------------------------------------

.subckt bias en vbp vdd vss

Ndiode1 dm   vbp vdd vdd pmos_lvt l=20n nfin=8 ; two-gate stack, the length of the starving PMOS it mirrors
Ndiode2 vbp  vbp dm  vdd pmos_lvt l=20n nfin=8
Nenable tail en  vss vss nmos_lvt l=20n nfin=16 ; under 10 mV drop at 130 uA
Noff    vbp  en  vdd vdd pmos_lvt l=20n nfin=4 ; pulls vbp to vdd so the starving PMOS are off

Rref    vbp  tail {1k*res_scale}

* wire loads
Ctail   tail vss {0.15f*cap_scale*wire_scale}
Cdm     dm   vss {0.15f*cap_scale*wire_scale}

.ends bias
