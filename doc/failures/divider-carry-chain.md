# Divider carry into the terminal count, and a count run that ended too early

## 1. Failure

At slow with every wire doubled (corner slow_wire2), the divider of be6adba counted 17 at N = 16 and 4.5 GHz. A run of its deck with tb saved (3 ps step) showed tb falling 14.8 ps after clock edge 16, the edge that should have retimed it, so div rose on edge 17. At 4.0 GHz the same count was right with 12.5 ps to spare.

Separately, the lock bench's count run at N = 15 and 3.75 GHz reported one div edge where two were expected. The run stopped half a period (133 ps) after the last stimulus edge, and div stood at 0.3315 V against a 0.3325 V threshold when it stopped. The same run carried on to 300 ps past that edge read div at 0.6635 V and a right count of 15 and 30. The count itself was never wrong at N = 15.

## 2. Cause

The terminal count was decoded from the count N itself. From 15 to 16 every ripple bit toggles, then the five-PMOS chain lifts t and the inverter drops tb, all between edge 15 and edge 16. That path took about 238 ps with the wires doubled, which no clock above 4.2 GHz leaves room for.

The count run's window was set from the clock period, while div's clock-to-output delay is 108 ps at slow_wire2, so the last div edge of the run had not crossed mid-rail at its end.

## 3. Fix

The decode now looks for the odd state 2m + 1, where m is (N - 1) / 2 rounded down, found from the code by static gates. The upper bits of that state last moved two edges before it ends, and bit 0 settles one gate after its edge, so the decode gate (dec) is the only logic between two edges. At odd ratios the retiming flop samples dec on the edge that ends the state (2m + 1 = N), and dec forces bit 0 to one on that edge, so the next count starts from one as it does after restart. At even ratios a minimum-size sample flop on the counter clock takes dec first, and the retiming flop samples it one edge later (2m + 1 = N - 1). The clear pulls dec low at once, which ends the force well before the next edge. The pins, the meaning of restart and the code, and the retiming flop with its loads on clkb, ckr, y, q and div are unchanged, so the pulser's refd replica still matches.

The count runs now end COUNT_TAIL (300 ps, 2.8 times the 108 ps delay) after the last clock edge.

## 4. Slack before and after

The slack is the time from the decode's mid-rail crossing at the flop that samples it to the divider's clk edge that samples it. It is measured at the clk pin, which reaches the flops two inverters later, so it is conservative by about one gate. The table below gives schematic (transistor) figures at N = 16 from the divider deck run by hand as the lock bench's count run (3 ps step, two counts, 300 ps past the last edge), with tb saved on the netlist of be6adba and decb on that of 7ea8a6a.

| Corner     | Clock   | Slack at be6adba (ps) | Slack at 7ea8a6a (ps) |
|------------|---------|-----------------------|-----------------------|
| typical    | 4.0 GHz | 124.0                 | 202.1                 |
| fast       | 4.0 GHz | 157.9                 | 213.5                 |
| slow       | 4.0 GHz | 71.4                  | 183.7 (2 ps step)     |
| slow_wire2 | 4.0 GHz | 12.5                  | 163.3                 |
| slow_wire2 | 4.5 GHz | -14.8 (counts 17)     | 135.6 (2 ps step)     |

The worst slack over N = 12 to 18 at 7ea8a6a is given below in ps, from `python3 -m saplock.timing CORNER --divider`, the command of `make divider` (2 ps step, three counts each). Every count was right, and the pause case at slow read 0 errors. The worst ratio is 18 at N x 250 MHz, whose clock is the fastest there, and 17 at each fixed frequency.

| Corner     | N x 250 MHz | 4.5 GHz | 5.2 GHz | 6.0 GHz |
|------------|-------------|---------|---------|---------|
| typical    | 168.7       | 163.7   |         |         |
| slow       | 145.5       | 138.7   | 108.7   |         |
| fast       | 182.7       | 179.0   |         | 123.4   |
| slow_wire2 | 115.8       | 106.7   | 73.4    |         |

At slow_wire2 and 5.2 GHz two further margins were read from saved nodes. At N = 16 the carry from 15 to 16 sets bit 4 7.7 ps before the edge that clears it, and the clear ends 140 ps after that edge. At N = 17 dec falls 89.5 ps after the clearing edge and x0 of bit 0 rises 60 ps before the next edge.

Divider power at typical, N = 16 and 4.0 GHz went from 12.5 to 13.9 µW in the counts run, for the sample flop, its clock load and the decode.
