# Stored end state too slow at the slow corner

## Symptom

The first cut of the access cycle on a stored end state (endst, arm, go and done as complex gates of minimum
devices) lowered wlb of the read row 8.0 us after the rising edge at slow and ended the first read on the
falling clk edge instead of the replica. The second access never started: done was set again as soon as endst
cleared, so go stayed low, and every later access of the bench was lost (periph_timing, slow, schematic).

## Cause

At ss, 0 C and 0.55 V with the well bias, a pfet_01v8 of 1 um conducts about 51 nA and an nfet_01v8 of 1 um
at l 0.15 about 14 nA, so gates with series nfets and minimum inverters took 0.3 to 2.6 us a stage, and their
slow tails held the next nor gate's series pfets partly off. The replica bitline's 1 um pre-discharge took
11 us to clear its capacitor, and the replica sense inverter (l 0.5 on both devices, as in the column) lifted
rsb only 7 us later at sf, so a stale rs set done at the next edge.

## Fix

The control is built from nor gates with wide nfets, so each falling edge on the path from clk to go has one
nfet. len and pdis are copies of the endst gate, each with its own clr nfet, and go follows ready through two
stages, since its enable (clk and not done) is up long before ready. The replica bitline's pre-discharge is
8 um, and rsb has a reset stack while the bitline is held, as the column's sense node has. clk to wlb is now
3.0 us at slow and 1.7 us at sf, and every access of the bench ends on its replica (periph_timing, slow and sf,
schematic).
