# Bridge test measure rejected by ngspice

## 1. Failure

The ngspice bridge test in tests/test_track.py stopped with `Error: RHS "vdd/2" invalid`.

## 2. Cause

A `meas ... when v(clk)={vdd/2}` line was placed inside `.control`. Brace expressions of .param values are expanded only in netlist lines, not in control commands.

## 3. Fix

The measures use the numeric threshold 0.35 V, which is vdd/2 for the 0.7 V supply of that deck.
