# Weak column's dout lost at fast under the trapezoidal rule

## Symptom

periph_timing at fast (schematic, default trapezoidal rule) read row 10 at pd 1 as 0 on the weak column, one
error in the bench. dout of that column had reached 0.66 V and its keeper node about 0 V 40 ns before kon rose,
then fell to 0.15 V while rde was still high, and the keeper held the 0.

## Cause

Not settled. dout and keep alternated by 30 to 40 mV from one step to the next before the end of the read, the
ringing of the trapezoidal rule that doc/failures/dout_keeper_trapezoidal.md describes, and the replica crossed
only 20 to 50 ns after the weak column's dout and keeper had settled, so the read ended inside that ringing. The
lone column I/O of column_keeper held both reads at every corner with the trapezoidal rule at a 0.2 us step.

## Fix

periph_timing integrates with the gear method, as the whole-macro decks do. At fast and fs it then gives no
error, with a read margin on the weak column of 20 ns at fast and 43 ns at fs at pd 0 (periph_timing, fast
and fs, schematic, gear). The margin at the hot corners is thin, and the replica bitline may need more load
there.
