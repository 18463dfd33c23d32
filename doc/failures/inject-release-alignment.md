# Released edge late against the injection neutral point

## 1. Failure

With rel and the pulse taken from one reference edge through refbuf and the pulser, the first tap_p rise after release comes 26.8 ps after the pulse centre at typical, 41.0 ps at slow and 21.4 ps at fast. The neutral point puts that rise 4.5, 4.9 and 3.3 ps after the pulse centre, so the released edge starts 22, 36 and 18 ps late.

## 2. Cause

rel is the inverse of the NAND output, so it rises together with the pulse, and its centre lies about 6 to 7 ps after the pulse centre. The release chain (stop latch, clamp drivers and the 300-fin clamps) then takes 16 to 35 ps from the rel centre. Taking rel from an earlier tap of the delay line gains at most the NAND delay, because the pulse centre is only about 40 ps (typical) after the reference edge, while the release chain needs about 40 ps from the rel rise.

## 3. Fix

rel now rises one gate after refb, from a NOR of the first delay inverter and a four-inverter chain that ends it, and is not gated by inj_en. The pulse, the mid-width tap and refd follow a delayed copy of the edge (late), four plain inverters behind refb, so refd keeps its place against the pulse centre. The release chain therefore starts about 40 to 55 ps before the pulse centre, and the plain gates of the delay track the gates of the stop latch and clamp drivers over the corners. The injection bench reports the signed offset of the first tap_p rise from the rise that the tap_p neutral point puts at the releasing pulse (release_offset_ps). It is -2.3, -2.3 and -0.9 ps at typical, slow and fast (`python3 -m saplock.ring CORNER --folder build/work/ring/CORNER`), and the stopped ring still holds tap_p under 0.05 V with no edge before release or after arm falls.
