* corr_sense bench: injection sweep over the ring cycle with the correction sensor
* ------------------------------------------------------------------------------
* corr_sense.sp    injection sweep with the correction sign sensor
* ------------------------------------------------------------------------------
* stimulus.spice sets the band and fine bits, t_stop, t_step and sensed, and
* holds Vsrc_ref, the inverse of the reference ahead of its kit driver.

.include corner.spice
.include stimulus.spice
.options method=trap

.param t_arm=1.5n t_release=2n rel_width=30p t_restart=2.5n edge=20p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vring  vdd_ring  0 {vdd}
Vaux   vdd_aux   0 {vdd}
Vsense vdd_sense 0 {vdd}

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------
* Each source holds the inverse of its bit, because the kit driver inverts.
Vsrc_band0 src_band0 0 {vdd*(1-band0)}
Vsrc_band1 src_band1 0 {vdd*(1-band1)}
Vsrc_band2 src_band2 0 {vdd*(1-band2)}
Vsrc_band3 src_band3 0 {vdd*(1-band3)}
Vsrc_band4 src_band4 0 {vdd*(1-band4)}
Vsrc_band5 src_band5 0 {vdd*(1-band5)}
Vsrc_band6 src_band6 0 {vdd*(1-band6)}
Vsrc_fine0 src_fine0 0 {vdd*(1-fine0)}
Vsrc_fine1 src_fine1 0 {vdd*(1-fine1)}
Vsrc_fine2 src_fine2 0 {vdd*(1-fine2)}
Vsrc_fine3 src_fine3 0 {vdd*(1-fine3)}
Vsrc_fine4 src_fine4 0 {vdd*(1-fine4)}
Vsrc_fine5 src_fine5 0 {vdd*(1-fine5)}
Vsrc_fine6 src_fine6 0 {vdd*(1-fine6)}
Vsrc_fine7 src_fine7 0 {vdd*(1-fine7)}

Xdrv_band0 0 vdd_aux src_band0 band0 INVx1_ASAP7_75t_L
Xdrv_band1 0 vdd_aux src_band1 band1 INVx1_ASAP7_75t_L
Xdrv_band2 0 vdd_aux src_band2 band2 INVx1_ASAP7_75t_L
Xdrv_band3 0 vdd_aux src_band3 band3 INVx1_ASAP7_75t_L
Xdrv_band4 0 vdd_aux src_band4 band4 INVx1_ASAP7_75t_L
Xdrv_band5 0 vdd_aux src_band5 band5 INVx1_ASAP7_75t_L
Xdrv_band6 0 vdd_aux src_band6 band6 INVx1_ASAP7_75t_L
Xdrv_fine0 0 vdd_aux src_fine0 fine0 INVx1_ASAP7_75t_L
Xdrv_fine1 0 vdd_aux src_fine1 fine1 INVx1_ASAP7_75t_L
Xdrv_fine2 0 vdd_aux src_fine2 fine2 INVx1_ASAP7_75t_L
Xdrv_fine3 0 vdd_aux src_fine3 fine3 INVx1_ASAP7_75t_L
Xdrv_fine4 0 vdd_aux src_fine4 fine4 INVx1_ASAP7_75t_L
Xdrv_fine5 0 vdd_aux src_fine5 fine5 INVx1_ASAP7_75t_L
Xdrv_fine6 0 vdd_aux src_fine6 fine6 INVx1_ASAP7_75t_L
Xdrv_fine7 0 vdd_aux src_fine7 fine7 INVx1_ASAP7_75t_L

Cband0 band0 0 {w_band*cap_scale*wire_scale}
Cband1 band1 0 {w_band*cap_scale*wire_scale}
Cband2 band2 0 {w_band*cap_scale*wire_scale}
Cband3 band3 0 {w_band*cap_scale*wire_scale}
Cband4 band4 0 {w_band*cap_scale*wire_scale}
Cband5 band5 0 {w_band*cap_scale*wire_scale}
Cband6 band6 0 {w_band*cap_scale*wire_scale}
Cfine0 fine0 0 {w_fine*cap_scale*wire_scale}
Cfine1 fine1 0 {w_fine*cap_scale*wire_scale}
Cfine2 fine2 0 {w_fine*cap_scale*wire_scale}
Cfine3 fine3 0 {w_fine*cap_scale*wire_scale}
Cfine4 fine4 0 {w_fine*cap_scale*wire_scale}
Cfine5 fine5 0 {w_fine*cap_scale*wire_scale}
Cfine6 fine6 0 {w_fine*cap_scale*wire_scale}
Cfine7 fine7 0 {w_fine*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Control lines
* ------------------------------------------------------------------------------
* The ring is held by the stop until a stand-in rel pulse, as on the ring bench,
* so the pulser's own rel output only carries its load.
Vsrc_en      src_en      0 0
Vsrc_inj_en  src_inj_en  0 0
Vsrc_arm     src_arm     0 PWL(0 {vdd} {t_arm-edge/2} {vdd} {t_arm+edge/2} 0)
Vsrc_rel     src_rel     0 PWL(0 {vdd} {t_release-rel_width/2-edge/2} {vdd} {t_release-rel_width/2+edge/2} 0
+                              {t_release+rel_width/2-edge/2} 0 {t_release+rel_width/2+edge/2} {vdd})
Vsrc_restart src_restart 0 PWL(0 0 {t_restart-edge/2} 0 {t_restart+edge/2} {vdd})

Xdrv_en      0 vdd_aux src_en      en      INVx1_ASAP7_75t_L
Xdrv_inj_en  0 vdd_aux src_inj_en  inj_en  INVx1_ASAP7_75t_L
Xdrv_arm     0 vdd_aux src_arm     arm     INVx1_ASAP7_75t_L
Xdrv_rel     0 vdd_aux src_rel     rel     INVx1_ASAP7_75t_L
Xdrv_restart 0 vdd_aux src_restart restart INVx1_ASAP7_75t_L
Xdrv_ref     0 vdd_aux src_ref     ref     INVx1_ASAP7_75t_L

Cen      en      0 {2f*cap_scale*wire_scale}
Cinj_en  inj_en  0 {w_inj_en*cap_scale*wire_scale}
Carm     arm     0 {w_ring_en*cap_scale*wire_scale}
Crel     rel     0 {w_rel*cap_scale*wire_scale}
Crestart restart 0 {w_restart*cap_scale*wire_scale}
Cref     ref     0 {1f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Ring, bias and reference path
* ------------------------------------------------------------------------------
Xbias    en vbp vdd_aux 0 bias
Xring    band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+        vbp pulse rel arm tap_p tap_n vdd_ring 0 ring
Xrefbuf  ref refb vdd_aux 0 refbuf
Xpulser  refb inj_en pulse rel_spare refd vdd_aux 0 pulser
Xout     tap_n clk_out vdd_aux 0 outbuf

Cvbp     vbp     0 {w_vbp*cap_scale*wire_scale}
Ctap_p   tap_p   0 {w_tap_out*cap_scale*wire_scale}
Ctap_n   tap_n   0 {w_tap_out*cap_scale*wire_scale}
Crefb    refb    0 {w_refb*cap_scale*wire_scale}
Cpulse   pulse   0 {w_pulse*cap_scale*wire_scale}
Cclk_out clk_out 0 {10f*cap_scale}

* loads of the pulser's other outputs and of tap_p
Nrel_spare 0 rel_spare 0 0 nmos_lvt l=20n nfin=12
Crel_spare rel_spare 0 {1f*cap_scale*wire_scale}
Crefd      refd 0 {w_refd*cap_scale*wire_scale}
Nrefd_p    refd_x refd vdd_aux vdd_aux pmos_lvt l=20n nfin=1
Nrefd_n    refd_x refd 0 0 nmos_lvt l=20n nfin=1
Crefd_x    refd_x 0 {0.15f*cap_scale*wire_scale}
Nload_p    div_in tap_p vdd_aux vdd_aux pmos_lvt l=20n nfin=2
Nload_n    div_in tap_p 0 0 nmos_lvt l=20n nfin=2
Cdiv_in    div_in 0 {1f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Sensor and its load
* ------------------------------------------------------------------------------
* With sensed = 0 the sensor's tap inputs are grounded, which leaves the ring bare.
.if (sensed == 1)
Xsense   tap_p tap_n pulse refb restart lead vdd_sense 0 corr_sense
.else
Xsense   idle_p idle_n pulse refb restart lead vdd_sense 0 corr_sense
Vidle_p  idle_p 0 0
Vidle_n  idle_n 0 0
.endif
Clead    lead 0 {w_late*cap_scale*wire_scale}
Xlogic   0 vdd_aux lead lead_x INVx1_ASAP7_75t_L
Clead_x  lead_x 0 {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The stop latch and the open bank plates keep the DC solution from converging,
* so the run starts from zero. quit keeps batch mode from running .tran again.
* Only the vectors written out are kept, which cuts the run's memory and time.
.save v(tap_p) v(tap_n) v(pulse) v(refb) v(lead) v(xsense.a) v(xsense.b) v(xsense.ck) i(vsense)
.tran 1p {t_stop} 0 {t_step} uic

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata waves.dat v(tap_p) v(tap_n) v(pulse) v(refb) v(lead) v(xsense.a) v(xsense.b) v(xsense.ck) i(vsense)
quit
.endc

.end
