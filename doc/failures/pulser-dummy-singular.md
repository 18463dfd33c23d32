# Jitter estimate stopped at ss_cold by the pulser's dummy gates

## 1. Failure

In the crossings campaign at 1c2df58 the blocks bench at ss_cold (ss, 0.665 V, -40 °C, passives 1.2) stopped in the jitter estimate's pulse run (build/crossings/blocks_ss_cold/ss_cold_jitter_pulse_1) with "Transient op failed, timestep too small". Every other run of that bench had passed, and the lock bench at the same corner met every row. The sign-off slow corner runs the same estimate and passed.

## 2. Cause

The operating point failed after gmin and source stepping, and ngspice named a singular matrix at the internal drain nodes of the pulser's dummy gates (Nx1n, Nx2p, Nx3p), which load the delay line like the cross pair loads a ring node. These devices have drain, source and bulk on one rail, so their internal drain and source nodes hang between two equal potentials. The same devices were named as singular in the fast release runs studied for the sensor's latch clock (doc/failures/sense-latch-clock.md).

## 3. Fix

Not made yet. The load should become a gate whose channel has a defined node, such as an inverter driving a local net, with the pulse width checked again at every corner (`make pulse-widths`). The case stands on the pending list (crossing_misses).
