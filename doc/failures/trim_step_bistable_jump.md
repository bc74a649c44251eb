# Trim slice latch flipped within one integration step

## Symptom

Twice a trim sample at fs (0.55 V, 70 C) lost a stored state while clk was low and no pin or enable moved.
In fs sample 6 of a run on an earlier timing block, dout, held at 0 by its keeper after a read of 0, rose to VDD
5.4 us after the falling clk edge, and the read of 0 was booked as 1 (``/tmp/s5/n_fs6``). With the column I/O
changed for the read of 0 at fast, 70 C, 0.55 V (a bitline sink, not yet in the macro), fs sample 2 lost the 0
of cell 12, which is never accessed, at 46.4 us (``/tmp/s11/d_fs2``). Both runs converged at their operating
point, and both are hand reruns of the trim deck with the sign-off start-up lines.

## Cause

In both runs the flip happens inside one accepted step of the gear method: dout went from 3.5 to 537 mV between
320.84 and 320.92 us, and q of cell 12 from 3.5 to 527 mV between 46.33 and 46.45 us, with every neighbouring
node still. The same decks with the largest step cut from 0.2 to 0.05 us kept dout at 3.5 mV and the cell at
3.5 mV to the end (``/tmp/s5/n_fs6b``, ``/tmp/s11/d_fs2b``). The flip is the solver's, a Newton solution on the
other side of a latch within a long step, not the circuit's.

## Fix

Not fixed. The 0.05 us step costs about 40% more CPU a sample (60 against 43 s on fs sample 2, idle machine),
which the sign-off budget of two cores cannot take as it stands. No such flip occurred in the 97 trim runs of
the sign-off run of commit 336cbc2. Until the deck is changed, a trim miss at a hot corner that shows a stored
node jumping within one step must be rerun with the smaller step before it is taken as the design's.
