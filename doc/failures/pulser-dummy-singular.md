# Jitter estimate stopped at ss_cold by the pulser's dummy gates

## 1. Failure

In the crossings campaign at 1c2df58 the blocks bench at ss_cold (ss, 0.665 V, -40 °C, passives 1.2) stopped in the jitter estimate's pulse run (build/crossings/blocks_ss_cold/ss_cold_jitter_pulse_1) with "Transient op failed, timestep too small". Every other run of that bench had passed, and the lock bench at the same corner met every row. The sign-off slow corner runs the same estimate and passed.

## 2. Cause

The operating point failed after gmin and source stepping, and ngspice named a singular matrix at the internal drain nodes of the pulser's dummy gates (Nx1n, Nx2p, Nx3p), which load the delay line like the cross pair loads a ring node. These devices have drain, source and bulk on one rail, so their internal drain and source nodes hang between two equal potentials. The same devices were named as singular in the fast release runs studied for the sensor's latch clock (doc/failures/sense-latch-clock.md).

## 3. Fix

The pulse noise bench now holds the replica flop's output q low, as it already held the replica's clock (stimulus line Vq). With the reference held high the delay line is low, so the flop's clear is off, its clock is held low and q has no path to either rail, only leakage, which at ss and -40 C is too small for the solver. Taking the deck apart showed that the operating point failed only with the replica flop in place, and that removing almost any other gate let it through, so it sat on the edge of convergence. The flop lies off the path of the pulse. With the hold, all thirteen held edges solve at ss_cold and at slow (`jitter.pulse_run` by hand at a3fa630 and again with the dummies restored).

## 4. Tried and not kept

The dummy loads were first made inverters, each driving a local net, so that every channel had a defined node, with the stage 3 dummy cut from 20 to 14 fins to keep the width (34.2, 45.6 and 27.3 ps at typical, slow and fast, twelve corners inside 25 to 50 ps). The operating point at ss_cold still went to NaN with them, now without naming a device, which led to the floating q. The change was reverted, because it moved the ring bench at fast into a stalled time step at the first pulse (blocks bench at fast at a3fa630, fast_release stopped at 1.9845 ns with "Timestep too small", trouble with node band0). That stall is described under doc/failures/fast-pulse-stall.md.
