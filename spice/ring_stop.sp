* ------------------------------------------------------------------------------
* ring_stop.sp    stop latch and clamps for stage 1
* ------------------------------------------------------------------------------

.subckt ring_stop arm rel hold_p hold_n vdd vss

* set and release
Nset      stop    arm     vdd    vdd pmos_lvt l=20n nfin=4   ; overrides the keeper while arm is low
Nrelease  stop    rel     series vss nmos_lvt l=20n nfin=12  ; pulls stop down within a 25 ps pulse
Narmed    series  arm     vss    vss nmos_lvt l=20n nfin=12  ; matches Nrelease

* latch
Nrunp     run     stop    vdd    vdd pmos_lvt l=20n nfin=8   ; fan-out of 3 into the clamp driver
Nrunn     run     stop    vss    vss nmos_lvt l=20n nfin=8   ; matches Nrunp
Nkeepp1   kp1     run     vdd    vdd pmos_lvt l=20n nfin=1   ; weak keeper, three gates so Nrelease wins
Nkeepp2   kp2     run     kp1    vdd pmos_lvt l=20n nfin=1
Nkeepp3   stop    run     kp2    vdd pmos_lvt l=20n nfin=1
Nkeepn1   stop    run     kn1    vss nmos_lvt l=20n nfin=1   ; weak keeper, three gates so Nset wins
Nkeepn2   kn1     run     kn2    vss nmos_lvt l=20n nfin=1
Nkeepn3   kn2     run     vss    vss nmos_lvt l=20n nfin=1

* clamp drivers
* clamp_b is taken straight from stop, so the tap_n clamp lets go first and the cross pair of stage 1
* no longer holds tap_p down when its own clamp lets go one gate later.
Ndrivep   clamp   run     vdd    vdd pmos_lvt l=20n nfin=24  ; drives the 300-fin gate of Nclamp_p
Ndriven   clamp   run     vss    vss nmos_lvt l=20n nfin=24  ; turns Nclamp_p off in about 10 ps
Nlastp    clamp_b stop    vdd    vdd pmos_lvt l=20n nfin=24  ; turns Nclamp_n off in about 10 ps
Nlastn    clamp_b stop    vss    vss nmos_lvt l=20n nfin=24  ; drives the 300-fin gate of Nclamp_n

* clamps on stage 1
Nclamp_p  hold_p  clamp   vss    vss nmos_lvt l=20n nfin=300 ; holds tap_p low against the starved stage 1 pull-up
Nclamp_n  hold_n  clamp_b vdd    vdd pmos_lvt l=20n nfin=300 ; holds tap_n high against the stage 1 pull-down

* wire loads
Cstop     stop    vss {0.15f*cap_scale*wire_scale}
Cseries   series  vss {0.15f*cap_scale*wire_scale}
Crun      run     vss {0.15f*cap_scale*wire_scale}
Cclamp    clamp   vss {0.15f*cap_scale*wire_scale}
Cclamp_b  clamp_b vss {0.15f*cap_scale*wire_scale}
Ckp1      kp1     vss {0.15f*cap_scale*wire_scale}
Ckp2      kp2     vss {0.15f*cap_scale*wire_scale}
Ckn1      kn1     vss {0.15f*cap_scale*wire_scale}
Ckn2      kn2     vss {0.15f*cap_scale*wire_scale}

.ends ring_stop
