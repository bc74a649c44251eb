# Write of 0 ended before the cell flips at fs

## Symptom

At fs (0.55 V, 70 C) two of four mismatch samples of the trim slice failed on a write of 0. Sample 2 found code 1 on
row 15, wrote 1 into row 0 and read it back, and then lost the write of 0 that restores row 0 (2 errors: the read
of 0 and the cell at the end). Sample 4 found no code, because every read of 0 on row 15 returned 1 at every code
(trim_code 7). The operating point converged in both. (trim, fs samples 2 and 4, schematic,
``/tmp/bench/nc_fs/spec/trim/fs_sample_2`` and ``fs_sample_4``, sample 2 rerun by hand with the sign-off start-up
lines and the column nodes saved in ``/tmp/bench/diag_fs2``.)

## Cause

In the rerun the write of 0 into row 0 (rising edge at 274.7 us) ran as follows:

| Time (us) | go | virVDD | virGND | q | qb |
|---|---|---|---|---|---|
| 274.91 | 552 mV | 552 mV | 5 mV | 552 mV | 5 mV |
| 275.16 | 550 mV | 523 mV | 2 mV | 516 mV | 1 mV |
| 275.41 | 550 mV | 401 mV | -12 mV | 350 mV | -22 mV |
| 275.66 | 285 mV | 334 mV | -18 mV | 205 mV | -40 mV |
| 275.91 | 0 | 382 mV | -13 mV | 363 mV | 31 mV |
| 276.16 | 0 | 550 mV | 10 mV | 550 mV | 10 mV |

The write replicas flipped and ended go about 0.9 us after it rose, while q of this cell was still at 205 mV and
qb had not begun to rise. Once wrp fell, virVDD returned and the cell went back to 1. The write of 1 into the same
cell earlier in the run completed in 0.5 us. The replicas time the write of 0 by their own cells, so a cell whose
pull-up is strong against the bitline under mismatch is left unwritten.

## Fix

Not fixed, since the timing block and the cells are outside the bench. The write pulse at fs must cover the slowest
cell's write of 0 with mismatch (a longer replica delay or a weaker replica pull-up), and a trimmed_write run of 16
samples at fs will show how often it falls short.

## Attempts

1. wflip taken from the regenerated node of the replica written with 0 (zrqb through an inverter with a
   narrow nfet, so it waits until zrqb is well past half VDD) in place of its written node zrq. In
   periph_timing (schematic, `signoff sim` on a scratch configuration) no write pulse then ended by itself at
   fs (the replica's flip was booked at the whole period, write margin -14.9 us) nor at slow (replica flip at
   20.3 us, write margin -3.1 us), because zrqb rises only to the drooped virVDD of the replica's narrow
   header, below that inverter's threshold. Reverted. On the final timing block (replicas sensed on the written
   nodes) the trim bench at fs (4 samples, schematic, `signoff sim`) wrote on samples 1, 3 and 4, and sample
   2 found no code (trim_code 7). The draws differ from the runs above, since the decoder's devices changed
   ahead of the blocks in the netlist.
