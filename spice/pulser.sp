* ------------------------------------------------------------------------------
* pulser.sp    delay-and-NAND injection pulser with refd replica
* ------------------------------------------------------------------------------

.subckt pulser refb inj_en pulse rel refd vdd vss

* ------------------------------------------------------------------------------
* Release and delay ahead of the pulse
* ------------------------------------------------------------------------------
* rel rises two gates after refb (a1 and the NOR), and the pulse, the tap and refd all follow
* the delayed edge late. The stop latch and clamps then let the ring go while
* the pulse is still on its way, so the first released edge lands on the
* injection's neutral point. The delay is of plain gates, which track the
* gates of the release chain over the corners.
Npa1  a1    refb  vdd   vdd  pmos_lvt l=20n nfin=2 ; drives the delay and the rel NOR
Nna1  a1    refb  vss   vss  nmos_lvt l=20n nfin=2
Npa2  a2    a1    vdd   vdd  pmos_lvt l=20n nfin=1 ; delay ahead of the pulse
Nna2  a2    a1    vss   vss  nmos_lvt l=20n nfin=1
Npa3  a3    a2    vdd   vdd  pmos_lvt l=20n nfin=2 ; into the wide late driver
Nna3  a3    a2    vss   vss  nmos_lvt l=20n nfin=2
Npa4  late  a3    vdd   vdd  pmos_lvt l=20n nfin=12 ; drives stage 1, the NAND and the rel chain, keeps the pulse centre
Nna4  late  a3    vss   vss  nmos_lvt l=20n nfin=12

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
* Three plain stages set the width. Each is built as a ring stage is, every
* device a stack of two 20 nm gates, and each node carries the next stage and
* a dummy gate of 0.4 of it, as the cross pair loads a ring node. With the
* load mostly gate capacitance the width spreads 1.7 times over the corners,
* the crossings and the doubled wires, against 2.3 times with light loads,
* whose wires follow cap_scale and wire_scale. Stage 3 carries a heavier
* dummy, which places d2, and so the tap, at the pulse centre.
Np1a  d1p   late  vdd   vdd  pmos_lvt l=20n nfin=8  ; stage 1
Np1b  d1    late  d1p   vdd  pmos_lvt l=20n nfin=8
Nn1a  d1    late  d1n   vss  nmos_lvt l=20n nfin=8
Nn1b  d1n   late  vss   vss  nmos_lvt l=20n nfin=8
Nx1p  vdd   d1    vdd   vdd  pmos_lvt l=20n nfin=6  ; dummy gate, the cross pair's share of a ring node
Nx1n  vss   d1    vss   vss  nmos_lvt l=20n nfin=6

Np2a  d2p   d1    vdd   vdd  pmos_lvt l=20n nfin=8  ; stage 2
Np2b  d2    d1    d2p   vdd  pmos_lvt l=20n nfin=8
Nn2a  d2    d1    d2n   vss  nmos_lvt l=20n nfin=8
Nn2b  d2n   d1    vss   vss  nmos_lvt l=20n nfin=8
Nx2p  vdd   d2    vdd   vdd  pmos_lvt l=20n nfin=6  ; dummy gate, as on d1
Nx2n  vss   d2    vss   vss  nmos_lvt l=20n nfin=6

Np3a  d3p   d2    vdd   vdd  pmos_lvt l=20n nfin=8  ; stage 3
Np3b  d3    d2    d3p   vdd  pmos_lvt l=20n nfin=8
Nn3a  d3    d2    d3n   vss  nmos_lvt l=20n nfin=8
Nn3b  d3n   d2    vss   vss  nmos_lvt l=20n nfin=8
Nx3p  vdd   d3    vdd   vdd  pmos_lvt l=20n nfin=20 ; dummy gate, sets the width 25 to 50 ps at every corner
Nx3n  vss   d3    vss   vss  nmos_lvt l=20n nfin=20

* ------------------------------------------------------------------------------
* One-shot and outputs
* ------------------------------------------------------------------------------
Np4   pb    late  vdd   vdd  pmos_lvt l=20n nfin=6 ; NAND pull-up, ends the pulse
Np5   pb    d3    vdd   vdd  pmos_lvt l=20n nfin=6 ; NAND pull-up, ends the pulse a few ps after d3
Nn6   pb    late  s1    vss  nmos_lvt l=20n nfin=8 ; NAND stack, starts the pulse into the wide NOR
Nn7   s1    d3    vss   vss  nmos_lvt l=20n nfin=8 ; NAND stack, starts the pulse

Np7   enb   inj_en vdd  vdd  pmos_lvt l=20n nfin=1 ; static enable
Nn9   enb   inj_en vss  vss  nmos_lvt l=20n nfin=1 ; static enable
Np8   s2    enb   vdd   vdd  pmos_lvt l=20n nfin=16 ; NOR pull-up stack, full height into the 25-fin switch at slow
Np9   pulse pb    s2    vdd  pmos_lvt l=20n nfin=16 ; NOR pull-up stack, full height into the 25-fin switch at slow
Nn10  pulse pb    vss   vss  nmos_lvt l=20n nfin=16 ; NOR pull-down, a fast end that leaves the width to the delay line
Nn11  pulse enb   vss   vss  nmos_lvt l=20n nfin=2 ; holds the switch off when disabled

* ------------------------------------------------------------------------------
* Mid-width tap and refd replica
* ------------------------------------------------------------------------------
* The tap rises at the pulse centre with the edge of a 3-fin driver into 1 fF,
* so that the replica tap buffer sees the same input as the divider's does.
Np10  tapn  d2    vdd   vdd  pmos_lvt l=20n nfin=4 ; sets the tap at mid-width
Nn12  tapn  d2    vss   vss  nmos_lvt l=20n nfin=4 ; sets the tap at mid-width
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
Cd1   d1    vss   {0.15f*cap_scale*wire_scale}
Cd2   d2    vss   {0.15f*cap_scale*wire_scale}
Cd3   d3    vss   {0.15f*cap_scale*wire_scale}
Cd1p  d1p   vss   {0.15f*cap_scale*wire_scale}
Cd1n  d1n   vss   {0.15f*cap_scale*wire_scale}
Cd2p  d2p   vss   {0.15f*cap_scale*wire_scale}
Cd2n  d2n   vss   {0.15f*cap_scale*wire_scale}
Cd3p  d3p   vss   {0.15f*cap_scale*wire_scale}
Cd3n  d3n   vss   {0.15f*cap_scale*wire_scale}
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
Np4  q    y    vdd  vdd  pmos_lvt l=20n nfin=6 ; sets the rising edge of the output
Nn4  q    ck   e    vss  nmos_lvt l=20n nfin=2 ; output stage pull-down
Nn5  e    y    vss  vss  nmos_lvt l=20n nfin=2 ; output stage pull-down
Nn6  q    clr  vss  vss  nmos_lvt l=20n nfin=1 ; clear

Ca   a    vss  {0.15f*cap_scale*wire_scale}
Cx   x    vss  {0.15f*cap_scale*wire_scale}
Cc   c    vss  {0.15f*cap_scale*wire_scale}
Ce   e    vss  {0.15f*cap_scale*wire_scale}

.ends pulser_flop
