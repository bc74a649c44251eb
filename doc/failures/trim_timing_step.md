# trim_timing bench: run time and print grid

## Cause

The first deck used `.tran 20n` with no step limit. ngspice then limits its internal step to the print step, so 850 us of simulation took more than 10 minutes of CPU at the typical corner. Adding `.options interp` with a 200 ns step limit cut the run time, but the interpolated output rang by tens of volts at every clock edge, and the settling figures taken from it were meaningless.

## Fix

The deck runs `.tran 200n` with a 200 ns step limit and writes the simulator's own time points, which settle.py reads as they are. The edges get short steps from the truncation error control (see the note on the false race at the fast corner for trtol). A run takes about 8.5 minutes of CPU at the typical corner and 7 minutes at the fast corner on a shared machine, above the 5 minute budget.
