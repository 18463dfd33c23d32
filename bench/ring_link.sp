* ------------------------------------------------------------------------------
* ring_link.sp    ring with resistances to its banks and between stages
* ------------------------------------------------------------------------------
* The ring of bench/ring_feed.sp with a resistor of r_link ohms (times
* res_scale) more between every stage output and the inputs of the next stage,
* the wire that runs along the middle tile from stage to stage. r_feed and
* r_link have no default: the run's corner header must set both. The link's
* own wire stays with the node's wire load, and each stage input keeps the
* load of a local net.

.subckt ring band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vbp pulse rel arm tap_p tap_n vdd vss

* stages
* Stage 1 takes stage 4 crossed, which gives the ring its inversion.
Xstage1 in_n4    in_p4    tap_p tap_n vbp vdd vss ring_stage
Xstage2 in_tap_p in_tap_n p2    n2    vbp vdd vss ring_stage
Xstage3 in_p2    in_n2    p3    n3    vbp vdd vss ring_stage
Xstage4 in_p3    in_n3    p4    n4    vbp vdd vss ring_stage

* links to the next stage
Rlink_tap_p tap_p in_tap_p {r_link*res_scale}
Rlink_tap_n tap_n in_tap_n {r_link*res_scale}
Rlink_p2    p2    in_p2    {r_link*res_scale}
Rlink_n2    n2    in_n2    {r_link*res_scale}
Rlink_p3    p3    in_p3    {r_link*res_scale}
Rlink_n3    n3    in_n3    {r_link*res_scale}
Rlink_p4    p4    in_p4    {r_link*res_scale}
Rlink_n4    n4    in_n4    {r_link*res_scale}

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

* wire loads, stage inputs
Cin_tap_p   in_tap_p   vss {0.15f*cap_scale*wire_scale}
Cin_tap_n   in_tap_n   vss {0.15f*cap_scale*wire_scale}
Cin_p2      in_p2      vss {0.15f*cap_scale*wire_scale}
Cin_n2      in_n2      vss {0.15f*cap_scale*wire_scale}
Cin_p3      in_p3      vss {0.15f*cap_scale*wire_scale}
Cin_n3      in_n3      vss {0.15f*cap_scale*wire_scale}
Cin_p4      in_p4      vss {0.15f*cap_scale*wire_scale}
Cin_n4      in_n4      vss {0.15f*cap_scale*wire_scale}

.ends ring
