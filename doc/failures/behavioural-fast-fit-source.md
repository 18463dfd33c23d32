# Fast fit cannot come from the ring bench with the sensor

## 1. Failure

fit_from_benches at fast stopped in the first run of ring.injection, the release run, with "Timestep too small; time = 2.0145e-09 ... trouble with node xdrv_band0.n_m0_d" (python3 -m saplock.behavioural build/work/behav2/behavioural_fast.json --build fast, runs build/work/behav2/bench_fast_try1/fast_release and build/work/behav2/bench_fast/fast_release). The second try stopped at the same time and node. The ring bench without the sensor had passed at fast (python3 -m saplock.ring fast, build/work/ring/fast).

## 2. Cause

Not found. The ring bench deck gained the correction sensor on its taps shortly before these runs, and the failure comes at the release edge in the band code driver, outside the behavioural models.

## 3. Fix

Not fixed in the ring bench. The fast fit (tests/cases/behavioural_fast.json) takes its correction curve, neutral point, release delay and pulse area from the waveforms of the earlier fast ring bench run (build/work/ring/fast, read by build/work/behav2/fast_from_runs.py through ring.injection_shifts and ring.injection_figures, which give back its printed neutral point of 0.98676 cycle). The fine points and the divider delay come from the current benches, and the sensor skew from the sensor bench at fast. The ring bench now retries a run that stops on its time step once at a 2 ps step (doc/failures/inject-sense-timestep.md), so the lock bench builds its fast fit from the current benches at run time; the committed fast fit serves the settling run alone (make settle) and its tests.
