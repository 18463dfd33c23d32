# Jitter estimate stopped at ss_cold by the pulser's dummy gates

## 1. Failure

In the crossings campaign at 1c2df58 the blocks bench at ss_cold (ss, 0.665 V, -40 °C, passives 1.2) stopped in the jitter estimate's pulse run (build/crossings/blocks_ss_cold/ss_cold_jitter_pulse_1) with "Transient op failed, timestep too small". Every other run of that bench had passed, and the lock bench at the same corner met every row. The sign-off slow corner runs the same estimate and passed.

## 2. Cause

The operating point failed after gmin and source stepping, and ngspice named a singular matrix at the internal drain nodes of the pulser's dummy gates (Nx1n, Nx2p, Nx3p), which load the delay line like the cross pair loads a ring node. These devices have drain, source and bulk on one rail, so their internal drain and source nodes hang between two equal potentials. The same devices were named as singular in the fast release runs studied for the sensor's latch clock (doc/failures/sense-latch-clock.md).

## 3. Fix

The dummy loads on the delay line and on the replica flop's y node are now inverters, each driving a local net with its wire load, so every channel has a defined node. The Miller share of an inverter load lengthened the pulse by about 2.5 ps, and the stage 3 dummy went from 20 to 14 fins to bring it back: `make pulse-widths` gives 34.2, 45.6 and 27.3 ps at typical, slow and fast and 37.1 ps at ss_cold, all twelve corners inside 25 to 50 ps.

That alone did not mend the estimate. The operating point at ss_cold still went to NaN without naming a device. Taking the deck apart showed that it failed only with the refd replica flop in place. With the reference held high the delay line is low, so the flop's clear is off, its clock is held low and its output q has no path to either rail, only leakage, which at ss and -40 C is too small for the solver. Removing almost any gate elsewhere let it through, so the failure sat on the edge of convergence. The pulse noise bench now holds q low as it already held the replica's clock (stimulus line Vq), and the flop lies off the path of the pulse. All thirteen held edges then solve at ss_cold (`jitter.pulse_run` at ss_cold and slow by hand).
