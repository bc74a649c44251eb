# Trim slice cells upset where the run resumes at fast

## Symptom

At fast sample 2 (0.65 V, 70 C) the trim slice found code 1 and failed its verification with 2 errors: cell 3 of
the column, which holds 1 and is never accessed, read 0 after the first write and at the end. (trim, fast sample 2,
schematic, ``/tmp/bench/nc_fast/spec/trim/fast_sample_2``.)

## Cause

The run pauses at 182.11 us to decide code 0 and then resumes. In a rerun with the waves written
(``/tmp/bench/diag_fast2``), the first step after the resume (182.13 to 182.17 us) moved every node of the column
at once while clk was low and no pin moved: virGND rose to 15 mV, vnwp by 6 mV, dout fell from 650 to 24 mV, and
cells 3 and 15 flipped from 1 to 0. Cell 15 was written again in the next cycle, so only cell 3 showed. The same
deck with the alter of the selector removed flipped the same cells (``/tmp/bench/diag_fast2n``), and the same deck
run to 190 us without any pause kept every cell (``/tmp/bench/diag_fast2p``). The upset comes from ngspice's
resume, not from the circuit. At slow sample 3 and fs sample 2 the same resume moved no node.

## Fix

The bench no longer stops and resumes the transient. The search's decision is taken inside the circuit
(`Plan.decision` in `benches/trim.py`). Each read of a code is sampled onto a held node at its measure time,
a behavioural source forms the pass of each code and the first pass, and a switch and a 5 ns ramp hand the
pins to that code's verification at the decision time, where the alter did before. The run ends where a node
rises at the end of the chosen verification (`stop when v(done) > 0.5`), with no resume. See
``doc/trim_bench.rst`` for the nodes.

Fast samples 6 and 2 of the sign-off run `/tmp/s1/trim_fast` were rerun by hand with their header and
netlist (trim, fast, schematic, `/tmp/trimrun/h_fast6` and `/tmp/trimrun/h_fast2`). Both chose code 0 at
182.11 us as before and kept every cell. At sample 6, cells 1 and 5 held 649.9 mV at the checks after the
first write and at the end (0.27 mV in the run that paused), and the sample wrote with 0 errors, 324.71 mV
of margin and 86.57 mV of ftb (86.43 mV before). Sample 2 wrote with 324.73 mV of margin.

The whole bench at fast (`/tmp/trimrun/fast`) agreed with the paused run of the same seeds
(`/tmp/s1/trim_fast`) in trim_code and write_ok on every sample but 6 and 16. Sample 16 had lost five cells
at the same resume (cells 3 and 13 fell, cells 4, 6 and 14 rose) and failed with 10 errors, and it now
writes with 324.63 mV of margin.
