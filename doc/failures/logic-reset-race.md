# Wake sequence one cycle early in a bridge deck

## 1. Failure

In a first bridge deck, ring_en rose on the fourth reference edge after reset instead of the fifth.

## 2. Cause

The deck released rst_n at 5 ns, exactly on a rising clock edge. The adc_bridge delivered both changes at the same time point, so lock_logic saw rst_n high at that edge and counted it as the first edge of the sequence. The RTL was correct. Reset is asynchronous and has no synchroniser, so its release must not coincide with a clock edge.

## 3. Fix

Every deck and bench releases rst_n between clock edges (7 ns in the bridge test, a quarter period after an edge in track_tb). The lock bench must do the same.
