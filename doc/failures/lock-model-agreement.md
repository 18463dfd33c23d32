# Model agreement that could not fail

## 1. Failure

The lock bench's model_agreement figure compared the 30 ps step on transistors with the model after taking from each curve its own mean over the last ten cycles. A model whose resting phase was wrong still passed, and the model compared was a separate fit at the lock band (settle.parameters_from_lock), not the fit of the model rows (design review, "Review of the logic and model", LM-1).

## 2. Cause

The transistor run's phase error was read from the clk_out edges between pulses, whose delay from the ring's tap has no counterpart in the model, so each curve lost its own offset to be comparable. The lock bench had a third parameter type (behavioural.Fit) and its own fitting path for the start-up plan.

## 3. Fix

- The transistor run's lateness is read at each injection pulse as the injection bench reads its curve: the pulse's delay after the tap_p rise it follows, on a line through the rises before it, and the shift from the rises after it. The lateness is the injection bench's neutral point less that delay, which is the model's own quantity, so neither curve loses an offset. The pulses must lag their reference edges by the same delay within 1 ps, so the lateness is against the reference grid.
- The lock bench fits the model with model.fit, as the blocks bench does, from its own runs: the tuning sweep (which the search for the lock codes shares), the injection bench at the run's ratio, the pulser, the divider's delay and the detector. The three fine codes measured next to the lock code anchor the model's period at the lock band. The start-up plan of the settling run works on that fit (lock.start_plan).
- The step is 20 ps on the first pulse after release, and the arrival and corrected lateness of the 16 pulses from the step on are compared. The final ten-cycle window starts six pulses after the step.

## 4. Result

In the lock bench at typical (`signoff sim signoff/saplock.toml lock --corner typical`, build/signoff/saplock.sim.lock/spec/lock/typical) the figure is 6.29 %, with the loop resting 5.54 ps late on transistors and 5.43 ps in the model, from the start code's drift of 2.0 ps a reference period. The step decays by 0.683 a pulse on transistors and 0.697 in the model over the first four pulses. The same transistor run against the same fit changed by hand gives these figures (limit 20 %):

| Change of the model | Figure (%) |
|---|---|
| none | 6.29 |
| correction curve 0.8 times as strong | 14.69 |
| correction curve 1.25 times as strong | 5.86 |
| curve moved 2 ps against the neutral point, either way | 9.7, 10.6 |
| curve moved 5 ps against the neutral point, either way | 24.7, 25.5 |
| ring period 0.02 % short, 0.02 % long | 19.3, 11.3 |
| sensor zero moved 5 ps, either way | 6.29 |

The sensor's zero does not show in the 16 pulses, because the integrator moves one code per 32 decisions and the run starts on the code that the settling run reached around the same sensor. A check of the sensor zero needs a transistor run long enough for tracking to move a code.
