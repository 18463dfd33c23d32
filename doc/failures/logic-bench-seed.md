# track_tb did not compile under Icarus

## 1. Failure

`iverilog -g2012` stopped with `$urandom's seed must be an integer/time variable or a register`.

## 2. Cause

The bench seeded `$urandom` with a literal. Icarus accepts only a variable as the seed argument.

## 3. Fix

The bench draws its random decisions from `$random(seed)` with a module variable `seed` fixed at 20261, so every run sees the same sequence.
