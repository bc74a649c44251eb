# Row select not settled when go starts at slow

## Symptom

At slow sample 3 the trim slice found code 1 on row 15 and then failed its verification with 2 errors. The write
of 1 into row 0 left the cell at 0.06 mV, and the read that followed returned 0. The write and read of 0 and every
other cell were right. The operating point converged. Samples 1, 2 and 4 and the nominal run at slow passed.
(trim, slow sample 3, schematic, ``/tmp/bench/nc_slow/spec/trim/slow_sample_3``, rerun by hand with the sign-off
start-up lines and the decoder nodes saved in ``/tmp/bench/diag_slow3b``.)

## Cause

The first access of the verification moves the address from row 15 to row 0, so every address bit changes. The
latches open when the end state of the previous access is set, and the new row select must settle before the next
rising edge, since go does not wait for it. In the rerun:

| Event | Time (us) |
|---|---|
| end state set, latches open | 200.8 |
| ab0 and ab3 at 50% | 201.9, 202.2 |
| rowb0 (nand4_1) falling through 50% | 209.6 |
| rising clk edge | 213.6 |
| go at 50% | 215.8 |
| row0 (inv_4) rising through 50% | 217.1 |
| rw0 (nor2_4) at 50% and 90% | 219.5, 222.3 |
| wlb0 falling through 50% | 219.7 |
| go falling through 50% (write replicas done) | 223.6 |

rowb0 falls at about 40 mV/us through the stack of four NMOS, and the inv_4 and nor2_4 after it pull up only
once rowb0 is within about 100 mV of VSS. wlx0 (nand2_8 on go and rw0) fell no lower than 215 mV before go ended,
so wl0 never rose (largest 2 mV) and the cell was written by nothing. The write replicas time the pulse from go
alone, so the pulse closed on schedule. The search cannot show this, because it never changes its row, and the
later accesses of the verification stay on row 0.

The slice keeps the macro's load on this path (the removed row selects stay as their Liberty capacitance on the
address latches, and rowb0 drives its own inv_4 and nor2_4), so this is the decoder's timing and not the bench's.

## Fix

Not fixed, since the cells are outside the bench. The address to rw path took 21.5 us from the latches opening,
against 12.8 us from there to the rising edge. go must either wait for the selected row's rw and row, or the row
select must settle within the low phase at slow with mismatch (the nand4_1 and the rising kit stages after it,
as in ``decoder_rising_stages.md``).
