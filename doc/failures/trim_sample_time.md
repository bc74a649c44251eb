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
