* ------------------------------------------------------------------------------
* outbuf.sp    tapered clock output buffer
* ------------------------------------------------------------------------------

.subckt outbuf in out vdd vss

Np1  mid in  vdd vdd pmos_lvt l=20n nfin=4  ; small first stage so the ring node sees under 1 fF
Nn1  mid in  vss vss nmos_lvt l=20n nfin=4  ; matches Np1
Np2  out mid vdd vdd pmos_lvt l=20n nfin=12 ; taper of 3 into the 10 fF load
Nn2  out mid vss vss nmos_lvt l=20n nfin=12 ; matches Np2

* wire loads
Cmid mid vss {0.15f*cap_scale*wire_scale}

.ends outbuf
