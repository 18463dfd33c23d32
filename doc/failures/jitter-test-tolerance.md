# Jitter tests that could not fail

## 1. Failure

While the jitter estimate was extended to every output edge, a first closed form for the edges after the injection disagreed with the folded sum over the reference's aliases by up to 47 % at low offsets, and the test that compares the two still passed. So did the same test with the walk after the injection turned into a walk before it.

## 2. Cause

pytest.approx adds an absolute tolerance of 1e-12 to its relative one. The timing densities of the estimate are near 1e-34 s²/Hz and its times near 1e-13 s, so every comparison of them passed whatever the values. The closed form itself left out that the walk up to edge k also moves the next injected edge, which correlates the two sequences at a lag of one period.

## 3. Fix

The jitter tests compare through a helper with no absolute floor, and every known answer was run again under it. The closed form of edge k is now c T² ((1 - k/N)(1 - β)² + k/N) / |z - 1 + β|², which the folded sum matches within 0.2 %, and the same test fails on the walk taken before the injection.
