* ------------------------------------------------------------------------------
* pulser.sp    delay-and-NAND injection pulser with refd replica
* ------------------------------------------------------------------------------

.subckt pulser refb inj_en pulse rel refd vdd vss

* ------------------------------------------------------------------------------
* Release and delay ahead of the pulse
* ------------------------------------------------------------------------------
* rel rises one gate after refb, and the pulse, the tap and refd all follow
* the delayed edge late. The stop latch and clamps then let the ring go while
* the pulse is still on its way, so the first released edge lands on the
* injection's neutral point. The delay is of plain gates, which track the
* gates of the release chain over the corners.
Npa1  a1    refb  vdd   vdd  pmos_lvt l=20n nfin=2 ; drives the delay and the rel NOR
Nna1  a1    refb  vss   vss  nmos_lvt l=20n nfin=2
Npa2  a2    a1    vdd   vdd  pmos_lvt l=20n nfin=1 ; delay ahead of the pulse
Nna2  a2    a1    vss   vss  nmos_lvt l=20n nfin=1
Npa3  a3    a2    vdd   vdd  pmos_lvt l=20n nfin=1 ; delay ahead of the pulse
Nna3  a3    a2    vss   vss  nmos_lvt l=20n nfin=1
Npa4  late  a3    vdd   vdd  pmos_lvt l=20n nfin=4 ; same drive as refbuf, which keeps the pulse width
Nna4  late  a3    vss   vss  nmos_lvt l=20n nfin=4

* rel from refb high until late is four gates on, ungated by inj_en
Npe1  e1    late  vdd   vdd  pmos_lvt l=20n nfin=1 ; sets the rel width
Nne1  e1    late  vss   vss  nmos_lvt l=20n nfin=1
Npe2  e2    e1    vdd   vdd  pmos_lvt l=20n nfin=1 ; sets the rel width
Nne2  e2    e1    vss   vss  nmos_lvt l=20n nfin=1
Npe3  e3    e2    vdd   vdd  pmos_lvt l=20n nfin=1 ; sets the rel width
Nne3  e3    e2    vss   vss  nmos_lvt l=20n nfin=1
Npe4  e4    e3    vdd   vdd  pmos_lvt l=20n nfin=1 ; sets the rel width
Nne4  e4    e3    vss   vss  nmos_lvt l=20n nfin=1
Npr1  sr    a1    vdd   vdd  pmos_lvt l=20n nfin=4 ; NOR stack into the stop latch release pair
Npr2  rel   e4    sr    vdd  pmos_lvt l=20n nfin=4
Nnr1  rel   a1    vss   vss  nmos_lvt l=20n nfin=2 ; NOR pull-down, ends rel
Nnr2  rel   e4    vss   vss  nmos_lvt l=20n nfin=2

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------
* Stages 1 and 3 fall through a device biased near threshold from a resistor
* ratio. Its current rises with temperature, which cancels most of the spread
* of the plain stages between the slow (hot) and fast (cold) corners. The
* bias sits at 30.5% of vdd, a little below full cancellation, so the fast
* corner keeps a pulse near 38 ps and its injection a usable late-side peak.
* Stage 1 is starved harder than stage 3, which moves the tap onto the pulse
* centre without changing the width.
Rtop  vdd   vb    {69.5k*res_scale}
Rbot  vb    vss   {30.5k*res_scale}
Cvb   vb    vss   {20f*cap_scale}
Np1   d1    late  vdd   vdd  pmos_lvt l=20n nfin=1 ; starved stage, restores on the falling reference edge
Nn1   d1    late  m1    vss  nmos_lvt l=20n nfin=2 ; starved stage, first half of the width
Nn2   m1    vb    vss   vss  nmos_lvt l=20n nfin=30 ; near-threshold starving, slow corner runs hot and fast
Np2   d2    d1    vdd   vdd  pmos_lvt l=20n nfin=1 ; plain stage between the starved halves
Nn3   d2    d1    vss   vss  nmos_lvt l=20n nfin=1 ; plain stage between the starved halves
Np3   d3    d2    vdd   vdd  pmos_lvt l=20n nfin=1 ; starved stage, restores on the falling reference edge
Nn4   d3    d2    m3    vss  nmos_lvt l=20n nfin=2 ; starved stage, second half of the width
Nn5   m3    vb    vss   vss  nmos_lvt l=20n nfin=46 ; near-threshold starving, slow corner runs hot and fast

* ------------------------------------------------------------------------------
* One-shot and outputs
* ------------------------------------------------------------------------------
Np4   pb    late  vdd   vdd  pmos_lvt l=20n nfin=2 ; NAND pull-up, ends the pulse
Np5   pb    d3    vdd   vdd  pmos_lvt l=20n nfin=2 ; NAND pull-up, ends the pulse
Nn6   pb    late  s1    vss  nmos_lvt l=20n nfin=3 ; NAND stack, starts the pulse
Nn7   s1    d3    vss   vss  nmos_lvt l=20n nfin=3 ; NAND stack, starts the pulse

Np7   enb   inj_en vdd  vdd  pmos_lvt l=20n nfin=1 ; static enable
Nn9   enb   inj_en vss  vss  nmos_lvt l=20n nfin=1 ; static enable
Np8   s2    enb   vdd   vdd  pmos_lvt l=20n nfin=16 ; NOR pull-up stack, full height into the 23-fin switch at slow
Np9   pulse pb    s2    vdd  pmos_lvt l=20n nfin=16 ; NOR pull-up stack, full height into the 23-fin switch at slow
Nn10  pulse pb    vss   vss  nmos_lvt l=20n nfin=4 ; NOR pull-down, ends the pulse into the 23-fin switch
Nn11  pulse enb   vss   vss  nmos_lvt l=20n nfin=2 ; holds the switch off when disabled

* ------------------------------------------------------------------------------
* Mid-width tap and refd replica
* ------------------------------------------------------------------------------
* The tap rises at the pulse centre with the edge of a 3-fin driver into 1 fF,
* so that the replica tap buffer sees the same input as the divider's does.
Np10  tapn  d2    vdd   vdd  pmos_lvt l=20n nfin=2 ; sets the tap at mid-width
Nn12  tapn  d2    vss   vss  nmos_lvt l=20n nfin=2 ; sets the tap at mid-width
Np11  tap   tapn  vdd   vdd  pmos_lvt l=20n nfin=3 ; drive of a kit INVx1 on the ring tap
Nn13  tap   tapn  vss   vss  nmos_lvt l=20n nfin=3 ; drive of a kit INVx1 on the ring tap
Ctap  tap   vss   {1f*cap_scale*wire_scale}
* Slows the replica tap edge towards the ring's own, whose slow swing delays the
* divider's tap buffer by about 6 ps more than a sharp edge, and moves refd
* onto the injection's neutral point, 4 to 5 ps after the pulse centre.
Cslew tap   vss   {1.1f*cap_scale}

Np12  clkb  tap   vdd   vdd  pmos_lvt l=20n nfin=2 ; replica of the divider tap buffer
Nn14  clkb  tap   vss   vss  nmos_lvt l=20n nfin=2 ; replica of the divider tap buffer
Np13  ck    clkb  vdd   vdd  pmos_lvt l=20n nfin=2 ; replica of the retiming clock driver
Nn15  ck    clkb  vss   vss  nmos_lvt l=20n nfin=2 ; replica of the retiming clock driver
Np14  ckx   clkb  vdd   vdd  pmos_lvt l=20n nfin=2 ; dummy counter clock driver, tap buffer load
Nn16  ckx   clkb  vss   vss  nmos_lvt l=20n nfin=2 ; dummy counter clock driver, tap buffer load

Xflop ck vss q y d1 vdd vss pulser_flop
Np15  vdd   y     vdd   vdd  pmos_lvt l=20n nfin=2 ; dummy gate, loads y like the divider reset NAND
Nn17  vss   y     vss   vss  nmos_lvt l=20n nfin=2 ; dummy gate, loads y like the divider reset NAND

Np16  qb    q     vdd   vdd  pmos_lvt l=20n nfin=2 ; same output buffer as div
Nn18  qb    q     vss   vss  nmos_lvt l=20n nfin=2 ; same output buffer as div
Np17  refd  qb    vdd   vdd  pmos_lvt l=20n nfin=4 ; same output buffer as div
Nn19  refd  qb    vss   vss  nmos_lvt l=20n nfin=4 ; same output buffer as div

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Ca1   a1    vss   {0.15f*cap_scale*wire_scale}
Ca2   a2    vss   {0.15f*cap_scale*wire_scale}
Ca3   a3    vss   {0.15f*cap_scale*wire_scale}
Clate late  vss   {0.15f*cap_scale*wire_scale}
Ce1   e1    vss   {0.15f*cap_scale*wire_scale}
Ce2   e2    vss   {0.15f*cap_scale*wire_scale}
Ce3   e3    vss   {0.15f*cap_scale*wire_scale}
Ce4   e4    vss   {0.15f*cap_scale*wire_scale}
Csr   sr    vss   {0.15f*cap_scale*wire_scale}
Cm1   m1    vss   {0.15f*cap_scale*wire_scale}
Cd1   d1    vss   {0.15f*cap_scale*wire_scale}
Cd2   d2    vss   {0.15f*cap_scale*wire_scale}
Cm3   m3    vss   {0.15f*cap_scale*wire_scale}
Cd3   d3    vss   {0.15f*cap_scale*wire_scale}
Cpb   pb    vss   {0.15f*cap_scale*wire_scale}
Cs1   s1    vss   {0.15f*cap_scale*wire_scale}
Cs2   s2    vss   {0.15f*cap_scale*wire_scale}
Cenb  enb   vss   {0.15f*cap_scale*wire_scale}
Ctapn tapn  vss   {0.15f*cap_scale*wire_scale}
Cclkb clkb  vss   {0.15f*cap_scale*wire_scale}
Cck   ck    vss   {0.15f*cap_scale*wire_scale}
Cckx  ckx   vss   {0.15f*cap_scale*wire_scale}
Cq    q     vss   {0.15f*cap_scale*wire_scale}
Cy    y     vss   {0.15f*cap_scale*wire_scale}
Cqb   qb    vss   {0.15f*cap_scale*wire_scale}

.ends pulser

* ------------------------------------------------------------------------------
* Replica of the divider retiming flop
* ------------------------------------------------------------------------------
* Same devices as divider_flop. The clear input is driven by the inverted
* delay line here, so q returns low at every falling reference edge.
.subckt pulser_flop ck d q y clr vdd vss

Np1  a    d    vdd  vdd  pmos_lvt l=20n nfin=1 ; TSPC input stage
Np2  x    ck   a    vdd  pmos_lvt l=20n nfin=1 ; TSPC input stage
Nn1  x    d    vss  vss  nmos_lvt l=20n nfin=1 ; TSPC input stage
Np3  y    ck   vdd  vdd  pmos_lvt l=20n nfin=2 ; precharge within half a 6 GHz cycle
Nn2  y    x    c    vss  nmos_lvt l=20n nfin=2 ; evaluate within half a 6 GHz cycle
Nn3  c    ck   vss  vss  nmos_lvt l=20n nfin=2 ; evaluate within half a 6 GHz cycle
Np4  q    y    vdd  vdd  pmos_lvt l=20n nfin=2 ; sets the rising edge of the output
Nn4  q    ck   e    vss  nmos_lvt l=20n nfin=2 ; output stage pull-down
Nn5  e    y    vss  vss  nmos_lvt l=20n nfin=2 ; output stage pull-down
Nn6  q    clr  vss  vss  nmos_lvt l=20n nfin=1 ; clear

Ca   a    vss  {0.15f*cap_scale*wire_scale}
Cx   x    vss  {0.15f*cap_scale*wire_scale}
Cc   c    vss  {0.15f*cap_scale*wire_scale}
Ce   e    vss  {0.15f*cap_scale*wire_scale}

.ends pulser_flop
