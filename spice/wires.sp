* ------------------------------------------------------------------------------
* wires.sp    wire loads between blocks, from the floorplan
* ------------------------------------------------------------------------------
* Lengths come from the floorplan in the datasheet's section on wire loads: a
* 36.6 um square of 3 x 3 tiles of 12.2 um, the band banks in the eight outer
* tiles (the fine banks in the tiles of p3 and n3), and the four stages in a
* 6.6 um square in the middle tile with the stop, injection switch, pulser and
* sensor beside stage 1. The bias, reference buffer, divider, detector, output
* buffer and logic sit outside, along one side. Wires are taken at 0.19 fF/um, the
* largest of M2 to M4 in the flow's RC table for the kit. A net inside a block
* keeps the 0.15 fF of a local net, and every value here is scaled by cap_scale
* and wire_scale where it is used.

* ring nodes
.param w_tap    = 4.0f   ; 21.1 um, stage 1 to stage 2, then to a corner tile and along its bank
.param w_node   = 4.0f   ; 21.1 um, as w_tap for stages 2 and 4, both sides routed alike
.param w_node3  = 4.2f   ; 22.2 um, as w_node along a bank tile that also holds the fine bank

* between blocks
.param w_tap_out = 3.4f  ; 18.0 um, taps across an edge tile to the divider and output buffer
.param w_vbp     = 4.7f  ; 24.6 um, bias outside to the four stages
.param w_pulse   = 1.0f  ; 5 um, pulser beside stage 1 to the injection switch and sensor
.param w_rel     = 1.0f  ; 3 um, pulser to the stop latch, kept at the earlier 1 fF
.param w_refb    = 4.0f  ; 21.3 um, reference buffer outside to the pulser and sensor
.param w_refd    = 4.0f  ; 21.3 um, pulser to the detector outside
.param w_late    = 5.0f  ; 26 um, sensor to the logic

* lines from the logic
.param w_band    = 12.5f ; 66 um, across an edge tile and once round the middle tile past all eight banks
.param w_fine    = 4.4f  ; 23.3 um, to the fine banks in the middle tile
.param w_restart = 5.0f  ; 26 um, to the divider and detector beside the logic and to the sensor
.param w_inj_en  = 5.0f  ; 26 um, to the pulser
.param w_ring_en = 5.0f  ; 26 um, to the stop latch
