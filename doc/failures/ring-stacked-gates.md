# Ring too slow on three-gate stacks

## 1. Failure

The ring stage was redrawn at the kit's one gate length, with each l=70n device of the first ring replaced by a stack of three 20 nm gates of the same fins and each l=40n starving device by a stack of two. The first band then reached only 3.85 GHz at typical and 2.79 GHz at slow (`python3 -m saplock.ring` ends runs in build/work/ring/x_typ and build/work/ring/x_slow), against at least 4.5 GHz.

## 2. Cause

The model card is fitted at 21 nm, and a single l=70n device on it drives far more current than three 20 nm gates in series. A three-gate stack also carries three times the gate capacitance of one gate for each fin, so the stage lost drive and gained load together.

## 3. Fix

The main, cross-coupled and starving devices are now stacks of two 20 nm gates with the fins of the first ring, and the bias diode and the stop keepers are stacks as well. The band capacitors were scaled by 0.88, so that the first band reaches 6.94, 5.04 and 8.95 GHz and the last band 1.69, 1.01 and 2.81 GHz at typical, slow and fast. The band step at band 0 is 2.10% at typical (`python3 -m saplock.ring CORNER --folder build/work/ring/CORNER`). Note that the step reaches 2.58% at slow, because the range needed at fast fixes the bank size.
