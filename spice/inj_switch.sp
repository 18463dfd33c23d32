* ------------------------------------------------------------------------------
* inj_switch.sp    injection switch across stage 1
* ------------------------------------------------------------------------------

.subckt inj_switch outp outn pulse vdd vss

Ninj  outp pulse outn vss nmos_lvt l=20n nfin=21 ; beta 0.25 at typical and 0.21 at fast with a 30 ps pulse

.ends inj_switch
