# Write cycle past the next edge and a write into the old row

## Symptom

With the end state in place, the latches reopened 24 to 30 us after the rising edge of a write at slow and
26.3 us after it at sf. At sf the next write, of 0 into row 15, went into row 10, the row written one cycle
before: row10 fell only 0.4 us before the next edge and rw10 3 us after it, so go raised wl10 again
(periph_timing at sf, schematic, with every timing node saved).

## Cause

Four slow stages, each found in the saved nodes:

| Stage | Time | Cause |
|---|---|---|
| rwl down to rwlon down | 7.8 us at sf | the weak pfet of the rwlonb sensor, l 0.5, conducts tens of picoamperes at 0 C |
| both write replicas flipped to wflip | 4.4 us at slow | the nand on wrq and zrqb, where zrqb only reaches the drooped zvvdd (0.44 V) |
| go down to wde off | 3 to 5 us at slow | the write driver waited for rwl down, a rising kit stage into the inv_16 |
| row select deselected | 7.2 us at sf | rowb up through nand4_1, then rwb up through nand2_2 (and2_2 at first, 9.5 us to rise at slow) |

## Fix

rwlonb has an l 0.15 pfet and rwlon a 2 um nfet. wflip is a nor on wrqb and zrq, the nodes that fall to the
drooped vgnd near 0.1 V, where the pfets are almost fully on. wde is wq and go, because the pre-discharge cannot
return before endst, which still waits for rwl down. The row and write select is a nor2_4 on rowb and the
decoder's own complement of wq, so a deselect falls through its nfet, and the wl drivers are nand2_8. The
latest of the latches reopening and the old row's wlb back up is now 20.05 us after the edge at slow and
20.8 us at sf, with no error in four accesses and four reads (periph_timing, slow and sf, schematic).

At sf the nor on the replicas was slower than the nand (wflip 15.1 us after the edge against 10.3 us), so the
write of 1 at sf was ended by the falling clk edge. write_end_regenerating_node.md has the fix.
