* ------------------------------------------------------------------------------
* inj_switch.sp    injection switch across stage 1
* ------------------------------------------------------------------------------

.subckt inj_switch outp outn pulse vdd vss

Ninj  outp pulse outn vss nmos_lvt l=20n nfin=23 ; beta 0.32 to 0.34 over the corners, under 0.35 at slow

.ends inj_switch
