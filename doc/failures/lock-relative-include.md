# Lock deck could not find its header

## 1. Failure

The first lock deck stopped at once with "Could not find include file build/work/lead/smoke/header.spice", and ngspice exited with 1.

## 2. Cause

The bench runs ngspice inside the run folder, but the set-up wrote the header and netlist paths relative to the project root.

## 3. Fix

The run folder is resolved to an absolute path before any deck is written, so every .include names a whole path whatever folder ngspice runs in.
