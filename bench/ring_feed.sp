* ------------------------------------------------------------------------------
* ring_feed.sp    ring with a series resistance to each node's banks
* ------------------------------------------------------------------------------
* The bank-feed sweep runs this parent in place of spice/ring.sp. It is the
* same circuit with a resistor of r_feed ohms (times res_scale) between every
* ring node and the net that its band bank, and at stage 3 its fine bank, hang
* on. r_feed has no default: the run's corner header must set it. The node's
* wire load is split evenly across the resistor, as the pi model of its wire.

.subckt ring band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vbp pulse rel arm tap_p tap_n vdd vss

* stages
* Stage 1 takes stage 4 crossed, which gives the ring its inversion.
Xstage1 n4    p4    tap_p tap_n vbp vdd vss ring_stage
Xstage2 tap_p tap_n p2    n2    vbp vdd vss ring_stage
Xstage3 p2    n2    p3    n3    vbp vdd vss ring_stage
Xstage4 p3    n3    p4    n4    vbp vdd vss ring_stage

* bank feeds
Rfeed_tap_p tap_p bank_tap_p {r_feed*res_scale}
Rfeed_tap_n tap_n bank_tap_n {r_feed*res_scale}
Rfeed_p2    p2    bank_p2    {r_feed*res_scale}
Rfeed_n2    n2    bank_n2    {r_feed*res_scale}
Rfeed_p3    p3    bank_p3    {r_feed*res_scale}
Rfeed_n3    n3    bank_n3    {r_feed*res_scale}
Rfeed_p4    p4    bank_p4    {r_feed*res_scale}
Rfeed_n4    n4    bank_n4    {r_feed*res_scale}

* band banks
Xband_tap_p bank_tap_p band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_tap_n bank_tap_n band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_p2    bank_p2    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_n2    bank_n2    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_p3    bank_p3    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_n3    bank_n3    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_p4    bank_p4    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank
Xband_n4    bank_n4    band0 band1 band2 band3 band4 band5 band6 vdd vss band_bank

* fine banks
* Bit 0 of the n3 bank is tied off and stays as a dummy, as in the ring itself.
Xfine_p3 bank_p3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd vss fine_bank
Xfine_n3 bank_n3 vss   fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd vss fine_bank

* injection and stop
Xinject tap_p tap_n pulse   vdd vss inj_switch
Xstop   arm   rel   tap_p tap_n vdd vss ring_stop

* wire loads, stage side
Ctap_p      tap_p      vss {w_tap/2*cap_scale*wire_scale}
Ctap_n      tap_n      vss {w_tap/2*cap_scale*wire_scale}
Cp2         p2         vss {w_node/2*cap_scale*wire_scale}
Cn2         n2         vss {w_node/2*cap_scale*wire_scale}
Cp3         p3         vss {w_node3/2*cap_scale*wire_scale}
Cn3         n3         vss {w_node3/2*cap_scale*wire_scale}
Cp4         p4         vss {w_node/2*cap_scale*wire_scale}
Cn4         n4         vss {w_node/2*cap_scale*wire_scale}

* wire loads, bank side
Cbank_tap_p bank_tap_p vss {w_tap/2*cap_scale*wire_scale}
Cbank_tap_n bank_tap_n vss {w_tap/2*cap_scale*wire_scale}
Cbank_p2    bank_p2    vss {w_node/2*cap_scale*wire_scale}
Cbank_n2    bank_n2    vss {w_node/2*cap_scale*wire_scale}
Cbank_p3    bank_p3    vss {w_node3/2*cap_scale*wire_scale}
Cbank_n3    bank_n3    vss {w_node3/2*cap_scale*wire_scale}
Cbank_p4    bank_p4    vss {w_node/2*cap_scale*wire_scale}
Cbank_n4    bank_n4    vss {w_node/2*cap_scale*wire_scale}

.ends ring
