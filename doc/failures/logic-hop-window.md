# Hop-return rule that could never fire

## 1. Failure

In the logic bench, a drift that hopped the band and came back within a few hundred cycles raised no cal_fail (case drift_fast_return), and a band gap hopped for ever (case band_gap), at the architecture's window of 256 cycles.

## 2. Cause

A hop lands 113 LSB from the end it left, so a return needs 142 LSB of travel. At four decisions an LSB that is 568 cycles, and at 32 decisions 4544 cycles, so no return could come within 256 cycles.

## 3. Fix

The window is 8192 cycles (32.8 µs), above the fastest return and far below any drift of temperature or supply. A hop into a gap slips the ring, so lost came first and the search found the same band again, every 376 cycles. A loss within the window of a hop now sets cal_fail too, and leaves the codes at the end of the band left. The rule is in the sequencer and is covered by the directed bench's gap_product configuration and the logic bench's band_gap case.
