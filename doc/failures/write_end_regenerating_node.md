# Write replicas sensed on the nodes that regenerate

## Symptom

The write of 1 at sf was ended by the falling clk edge. wflip rose 15.1 us after the edge, although the replica
written with 1 had wrq at half VDD at 8.1 us (periph_timing, sf, schematic, timing nodes saved).

## Cause

wflip was a nor on wrqb and zrq. wrqb is the node that follows once the replica regenerates, and it falls only to
the raised wvgnd of the narrow footer. At sf it crossed half VDD 5.5 us after wrq rose, and at slow 3 us after.

## Fix

wflip is a nor on zrq and on wrqn, a small inverter on wrq, so both inputs are the written nodes, which move as the
cells of the column do. The write of 1 now ends by itself 10.3 us after the edge at sf and 8.4 us at slow, with
write margins of 1.0 us at sf and 1.7 us at slow (periph_timing, slow and sf, schematic).

The written nodes in turn ended writes that a slow mismatch cell lost (doc/failures/write_pulse_mismatch_cell.md).
wflip is again taken from the nodes that regenerate, now through a nor with a long nfet on wrqb,
which rises once wrqb is near the raised wvgnd, and zrqb through an inverter with a wide nfet, so that the write of 1 at sf ends on the replica 15.45 us after the edge, before the falling clk edge would end it.
