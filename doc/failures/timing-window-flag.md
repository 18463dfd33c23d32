# Window flag of the detector: clock polarity, early and late spread, stalled runs

## 1. Failure

Three faults were met while the outside flag was built and measured.

With eight window inverters after the copy of the reset path, outside stayed 0 at every offset of the coarse sweep at typical, ±200 ps included.

With the NOR pull-up built as one stack of two 2-fin PMOS (up next to either_b, dn next to vdd), the window came out at 48.3 ps with div late and 51.7 ps with div early at typical, and at 72.7 and 81.9 ps at slow.

At the fast corner every run of the detector deck at the 3 ps longest step stopped with "Timestep too small". Three of them stopped about 70 ps after the refd edge of a pair, where the lead flop's y node precharges after the reset ends. The log names a node of the kit inverter that drives refd. The deck without the window flag stops the same way in the 15-pair lead sweep at fast, at 38.49 ns.

## 2. Cause

The copy of the reset path has eight inverting stages, so an even number of window stages clocked the flop on the fall of the strobe, at the end of the reset, when either_b had already risen.

A single stack of two PMOS loads its two inputs unequally and charges either_b at a rate that depends on which of up and dn falls last, so the two sides of the window differ.

The stall was not traced to a device. It remains, at the same or another moment, when reltol, abstol, vntol, trtol, itl4, gmin or cshunt is changed, with KLU, with trapezoidal integration and with 1 MΩ holding the inverter outputs away from 0 V. It does not occur when refd comes from an ideal source. The lead sweep at fast passed at a longest step of 2.0, 2.2, 2.5 and 2.7 ps and stalled at 2.4 ps. A charge tolerance of 1e-16 C and first-order Gear also passed, at two to four times the CPU time.

## 3. Fix

The window part has five stages (four stacks of two and one inverter), so the strobe rises a fixed delay after the first edge.

The NOR pull-up is two 1-fin stacks in opposite order, which loads up and dn alike. The window then measured 50.6 and 51.7 ps at typical and 74.9 and 78.6 ps at slow in the same trial runs.

A detector run that stalls is repeated at 0.9 times its longest step, at most twice, and the bench prints the number of repeated runs (stalled_runs). The window runs use a 2.7 ps longest step, at which none stalled at any corner. The lead sweep keeps its 3 ps step. At fast it stalls in its first pair and is repeated at 2.7 ps, and the 15-pair sweep does the same at typical.
