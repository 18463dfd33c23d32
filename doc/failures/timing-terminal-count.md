# Terminal count never reached a logic level

## 1. Failure

The ratioed terminal-count gate of the divider reached only 0.30 V at typical and 0.50 V at slow, so the retiming flop missed the terminal count and the first bit was half forced.

## 2. Cause

Its pull-up is a chain of five PMOS pairs in series, and the static pull-down (one fin, 60 nm) was too strong against it.

## 3. Fix

The gate is discharged by an NMOS driven by the clear signal of the ripple bits, which is active exactly when the count has to leave the terminal value, and is held low in between by two stacked 100 nm devices. The gate now reaches a full level at every corner and draws current only at the terminal count.

## 4. Note

The 100 nm holder was later replaced by a stack of 20 nm gates, gated by the inverse of t. The note "Terminal count holder too strong once drawn at 20 nm" gives the reason.
