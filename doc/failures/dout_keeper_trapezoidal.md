# Last read at tt lost every 1 to the trapezoidal rule

## Symptom

The function bench at tt (schematic, `signoff sim`) ended its search with trim_code 2 and kept every
written word, but its last read, of row 15, returned 0 in all eight bits that hold 1. The same read of the
same row earlier in the bench passed.

## Cause

A run that saved the column I/O of bit 0 showed dout at VDD, its keeper node at 0 V and the sense node at
0 V until the read pulse ended. In the one time step of 0.17 us that took rdeb up and rde halfway down,
dout fell to 0 V and the keeper node rose to VDD, although the bitline stayed at VDD and the sense node at
0 V, so no device drove dout low. The node voltages of that run alternated by up to 30 mV from one step to
the next around the pulse end, the ringing of the trapezoidal rule with steps near the 0.2 us limit, and
the solve of that step landed in the keeper's other stable state. A lone column I/O with the same edges
held dout at VDD at steps of both 0.2 us and 10 ns.

## Fix

The function deck integrates with the gear method (`.option method=gear`). At tt, with the same 0.2 us
limit, gear gave 0 errors, and every other one of the deck's 390 figures agreed with the trapezoidal run
within 50 mV (both runs schematic, `signoff sim`, gmin 1e-15 S, before the idle start state).
