* ------------------------------------------------------------------------------
* saplock.sp    top level of the injection-locked multiplier
* ------------------------------------------------------------------------------

.subckt saplock ref band0_b band1_b band2_b band3_b band4_b band5_b band6_b fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b fine6_b fine7_b
+ n0_b n1_b n2_b n3_b n4_b bias_en_b ring_en_b inj_en_b restart_b lead late outside clk_out vdd vss

* ------------------------------------------------------------------------------
* Supply branches
* ------------------------------------------------------------------------------
* One 0 V ammeter a block group. The block side is its + node, so the current
* is negative when it delivers, as the bench supply's is.
Vmeter_drivers    vdd_drivers    vdd 0
Vmeter_reference  vdd_reference  vdd 0
Vmeter_bias       vdd_bias       vdd 0
Vmeter_ring       vdd_ring       vdd 0
Vmeter_output     vdd_output     vdd 0
Vmeter_divider    vdd_divider    vdd 0
Vmeter_detector   vdd_detector   vdd 0
Vmeter_sensor     vdd_sensor     vdd 0

* ------------------------------------------------------------------------------
* Code and enable drivers
* ------------------------------------------------------------------------------
* The logic sends every line inverted, and one kit inverter each restores it.
Xdrv_band0    vss vdd_drivers band0_b   band0    INVx1_ASAP7_75t_L
Xdrv_band1    vss vdd_drivers band1_b   band1    INVx1_ASAP7_75t_L
Xdrv_band2    vss vdd_drivers band2_b   band2    INVx1_ASAP7_75t_L
Xdrv_band3    vss vdd_drivers band3_b   band3    INVx1_ASAP7_75t_L
Xdrv_band4    vss vdd_drivers band4_b   band4    INVx1_ASAP7_75t_L
Xdrv_band5    vss vdd_drivers band5_b   band5    INVx1_ASAP7_75t_L
Xdrv_band6    vss vdd_drivers band6_b   band6    INVx1_ASAP7_75t_L
Xdrv_fine0    vss vdd_drivers fine0_b   fine0    INVx1_ASAP7_75t_L
Xdrv_fine1    vss vdd_drivers fine1_b   fine1    INVx1_ASAP7_75t_L
Xdrv_fine2    vss vdd_drivers fine2_b   fine2    INVx1_ASAP7_75t_L
Xdrv_fine3    vss vdd_drivers fine3_b   fine3    INVx1_ASAP7_75t_L
Xdrv_fine4    vss vdd_drivers fine4_b   fine4    INVx1_ASAP7_75t_L
Xdrv_fine5    vss vdd_drivers fine5_b   fine5    INVx1_ASAP7_75t_L
Xdrv_fine6    vss vdd_drivers fine6_b   fine6    INVx1_ASAP7_75t_L
Xdrv_fine7    vss vdd_drivers fine7_b   fine7    INVx1_ASAP7_75t_L
Xdrv_n0       vss vdd_drivers n0_b      n0       INVx1_ASAP7_75t_L
Xdrv_n1       vss vdd_drivers n1_b      n1       INVx1_ASAP7_75t_L
Xdrv_n2       vss vdd_drivers n2_b      n2       INVx1_ASAP7_75t_L
Xdrv_n3       vss vdd_drivers n3_b      n3       INVx1_ASAP7_75t_L
Xdrv_n4       vss vdd_drivers n4_b      n4       INVx1_ASAP7_75t_L
Xdrv_bias_en  vss vdd_drivers bias_en_b bias_en  INVx1_ASAP7_75t_L
Xdrv_ring_en  vss vdd_drivers ring_en_b ring_en  INVx1_ASAP7_75t_L
Xdrv_inj_en   vss vdd_drivers inj_en_b  inj_en   INVx1_ASAP7_75t_L
Xdrv_restart  vss vdd_drivers restart_b restart  INVx1_ASAP7_75t_L

Cw_band0    band0    vss {w_band*cap_scale*wire_scale}
Cw_band1    band1    vss {w_band*cap_scale*wire_scale}
Cw_band2    band2    vss {w_band*cap_scale*wire_scale}
Cw_band3    band3    vss {w_band*cap_scale*wire_scale}
Cw_band4    band4    vss {w_band*cap_scale*wire_scale}
Cw_band5    band5    vss {w_band*cap_scale*wire_scale}
Cw_band6    band6    vss {w_band*cap_scale*wire_scale}
Cw_fine0    fine0    vss {w_fine*cap_scale*wire_scale}
Cw_fine1    fine1    vss {w_fine*cap_scale*wire_scale}
Cw_fine2    fine2    vss {w_fine*cap_scale*wire_scale}
Cw_fine3    fine3    vss {w_fine*cap_scale*wire_scale}
Cw_fine4    fine4    vss {w_fine*cap_scale*wire_scale}
Cw_fine5    fine5    vss {w_fine*cap_scale*wire_scale}
Cw_fine6    fine6    vss {w_fine*cap_scale*wire_scale}
Cw_fine7    fine7    vss {w_fine*cap_scale*wire_scale}
Cw_n0       n0       vss {2f*cap_scale*wire_scale}
Cw_n1       n1       vss {2f*cap_scale*wire_scale}
Cw_n2       n2       vss {2f*cap_scale*wire_scale}
Cw_n3       n3       vss {2f*cap_scale*wire_scale}
Cw_n4       n4       vss {2f*cap_scale*wire_scale}
Cw_bias_en  bias_en  vss {2f*cap_scale*wire_scale}
Cw_ring_en  ring_en  vss {w_ring_en*cap_scale*wire_scale}
Cw_inj_en   inj_en   vss {w_inj_en*cap_scale*wire_scale}
Cw_restart  restart  vss {w_restart*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Reference path
* ------------------------------------------------------------------------------
Xrefbuf  ref refb vdd_reference vss refbuf
Xpulser  refb inj_en pulse rel refd vdd_reference vss pulser

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------
Xbias    bias_en vbp vdd_bias vss bias
Xring    band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+        vbp pulse rel ring_en tap_p tap_n vdd_ring vss ring
Xoutbuf  tap_n clk_out vdd_output vss outbuf

* ------------------------------------------------------------------------------
* Frequency tracking
* ------------------------------------------------------------------------------
Xdivider tap_p n0 n1 n2 n3 n4 restart div vdd_divider vss divider
Xdetect  refd div restart lead up dn outside vdd_detector vss detector

* The tracking decision comes from the sign of the injection's own correction,
* so its zero needs no delays matched between the reference and ring paths.
* The detector's lead serves the calibration windows, with injection off.
Xsense   tap_p tap_n pulse refb restart late vdd_sensor vss corr_sense

* ------------------------------------------------------------------------------
* Wires between blocks
* ------------------------------------------------------------------------------
Cw_refb     refb     vss {w_refb*cap_scale*wire_scale}
Cw_pulse    pulse    vss {w_pulse*cap_scale*wire_scale}
Cw_rel      rel      vss {w_rel*cap_scale*wire_scale}
Cw_refd     refd     vss {w_refd*cap_scale*wire_scale}
Cw_vbp      vbp      vss {w_vbp*cap_scale*wire_scale}
Cw_tap_p    tap_p    vss {w_tap_out*cap_scale*wire_scale}
Cw_tap_n    tap_n    vss {w_tap_out*cap_scale*wire_scale}
Cw_div      div      vss {w_div*cap_scale*wire_scale}
Cw_lead     lead     vss {1f*cap_scale*wire_scale}
Cw_late     late     vss {w_late*cap_scale*wire_scale}
Cw_outside  outside  vss {1f*cap_scale*wire_scale}

.ends saplock
