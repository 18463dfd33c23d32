# Tracking loop five times too wide

## 1. Failure

With the integrator at one fine LSB per four decisions, as the first loop had it, the phase-domain model gave a tracking bandwidth of 25 to 26 MHz at every corner (blocks benches at typical, slow and fast), against the specification's 5 MHz.

## 2. Cause

The sensor's decision is bang-bang. Linearised on its own noiseless dither it has a gain of 2/(πA) for a dither amplitude A, and the loop gain per cycle is then set by the number of decisions per code step rather than by the size of the step. At four decisions a step the loop corrects about a third of a disturbance each reference cycle.

## 3. Fix

The accumulator has five fraction bits (TRACK_FRAC 5, one fine LSB per 32 decisions). The model then gives 2.6 to 3.2 MHz over N = 12 to 18 at every corner. The one-sided loss count rose from 64 to 256 cycles, because an approach of three LSB now reads late one-sided for about 100 cycles, and the lock bench's settling run grew to 300 cycles, which is why it moved into the model (doc/failures/ci-cost.md).
