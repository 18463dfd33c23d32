# Pulse width out of range at the slow and fast corners

## 1. Failure

The first pulser used a plain chain of five inverters as its delay. The pulse was 30.3 ps wide at typical, 43.5 ps at slow and 22.1 ps at fast, so both ends missed the 25 to 40 ps window.

## 2. Cause

A plain gate delay moves by a factor of about 2 between the slow and fast corners, while the window allows only 1.6.

## 3. Fix

Stages 1 and 3 of the delay line now fall through an NMOS biased near threshold from a resistor ratio (32.5% of vdd). The current of that device rises with temperature, so the slow corner, which is hot, gains back most of what its process and supply lose. The width is now 32.8, 34.8 and 29.8 ps at typical, slow and fast. The ratio does not depend on res_scale. A later change for injection strength widened the output stage and moved the bias to 30.5% of vdd, and the width is now 37.8, 37.9 and 37.0 ps. The near-threshold device is sensitive to threshold mismatch, which the mismatch run must show.
