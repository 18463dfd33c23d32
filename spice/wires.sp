* ------------------------------------------------------------------------------
* wires.sp    wire loads between blocks, from the floorplan
* ------------------------------------------------------------------------------
* Lengths come from the floorplan sketch in the datasheet's section on wire
* loads: 3 x 3 tiles of 12.9 um, the four stages in the corners of the middle
* tile with the stop, injection switch, pulser and sensor beside stage 1, the
* two band banks of each stage in the tiles that meet at its corner, their
* switch rows starting at the stage output (the tiles of p3 and n3 lengthened
* to 15.2 um, with the fine cells first in their rows), and the bias,
* reference buffer, divider, detector, output buffer and logic outside along
* one side. Wires are taken at
* 0.19 fF/um, the largest of M2 to M4 in the flow's RC table for the kit. A net
* inside a block keeps the 0.15 fF of a local net, and every value here is
* scaled by cap_scale and wire_scale where it is used.

* ring nodes
.param w_tap     = 4.2f  ; 22.3 um: along its bank's switch row 12.9, to the next stage 9.4
.param w_node    = 4.2f  ; 22.3 um, as w_tap, both nodes of a stage routed alike
.param w_node3   = 4.7f  ; 24.6 um: along a 15.2 um row that starts with the fine cells, to the next stage 9.4

* between blocks
.param w_tap_out = 3.6f  ; 18.9 um, taps across an edge tile to the divider and output buffer
.param w_vbp     = 9.8f  ; 51.6 um: across an edge tile 12.9, to the four corners of the middle tile 38.7
.param w_pulse   = 1.0f  ; 5 um, pulser beside stage 1 to the injection switch and sensor
.param w_rel     = 1.0f  ; 3 um, pulser to the stop latch, kept at the earlier 1 fF
.param w_refb    = 4.2f  ; 22.4 um, reference buffer outside to the pulser and sensor
.param w_refd    = 4.2f  ; 22.4 um, pulser to the detector outside
.param w_div     = 4.2f  ; divider to detector, routed as long as refd so the two inputs match
.param w_late    = 5.2f  ; 27.4 um, sensor to the logic

* lines from the logic
.param w_band    = 20.0f ; 105.5 um: across an edge tile 12.9, round the middle tile 38.7, along four switch rows 53.9
.param w_fine    = 6.6f  ; 34.6 um: across an edge tile 12.9, to stage 3 19.4, over the fine cells 2.3
.param w_restart = 5.6f  ; 29.4 um, to the sensor, with a branch to the divider and detector
.param w_inj_en  = 4.6f  ; 24.4 um, to the pulser
.param w_ring_en = 4.6f  ; 24.4 um, to the stop latch
