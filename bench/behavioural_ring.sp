* ------------------------------------------------------------------------------
* behavioural_ring.sp    phase models of the ring, divider and sensor
* ------------------------------------------------------------------------------
* The fit comes from stimulus.spice as global parameters:
*   fit_code0..7, fit_period0..7   period (s) against fine code at the lock band
*   inj_x0..39, inj_s0..39         shift (s, later positive) against pulse delay
*                                  over the ring period, 0 <= x < 1, ascending
*   inj_w0..39                     the same delays less one period
*   pulse_area                     V*s of the pulse that made the shift table
*   release_delay, rel_width       rel centre to the first tap_p rise, rel width
*   div_delay, ratio               tap_p rise to div rise, N
*   inj_gain                       1, or 0 to hold the injection off
*   sense_flip, sense_settle       pulse delay over the period at which the
*                                  sensor's decision flips, and pulse fall to
*                                  the settled decision (s)
* Every state is the voltage of a capacitor charged by a B source, so that a
* current of 1 fA (1 nA on the 1 nF pulse measures) moves it by one unit a
* second. The pulse measures sit on 1 nF so that the truncation error limits
* the step while they clear, since the run stopped there without it.

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* phi counts ring cycles, with a tap_p rise at each integer. It is held at a
* negative phase while the ring is stopped, so that after the rel pulse trips
* the run latch the first rise comes release_delay after the rel centre.
* Each pulse is measured while ref is high: its area, and the circular mean of
* the free-running phase over the time it stands above vdd/2, which is the
* phase of its 50% centre. The correction q for that pulse follows the fitted
* shift at that phase times the area ratio, and phi takes every move of q.
* While ref is low q, the area and the means are cleared without moving phi.
.subckt behavioural_ring fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 pulse rel arm ref
+ phi free freq vdd vss

.param sharp = 20m
.param pi2   = 6.283185307179586
.param clear = 1e10
.param latch = 1e12
.param hold  = 1e12
.param chase = 2p

* logic levels
Bhi_arm   armh  vss V = 1/(1+exp(-(v(arm)-vdd/2)/sharp))
Bhi_rel   relh  vss V = 1/(1+exp(-(v(rel)-vdd/2)/sharp))
Bhi_ref   refh  vss V = 1/(1+exp(-(v(ref)-vdd/2)/sharp))
Bhi_pulse pulseh vss V = 1/(1+exp(-(v(pulse)-vdd/2)/sharp))

* fine code and frequency (GHz)
Bcode code vss V = 1/(1+exp(-(v(fine0)-vdd/2)/sharp))
+                + 2/(1+exp(-(v(fine1)-vdd/2)/sharp))
+                + 4/(1+exp(-(v(fine2)-vdd/2)/sharp))
+                + 8/(1+exp(-(v(fine3)-vdd/2)/sharp))
+                + 16/(1+exp(-(v(fine4)-vdd/2)/sharp))
+                + 32/(1+exp(-(v(fine5)-vdd/2)/sharp))
+                + 64/(1+exp(-(v(fine6)-vdd/2)/sharp))
+                + 128/(1+exp(-(v(fine7)-vdd/2)/sharp))
Bfreq freq vss V = 1e-9/pwl(v(code),
+ {fit_code0},{fit_period0}, {fit_code1},{fit_period1}, {fit_code2},{fit_period2}, {fit_code3},{fit_period3},
+ {fit_code4},{fit_period4}, {fit_code5},{fit_period5}, {fit_code6},{fit_period6}, {fit_code7},{fit_period7})

* run latch: set by rel while armed, cleared when arm falls
* The last term holds each latch at 0 or 1, because a slow leak of run would
* let the hold term pull on phi.
Crun  run   vss 1f
Brun  vss   run I = 1f*latch*(v(armh)*v(relh)*(1-v(run)) - (1-v(armh))*v(run) + 0.01*v(run)*(1-v(run))*(2*v(run)-1))
Bruns runs  vss V = 1/(1+exp(-(v(run)-0.5)/sharp))

* correction latch: set once ref is low and the area cleared with the ring
* running, so the releasing pulse itself corrects nothing
Ccorr corr  vss 1f
Bcorr vss   corr I = 1f*latch*(v(runs)*(1-v(refh))*v(cleared)*(1-v(corr)) - (1-v(runs))*v(corr)
+                 + 0.01*v(corr)*(1-v(corr))*(2*v(corr)-1))
Bcleared cleared vss V = 1/(1+exp(min(40, (v(area)-0.01)/0.002)))

* pulse area (1 for the fitted pulse) and circular mean of the free phase
Carea area  vss 1n
Barea vss   area I = 1n*(v(refh)*v(pulse)/pulse_area - clear*(1-v(refh))*v(area))
Bweight weight vss V = v(refh)*(v(pulseh) + 1e-3*v(pulse)/vdd)
Ccos  mcos  vss 1n
Bcos  vss   mcos I = 1n*(1e12*v(weight)*cos(pi2*v(free)) - clear*(1-v(refh))*v(mcos))
Csin  msin  vss 1n
Bsin  vss   msin I = 1n*(1e12*v(weight)*sin(pi2*v(free)) - clear*(1-v(refh))*v(msin))

* phase of the pulse centre after the last tap_p rise, in cycles (-0.5 to 0.5)
* The half-angle form stays smooth while both means are near zero between
* pulses, where a plain arctangent of their ratio would jump.
Bdelay delay vss V = 2*atan(v(msin)/(sqrt(v(mcos)*v(mcos)+v(msin)*v(msin)+1e-6)+v(mcos)+1m))/pi2

* target correction (cycles, later negative) and its chase
Bshift shift vss V = pwl(v(delay),
+ {inj_w0},{inj_s0}, {inj_w1},{inj_s1}, {inj_w2},{inj_s2}, {inj_w3},{inj_s3}, {inj_w4},{inj_s4},
+ {inj_w5},{inj_s5}, {inj_w6},{inj_s6}, {inj_w7},{inj_s7}, {inj_w8},{inj_s8}, {inj_w9},{inj_s9},
+ {inj_w10},{inj_s10}, {inj_w11},{inj_s11}, {inj_w12},{inj_s12}, {inj_w13},{inj_s13}, {inj_w14},{inj_s14},
+ {inj_w15},{inj_s15}, {inj_w16},{inj_s16}, {inj_w17},{inj_s17}, {inj_w18},{inj_s18}, {inj_w19},{inj_s19},
+ {inj_w20},{inj_s20}, {inj_w21},{inj_s21}, {inj_w22},{inj_s22}, {inj_w23},{inj_s23}, {inj_w24},{inj_s24},
+ {inj_w25},{inj_s25}, {inj_w26},{inj_s26}, {inj_w27},{inj_s27}, {inj_w28},{inj_s28}, {inj_w29},{inj_s29},
+ {inj_w30},{inj_s30}, {inj_w31},{inj_s31}, {inj_w32},{inj_s32}, {inj_w33},{inj_s33}, {inj_w34},{inj_s34},
+ {inj_w35},{inj_s35}, {inj_w36},{inj_s36}, {inj_w37},{inj_s37}, {inj_w38},{inj_s38}, {inj_w39},{inj_s39},
+ {inj_x0},{inj_s0}, {inj_x1},{inj_s1}, {inj_x2},{inj_s2}, {inj_x3},{inj_s3}, {inj_x4},{inj_s4},
+ {inj_x5},{inj_s5}, {inj_x6},{inj_s6}, {inj_x7},{inj_s7}, {inj_x8},{inj_s8}, {inj_x9},{inj_s9},
+ {inj_x10},{inj_s10}, {inj_x11},{inj_s11}, {inj_x12},{inj_s12}, {inj_x13},{inj_s13}, {inj_x14},{inj_s14},
+ {inj_x15},{inj_s15}, {inj_x16},{inj_s16}, {inj_x17},{inj_s17}, {inj_x18},{inj_s18}, {inj_x19},{inj_s19},
+ {inj_x20},{inj_s20}, {inj_x21},{inj_s21}, {inj_x22},{inj_s22}, {inj_x23},{inj_s23}, {inj_x24},{inj_s24},
+ {inj_x25},{inj_s25}, {inj_x26},{inj_s26}, {inj_x27},{inj_s27}, {inj_x28},{inj_s28}, {inj_x29},{inj_s29},
+ {inj_x30},{inj_s30}, {inj_x31},{inj_s31}, {inj_x32},{inj_s32}, {inj_x33},{inj_s33}, {inj_x34},{inj_s34},
+ {inj_x35},{inj_s35}, {inj_x36},{inj_s36}, {inj_x37},{inj_s37}, {inj_x38},{inj_s38}, {inj_x39},{inj_s39}) * 1e12
Btarget target vss V = -inj_gain*v(shift)*1e-3*v(freq)*v(area)
Bmove  move  vss V = v(corr)*v(refh)*(v(target)-v(q))/chase
Cq     q     vss 1n
Bq     vss   q I = 1n*(v(move) - clear*(1-v(refh))*v(q))

* phase
Cphi   phi   vss 1f
Bphi   vss   phi I = 1f*(1e9*v(freq)*v(runs) + v(move)
+                 - hold*(1-v(runs))*(v(phi) + 1e9*v(freq)*(release_delay + rel_width/2)))
Bfree  free  vss V = v(phi) - v(q)

.ends behavioural_ring

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* div rises div_delay after every ratio-th tap_p rise counted from the release
* (phase 0 is edge 0) and falls one ring cycle later. The edge follows the free
* phase, so the pulse in progress cannot move the div edge of the rise before it.
* restart holds div low. A cosine of the count marks the high cycle, because a
* count wrapped with floor() stopped the run where it jumped.
.subckt behavioural_divider free freq restart div vdd vss

.param sharp = 20m
.param edge  = 10p
.param pi2   = 6.283185307179586

Bcount count vss V = v(free) - 1e9*v(freq)*div_delay
Bwindow window vss V = cos(pi2*(v(count)-0.5)/ratio) - cos(pi2/(2*ratio))
Bdiv   div   vss V = vdd/(1+exp(-max(-40, min(40, v(window)/(pi2/ratio*sin(pi2/(2*ratio))*1e9*v(freq)*edge/4)))))
+                 /(1+exp(-(v(count)-ratio/2)/0.1))/(1+exp((v(restart)-vdd/2)/sharp))

.ends behavioural_divider

* ------------------------------------------------------------------------------
* Correction sensor
* ------------------------------------------------------------------------------
* late is 1 when the pulse centre comes earlier in the ring cycle than the
* flip, sense_flip cycles after the tap_p rise, that is when the ring edge is
* late. The pulse phase is the circular mean of the free-running phase over
* the pulse, as in the ring model, and the comparison is the sign of
* sin(2 pi (phase - flip)), which needs no wrapped arctangent and turns again
* half a cycle away, as the transistor sensor does. The decision is taken
* sense_settle after the pulse falls, held to the next one and cleared while
* restart is high.
.subckt behavioural_sense free pulse ref restart late vdd vss

.param sharp = 20m
.param pi2   = 6.283185307179586
.param clear = 1e10
.param latch = 1e12
.param edge  = 1p
.param fine  = 1e-4

Bhi_ref   refh   vss V = 1/(1+exp(-(v(ref)-vdd/2)/sharp))
Bhi_pulse pulseh vss V = 1/(1+exp(-(v(pulse)-vdd/2)/sharp))
Bhi_rst   rsth   vss V = 1/(1+exp(-(v(restart)-vdd/2)/sharp))

* pulse area (1 for the fitted pulse) and circular mean of the free phase
Carea area  vss 1n
Barea vss   area I = 1n*(v(refh)*v(pulse)/pulse_area - clear*(1-v(refh))*v(area))
Bweight weight vss V = v(refh)*(v(pulseh) + 1e-3*v(pulse)/vdd)
Ccos  mcos  vss 1n
Bcos  vss   mcos I = 1n*(1e12*v(weight)*cos(pi2*v(free)) - clear*(1-v(refh))*v(mcos))
Csin  msin  vss 1n
Bsin  vss   msin I = 1n*(1e12*v(weight)*sin(pi2*v(free)) - clear*(1-v(refh))*v(msin))

* sin(2 pi (phase - flip)), and the decision it gives
Bside side vss V = (v(msin)*cos(pi2*sense_flip) - v(mcos)*sin(pi2*sense_flip))
+                / sqrt(v(mcos)*v(mcos) + v(msin)*v(msin) + 1e-6)
Bwant want vss V = 1/(1+exp(max(-40, min(40, v(side)/fine))))

* time since the pulse fell (ps), while ref is high
Bseen seen  vss V = 1/(1+exp(-max(-40, min(40, (v(area)-0.5)/0.05))))
Ctime since vss 1n
Btime vss   since I = 1n*(1e12*v(refh)*v(seen)*(1-v(pulseh)) - clear*(1-v(refh))*v(since))
Bopen open  vss V = v(refh)/(1+exp(-max(-40, min(40, (v(since)-1e12*sense_settle)/(1e12*edge)))))

* decision latch, held at 0 or 1 between updates
Cdec  dec   vss 1f
Bdec  vss   dec I = 1f*latch*(v(open)*(v(want)-v(dec)) - v(rsth)*v(dec) + 0.01*v(dec)*(1-v(dec))*(2*v(dec)-1))
Blate late  vss V = vdd/(1+exp(-max(-40, min(40, (v(dec)-0.5)/sharp))))

.ends behavioural_sense
