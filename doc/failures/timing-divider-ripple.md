# Divider counted 17 at N = 16 and 4 GHz with doubled wires

## 1. Failure

At slow with wire_scale = 2, the divider bench at N = 16 and 4 GHz gave div edges 17 clock edges apart (5.883 and 10.133 ns), so the blocks bench stopped. N = 16 at 3.0 and 3.5 GHz, and N = 12 and 18 at their own frequencies, counted right, as did every case at slow with wire_scale = 1.

## 2. Cause

From 15 to 16 every ripple bit toggles, and the terminal count then has to lift t through its five-PMOS chain and tb before the retiming flop's clock edge. A run of the deck with the counter's nodes saved showed q3 settling 234 ps after edge 15, t rising 46 ps after edge 16 and tb falling 64 ps after it, which the retiming flop saw one edge late. Each ripple bit took about 60 ps with its local wires doubled.

## 3. Fix

The ripple bits' evaluate devices went from 1 to 2 fins and their output stages from 2 to 3, the terminal-count chain from 3 to 5 fins and its tb inverter from 1 to 2. The same run then gave q3 at 169 ps after edge 15, tb falling 13 ps before edge 16, and div edges 4.000 ns apart. The output buffers of div and refd went from 2 to 4 fins at the same time, for the 4.2 fF wire between the divider and the detector; the pulser's copy follows them.
