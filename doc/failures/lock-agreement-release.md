# Model agreement at slow lost in the start code's drift and the release

## 1. Failure

The lock bench of 9ee1f2d read a model_error_pct of 19.6 % at slow, against 4.1 % at typical and 5.5 % at fast (limit 20 %). After the 20 ps step the model came to rest 6.97 ps late where the transistor run rested 3.06 ps late, and the model's ring drifted 2.26 ps a reference period between pulses against 1.09 ps on transistors (band 4, fine 186, N = 18).

## 2. Cause

Two errors of the model's start added up.

The model took its period at the start code from a tuning bench run whose window opened 1 ns after the ring's release. At slow the ring's period is still falling there, from 223.2 ps in the first cycles to 222.29 ps from about 3.5 ns after the release. Read again from 3.5 ns, with the transistor run's 2 ps step, the start code runs at 4.49861 GHz against 4.49746 GHz, and the drift falls to 1.24 ps. The same transistor run and fit then give 12.3 %.

The rest came from the release. The model put the released ring at the first tap_p rise (release_offset, -7.86 ps at slow) and let it run free to the next pulse. The transistor ring starts within the releasing pulse, 2.1 ps before its centre at slow, so the pulse then pulls the edges after the first one as any pulse would. The first period after the release in the transistor run was 224.53 ps against 222.29 ps settled, so the ring met the step 1.6 ps later than the model. The correction curve at the release's pulse delay gives 2.21 ps at slow, 1.15 ps at typical and -0.04 ps at fast. With the start thus 1.6 ps off, the largest difference came two pulses after the step, where it had grown to 2.5 ps.

The two causes were separated on the sign-off run's own step record and fit at each corner, with lock.model_step against the recorded lateness, after tuning bench runs of each start code read from 1 ns and from 3.5 ns (ring.sweep, 2 ps step). The figures were these:

| Corner | Start code read from 1 ns | From 3.5 ns | From 3.5 ns, releasing pulse corrected |
|---|---|---|---|
| typical | 4.12 % | 3.71 % | 4.60 % |
| slow | 19.58 % | 12.32 % | 3.32 % |
| fast | 5.55 % | 4.71 % | 4.49 % |

## 3. Fix

lock.free_running reads the start code from ring.RELEASE_LEAD (3.5 ns) after the release, as the code search and the residual runs do. The model's ring applies the correction curve at the releasing pulse whenever inj_en is set (model.Ring._release and Parameters.release_correction), and lock.model_step starts from the released edge's offset plus that correction. The ring benches of the blocks bench still read their sweeps from 1 ns (pending row sweep_start_drift).

## 4. Result

The lock bench on 25559dd (`signoff sim signoff/saplock.toml lock --corner C --out build/runs/lock_C`, schematic) gives these figures, against the sign-off run of 9ee1f2d:

| Corner | 9ee1f2d (%) | 25559dd (%) | Rest after the step, transistors and model (ps) | Drift between pulses, transistors and model (ps) |
|---|---|---|---|---|
| typical | 4.12 | 4.60 | 6.50, 6.62 | 2.31, 2.29 |
| slow | 19.59 | 3.31 | 3.06, 3.72 | 1.09, 1.24 |
| fast | 5.55 | 4.49 | 6.07, 5.74 | 1.92, 1.89 |

At slow and fast the transistor runs are the sign-off run's own (start codes 186 and 90), and the model now meets it at the step within 0.61 ps (-25.02 ps against -24.41 ps). At typical the settling run ended on code 184 instead of 182, because the model's sensor now holds its decision over its band (see "Lock detection and tracking lost to the sensor's hold band"), so its rest and drift differ from the sign-off run's.
