* ------------------------------------------------------------------------------
* divider.sp    programmable TSPC divider, N = 12 to 18
* ------------------------------------------------------------------------------

.subckt divider clk n0 n1 n2 n3 n4 restart div vdd vss

* ------------------------------------------------------------------------------
* Clock buffers
* ------------------------------------------------------------------------------
Np1   clkb  clk   vdd   vdd  pmos_lvt l=20n nfin=2 ; tap buffer, light load on the ring node
Nn1   clkb  clk   vss   vss  nmos_lvt l=20n nfin=2 ; tap buffer, light load on the ring node
Np2   ckr   clkb  vdd   vdd  pmos_lvt l=20n nfin=2 ; retiming flop clock, copied in the pulser
Nn2   ckr   clkb  vss   vss  nmos_lvt l=20n nfin=2 ; retiming flop clock, copied in the pulser
Np3   ck0   clkb  vdd   vdd  pmos_lvt l=20n nfin=2 ; first counter bit clock
Nn3   ck0   clkb  vss   vss  nmos_lvt l=20n nfin=2 ; first counter bit clock

* ------------------------------------------------------------------------------
* First bit, synchronous
* ------------------------------------------------------------------------------
* The terminal count forces this bit to one instead of toggling it, which
* makes up one of the two clock edges lost while the upper bits are cleared.
Np4   e1    q0    vdd   vdd  pmos_lvt l=20n nfin=2 ; NOR input stack, settles in half a 6 GHz cycle
Np5   e2    t     e1    vdd  pmos_lvt l=20n nfin=2 ; NOR input stack, settles in half a 6 GHz cycle
Np6   x0    ck0   e2    vdd  pmos_lvt l=20n nfin=2 ; NOR input stack, settles in half a 6 GHz cycle
Nn4   x0    q0    vss   vss  nmos_lvt l=20n nfin=1 ; NOR pull-down
Nn5   x0    t     vss   vss  nmos_lvt l=20n nfin=1 ; NOR pull-down
Np7   f0    restart vdd vdd  pmos_lvt l=20n nfin=2 ; blocks the precharge while held
Np8   y0    ck0   f0    vdd  pmos_lvt l=20n nfin=2 ; precharge within half a 6 GHz cycle
Nn6   y0    x0    g0    vss  nmos_lvt l=20n nfin=2 ; evaluate within half a 6 GHz cycle
Nn7   g0    ck0   vss   vss  nmos_lvt l=20n nfin=2 ; evaluate within half a 6 GHz cycle
Nn8   y0    restart vss vss  nmos_lvt l=20n nfin=1 ; holds the bit at zero
Np9   q0    y0    vdd   vdd  pmos_lvt l=20n nfin=2 ; output stage, drives bit 1 clock
Nn9   q0    ck0   h0    vss  nmos_lvt l=20n nfin=2 ; output stage, drives bit 1 clock
Nn10  h0    y0    vss   vss  nmos_lvt l=20n nfin=2 ; output stage, drives bit 1 clock

* q0 keeper
* The ring stops with tap_p clamped low, so this bit and the retiming flop
* rest with their clock low, where only q floats. The keeper acts in that
* phase alone: its pull-up is gated by ck0 and its pull-down by clkb, which
* falls one gate before ck0 rises.
Np26  qk0   q0    vdd   vdd  pmos_lvt l=20n nfin=1 ; keeper sense, light load on the 6 GHz node
Nn20  qk0   q0    vss   vss  nmos_lvt l=20n nfin=1 ; keeper sense, light load on the 6 GHz node
Np27  k1    qk0   vdd   vdd  pmos_lvt l=20n nfin=1 ; keeps q0 high, clock low only
Np28  q0    ck0   k1    vdd  pmos_lvt l=20n nfin=1 ; keeps q0 high, clock low only
Nn21  q0    qk0   k2    vss  nmos_lvt l=20n nfin=1 ; keeps q0 low, clock low only
Nn22  k2    clkb  vss   vss  nmos_lvt l=20n nfin=1 ; keeps q0 low, clock low only

* ------------------------------------------------------------------------------
* Ripple bits
* ------------------------------------------------------------------------------
Xbit1 q0 q1 clr vdd vss divider_bit
Xbit2 q1 q2 clr vdd vss divider_bit
Xbit3 q2 q3 clr vdd vss divider_bit
Xbit4 q3 q4 clr vdd vss divider_bit

* ------------------------------------------------------------------------------
* Terminal count
* ------------------------------------------------------------------------------
* t is high when every bit set in N is set in the count. Counting up from
* zero, that first happens at N itself. The pull-up conducts only at the
* terminal count, so the gate draws no current otherwise.
Np10  t1    q4    vdd   vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np11  t1    n4    vdd   vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np12  t2    q3    t1    vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np13  t2    n3    t1    vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np14  t3    q2    t2    vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np15  t3    n2    t2    vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np16  t4    q1    t3    vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np17  t4    n1    t3    vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np18  t     q0    t4    vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Np19  t     n0    t4    vdd  pmos_lvt l=20n nfin=5 ; series chain of five, rises within one cycle
Nn11  t     clr   vss   vss  nmos_lvt l=20n nfin=1 ; discharges t with the clear
* The holder is a stack of five 20 nm gates, gated by tb. Once the pull-up
* chain lifts t past the threshold of tb, the holder lets go and t reaches
* the rail.
Nn12  t     tb    w1    vss  nmos_lvt l=20n nfin=1 ; weak holder, stack of five
Nn13  w1    vdd   w2    vss  nmos_lvt l=20n nfin=1 ; weak holder, stack of five
Nn23  w2    vdd   w3    vss  nmos_lvt l=20n nfin=1 ; weak holder, stack of five
Nn24  w3    vdd   w4    vss  nmos_lvt l=20n nfin=1 ; weak holder, stack of five
Nn25  w4    vdd   vss   vss  nmos_lvt l=20n nfin=1 ; weak holder, stack of five
Np20  tb    t     vdd   vdd  pmos_lvt l=20n nfin=2 ; retiming flop data
Nn14  tb    t     vss   vss  nmos_lvt l=20n nfin=2 ; retiming flop data

* ------------------------------------------------------------------------------
* Retiming and clear
* ------------------------------------------------------------------------------
* After restart falls, the first rising clk edge is edge 0. div rises on
* edge N, one clk period later falls, and rises again on every N-th edge.
* y of the retiming flop is low only in the clock-high half after the
* terminal count, which clears the ripple bits between two ring edges.
Xretime ckr clkb tb q y restart vdd vss divider_flop

Np21  restartb restart vdd vdd pmos_lvt l=20n nfin=1 ; static
Nn15  restartb restart vss vss nmos_lvt l=20n nfin=1 ; static
Np22  clr   y     vdd   vdd  pmos_lvt l=20n nfin=2 ; drives eight clear gates in half a cycle
Np23  clr   restartb vdd vdd pmos_lvt l=20n nfin=2 ; drives eight clear gates in half a cycle
Nn16  clr   y     s3    vss  nmos_lvt l=20n nfin=2 ; NAND stack
Nn17  s3    restartb vss vss nmos_lvt l=20n nfin=2 ; NAND stack

Np24  qb    q     vdd   vdd  pmos_lvt l=20n nfin=2 ; output buffer, copied in the pulser
Nn18  qb    q     vss   vss  nmos_lvt l=20n nfin=2 ; output buffer, copied in the pulser
Np25  div   qb    vdd   vdd  pmos_lvt l=20n nfin=4 ; output buffer, copied in the pulser, drives the 4.2 fF wire
Nn19  div   qb    vss   vss  nmos_lvt l=20n nfin=4 ; output buffer, copied in the pulser, drives the 4.2 fF wire

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cclkb clkb  vss   {0.15f*cap_scale*wire_scale}
Cckr  ckr   vss   {0.15f*cap_scale*wire_scale}
Cck0  ck0   vss   {0.15f*cap_scale*wire_scale}
Ce1   e1    vss   {0.15f*cap_scale*wire_scale}
Ce2   e2    vss   {0.15f*cap_scale*wire_scale}
Cx0   x0    vss   {0.15f*cap_scale*wire_scale}
Cf0   f0    vss   {0.15f*cap_scale*wire_scale}
Cy0   y0    vss   {0.15f*cap_scale*wire_scale}
Cg0   g0    vss   {0.15f*cap_scale*wire_scale}
Ch0   h0    vss   {0.15f*cap_scale*wire_scale}
Cq0   q0    vss   {0.15f*cap_scale*wire_scale}
Cq1   q1    vss   {0.15f*cap_scale*wire_scale}
Cq2   q2    vss   {0.15f*cap_scale*wire_scale}
Cq3   q3    vss   {0.15f*cap_scale*wire_scale}
Cq4   q4    vss   {0.15f*cap_scale*wire_scale}
Ct1   t1    vss   {0.15f*cap_scale*wire_scale}
Ct2   t2    vss   {0.15f*cap_scale*wire_scale}
Ct3   t3    vss   {0.15f*cap_scale*wire_scale}
Ct4   t4    vss   {0.15f*cap_scale*wire_scale}
Cw1   w1    vss   {0.15f*cap_scale*wire_scale}
Cw2   w2    vss   {0.15f*cap_scale*wire_scale}
Cw3   w3    vss   {0.15f*cap_scale*wire_scale}
Cw4   w4    vss   {0.15f*cap_scale*wire_scale}
Cqk0  qk0   vss   {0.15f*cap_scale*wire_scale}
Ck1   k1    vss   {0.15f*cap_scale*wire_scale}
Ck2   k2    vss   {0.15f*cap_scale*wire_scale}
Ct    t     vss   {0.15f*cap_scale*wire_scale}
Ctb   tb    vss   {0.15f*cap_scale*wire_scale}
Cq    q     vss   {0.15f*cap_scale*wire_scale}
Cy    y     vss   {0.15f*cap_scale*wire_scale}
Crb   restartb vss {0.15f*cap_scale*wire_scale}
Cclr  clr   vss   {0.15f*cap_scale*wire_scale}
Cs3   s3    vss   {0.15f*cap_scale*wire_scale}
Cqb   qb    vss   {0.15f*cap_scale*wire_scale}

.ends divider

* ------------------------------------------------------------------------------
* Ripple counter bit
* ------------------------------------------------------------------------------
* q is the inverted bit and toggles on each rising ck. clr holds y low, so q
* stays high (bit zero) and no toggle is left pending when clr falls.
* ck is the previous bit and can rest high or low for as long as the ring is
* stopped, so every dynamic node has a keeper. x and y each hold only the
* level they already have, sensed through their own inverter, so no keeper
* acts against the evaluation of y. The clock-high keepers are cut by ck, so
* none of them acts against the precharge either.
.subckt divider_bit ck q clr vdd vss

Np1  a    q    vdd  vdd  pmos_lvt l=20n nfin=1 ; TSPC input stage
Np2  x    ck   a    vdd  pmos_lvt l=20n nfin=1 ; TSPC input stage
Nn1  x    q    vss  vss  nmos_lvt l=20n nfin=1 ; TSPC input stage
Np3  b    clr  vdd  vdd  pmos_lvt l=20n nfin=2 ; blocks the precharge while cleared
Np4  y    ck   b    vdd  pmos_lvt l=20n nfin=2 ; precharge
Nn2  y    x    c    vss  nmos_lvt l=20n nfin=2 ; evaluate, 2 fins for the ripple of N = 16 at 4 GHz
Nn3  c    ck   vss  vss  nmos_lvt l=20n nfin=2 ; evaluate, 2 fins for the ripple of N = 16 at 4 GHz
Nn4  y    clr  vss  vss  nmos_lvt l=20n nfin=1 ; clear
Np5  q    y    vdd  vdd  pmos_lvt l=20n nfin=3 ; drives the next bit clock and the count gate
Nn5  q    ck   e    vss  nmos_lvt l=20n nfin=3 ; output stage pull-down
Nn6  e    y    vss  vss  nmos_lvt l=20n nfin=3 ; output stage pull-down

* keeper senses
Np6  xb   x    vdd  vdd  pmos_lvt l=20n nfin=1 ; keeper sense, minimum load on x
Nn7  xb   x    vss  vss  nmos_lvt l=20n nfin=1 ; keeper sense, minimum load on x
Np7  yb   y    vdd  vdd  pmos_lvt l=20n nfin=1 ; keeper sense, minimum load on y
Nn8  yb   y    vss  vss  nmos_lvt l=20n nfin=1 ; keeper sense, minimum load on y
Np8  qk   q    vdd  vdd  pmos_lvt l=20n nfin=1 ; keeper sense
Nn9  qk   q    vss  vss  nmos_lvt l=20n nfin=1 ; keeper sense
Np9  ckb  ck   vdd  vdd  pmos_lvt l=20n nfin=1 ; keeper clock, minimum load on the previous bit
Nn10 ckb  ck   vss  vss  nmos_lvt l=20n nfin=1 ; keeper clock, minimum load on the previous bit

* clock-high keepers
Nn11 x    xb   f    vss  nmos_lvt l=20n nfin=1 ; holds x low, clock high only
Nn12 f    ck   vss  vss  nmos_lvt l=20n nfin=1 ; holds x low, clock high only
Np10 g    x    vdd  vdd  pmos_lvt l=20n nfin=1 ; holds y high while x is low
Np11 y    yb   g    vdd  pmos_lvt l=20n nfin=1 ; holds y high while x is low
Nn13 y    yb   h    vss  nmos_lvt l=20n nfin=1 ; holds y low, clock high only
Nn14 h    ck   vss  vss  nmos_lvt l=20n nfin=1 ; holds y low, clock high only

* clock-low keeper
Np12 j    qk   vdd  vdd  pmos_lvt l=20n nfin=1 ; keeps q high, clock low only
Np13 q    ck   j    vdd  pmos_lvt l=20n nfin=1 ; keeps q high, clock low only
Nn15 q    qk   k    vss  nmos_lvt l=20n nfin=1 ; keeps q low, clock low only
Nn16 k    ckb  vss  vss  nmos_lvt l=20n nfin=1 ; keeps q low, clock low only

Ca   a    vss  {0.15f*cap_scale*wire_scale}
Cx   x    vss  {0.15f*cap_scale*wire_scale}
Cb   b    vss  {0.15f*cap_scale*wire_scale}
Cy   y    vss  {0.15f*cap_scale*wire_scale}
Cc   c    vss  {0.15f*cap_scale*wire_scale}
Ce   e    vss  {0.15f*cap_scale*wire_scale}
Cxb  xb   vss  {0.15f*cap_scale*wire_scale}
Cyb  yb   vss  {0.15f*cap_scale*wire_scale}
Cqk  qk   vss  {0.15f*cap_scale*wire_scale}
Cckb ckb  vss  {0.15f*cap_scale*wire_scale}
Cf   f    vss  {0.15f*cap_scale*wire_scale}
Cg   g    vss  {0.15f*cap_scale*wire_scale}
Ch   h    vss  {0.15f*cap_scale*wire_scale}
Cj   j    vss  {0.15f*cap_scale*wire_scale}
Ck   k    vss  {0.15f*cap_scale*wire_scale}

.ends divider_bit

* ------------------------------------------------------------------------------
* Retiming flop
* ------------------------------------------------------------------------------
* q rests low between terminal counts and floats while ck is low, so it has
* the same clock-low keeper as the first bit, with ckb taken from clkb.
.subckt divider_flop ck ckb d q y clr vdd vss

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

* clock-low keeper
Np5  qk   q    vdd  vdd  pmos_lvt l=20n nfin=1 ; keeper sense
Nn7  qk   q    vss  vss  nmos_lvt l=20n nfin=1 ; keeper sense
Np6  j    qk   vdd  vdd  pmos_lvt l=20n nfin=1 ; keeps q high, clock low only
Np7  q    ck   j    vdd  pmos_lvt l=20n nfin=1 ; keeps q high, clock low only
Nn8  q    qk   k    vss  nmos_lvt l=20n nfin=1 ; keeps q low, clock low only
Nn9  k    ckb  vss  vss  nmos_lvt l=20n nfin=1 ; keeps q low, clock low only

Ca   a    vss  {0.15f*cap_scale*wire_scale}
Cx   x    vss  {0.15f*cap_scale*wire_scale}
Cc   c    vss  {0.15f*cap_scale*wire_scale}
Ce   e    vss  {0.15f*cap_scale*wire_scale}
Cqk  qk   vss  {0.15f*cap_scale*wire_scale}
Cj   j    vss  {0.15f*cap_scale*wire_scale}
Ck   k    vss  {0.15f*cap_scale*wire_scale}

.ends divider_flop
