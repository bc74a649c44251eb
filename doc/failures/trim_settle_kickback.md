# trim_timing bench: latch kickback counted as settling

## Cause

When the input latches open at the falling edge of clk, the latch node is connected to the multiplexer output and, through the multiplexer, to the search's flip-flop outputs. At the typical corner this pulls a flip-flop output (we, din) about 0.11 V towards the old value for 0.3 us. The first settling measurement took the last entry into the 10% band anywhere in the period, so it reported 15.56 us at the typical corner although every search path had settled 10 us earlier.

## Fix

A signal that is already settled when the falling edge arrives is now timed up to that edge, and a signal that is still moving is timed through the whole period. The disturbance itself is covered by the latch outputs, which are timed from the falling edge and printed as latch_us. The multiplexer output nodes were dropped from the saved signals for the same reason.
