* noise bench: one ring stage held at 24 points of its cycle, and the bias

* ------------------------------------------------------------------------------
* noise.sp    device noise of a ring stage over its cycle
* ------------------------------------------------------------------------------
* Each point is a copy of one ring stage with its banks. Its inputs, outputs and
* vbp are held by DC sources at the voltages that the free-running ring passes
* through at one point of its cycle, and the current through the source that
* holds outp is its noise current into the ring node. The copies are summed
* into one output, so one noise analysis gives every device of every point as
* its own contribution. The fine bank sits on outp here, so its noise is read
* at the bias of this node, and the script takes it over to stage 3.
*
* The bias block drives vbp_bias into four stages held like points 1, 7, 13
* and 19, which stand in for the ring's four starving PMOS pairs as its load.
* The output is v(sum24) less v(vbp_bias). No device reaches both nodes, so
* the bias block's and the loads' contributions are the noise of vbp.
*
* corner.spice holds the corner and the cells. stimulus.spice holds the code
* sources (band0 to band6, fine0 to fine7 at their levels) and, for each point
* k, .param inp_k, inn_k, outp_k, outn_k and vbp_k.

.include corner.spice
.include stimulus.spice

.options sparse

Vdd   vdd   0 {vdd}
Ven   en    0 {vdd}

* ------------------------------------------------------------------------------
* One point of the cycle
* ------------------------------------------------------------------------------
.subckt noise_point sum_in sum_out band0 band1 band2 band3 band4 band5 band6
+       fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+       params: inp=0 inn=0 outp=0 outn=0 bias=0

Vinp   inp  0 {inp}
Vinn   inn  0 {inn}
Vbias  vbp  0 {bias} ac 1
Voutp  outp 0 {outp}
Voutn  outn 0 {outn}

Xstage  inp inn outp outn vbp vdd 0 ring_stage
Xband_p outp band0 band1 band2 band3 band4 band5 band6 vdd 0 band_bank
Xband_n outn band0 band1 band2 band3 band4 band5 band6 vdd 0 band_bank
Xfine_p outp fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd 0 fine_bank
Xfine_n outn 0     fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd 0 fine_bank

* noise current into outp, 1 V for 1 A
Hsum   sum_out sum_in Voutp 1

.ends noise_point

* ------------------------------------------------------------------------------
* Points
* ------------------------------------------------------------------------------
Xpoint1  0      sum1  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_1}  inn={inn_1}  outp={outp_1}  outn={outn_1}  bias={vbp_1}
Xpoint2  sum1   sum2  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_2}  inn={inn_2}  outp={outp_2}  outn={outn_2}  bias={vbp_2}
Xpoint3  sum2   sum3  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_3}  inn={inn_3}  outp={outp_3}  outn={outn_3}  bias={vbp_3}
Xpoint4  sum3   sum4  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_4}  inn={inn_4}  outp={outp_4}  outn={outn_4}  bias={vbp_4}
Xpoint5  sum4   sum5  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_5}  inn={inn_5}  outp={outp_5}  outn={outn_5}  bias={vbp_5}
Xpoint6  sum5   sum6  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_6}  inn={inn_6}  outp={outp_6}  outn={outn_6}  bias={vbp_6}
Xpoint7  sum6   sum7  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_7}  inn={inn_7}  outp={outp_7}  outn={outn_7}  bias={vbp_7}
Xpoint8  sum7   sum8  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_8}  inn={inn_8}  outp={outp_8}  outn={outn_8}  bias={vbp_8}
Xpoint9  sum8   sum9  band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_9}  inn={inn_9}  outp={outp_9}  outn={outn_9}  bias={vbp_9}
Xpoint10 sum9   sum10 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_10} inn={inn_10} outp={outp_10} outn={outn_10} bias={vbp_10}
Xpoint11 sum10  sum11 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_11} inn={inn_11} outp={outp_11} outn={outn_11} bias={vbp_11}
Xpoint12 sum11  sum12 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_12} inn={inn_12} outp={outp_12} outn={outn_12} bias={vbp_12}
Xpoint13 sum12  sum13 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_13} inn={inn_13} outp={outp_13} outn={outn_13} bias={vbp_13}
Xpoint14 sum13  sum14 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_14} inn={inn_14} outp={outp_14} outn={outn_14} bias={vbp_14}
Xpoint15 sum14  sum15 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_15} inn={inn_15} outp={outp_15} outn={outn_15} bias={vbp_15}
Xpoint16 sum15  sum16 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_16} inn={inn_16} outp={outp_16} outn={outn_16} bias={vbp_16}
Xpoint17 sum16  sum17 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_17} inn={inn_17} outp={outp_17} outn={outn_17} bias={vbp_17}
Xpoint18 sum17  sum18 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_18} inn={inn_18} outp={outp_18} outn={outn_18} bias={vbp_18}
Xpoint19 sum18  sum19 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_19} inn={inn_19} outp={outp_19} outn={outn_19} bias={vbp_19}
Xpoint20 sum19  sum20 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_20} inn={inn_20} outp={outp_20} outn={outn_20} bias={vbp_20}
Xpoint21 sum20  sum21 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_21} inn={inn_21} outp={outp_21} outn={outn_21} bias={vbp_21}
Xpoint22 sum21  sum22 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_22} inn={inn_22} outp={outp_22} outn={outn_22} bias={vbp_22}
Xpoint23 sum22  sum23 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_23} inn={inn_23} outp={outp_23} outn={outn_23} bias={vbp_23}
Xpoint24 sum23  sum24 band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd
+        noise_point params: inp={inp_24} inn={inn_24} outp={outp_24} outn={outn_24} bias={vbp_24}

* ------------------------------------------------------------------------------
* Bias and its load
* ------------------------------------------------------------------------------
Xbias   en vbp_bias vdd 0 bias
Cw_vbp  vbp_bias 0 {w_vbp*cap_scale*wire_scale}

Vl1_inp l1_inp 0 {inp_1}
Vl1_inn l1_inn 0 {inn_1}
Vl1_p   l1_p   0 {outp_1}
Vl1_n   l1_n   0 {outn_1}
Xload1  l1_inp l1_inn l1_p l1_n vbp_bias vdd 0 ring_stage
Vl2_inp l2_inp 0 {inp_7}
Vl2_inn l2_inn 0 {inn_7}
Vl2_p   l2_p   0 {outp_7}
Vl2_n   l2_n   0 {outn_7}
Xload2  l2_inp l2_inn l2_p l2_n vbp_bias vdd 0 ring_stage
Vl3_inp l3_inp 0 {inp_13}
Vl3_inn l3_inn 0 {inn_13}
Vl3_p   l3_p   0 {outp_13}
Vl3_n   l3_n   0 {outn_13}
Xload3  l3_inp l3_inn l3_p l3_n vbp_bias vdd 0 ring_stage
Vl4_inp l4_inp 0 {inp_19}
Vl4_inn l4_inn 0 {inn_19}
Vl4_p   l4_p   0 {outp_19}
Vl4_n   l4_n   0 {outn_19}
Xload4  l4_inp l4_inn l4_p l4_n vbp_bias vdd 0 ring_stage

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The AC current of each outp hold for 1 V on that point's vbp is vbp's gain
* into the node. KLU gives wrong noise, so the deck runs on the sparse solver.
* The noise of single devices is kept only when a summary count is given.
.control
set filetype=binary
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
wrdata gain.dat i(v.xpoint1.voutp) i(v.xpoint2.voutp) i(v.xpoint3.voutp) i(v.xpoint4.voutp)
+ i(v.xpoint5.voutp) i(v.xpoint6.voutp) i(v.xpoint7.voutp) i(v.xpoint8.voutp) i(v.xpoint9.voutp)
+ i(v.xpoint10.voutp) i(v.xpoint11.voutp) i(v.xpoint12.voutp) i(v.xpoint13.voutp) i(v.xpoint14.voutp)
+ i(v.xpoint15.voutp) i(v.xpoint16.voutp) i(v.xpoint17.voutp) i(v.xpoint18.voutp) i(v.xpoint19.voutp)
+ i(v.xpoint20.voutp) i(v.xpoint21.voutp) i(v.xpoint22.voutp) i(v.xpoint23.voutp) i(v.xpoint24.voutp)
noise v(sum24,vbp_bias) v.xpoint1.vbias dec 1 1k 100g 1
setplot noise1
write noise.raw
quit
.endc

.end
