* ------------------------------------------------------------------------------
* inj_switch.sp    injection switch across stage 1
* ------------------------------------------------------------------------------

.subckt inj_switch outp outn pulse vdd vss

Ninj  outp pulse outn vss nmos_lvt l=20n nfin=25 ; beta about 0.31 to 0.34 over the corners with the 600-fin starving devices

.ends inj_switch
