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

The write replicas are now sensed on the nodes that regenerate (doc/failures/write_pulse_mismatch_cell.md). A
rerun of the sample above (fs sample 11 of the run below) showed a second fault behind the first: the nor on zrq
had 4 um pfets against a 0.42 um nfet, so it tripped at about 0.36 V of zrq, while the replica itself was still
far from flipping (zrqb at -30 mV), and zrq went back to VDD after the pulse. At fs the write pulse is now 2.9 us
long against 1.0 us before, with a write margin of 0.61 us (periph_timing, fs, schematic, ``/tmp/s7/pt_fs``).

## Attempts

The runs of attempts 2 and 3 are trim samples rerun by hand with the sign-off start-up lines and the timing block
of each attempt in place of the netlist's (schematic, ``/tmp/s3``, ``/tmp/s4``), and periph_timing at slow, sf and
fs with the timing nodes saved (``signoff sim`` on a scratch configuration, schematic). The samples are those of
the trim run of the stored end-state cycle (``/tmp/s1/trim_*``), in which fs samples 2, 6, 7, 11 and 15 failed.
Each attempt kept the number and order of the timing block's devices, so that the column's mismatch draws stay
those of the same sample.

1. wflip taken from the regenerated node of the replica written with 0 (zrqb through an inverter with a
   narrow nfet, so it waits until zrqb is well past half VDD) in place of its written node zrq. In
   periph_timing (schematic, `signoff sim` on a scratch configuration) no write pulse then ended by itself at
   fs (the replica's flip was booked at the whole period, write margin -14.9 us) nor at slow (replica flip at
   20.3 us, write margin -3.1 us), because zrqb rises only to the drooped virVDD of the replica's narrow
   header, below that inverter's threshold. Reverted. On the final timing block (replicas sensed on the written
   nodes) the trim bench at fs (4 samples, schematic, `signoff sim`) wrote on samples 1, 3 and 4, and sample
   2 found no code (trim_code 7). The draws differ from the runs above, since the decoder's devices changed
   ahead of the blocks in the netlist.
2. Replicas made weaker than the cell (the pull-down of wrq 1.1 um and the pull-up of zrq 2.2 um, 1.5 times the
   cell's), the nor on zrq with a 1.5 um nfet and 1.5 um pfets, and wrqn from an inverter with a 1 um pfet. fs
   sample 11 then wrote, and with the keeper fix of doc/failures/dout_keeper_inverter_fs.md the trim bench at fs
   wrote on 14 of 16 samples (``/tmp/s6/trim_fs``). Sample 15 still lost the write of 0 into row 0, and at sf
   sample 5 still lost its write of 1, because at sf the write of 1 waits on the other node of the cell, which a
   stronger pull-down of wrq hardly slows (write pulse 10.50 us against 10.34 us). At slow the write pulse grew
   from 8.4 to 10.6 us. Replaced by attempt 3.
3. As attempt 2, with wflip taken from the regenerated nodes (a nor with a long nfet on wrqb, and zrqb through an
   inverter with a wide nfet). sf sample 5 and tt sample 6 then wrote, but at sf the write pulses ran to the
   falling clk edge (15.9 us, the replica written with 1 flipping at 16.1 us) and the write closed 20.67 us
   after the edge. The weaker replicas add nothing that the regenerated nodes do not already wait for, so the
   committed block keeps the regenerated nodes with plain replica cells: its write pulses end on the replicas at
   11.96 us at slow, 15.45 us at sf (1.56 us after wflip, where a pulse left to the falling clk edge ended at
   15.9 us in attempt 3) and 2.92 us at fs, and writes close by 16.8 us at slow and 20.2 us at sf
   (``/tmp/s7/pt_*``).
