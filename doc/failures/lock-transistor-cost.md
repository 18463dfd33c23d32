# Settled lock run too long on transistors

## 1. Failure

With every device at 20 nm (stacked where a longer channel is wanted) and the divider's keepers, one reference cycle of the whole loop at ratio 18 took about 50 CPU seconds at typical (16 cycles in 801 s, build/work/me/typical/smoke). A run that settles from a preset 2 to 4 fine LSB off and turns twice needs about 40 to 70 cycles after release, which is 35 to 60 minutes a corner.

## 2. Cause

The stacks and keepers doubled the device count of the ring and divider, and the ring's edges hold the time step near 2 ps through every cycle.

## 3. Fix

The lock bench uses the two-run scheme of the specification. The settling run has a behavioural ring, divider and correction sensor, fitted at the same corner to the ring bench's frequency points, injection curve, release and sensor skew, and to the divider bench's delay, with the pulser on transistors and the logic co-simulated. Ten reference cycles then run on transistors alone, started in lock one code off the dither, and show the divider's count and a correction of the right sign. The lock bench prints the CPU seconds of a transistor cycle and the length that a settled transistor run would have had (settled_transistor_minutes).
