# Blocks bench stopped by two planted faults

## 1. Failure

In the sign-off run of bfbd448 the faults check failed: the reruns of the blocks bench at slow under two planted faults stopped with an error instead of printing their figures, so neither fault's target row went from pass to fail. Under band_weight the model's tracking bandwidth stopped on "the dither's amplitude must be positive, not 0.0", and under stop_swapped the jitter estimate stopped on "code -1 does not fit in 7 bits" (build/signoff/saplock/faults/*/run/spec/blocks/slow/command.log of that run). The same faults at typical and fast were caught (band_overlap at -1.04 and -0.84%, relock at 160 cycles).

## 2. Cause

The blocks bench assumed a working circuit in two places. With the band gap of band_weight, the model's noiseless loop at one ratio sat on a code that could not move, with no dither, and the linearised bandwidth divides by the dither's amplitude. With stop_swapped no ratio locked in the model, so the lock codes at N = 18 came back as -1, and the jitter estimate took them as the ring's codes.

## 3. Fix

A ratio without dither gets a tracking bandwidth of half the reference rate (125 MHz), which fails the row instead of stopping the bench, and the jitter estimate measures the ring where its end periods put N = 18 when the model gave no lock codes.
