# lock_logic.vvp refused by the co-simulation

## 1. Failure

An ngspice deck with the d_cosim instance stopped at start-up with `Error: VVP input file 12.0 can not be run with run time version 13.0 (stable)`.

## 2. Cause

The machine has two Icarus installations. The `iverilog` in /usr/bin is version 12.0, and the one beside ngspice in /usr/local/bin is 13.0. The libvvp.so that ngspice's ivlng shim loads is 13.0 and runs only files compiled by the same version. The file had been compiled by the first `iverilog` on a shortened PATH.

## 3. Fix

`saplock.cosim.build` now takes the `iverilog` that sits beside `ngspice` (or the one named by SAPLOCK_IVERILOG) and compares the version line of the compiled file with the version in libvvp.so. A mismatch raises CosimError before any deck is run.
