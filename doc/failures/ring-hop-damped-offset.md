# Damped repeat of a stalled hop chain reads the ring 0.65 % fast

## 1. Failure

In the hop sweep at fast (9ee1f2d and 5ff0802), the up chain of bands 80 to 95 stops with a time step too small on every run and is repeated with the trapezoidal rule damped (xmu 0.4, folder fast_hops_up5_damped). The needed codes taken from one landing code and the fine step between the 113 and 142 codes of a band then read about 3.5 codes high at every hop of bands 80 to 95, where their neighbours read 110 to 111. The frequency ratio of the two ends of a band, f(b, 0) / f(b, 255), fell from 1.0176 at band 79 to 1.0110 at band 80 and rose again to 1.0158 at band 96.

## 2. Cause

The two band ends come from different chains, and only the damped chain moved. A plain run of the hops up from bands 84 to 86 at fast (three hops in one short chain, which did not stall) read 3670.6 MHz at band 85, fine 255, against 3694.6 MHz in the damped chain, so the damped rule reads the ring about 0.65 % fast. Both codes of a hop lie in one chain and share the offset, so the jumps agree: 0.0158, 0.0124 and 0.0132 % plain against 0.0157, 0.0119 and 0.0153 % damped.

## 3. Fix

The hop benches take a hop's jump and its needed code only from codes measured in the chain that measures the band end it leaves. Every learning hop lands at three codes in that chain, and the study of needed codes measured two codes in each hop's chain. Any other bench that compares a frequency from a damped repeat with one from a plain run carries the same offset, and none of the other benches were checked for it.
