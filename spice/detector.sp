* ------------------------------------------------------------------------------
* detector.sp    TSPC phase-frequency detector with lead sampler
* ------------------------------------------------------------------------------

.subckt detector refd div restart lead up dn outside vdd vss

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------
Xup   refd rst up vdd vss detector_edge
Xdn   div  rst dn vdd vss detector_edge
Np1   vdd   div   vdd   vdd  pmos_lvt l=20n nfin=3 ; dummy gate, matches the sync flop clock on refd
Nn1   vss   div   vss   vss  nmos_lvt l=20n nfin=4 ; dummy gate, matches the sync flop clock on refd

* ------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------
* Three gates of delay before the reset let the arbiter settle and keep the
* detector out of its dead zone.
Np2   nr    up    vdd   vdd  pmos_lvt l=20n nfin=1 ; both-high detect
Np3   nr    dn    vdd   vdd  pmos_lvt l=20n nfin=1 ; both-high detect
Nn2   nr    up    s1    vss  nmos_lvt l=20n nfin=1 ; both-high detect
Nn3   s1    dn    vss   vss  nmos_lvt l=20n nfin=1 ; both-high detect
Np4   both  nr    vdd   vdd  pmos_lvt l=20n nfin=1 ; reset delay
Nn4   both  nr    vss   vss  nmos_lvt l=20n nfin=1 ; reset delay
Np5   nrd   both  vdd   vdd  pmos_lvt l=20n nfin=1 ; reset delay
Nn5   nrd   both  vss   vss  nmos_lvt l=20n nfin=1 ; reset delay
Np6   sample nrd  vdd   vdd  pmos_lvt l=20n nfin=1 ; clocks the lead flop with the reset
Nn6   sample nrd  vss   vss  nmos_lvt l=20n nfin=1 ; clocks the lead flop with the reset

Np7   rst   nrd   vdd   vdd  pmos_lvt l=20n nfin=2 ; drives four reset gates
Np8   rst   restartb vdd vdd pmos_lvt l=20n nfin=2 ; drives four reset gates
Np9   rst   armed vdd   vdd  pmos_lvt l=20n nfin=2 ; drives four reset gates
Nn7   rst   nrd   s2    vss  nmos_lvt l=20n nfin=2 ; NAND3 stack
Nn8   s2    restartb s3 vss  nmos_lvt l=20n nfin=2 ; NAND3 stack
Nn9   s3    armed vss   vss  nmos_lvt l=20n nfin=2 ; NAND3 stack

* ------------------------------------------------------------------------------
* Restart
* ------------------------------------------------------------------------------
* held is restart sampled by refd. The reset is held until the refd edge that
* follows the fall of restart, which is the edge that releases the ring, so the
* first pair compared is the next refd edge against the first div edge. The
* flop samples restartb because its output then rests low, where the TSPC
* output stage has no glitch at the clock edge.
Np10   restartb restart vdd vdd pmos_lvt l=20n nfin=1 ; static
Nn10   restartb restart vss vss nmos_lvt l=20n nfin=1 ; static
Xsync refd restartb held vdd vss detector_flop
Np11  armed held  vdd   vdd  pmos_lvt l=20n nfin=1 ; static
Nn11  armed held  vss   vss  nmos_lvt l=20n nfin=1 ; static

* ------------------------------------------------------------------------------
* Arbiter
* ------------------------------------------------------------------------------
* first_up falls when up rose first, first_dn when dn rose first. Both carry
* the same load, so the decision has no systematic offset of its own.
Np12  first_up up   vdd   vdd  pmos_lvt l=20n nfin=1 ; arbiter NAND, symmetric
Np13  first_up first_dn vdd vdd pmos_lvt l=20n nfin=1 ; arbiter NAND, symmetric
Nn12  first_up up   s4    vss  nmos_lvt l=20n nfin=1 ; arbiter NAND, symmetric
Nn13  s4    first_dn vss  vss  nmos_lvt l=20n nfin=1 ; arbiter NAND, symmetric
Np14  first_dn dn   vdd   vdd  pmos_lvt l=20n nfin=1 ; arbiter NAND, symmetric
Np15  first_dn first_up vdd vdd pmos_lvt l=20n nfin=1 ; arbiter NAND, symmetric
Nn14  first_dn dn   s5    vss  nmos_lvt l=20n nfin=1 ; arbiter NAND, symmetric
Nn15  s5    first_up vss  vss  nmos_lvt l=20n nfin=1 ; arbiter NAND, symmetric
Np16  vdd   first_up vdd  vdd  pmos_lvt l=20n nfin=1 ; dummy gate, matches the lead flop input
Nn16  vss   first_up vss  vss  nmos_lvt l=20n nfin=1 ; dummy gate, matches the lead flop input

* ------------------------------------------------------------------------------
* Lead flop
* ------------------------------------------------------------------------------
* The NOR drives only the keeper and the output buffer. It must turn within
* the sample pulse (about 37 ps), because late floats once sample falls and the
* keeper then restores whatever hold shows.
Xlead sample first_dn late vdd vss detector_flop
Np17  s6    late  vdd   vdd  pmos_lvt l=20n nfin=2 ; NOR, turns within the sample pulse
Np18  hold  restart s6  vdd  pmos_lvt l=20n nfin=2 ; NOR, turns within the sample pulse
Nn17  hold  late  vss   vss  nmos_lvt l=20n nfin=1 ; NOR, clears the decision with restart
Nn18  hold  restart vss vss  nmos_lvt l=20n nfin=1 ; NOR, clears the decision with restart
* The keeper is a stack of four 20 nm gates on each side, so the flop's output
* stage overturns it well within the sample pulse.
Np19  late  hold  u1    vdd  pmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Np22  u1    hold  u2    vdd  pmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Np23  u2    hold  u3    vdd  pmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Np24  u3    hold  vdd   vdd  pmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Nn19  late  hold  v1    vss  nmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Nn22  v1    hold  v2    vss  nmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Nn23  v2    hold  v3    vss  nmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Nn24  v3    hold  vss   vss  nmos_lvt l=20n nfin=1 ; weak keeper, stack of four

* Output buffer
Np20  holdb hold  vdd   vdd  pmos_lvt l=20n nfin=1 ; light load on hold
Nn20  holdb hold  vss   vss  nmos_lvt l=20n nfin=1 ; light load on hold
Np21  lead  holdb vdd   vdd  pmos_lvt l=20n nfin=2 ; drives 2 fF of wire and a logic input
Nn21  lead  holdb vss   vss  nmos_lvt l=20n nfin=2 ; drives 2 fF of wire and a logic input

* ------------------------------------------------------------------------------
* Window flag
* ------------------------------------------------------------------------------
* either_b falls with the first of the two edges and rises when the reset
* ends, so it stays low for the offset plus the reset time. The line delays its
* fall by a copy of the reset path and then by the window, and the flop samples
* either_b at the end: still low means the later edge came more than the window
* after the first, on either side. The flag has no restart of its own. The
* logic reads it only while the divider runs, and by then both edges of a pair
* have clocked the flop since restart.
Np25  either_b up       s7       vdd  pmos_lvt l=20n nfin=1 ; NOR, two stacks in opposite order load up and dn alike
Np26  s7       dn       vdd      vdd  pmos_lvt l=20n nfin=1 ; NOR, two stacks in opposite order load up and dn alike
Np27  either_b dn       s8       vdd  pmos_lvt l=20n nfin=1 ; NOR, two stacks in opposite order load up and dn alike
Np28  s8       up       vdd      vdd  pmos_lvt l=20n nfin=1 ; NOR, two stacks in opposite order load up and dn alike
Nn25  either_b up       vss      vss  nmos_lvt l=20n nfin=1 ; NOR, one fin as the reset NAND input
Nn26  either_b dn       vss      vss  nmos_lvt l=20n nfin=1 ; NOR, one fin as the reset NAND input

* Copy of the reset path, idle inputs tied high
Np29  line1    either_b vdd      vdd  pmos_lvt l=20n nfin=2 ; as the edge flop output
Nn27  line1    either_b vss      vss  nmos_lvt l=20n nfin=2 ; as the edge flop output
Np30  line2    line1    vdd      vdd  pmos_lvt l=20n nfin=1 ; as the both-high NAND
Np31  line2    vdd      vdd      vdd  pmos_lvt l=20n nfin=1 ; as the both-high NAND
Nn28  line2    line1    s9       vss  nmos_lvt l=20n nfin=1 ; as the both-high NAND
Nn29  s9       vdd      vss      vss  nmos_lvt l=20n nfin=1 ; as the both-high NAND
Np32  line3    line2    vdd      vdd  pmos_lvt l=20n nfin=1 ; as the reset delay
Nn30  line3    line2    vss      vss  nmos_lvt l=20n nfin=1 ; as the reset delay
Np33  line4    line3    vdd      vdd  pmos_lvt l=20n nfin=1 ; as the reset delay
Nn31  line4    line3    vss      vss  nmos_lvt l=20n nfin=1 ; as the reset delay
Np34  line5    line4    vdd      vdd  pmos_lvt l=20n nfin=2 ; as the reset NAND3
Np35  line5    vdd      vdd      vdd  pmos_lvt l=20n nfin=2 ; as the reset NAND3
Np36  line5    vdd      vdd      vdd  pmos_lvt l=20n nfin=2 ; as the reset NAND3
Nn32  line5    line4    s10      vss  nmos_lvt l=20n nfin=2 ; as the reset NAND3
Nn33  s10      vdd      s11      vss  nmos_lvt l=20n nfin=2 ; as the reset NAND3
Nn34  s11      vdd      vss      vss  nmos_lvt l=20n nfin=2 ; as the reset NAND3
Np37  line6    line5    vdd      vdd  pmos_lvt l=20n nfin=1 ; as the edge flop reset
Nn35  line6    line5    vss      vss  nmos_lvt l=20n nfin=1 ; as the edge flop reset
Np38  line7    line6    vdd      vdd  pmos_lvt l=20n nfin=1 ; as the edge flop reset
Nn36  line7    line6    vss      vss  nmos_lvt l=20n nfin=1 ; as the edge flop reset
Np39  line8    line7    vdd      vdd  pmos_lvt l=20n nfin=2 ; as the edge flop output
Nn37  line8    line7    vss      vss  nmos_lvt l=20n nfin=2 ; as the edge flop output

* Window, about 50 ps at typical
Np40  line9    line8    t1       vdd  pmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Np41  t1       line8    vdd      vdd  pmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Nn38  line9    line8    t2       vss  nmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Nn39  t2       line8    vss      vss  nmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Np42  line10   line9    t3       vdd  pmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Np43  t3       line9    vdd      vdd  pmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Nn40  line10   line9    t4       vss  nmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Nn41  t4       line9    vss      vss  nmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Np44  line11   line10   t5       vdd  pmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Np45  t5       line10   vdd      vdd  pmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Nn42  line11   line10   t6       vss  nmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Nn43  t6       line10   vss      vss  nmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Np46  line12   line11   t7       vdd  pmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Np47  t7       line11   vdd      vdd  pmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Nn44  line12   line11   t8       vss  nmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Nn45  t8       line11   vss      vss  nmos_lvt l=20n nfin=1 ; stack of two, more delay per device
Np48  strobe   line12   vdd      vdd  pmos_lvt l=20n nfin=1 ; drives one flop clock
Nn46  strobe   line12   vss      vss  nmos_lvt l=20n nfin=1 ; drives one flop clock

* Flop, keeper and output
* strobe is high only for the width of the either_b pulse, so the flop's output
* floats for most of a reference cycle and needs the keeper, as the lead flop.
Xwide strobe either_b wide vdd vss detector_flop
Np49  narrow   wide     vdd      vdd  pmos_lvt l=20n nfin=1 ; light load on wide
Nn47  narrow   wide     vss      vss  nmos_lvt l=20n nfin=1 ; light load on wide
Np50  wide     narrow   q1       vdd  pmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Np51  q1       narrow   q2       vdd  pmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Np52  q2       narrow   q3       vdd  pmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Np53  q3       narrow   vdd      vdd  pmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Nn48  wide     narrow   r1       vss  nmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Nn49  r1       narrow   r2       vss  nmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Nn50  r2       narrow   r3       vss  nmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Nn51  r3       narrow   vss      vss  nmos_lvt l=20n nfin=1 ; weak keeper, stack of four
Np54  outside  narrow   vdd      vdd  pmos_lvt l=20n nfin=2 ; drives 2 fF of wire and a logic input
Nn52  outside  narrow   vss      vss  nmos_lvt l=20n nfin=2 ; drives 2 fF of wire and a logic input

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cup   up    vss   {0.15f*cap_scale*wire_scale}
Cdn   dn    vss   {0.15f*cap_scale*wire_scale}
Crst  rst   vss   {0.15f*cap_scale*wire_scale}
Cnr   nr    vss   {0.15f*cap_scale*wire_scale}
Cboth both  vss   {0.15f*cap_scale*wire_scale}
Cnrd  nrd   vss   {0.15f*cap_scale*wire_scale}
Csmp  sample vss  {0.15f*cap_scale*wire_scale}
Cs1   s1    vss   {0.15f*cap_scale*wire_scale}
Cs2   s2    vss   {0.15f*cap_scale*wire_scale}
Cs3   s3    vss   {0.15f*cap_scale*wire_scale}
Cs4   s4    vss   {0.15f*cap_scale*wire_scale}
Cs5   s5    vss   {0.15f*cap_scale*wire_scale}
Cs6   s6    vss   {0.15f*cap_scale*wire_scale}
Crb   restartb vss {0.15f*cap_scale*wire_scale}
Cheld held  vss   {0.15f*cap_scale*wire_scale}
Carm  armed vss   {0.15f*cap_scale*wire_scale}
Cfu   first_up vss {0.15f*cap_scale*wire_scale}
Cfd   first_dn vss {0.15f*cap_scale*wire_scale}
Clate late  vss   {0.15f*cap_scale*wire_scale}
Chold hold  vss   {0.15f*cap_scale*wire_scale}
Choldb holdb vss  {0.15f*cap_scale*wire_scale}
Cu1   u1    vss   {0.15f*cap_scale*wire_scale}
Cu2   u2    vss   {0.15f*cap_scale*wire_scale}
Cu3   u3    vss   {0.15f*cap_scale*wire_scale}
Cv1   v1    vss   {0.15f*cap_scale*wire_scale}
Cv2   v2    vss   {0.15f*cap_scale*wire_scale}
Cv3   v3    vss   {0.15f*cap_scale*wire_scale}
Ceitherb  either_b  vss {0.15f*cap_scale*wire_scale}
Cs7       s7        vss {0.15f*cap_scale*wire_scale}
Cs8       s8        vss {0.15f*cap_scale*wire_scale}
Cs9       s9        vss {0.15f*cap_scale*wire_scale}
Cs10      s10       vss {0.15f*cap_scale*wire_scale}
Cs11      s11       vss {0.15f*cap_scale*wire_scale}
Cline1    line1     vss {0.15f*cap_scale*wire_scale}
Cline2    line2     vss {0.15f*cap_scale*wire_scale}
Cline3    line3     vss {0.15f*cap_scale*wire_scale}
Cline4    line4     vss {0.15f*cap_scale*wire_scale}
Cline5    line5     vss {0.15f*cap_scale*wire_scale}
Cline6    line6     vss {0.15f*cap_scale*wire_scale}
Cline7    line7     vss {0.15f*cap_scale*wire_scale}
Cline8    line8     vss {0.15f*cap_scale*wire_scale}
Cline9    line9     vss {0.15f*cap_scale*wire_scale}
Cline10   line10    vss {0.15f*cap_scale*wire_scale}
Cline11   line11    vss {0.15f*cap_scale*wire_scale}
Cline12   line12    vss {0.15f*cap_scale*wire_scale}
Ct1       t1        vss {0.15f*cap_scale*wire_scale}
Ct2       t2        vss {0.15f*cap_scale*wire_scale}
Ct3       t3        vss {0.15f*cap_scale*wire_scale}
Ct4       t4        vss {0.15f*cap_scale*wire_scale}
Ct5       t5        vss {0.15f*cap_scale*wire_scale}
Ct6       t6        vss {0.15f*cap_scale*wire_scale}
Ct7       t7        vss {0.15f*cap_scale*wire_scale}
Ct8       t8        vss {0.15f*cap_scale*wire_scale}
Cstrobe   strobe    vss {0.15f*cap_scale*wire_scale}
Cwide     wide      vss {0.15f*cap_scale*wire_scale}
Cnarrow   narrow    vss {0.15f*cap_scale*wire_scale}
Cq1       q1        vss {0.15f*cap_scale*wire_scale}
Cq2       q2        vss {0.15f*cap_scale*wire_scale}
Cq3       q3        vss {0.15f*cap_scale*wire_scale}
Cr1       r1        vss {0.15f*cap_scale*wire_scale}
Cr2       r2        vss {0.15f*cap_scale*wire_scale}
Cr3       r3        vss {0.15f*cap_scale*wire_scale}

.ends detector

* ------------------------------------------------------------------------------
* Edge flop with reset
* ------------------------------------------------------------------------------
* An edge that arrives while rst is high is lost: x stays low until ck falls.
.subckt detector_edge ck rst q vdd vss

Np1  a    rst  vdd  vdd  pmos_lvt l=20n nfin=1 ; precharge of x, off in reset
Np2  x    ck   a    vdd  pmos_lvt l=20n nfin=1 ; precharge of x while ck is low
Nn1  x    rst  vss  vss  nmos_lvt l=20n nfin=1 ; reset
Np3  y    x    vdd  vdd  pmos_lvt l=20n nfin=1 ; sets y in reset
Nn2  y    ck   b    vss  nmos_lvt l=20n nfin=2 ; evaluate on the rising edge
Nn3  b    x    vss  vss  nmos_lvt l=20n nfin=2 ; evaluate on the rising edge
Np4  q    y    vdd  vdd  pmos_lvt l=20n nfin=2 ; drives reset NAND, arbiter and probe
Nn4  q    y    vss  vss  nmos_lvt l=20n nfin=2 ; drives reset NAND, arbiter and probe

Ca   a    vss  {0.15f*cap_scale*wire_scale}
Cx   x    vss  {0.15f*cap_scale*wire_scale}
Cy   y    vss  {0.15f*cap_scale*wire_scale}
Cb   b    vss  {0.15f*cap_scale*wire_scale}

.ends detector_edge

* ------------------------------------------------------------------------------
* TSPC flop, inverting
* ------------------------------------------------------------------------------
.subckt detector_flop ck d qb vdd vss

Np1  a    d    vdd  vdd  pmos_lvt l=20n nfin=1 ; TSPC input stage
Np2  x    ck   a    vdd  pmos_lvt l=20n nfin=1 ; TSPC input stage
Nn1  x    d    vss  vss  nmos_lvt l=20n nfin=1 ; TSPC input stage
Np3  y    ck   vdd  vdd  pmos_lvt l=20n nfin=2 ; precharge
Nn2  y    x    c    vss  nmos_lvt l=20n nfin=3 ; fast evaluate keeps the output dip shallow
Nn3  c    ck   vss  vss  nmos_lvt l=20n nfin=3 ; fast evaluate keeps the output dip shallow
Np4  qb   y    vdd  vdd  pmos_lvt l=20n nfin=2 ; output stage, overrides the keeper
Nn4  qb   ck   e    vss  nmos_lvt l=20n nfin=1 ; output stage, slower than the evaluate
Nn5  e    y    vss  vss  nmos_lvt l=20n nfin=2 ; output stage, overrides the keeper

Ca   a    vss  {0.15f*cap_scale*wire_scale}
Cx   x    vss  {0.15f*cap_scale*wire_scale}
Cy   y    vss  {0.15f*cap_scale*wire_scale}
Cc   c    vss  {0.15f*cap_scale*wire_scale}
Ce   e    vss  {0.15f*cap_scale*wire_scale}

.ends detector_flop
