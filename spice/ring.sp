* ------------------------------------------------------------------------------
* ring.sp    four-stage ring with banks, injection and stop
* ------------------------------------------------------------------------------

.subckt ring band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vbp pulse rel arm tap_p tap_n vdd vss

* stages
* Stage 1 takes stage 4 crossed, which gives the ring its inversion.
Xstage1 n4    p4    tap_p tap_n vbp vdd vss ring_stage
Xstage2 tap_p tap_n p2    n2    vbp vdd vss ring_stage
Xstage3 p2    n2    p3    n3    vbp vdd vss ring_stage
Xstage4 p3    n3    p4    n4    vbp vdd vss ring_stage

* band banks
Xband_tap_p tap_p band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_tap_n tap_n band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_p2    p2    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_n2    n2    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_p3    p3    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_n3    n3    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_p4    p4    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_n4    n4    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank

* fine banks
* Stage 3 alone carries the fine bank, so its unit cell is four times larger than on eight nodes.
* Bit 0 of the n3 bank is tied off and stays as a dummy, which keeps the two nodes equally loaded.
Xfine_p3 p3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd vss fine_bank
Xfine_n3 n3 vss   fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd vss fine_bank

* injection and stop
Xinject tap_p tap_n pulse   vdd vss inj_switch
Xstop   arm   rel   tap_p tap_n vdd vss ring_stop

* wire loads
Ctap_p tap_p vss {w_tap*cap_scale*wire_scale}
Ctap_n tap_n vss {w_tap*cap_scale*wire_scale}
Cp2    p2    vss {w_node*cap_scale*wire_scale}
Cn2    n2    vss {w_node*cap_scale*wire_scale}
Cp3    p3    vss {w_node3*cap_scale*wire_scale}
Cn3    n3    vss {w_node3*cap_scale*wire_scale}
Cp4    p4    vss {w_node*cap_scale*wire_scale}
Cn4    n4    vss {w_node*cap_scale*wire_scale}

.ends ring
