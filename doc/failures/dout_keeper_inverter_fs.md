# dout keeper inverter too slow at fs

## Symptom

At fs (0.55 V, 70 C) the trim bench found no code on sample 2: every read returned 0 (trim, fs sample 2,
schematic, ``/tmp/s1/trim_fs``).

## Cause

In a rerun with the column I/O nodes saved (``/tmp/s1/d_fs2``) the cell of row 15 held 1 and dout reached VDD
0.1 us after the bitline, but keep, the keeper's own inverter on dout, fell only from 565 to 507 mV in the 0.7 us
before the pulse ended. When kon rose and rde fell the keeper held the old 0 and pulled dout back to ground. The
keeper inverter's nmos was 0.42 um at l 0.15, the weak length of the kit's nmos below 0.6 V, and this sample drew a
high threshold for it.

## Fix

The keeper inverter's nmos is 0.84 um at l 0.5. In the same rerun keep fell to 24 mV within 0.05 us of dout
(``/tmp/s5/k_fs2``), and the keeper held the 1 after rde fell. The sample then failed on a write of 0, which
doc/failures/write0_short_pulse_fs.md covers.
