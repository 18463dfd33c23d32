# Lock detection and tracking lost to the sensor's hold band

## 1. Failure

With the correction sensor's hold band in the model, the blocks bench runs of 25559dd (`signoff sim signoff/saplock.toml blocks --corner C --out build/runs/blocks_C`) miss three rows at typical, slow and fast that the sign-off run of 9ee1f2d met. Relock reads 80 cycles (limit 40), cold start 10 us, the run's end (limit 5 us), and tracking bandwidth 125 MHz (limit 5 MHz), because the model's response to a half-LSB step of the ring's period is not settled after 240 cycles. The logic bench on the typical fit (`python3 -m saplock.logicbench --folder build/lb`) misses cold_start_12 and ratio_in_standby, and cold_start_18 locks after 433 cycles instead of 370. The same fit with the band set to zero passes every case as before.

## 2. Cause

The sensor holds its last decision over a band below its flip, so late changes only when the ring's lateness leaves the band on the other side. The injection bench reads the band from a falling sweep after the rising one, in the same run:

| Corner | N = 12 (ps) | N = 15 (ps) | N = 18 (ps) |
|---|---|---|---|
| typical | 3.44 | 1.88 | 1.40 |
| slow | 7.06 | 4.32 | 4.16 |
| fast | 2.55 | 2.79 | 1.90 |

The transistor runs of the lock bench show the same hold in the loop, with pulses a reference period apart. In the sign-off run at typical, late stayed 0 after the 20 ps step until the ring arrived 2.66 ps late (0 at 2.23 ps), where the blocks bench's flip and band give 2.23 ps. At slow it stayed 0 up to 3.06 ps, where they give 4.55 ps.

With the band, one fine LSB moves the held phase by about as much as the band, and the integrator takes 32 decisions a code, so the dither turns into a slow cycle over several codes. In the model at typical, N = 12, late turns every 100 cycles instead of every 5 and the code spans 112 to 116 instead of 112 to 113 (132 cycles and codes 73 to 78 at slow). The lock detector declares lock only after two turns of late within its 64-cycle window with the code within 2 LSB of the window's first code, so it never does at N = 12, 13, 14, 16 and 17 at typical, at any ratio but 16 and 17 at slow, and at any ratio at fast.

## 3. Fix

Not fixed. The model now holds the band, measured at each corner and measured ratio, and the rows above stand as misses. A sensor without the band (pending row sense_clock), or a lock detector and tracking loop sized for the slower dither (a window longer than the cycle, a wider spread), would each meet them again in the model.
