# Ring kept running while stopped

## 1. Failure

With arm low from the start of the ring bench, tap_p crossed mid-supply at 0.8 ns and the ring oscillated at about 6 GHz until the release pulse. The first ring_stop had 60-fin clamps on tap_p and tap_n.

## 2. Cause

A stopped ring must fight itself at the clamped stage, because the loop inverts. The tap_p clamp faces the starved pull-up of stage 1 (220 main and 88 cross-pair fins at l=70n) and the tap_n clamp faces the unstarved pull-down. At 60 fins neither clamp could hold its node past mid-supply.

## 3. Fix

Both clamps were raised to 300 fins at l=20n. At typical tap_p is now held at 0.04 V and tap_n at 0.56 V. Note that the fight draws about 8.5 mA from the ring supply while the ring is stopped with the bias on. In standby the bias is off and the fight current is zero.
