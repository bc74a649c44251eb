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

Not fixed yet. The bench must not stop and resume the transient where cells hold data. The search's decision can be
taken inside the circuit instead (the reads sampled at the decision time by a behavioural latch that drives the
selectors), so that the run is one uninterrupted transient. Until then a verification error at a hot corner must be
checked against a run without the pause before it is taken as the design's.
