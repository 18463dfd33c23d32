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
Np3   ck0   clkb  vdd   vdd  pmos_lvt l=20n nfin=2 ; clock of the first bit and the sample flop
Nn3   ck0   clkb  vss   vss  nmos_lvt l=20n nfin=2 ; clock of the first bit and the sample flop

* ------------------------------------------------------------------------------
* First bit, synchronous
* ------------------------------------------------------------------------------
* At odd ratios the decode forces this bit to one on the edge that clears the
* upper bits, so the next count starts from one, as it does after restart.
Np4   e1    q0    vdd   vdd  pmos_lvt l=20n nfin=2 ; NOR input stack, settles in half a 6 GHz cycle
Np5   e2    dec   e1    vdd  pmos_lvt l=20n nfin=2 ; NOR input stack, force from the decode
Np29  e2    n0    e1    vdd  pmos_lvt l=20n nfin=2 ; even ratios leave the stack on
Np6   x0    ck0   e2    vdd  pmos_lvt l=20n nfin=2 ; NOR input stack, settles in half a 6 GHz cycle
Nn4   x0    q0    vss   vss  nmos_lvt l=20n nfin=1 ; NOR pull-down
Nn5   x0    dec   e3    vss  nmos_lvt l=20n nfin=2 ; force, two in series as strong as one
Nn23  e3    n0    vss   vss  nmos_lvt l=20n nfin=2 ; force at odd ratios only
Np7   f0    restart vdd vdd  pmos_lvt l=20n nfin=2 ; blocks the precharge while held
Np8   y0    ck0   f0    vdd  pmos_lvt l=20n nfin=2 ; precharge within half a 6 GHz cycle
Nn6   y0    x0    g0    vss  nmos_lvt l=20n nfin=2 ; evaluate within half a 6 GHz cycle
Nn7   g0    ck0   vss   vss  nmos_lvt l=20n nfin=2 ; evaluate within half a 6 GHz cycle
Nn8   y0    restart vss vss  nmos_lvt l=20n nfin=1 ; holds the bit at zero
Np9   q0    y0    vdd   vdd  pmos_lvt l=20n nfin=2 ; output stage, drives bit 1 clock
Nn9   q0    ck0   h0    vss  nmos_lvt l=20n nfin=2 ; output stage, drives bit 1 clock
Nn10  h0    y0    vss   vss  nmos_lvt l=20n nfin=2 ; output stage, drives bit 1 clock

* q0 keeper
* The ring stops with tap_p clamped low, so this bit and the flops rest with
* their clock low, where only q floats. The keeper acts in that phase alone:
* its pull-up is gated by ck0 and its pull-down by clkb, which falls one gate
* before ck0 rises.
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
* Upper bits to match
* ------------------------------------------------------------------------------
* The decode looks for (N - 1) / 2, rounded down, in bits 1 to 4. Over N = 12
* to 18 that is m1 = n0 xnor n1, m2 = n3 if n0 or n1 is set and n4 if not,
* m3 = not m4 and m4 = n4 and (n0 or n1), so n2 (equal to n3 there) is not
* needed. The code is static, so these gates are minimum size.
Np30  o1    n0    vdd   vdd  pmos_lvt l=20n nfin=1 ; static, ab = n0 nor n1
Np31  ab    n1    o1    vdd  pmos_lvt l=20n nfin=1 ; static
Nn30  ab    n0    vss   vss  nmos_lvt l=20n nfin=1 ; static
Nn31  ab    n1    vss   vss  nmos_lvt l=20n nfin=1 ; static
Np32  a     ab    vdd   vdd  pmos_lvt l=20n nfin=1 ; static, a = n0 or n1
Nn32  a     ab    vss   vss  nmos_lvt l=20n nfin=1 ; static
Np33  m3    n4    vdd   vdd  pmos_lvt l=20n nfin=1 ; static, m3 = n4 nand a
Np34  m3    a     vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nn33  m3    n4    o2    vss  nmos_lvt l=20n nfin=1 ; static
Nn34  o2    a     vss   vss  nmos_lvt l=20n nfin=1 ; static
Np35  m4    m3    vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nn35  m4    m3    vss   vss  nmos_lvt l=20n nfin=1 ; static
Np36  o5    n3    vdd   vdd  pmos_lvt l=20n nfin=1 ; static, m2b = not (n3 a or n4 ab)
Np37  o5    a     vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Np38  m2b   n4    o5    vdd  pmos_lvt l=20n nfin=1 ; static
Np39  m2b   ab    o5    vdd  pmos_lvt l=20n nfin=1 ; static
Nn36  m2b   n3    o3    vss  nmos_lvt l=20n nfin=1 ; static
Nn37  o3    a     vss   vss  nmos_lvt l=20n nfin=1 ; static
Nn38  m2b   n4    o4    vss  nmos_lvt l=20n nfin=1 ; static
Nn39  o4    ab    vss   vss  nmos_lvt l=20n nfin=1 ; static
Np40  m2    m2b   vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nn40  m2    m2b   vss   vss  nmos_lvt l=20n nfin=1 ; static
Np41  o7    n0    vdd   vdd  pmos_lvt l=20n nfin=1 ; static, xr = not (n0 n1 or ab)
Np42  o7    n1    vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Np43  xr    ab    o7    vdd  pmos_lvt l=20n nfin=1 ; static
Nn41  xr    n0    o6    vss  nmos_lvt l=20n nfin=1 ; static
Nn42  o6    n1    vss   vss  nmos_lvt l=20n nfin=1 ; static
Nn43  xr    ab    vss   vss  nmos_lvt l=20n nfin=1 ; static
Np44  m1    xr    vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nn44  m1    xr    vss   vss  nmos_lvt l=20n nfin=1 ; static
Np45  n0b   n0    vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nn45  n0b   n0    vss   vss  nmos_lvt l=20n nfin=1 ; static

* ------------------------------------------------------------------------------
* Decode
* ------------------------------------------------------------------------------
* dec is high in the odd state whose upper bits hold every bit of m. Counting
* up from one, that first happens at 2m + 1, which is N at odd ratios and
* N - 1 at even ones. The upper bits last moved two clock edges before that
* state ends, so only bit 0 and this gate lie between two edges.
Np46  u1    q4    vdd   vdd  pmos_lvt l=20n nfin=3 ; series chain of five, rises well within a cycle
Np47  u1    m4    vdd   vdd  pmos_lvt l=20n nfin=3 ; series chain of five
Np48  u2    q3    u1    vdd  pmos_lvt l=20n nfin=3 ; series chain of five
Np49  u2    m3    u1    vdd  pmos_lvt l=20n nfin=3 ; series chain of five
Np50  u3    q2    u2    vdd  pmos_lvt l=20n nfin=3 ; series chain of five
Np51  u3    m2    u2    vdd  pmos_lvt l=20n nfin=3 ; series chain of five
Np52  u4    q1    u3    vdd  pmos_lvt l=20n nfin=3 ; series chain of five
Np53  u4    m1    u3    vdd  pmos_lvt l=20n nfin=3 ; series chain of five
Np54  dec   q0    u4    vdd  pmos_lvt l=20n nfin=3 ; series chain of five, bit 0 last for the fastest rise
Nn46  dec   q0    vss   vss  nmos_lvt l=20n nfin=1 ; pull-down, falls as bit 0 leaves the state
Nn47  dec   q1    v1    vss  nmos_lvt l=20n nfin=1 ; pull-down
Nn48  v1    m1    vss   vss  nmos_lvt l=20n nfin=1 ; pull-down
Nn49  dec   q2    v2    vss  nmos_lvt l=20n nfin=1 ; pull-down
Nn50  v2    m2    vss   vss  nmos_lvt l=20n nfin=1 ; pull-down
Nn51  dec   q3    v3    vss  nmos_lvt l=20n nfin=1 ; pull-down
Nn52  v3    m3    vss   vss  nmos_lvt l=20n nfin=1 ; pull-down
Nn53  dec   q4    v4    vss  nmos_lvt l=20n nfin=1 ; pull-down
Nn54  v4    m4    vss   vss  nmos_lvt l=20n nfin=1 ; pull-down
* The clear pulls dec down at once, so the force on bit 0 ends well before the
* next edge without waiting for the upper bits to clear.
Nn11  dec   clr   vss   vss  nmos_lvt l=20n nfin=1 ; ends the force with the clear

* ------------------------------------------------------------------------------
* Terminal count
* ------------------------------------------------------------------------------
* Odd ratios retime dec on the edge that ends its state. Even ratios take it
* one edge later through the sample flop, which runs on the counter clock.
Np55  decb  dec   vdd   vdd  pmos_lvt l=20n nfin=1 ; sample flop data
Nn55  decb  dec   vss   vss  nmos_lvt l=20n nfin=1 ; sample flop data
Np56  ck0b  ck0   vdd   vdd  pmos_lvt l=20n nfin=1 ; sample flop keeper clock, minimum load on ck0
Nn56  ck0b  ck0   vss   vss  nmos_lvt l=20n nfin=1 ; sample flop keeper clock, minimum load on ck0
Xsample ck0 ck0b decb f1 restart vdd vss divider_sample

Nn57  rd    n0    r1    vss  nmos_lvt l=20n nfin=2 ; rd = not (n0 dec or n0b f1)
Nn58  r1    dec   vss   vss  nmos_lvt l=20n nfin=2 ; stack of two, as fast as the earlier tb inverter
Nn59  rd    n0b   r2    vss  nmos_lvt l=20n nfin=2 ; stack of two
Nn60  r2    f1    vss   vss  nmos_lvt l=20n nfin=2 ; stack of two
Np57  r3    n0    vdd   vdd  pmos_lvt l=20n nfin=2 ; stack of two
Np58  r3    dec   vdd   vdd  pmos_lvt l=20n nfin=2 ; stack of two
Np59  rd    n0b   r3    vdd  pmos_lvt l=20n nfin=2 ; stack of two
Np60  rd    f1    r3    vdd  pmos_lvt l=20n nfin=2 ; stack of two

* ------------------------------------------------------------------------------
* Retiming and clear
* ------------------------------------------------------------------------------
* After restart falls, the first rising clk edge is edge 0. div rises on
* edge N, one clk period later falls, and rises again on every N-th edge.
* y of the retiming flop is low only in the clock-high half after the
* terminal count, which clears the ripple bits between two ring edges.
Xretime ckr clkb rd q y restart vdd vss divider_flop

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
Ce3   e3    vss   {0.15f*cap_scale*wire_scale}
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
Cqk0  qk0   vss   {0.15f*cap_scale*wire_scale}
Ck1   k1    vss   {0.15f*cap_scale*wire_scale}
Ck2   k2    vss   {0.15f*cap_scale*wire_scale}
Co1   o1    vss   {0.15f*cap_scale*wire_scale}
Cab   ab    vss   {0.15f*cap_scale*wire_scale}
Ca    a     vss   {0.15f*cap_scale*wire_scale}
Co2   o2    vss   {0.15f*cap_scale*wire_scale}
Cm3   m3    vss   {0.15f*cap_scale*wire_scale}
Cm4   m4    vss   {0.15f*cap_scale*wire_scale}
Co3   o3    vss   {0.15f*cap_scale*wire_scale}
Co4   o4    vss   {0.15f*cap_scale*wire_scale}
Co5   o5    vss   {0.15f*cap_scale*wire_scale}
Cm2b  m2b   vss   {0.15f*cap_scale*wire_scale}
Cm2   m2    vss   {0.15f*cap_scale*wire_scale}
Co6   o6    vss   {0.15f*cap_scale*wire_scale}
Co7   o7    vss   {0.15f*cap_scale*wire_scale}
Cxr   xr    vss   {0.15f*cap_scale*wire_scale}
Cm1   m1    vss   {0.15f*cap_scale*wire_scale}
Cn0b  n0b   vss   {0.15f*cap_scale*wire_scale}
Cu1   u1    vss   {0.15f*cap_scale*wire_scale}
Cu2   u2    vss   {0.15f*cap_scale*wire_scale}
Cu3   u3    vss   {0.15f*cap_scale*wire_scale}
Cu4   u4    vss   {0.15f*cap_scale*wire_scale}
Cdec  dec   vss   {0.15f*cap_scale*wire_scale}
Cv1   v1    vss   {0.15f*cap_scale*wire_scale}
Cv2   v2    vss   {0.15f*cap_scale*wire_scale}
Cv3   v3    vss   {0.15f*cap_scale*wire_scale}
Cv4   v4    vss   {0.15f*cap_scale*wire_scale}
Cdecb decb  vss   {0.15f*cap_scale*wire_scale}
Cck0b ck0b  vss   {0.15f*cap_scale*wire_scale}
Cf1   f1    vss   {0.15f*cap_scale*wire_scale}
Cr1   r1    vss   {0.15f*cap_scale*wire_scale}
Cr2   r2    vss   {0.15f*cap_scale*wire_scale}
Cr3   r3    vss   {0.15f*cap_scale*wire_scale}
Crd   rd    vss   {0.15f*cap_scale*wire_scale}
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

* ------------------------------------------------------------------------------
* Sample flop
* ------------------------------------------------------------------------------
* The retiming flop at minimum size, for the even ratios' extra edge. Its
* output only has to reach rd within a cycle.
.subckt divider_sample ck ckb d q clr vdd vss

Np1  a    d    vdd  vdd  pmos_lvt l=20n nfin=1 ; TSPC input stage
Np2  x    ck   a    vdd  pmos_lvt l=20n nfin=1 ; TSPC input stage
Nn1  x    d    vss  vss  nmos_lvt l=20n nfin=1 ; TSPC input stage
Np3  y    ck   vdd  vdd  pmos_lvt l=20n nfin=1 ; precharge, light load on ck0
Nn2  y    x    c    vss  nmos_lvt l=20n nfin=1 ; evaluate
Nn3  c    ck   vss  vss  nmos_lvt l=20n nfin=1 ; evaluate, light load on ck0
Np4  q    y    vdd  vdd  pmos_lvt l=20n nfin=1 ; output stage, drives the rd gate
Nn4  q    ck   e    vss  nmos_lvt l=20n nfin=1 ; output stage pull-down
Nn5  e    y    vss  vss  nmos_lvt l=20n nfin=1 ; output stage pull-down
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
Cy   y    vss  {0.15f*cap_scale*wire_scale}
Cc   c    vss  {0.15f*cap_scale*wire_scale}
Ce   e    vss  {0.15f*cap_scale*wire_scale}
Cqk  qk   vss  {0.15f*cap_scale*wire_scale}
Cj   j    vss  {0.15f*cap_scale*wire_scale}
Ck   k    vss  {0.15f*cap_scale*wire_scale}

.ends divider_sample
