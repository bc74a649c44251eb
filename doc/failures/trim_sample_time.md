# Trim samples ran past their time limit at slow and sf

## Symptom

In sign-off runs every trim sample at slow and sf ended as a time-out at the bench's limit of 3.5 minutes,
so trimmed_write printed no figure at those corners. A sample run by `signoff sim` at slow on an otherwise
idle machine had simulated three codes of the search when it was stopped at the limit.

## Cause

The bench ran one simulation for each code that the search tried. Each began with its own operating point
and carried the rows of the verification after the five accesses of the code, so that a passing code
needed no second run. Where no code passes, as at slow and sf with the present rails, the bench therefore
ran seven simulations of 10 to 11 clock cycles each, about 70 cycles and seven operating points for every
sample, at roughly 6 s of CPU for each cycle of the slice.

## Fix

The search now runs as one simulation, code after code, exactly as the search logic steps through them,
and ngspice pauses after the last read of each code. The run resumes only while a read of that code is
wrong, so it ends at the first passing code. The rows are then written and read with the found code in a
second, short simulation. Where no code passes, the search itself reports the failure (trim_code 7), the
part has no code to write with, and the bench prints write_ok 0 with the margin and ftb of the strongest
code, without a further run. A sample where every code fails now costs 30 cycles in one run instead of
about 70 in seven.

A larger maximum time step was tried on the verification run at tt and did not help: 1 us gave 450 time
points against 1,051 at 200 ns but took 2.65 minutes against 2.27, and 1 us with trtol 1 took 2.89 minutes.
The gear method at 1 us had reached only the first code of the search at sf after the time in which the
trapezoidal run at 200 ns finished all six. The benches keep the trapezoidal method at 200 ns.

Even so, a sample where every code fails took about 6.5 minutes of a five-job sign-off run, and the trim
samples alone would have kept the run past its 120-minute limit (the clean-clone run was stopped after 52
minutes, with 26 of 97 trim runs ended). Two thirds of the slice's CPU time went to the wlb and wl drivers of
the 14 rows that the bench never accesses, whose kit cells switch on every edge of clk and pul. The slice
therefore carries the drivers of the rows that it accesses (row 15 and the verified rows, TRIM_ROWS), keeps
all 16 row selects so that the latches see their whole load, holds each other row's wlb at VDD and wl at VSS
through 1 kOhm, and puts the input capacitance of the left-out nand3_2 and nand4_2 cells (Liberty figures at
1.8 V, which overstate it at 0.55 V) on clk, pul and wq. The decoder of the slice is cut from the netlist that
signoff supplies (`decoder_slice` in `benches/trim.py`), so it follows the block.

The two slices were compared without mismatch on the same accesses. At tt the verification run of row 0
with code 1 gave the same reads within 5 mV and ftb within 1 mV, in 1.06 minutes against 2.5 minutes beside
four other runs. At slow the search gave the same reads of every code (0.2 mV, both failing) and ftb within
2.3 mV. The reduced slice is not equivalent where a write of 1 is marginal, though. In the CI run at tt
without mismatch its search read 0 after every write of 1 to row 15 up to code 4, found code 5 and failed
its verification, while the full slice on the same deck passed code 0 and wrote both rows. With the
lumped capacitors taken off, row 15 passed at code 0 but the write of 1 to row 0 before the search failed.
A write of 1 at tt therefore turns on a few fF of load on clk, pul and wq, which is a weakness of the
rails and the write pulse, not of the bench, and the reduced slice stands in signoff/pending until the
write has margin. Disturb of the other rows by glitches of their own drivers is left to the function
bench, which simulates every driver.
