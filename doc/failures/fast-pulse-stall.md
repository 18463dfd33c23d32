# Ring bench stalled at the fast corner as a pulse rises

## 1. Failure

At the fast corner (ff, 0.735 V, -40 C, passives 0.8) small changes near the pulse stop the ring bench with "Timestep too small" and "trouble with node band0", at 1.9845 or 2.4755 ns, which is the rise of the releasing pulse or of the next one. Each of these did it on its own: the correction sensor with its own latch clock (doc/failures/sense-latch-clock.md), 0.3 fF more on refb with the present sensor, the pulser's dummy gates made inverters (a3fa630), and the present sensor with its neutralizing gates replaced by 45 aF finger capacitors (blocks bench at fast, fast_release and the three whole-cycle runs of N = 12, 15 and 18).

## 2. What was found

At the stalled point the injection switch has just shorted tap_p and tap_n (both at 0.232 V), the sensor's clock is falling and the stacked middle nodes of the ring stages and the pulser's delay line sit up to 150 mV beyond the rails, where the bootstrapped charge stays for want of leakage at -40 C. The named node band0 moves by less than a millivolt. The run was taken apart by hand on a copy of fast_release cut to 2.2 ns (a few seconds a run). It went through with the sensor left out, or with only its latch tail, its precharge devices or its clock inverter left out, but not with its latch pair, output stage or integrator pair left out. It also went through with the gear rule, with the trapezoidal rule damped (xmu 0.3), with chgtol at 1e-16 or trtol at 1. It did not with KLU, gmin at 1e-10, rshunt at 1 GOhm, vntol at 10 uV or 50 to 100 iterations a step. On a second copy (tstop 3 ns) the same knobs all stopped at the next pulse instead. The stall therefore sits on the edge of convergence, and no one device or setting causes it.

## 3. What is kept

The circuits stay as at 3438e27, whose benches run through at fast. A bench run stopped by a collapsed step is now repeated once with the trapezoidal rule slightly damped (xmu 0.4), in a folder of its own named NAME_damped, before any retry at a shorter step that a bench has of its own. The repeat passed the sensor attempt's injection runs at fast that had stalled, and it failed on the detector bench's known stall at 7.08 ns, which the detector's own retry at a 0.9 times shorter step then passes as before. A circuit change near the pulse is judged at fast on the whole blocks bench before it is kept.
