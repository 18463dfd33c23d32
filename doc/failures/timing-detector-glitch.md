# Detector reset at every refd edge and lead never set

## 1. Failure

In the first detector bench lead stayed 0 for every offset, 400 ps either way included.

## 2. Cause

Two faults acted together. The restart synchroniser sampled restart, so its output rested high, and the TSPC output stage pulled it to 0.2 V for a few picoseconds at every refd edge. That pulse reset the edge flops before the lead flop was clocked. The lead flop also had a one-fin output stage that could not overturn its keeper within the 40 ps sample pulse.

## 3. Fix

The synchroniser samples restartb, so its output rests low, where the TSPC stage has no glitch, and an inverter gives the active-high enable. The shared flop has a stronger evaluate stage and a slower clocked pull-down, and the keeper uses 100 nm devices.

## 4. Note

The synchroniser holds the detector in reset only if restart is high across at least one refd edge. The bench first released restart before any refd edge, and the edge that releases the ring was then counted.

## 5. Note

The keeper is now a stack of four 20 nm gates on each side, because the kit draws only 20 nm gates.
