# Last band over 3.0 GHz at fast with a resistance to the banks

## 1. Failure

With a series resistance between every ring node and its band and fine banks, the last band at fine 255 runs at 3.006 GHz at fast (ff, 0.735 V, -40 °C, passives 0.8) with 25 Ω drawn, against 2.820 GHz without it, over the 3.0 GHz of range_low. It reaches 3.283 GHz at 50 Ω and 6.135 GHz at 120 Ω, and from 200 Ω the last band runs faster than the first at every corner. These are runs of the ring's end codes on the tuning bench with bench/ring_feed.sp as the ring (`make bank-feed` at commit dfadeb5, doc/bank_feed.rst). The floorplan then placed the band banks in the outer tiles, 9.4 to 22.3 um of wire from their stage.

## 2. Cause

At the last band the band bank is about 331 fF of the node's load, and the resistance sits in series with it. At fast the bank's R*C with 25 Ω (20 Ω in the circuit) is about 5 ps against a stage delay of about 44 ps, so the bank charges late in each edge and the node sees less of it. At the first band the banks' plates are open and small, so f_high moves by under 0.1 %. The fast corner fails first because its last band has only 6 % of margin to 3.0 GHz without any resistance.

## 3. Fix

The floorplan now places each stage at a corner of the middle tile, with its two band banks in the tiles that meet there and their switch rows running out from the stage output, so no wire runs between a stage and its bank's first cell. That moves 9.4 um of wire from the feed to the link between stages, where a resistance costs far less: the same sweep with the feed at 24 Ω allows 95 Ω from each stage to the next, set by f_high at slow. The datasheet's section on wire loads gives both as constraints for layout, with the straps that meet them. beta at N = 18 at 24 Ω is 0.328, 0.326 and 0.322 at typical, slow and fast, against 0.321, 0.327 and 0.310 without resistance.
