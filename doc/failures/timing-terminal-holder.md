# Terminal count holder too strong once drawn at 20 nm

## 1. Failure

The two 100 nm devices that held the terminal count node t low were replaced by a stack of five 20 nm devices with their gates at vdd. At the slow corner, ratio 16 (build/work/timing/dev_slow/divider_16_4.00ghz), t rose only to 0.43 to 0.53 V at the terminal count, the retiming flop took it one clock late, and the divider counted 17.

## 2. Cause

A stack of 20 nm gates carries more current at a partial drain voltage than the 100 nm devices that the model card was never fitted for. The ratioed five-PMOS pull-up chain could not overcome it.

## 3. Fix

The top gate of the stack is driven by tb, the inverse of t, so the holder holds t low only while t is low. Once the pull-up chain lifts t past the threshold of tb, the holder lets go and t reaches the rail. Ratio 16 then counted 16 at the slow corner.
