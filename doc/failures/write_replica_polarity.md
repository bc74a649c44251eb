# Write pulse ended by a replica of the fast polarity

## Symptom

The first whole-macro run with the write replica (function, tt, schematic, uic from the stated state) gave
64 errors. Every bit of three writes was lost (row 0 and row 15 in the first pattern, row 1 in the second),
while the write just before or after each of them, to another row, completed. The search ended with
trim_code 4 where the column slice finds code 1, because its own writes failed the same way.

## Cause

The replica was one column copy written with the inverse of its stored bit, so its data alternated from
one write to the next. A write of 0 into the replica flips in about 0.2 us at tt and a write of 1 in about
0.5 us (column_write, tt, schematic). Every second write therefore ended on the fast polarity, before the
written cells holding 0 had taken a 1.

## Fix

Two replicas, one reset to 0 and written with 1, the other reset to 1 and written with 0, both through their
own narrow pair on the same ftb. Each is reset through a pair of 1 um switches on its storage nodes while
pdis holds the bitlines, and the pulse ends once both hold their new bits and wl is up. The slower polarity
differs between corners (1 at slow and sf, 0 at fs), so both are needed.
