# Tracking equilibrium set by a replica of matched delays

## 1. Failure

The tracking loop settled where the TSPC detector flipped, and that zero rested on refd, a replica of the pulse centre taken from the pulser's delay line through copies of the divider's tap buffer and retiming flop. In the first loop the skew between that zero and the injection's neutral point was 5.4 ps at typical, which put the loop's equilibrium at 84% of its smaller-side hold range. With 20 mV sigma threshold offsets on the pulser, the replica path, the divider's timing path, the detector, ring stage 1 and the injection switch, the skew spread from -9.7 ps to +16.2 ps over 16 seeds at typical, and the worst seed left a residual of 0.102% with the loop at 0.76 of the hold range (`python3 -m saplock.mismatch --folder build/work/mismatch/typical --jobs 2 --skew-seeds m01,m02,m03,m04`, run on the cells of 23:45; the per-seed figures are in doc/failures/mismatch-residual.md).

## 2. Cause

The replica compares two chains of about a dozen gates each, and the starved stages of the delay line are biased near threshold, where a 20 mV offset moves a stage delay by tens of percent. Half of any offset in the first stage moves the pulse centre, and all of it moves the tap. No sizing removes this, because the offset does not shrink with device size in the mismatch model, and a near-threshold stage is needed to hold the pulse width over the corners.

## 3. Fix

The tracking decision now comes from corr_sense, which integrates the stage-1 differential voltage over the injection pulse itself and latches its sign at the pulse's fall. Its zero is the point where the pulse finds the ring's crossing at its middle, which is where one pulse moves the ring by nothing, so no delay of another path enters it. The TSPC detector stays for the calibration windows, where injection is off and lead only needs the sign of a frequency error after 16 cycles. The sensor's skew is measured by the ring bench's injection sweep on the ring's own edges (sense_skew_ps) and per mismatch seed by the mismatch bench.
