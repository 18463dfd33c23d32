# Released edge late against the injection neutral point

## 1. Failure

With rel and the pulse taken from one reference edge through refbuf and the pulser, the first tap_p rise after release comes 26.8 ps after the pulse centre at typical, 41.0 ps at slow and 21.4 ps at fast. The neutral point puts that rise 4.5, 4.9 and 3.3 ps after the pulse centre, so the released edge starts 22, 36 and 18 ps late.

## 2. Cause

rel is the inverse of the NAND output, so it rises together with the pulse, and its centre lies about 6 to 7 ps after the pulse centre. The release chain (stop latch, clamp drivers and the 300-fin clamps) then takes 16 to 35 ps from the rel centre. Taking rel from an earlier tap of the delay line gains at most the NAND delay, because the pulse centre is only about 40 ps (typical) after the reference edge, while the release chain needs about 40 ps from the rel rise.

## 3. Fix

None in this revision. The edge is left to the injection, which removes a share beta (0.26 to 0.34) of the error on each reference edge, so the 36 ps at slow falls below 10 ps within four cycles. Alignment within 10 ps needs the pulse and the refd tap delayed together behind the point where rel is taken, which adds gates to the reference path and was not tried.
