* ------------------------------------------------------------------------------
* corr_sense.sp    injection correction sign sensor
* ------------------------------------------------------------------------------

.subckt corr_sense tap_p tap_n pulse refb restart lead vdd vss

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
* The pair steers a tail current that flows only while the pulse is high, so
* b - a is the time tap_p spent above tap_n less the time tap_n spent above
* tap_p, over the pulse. It is zero when the differential crossing of stage 1
* sits at the middle of the pulse, which is where one pulse moves the ring by
* nothing.
Nt    tail  pulse vss   vss  nmos_lvt l=20n nfin=2 ; window is the injection pulse, 6 fins on it with the clock

* Each side of the pair is four 1-fin devices, so their threshold offsets
* average to half of one device's.
Nia1  a     tap_p tail  vss  nmos_lvt l=20n nfin=1 ; steering pair, 6 fins of gate on each tap with the dummy
Nia2  a     tap_p tail  vss  nmos_lvt l=20n nfin=1 ; one of four
Nia3  a     tap_p tail  vss  nmos_lvt l=20n nfin=1 ; one of four
Nia4  a     tap_p tail  vss  nmos_lvt l=20n nfin=1 ; one of four
Nib1  b     tap_n tail  vss  nmos_lvt l=20n nfin=1 ; matches Nia1 to Nia4
Nib2  b     tap_n tail  vss  nmos_lvt l=20n nfin=1 ; one of four
Nib3  b     tap_n tail  vss  nmos_lvt l=20n nfin=1 ; one of four
Nib4  b     tap_n tail  vss  nmos_lvt l=20n nfin=1 ; one of four
Ca    a     vss   {2f*cap_scale}                   ; with the 2-fin tail, 31 mV per ps at typical
Cb    b     vss   {2f*cap_scale}                   ; matches Ca

* Each tap couples into the far node through a dummy as much as into its own
* through the pair, so a tap edge moves a and b alike.
Nna   a     tap_n a     vss  nmos_lvt l=20n nfin=2 ; neutralizes the gate-drain coupling of Nia1 to Nia4
Nnb   b     tap_p b     vss  nmos_lvt l=20n nfin=2 ; neutralizes the gate-drain coupling of Nib1 to Nib4

* Precharge while the reference is low, long after the latch has decided.
Npa   a     refb  vdd   vdd  pmos_lvt l=20n nfin=1 ; restores a within the low reference half
Npb   b     refb  vdd   vdd  pmos_lvt l=20n nfin=1 ; matches Npa
Npe   a     refb  b     vdd  pmos_lvt l=20n nfin=1 ; equalizes a and b

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* StrongARM, reset during the pulse and fired by its falling edge. The clock
* inverter trips high, so the latch decides early in the fall. Charge taken
* after that, with tap_p already high, would move the zero early, by 2.9 ps
* at the slow corner with a plain inverter.
Npk   ck    pulse vdd   vdd  pmos_lvt l=20n nfin=2 ; clock inverter, strong pull-up
Nnk1  ck    pulse nk    vss  nmos_lvt l=20n nfin=1 ; stacked pull-down raises the trip
Nnk2  nk    pulse vss   vss  nmos_lvt l=20n nfin=1 ; stacked pull-down

Nt2   sum   ck    vss   vss  nmos_lvt l=20n nfin=4 ; latch tail
Nla1  xa    a     sum   vss  nmos_lvt l=20n nfin=1 ; input pair, four 1-fin devices a side
Nla2  xa    a     sum   vss  nmos_lvt l=20n nfin=1 ; one of four
Nla3  xa    a     sum   vss  nmos_lvt l=20n nfin=1 ; one of four
Nla4  xa    a     sum   vss  nmos_lvt l=20n nfin=1 ; one of four
Nlb1  xb    b     sum   vss  nmos_lvt l=20n nfin=1 ; matches Nla1 to Nla4
Nlb2  xb    b     sum   vss  nmos_lvt l=20n nfin=1 ; one of four
Nlb3  xb    b     sum   vss  nmos_lvt l=20n nfin=1 ; one of four
Nlb4  xb    b     sum   vss  nmos_lvt l=20n nfin=1 ; one of four
Nca   outa  outb  xa    vss  nmos_lvt l=20n nfin=2 ; cross-coupled NMOS
Ncb   outb  outa  xb    vss  nmos_lvt l=20n nfin=2 ; cross-coupled NMOS
Nqa   outa  outb  vdd   vdd  pmos_lvt l=20n nfin=2 ; cross-coupled PMOS
Nqb   outb  outa  vdd   vdd  pmos_lvt l=20n nfin=2 ; cross-coupled PMOS
Nra   outa  ck    vdd   vdd  pmos_lvt l=20n nfin=1 ; reset
Nrb   outb  ck    vdd   vdd  pmos_lvt l=20n nfin=1 ; reset
Nrxa  xa    ck    vdd   vdd  pmos_lvt l=20n nfin=1 ; reset
Nrxb  xb    ck    vdd   vdd  pmos_lvt l=20n nfin=1 ; reset

* ------------------------------------------------------------------------------
* Hold and output
* ------------------------------------------------------------------------------
* outa falls when a stayed above b, that is when the ring edge came late.
Nsp1  q     outa  vdd   vdd  pmos_lvt l=20n nfin=2 ; set-reset NAND, 2 fins for the NOR it drives
Nsp2  q     qn    vdd   vdd  pmos_lvt l=20n nfin=2 ; set-reset NAND
Nsn1  q     outa  s1    vss  nmos_lvt l=20n nfin=2 ; set-reset NAND
Nsn2  s1    qn    vss   vss  nmos_lvt l=20n nfin=2 ; set-reset NAND
Nsp3  qn    outb  vdd   vdd  pmos_lvt l=20n nfin=2 ; set-reset NAND, loads outb like outa
Nsp4  qn    q     vdd   vdd  pmos_lvt l=20n nfin=2 ; set-reset NAND
Nsn3  qn    outb  s2    vss  nmos_lvt l=20n nfin=2 ; set-reset NAND, loads outb like outa
Nsn4  s2    q     vss   vss  nmos_lvt l=20n nfin=2 ; set-reset NAND

Nop1  s3    qn    vdd   vdd  pmos_lvt l=20n nfin=8 ; NOR pull-up, drives the 5.2 fF wire to the logic
Nop2  lead  restart s3  vdd  pmos_lvt l=20n nfin=8 ; NOR pull-up
Non1  lead  qn    vss   vss  nmos_lvt l=20n nfin=3 ; NOR, settles lead within 150 ps at slow with doubled wires
Non2  lead  restart vss vss  nmos_lvt l=20n nfin=3 ; NOR, clears the decision with restart

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwa   a     vss   {0.15f*cap_scale*wire_scale}
Cwb   b     vss   {0.15f*cap_scale*wire_scale}
Cwt   tail  vss   {0.15f*cap_scale*wire_scale}
Cnk   nk    vss   {0.15f*cap_scale*wire_scale}
Cck   ck    vss   {0.15f*cap_scale*wire_scale}
Cts   sum   vss   {0.15f*cap_scale*wire_scale}
Cxa   xa    vss   {0.15f*cap_scale*wire_scale}
Cxb   xb    vss   {0.15f*cap_scale*wire_scale}
Couta outa  vss   {0.15f*cap_scale*wire_scale}
Coutb outb  vss   {0.15f*cap_scale*wire_scale}
Cq    q     vss   {0.15f*cap_scale*wire_scale}
Cqn   qn    vss   {0.15f*cap_scale*wire_scale}
Cs1   s1    vss   {0.15f*cap_scale*wire_scale}
Cs2   s2    vss   {0.15f*cap_scale*wire_scale}
Cs3   s3    vss   {0.15f*cap_scale*wire_scale}

.ends corr_sense
