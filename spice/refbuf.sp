* ------------------------------------------------------------------------------
* refbuf.sp    reference input buffer, non-inverting
* ------------------------------------------------------------------------------

.subckt refbuf ref refb vdd vss

Np1  mid  ref  vdd  vdd  pmos_lvt l=20n nfin=2 ; light load on the kit driver
Nn1  mid  ref  vss  vss  nmos_lvt l=20n nfin=2 ; light load on the kit driver
Np2  refb mid  vdd  vdd  pmos_lvt l=20n nfin=4 ; fanout of 2 into the pulser input
Nn2  refb mid  vss  vss  nmos_lvt l=20n nfin=4 ; fanout of 2 into the pulser input

Cmid mid  vss  {0.15f*cap_scale*wire_scale}

.ends refbuf
