# Paused divider bench stopped with a time step too small

## 1. Failure

The divider case that stops its clock for 1 us needs long steps during the pause, since 1 us at a 2 ps limit is 500,000 steps. With a step limit of 20 ps or more the slow-corner run stopped with "Timestep too small" in the kit driver of the clock (build/work/timing/dev_slow/divider_pause_16, and the try_* folders beside it). Trapezoidal integration also stopped at a 10 ps limit, at 5.66 ns and 13.67 ns into the ratio 16 and 18 runs.

## 2. Cause

The kit cells are extracted, with resistors of 0.03 to 20 ohm and capacitors of a few attofarads inside. Long steps across a driver edge leave these nodes in a state from which no shorter step converges. The node named in the log moved to whatever node the ideal source drove, so a series resistor did not help.

## 3. Fix

The divider bench integrates with Gear and limits the step to 2 ps, as the benches did before. A 10 ps limit also stopped with Gear, at 1.69 ns into ratio 12 at typical (build/work/timing/typical/divider_12_3.00ghz). The pause case allows 200 ps steps and adds a breakpoint source (Vpace) every 10 ps outside the pause, so the step stays short while the clock runs and grows only while it is stopped. The pause case at slow then took 70 CPU seconds and counted right.
