* pulse noise bench: refbuf and pulser held at the switching point of one gate

* ------------------------------------------------------------------------------
* pulse_noise.sp    noise of one gate that places the injection pulse
* ------------------------------------------------------------------------------
* The reference path with one gate edge held. The gate's input is held at the
* level it has just reached and its output at the switching level, so the
* noise current through the output hold is the noise that moves the edge in
* time. The next stage's output is
* held at the level it goes to, because a chain of gates left between their
* rails slows the DC solution or stops it at the fast corner. Every other node
* finds its own DC level with ref high. The script runs the deck once for each
* of the thirteen gate edges from the reference to the two edges of pulse.
*
* The same deck with no holds and a reference edge through kit inverters runs
* one transient, whose edges give each gate edge its own noise window.
*
* corner.spice holds the corner and the cells. stimulus.spice sets the
* constant transient (1 for the transient, 0 for a held edge) and drives ref.
* For a held edge it holds ref high and the nodes of the edge by their
* flattened names: the input holds, Vout on the output at the switching level
* with ac 1, Hsense giving the noise current into Vout (1 V for 1 A) and the
* next-stage holds. It also holds the refd replica's clock and output low,
* because the replica flop's dynamic nodes have no DC path while its clock is
* high, and its output none while the delay line is low. At ss and -40 C the
* floating output alone sent the DC solution to NaN. The flop lies off the
* path of the pulse. For the transient it drives ref
* from the reference source ref_src through two kit inverters and sets the
* constant tstop.

.include corner.spice
.include stimulus.spice

.options sparse

Vdd     vdd   0 {vdd}
Vtap_p  tap_p 0 0
Vtap_n  tap_n 0 {vdd}

* ------------------------------------------------------------------------------
* Reference path under the loop's load
* ------------------------------------------------------------------------------
* pulse drives the injection switch across the held taps and refd the
* detector's input, as on the pulser bench. rel drives the 12-fin gate of the
* stop release alone, because the stop latch and its clamps leave the DC
* solution singular, and rel does not place the pulse.
Xrefbuf  ref refb vdd 0 refbuf
Xpulser  refb vdd pulse rel refd vdd 0 pulser
Xinject  tap_p tap_n pulse vdd 0 inj_switch
Nrel     vdd    rel  0   0   nmos_lvt l=20n nfin=12
Nload1   refd_b refd 0   0   nmos_lvt l=20n nfin=1
Nload2   refd_b refd vdd vdd pmos_lvt l=20n nfin=1

Cw_refb  refb   0 {w_refb*cap_scale*wire_scale}
Cw_pulse pulse  0 {w_pulse*cap_scale*wire_scale}
Cw_rel   rel    0 {w_rel*cap_scale*wire_scale}
Cw_refd  refd   0 {w_refd*cap_scale*wire_scale}
Cload    refd_b 0 {0.15f*cap_scale*wire_scale}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The AC current of the output hold at 1 GHz gives the node's capacitance.
* KLU gives wrong noise, so the deck runs on the sparse solver, and a summary
* count keeps each device's share. The transient starts from the DC point
* with ref low and keeps the nodes of the thirteen edges.
.control
set filetype=binary
set wr_singlescale
set wr_vecnames
option numdgt=10
if transient = 1
  tran 0.2p $&tstop 0 0.2p
  wrdata edges.dat v(ref) v(xrefbuf.mid) v(refb) v(xpulser.a1) v(xpulser.a2) v(xpulser.a3) v(xpulser.late) v(xpulser.d1) v(xpulser.d2) v(xpulser.d3) v(xpulser.pb) v(pulse)
else
  ac lin 1 1g 1g
  wrdata admittance.dat i(vout)
  noise v(sense) vout dec 1 1k 1t 1
  setplot noise1
  write pulse.raw
end
quit
.endc

.end
