# Injection pulse short of the rail on the switch gate

## 1. Failure

With the injection bench driven through refbuf and the pulser, beta fell and the pulse on the switch gate peaked at 0.59 V of 0.665 V at the slow corner (0.68 V of 0.7 V at typical). The smaller side of the correction reached 2.4 ps at slow and 2.7 ps at typical, a hold range of 0.061% and 0.070% at N = 18.

## 2. Cause

The NOR that drives the pulse line was sized for a 4-fin gate, which is also the load of the pulser bench. The switch has 21 fins, so the stacked 6-fin pull-up could not reach the rail within the 35 ps pulse, and the switch conducted for only part of it. The pulser bench did not show this because its load is the small gate.

## 3. Fix

The NOR pull-up stack is now 16 fins and its pull-down 4 fins. The pulse reaches 0.656 V at slow and 0.705 V at typical on the 23-fin switch. Note that the pulser bench still loads the pulse line with 4 fins, so its pulse width and centre are those of a lighter load than the ring presents.
