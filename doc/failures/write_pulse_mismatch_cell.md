# Write of 1 lost by a slow mismatch cell at tt and sf

## Symptom

The trim bench found code 1 and then lost the write of 1 into row 0 on tt sample 6 and sf samples 5 and 6 (2
errors each: the cell after the write and its read), and found no code on sf samples 3, 7 and 8, where every
write of 1 into row 15 was lost at every code (trim, schematic, ``/tmp/s1/trim_tt`` and ``/tmp/s1/trim_sf``,
every operating point converged).

## Cause

Reruns of tt sample 6 and sf samples 3 and 5 with the column and replica nodes saved (``/tmp/s1/d_tt6``,
``/tmp/s1/d_sf5``, ``/tmp/s5/k_sf3``) show the same picture. At tt the replica written with 1 reached VDD and the
pulse ended 0.4 us after it began, while the cell of row 0 had q at 458 mV and qb still at VDD. At sf the pulse
ended 8 us after the edge with q at 503 mV (sample 5) and 530 mV (sample 3), and qb had not begun to fall. In
every case q fell back once the access devices turned off. wflip was taken from the written nodes (wrq past the
low threshold of a small inverter), which cross early, so the pulse covered a cell as fast as the replica and no
slower. During the write of 1 virGND rose by up to 174 mV (code 1, sf) and virVDD followed it to 30 mV above VDD,
which slows the fall of qb further.

## Fix

wflip is taken from the nodes that regenerate: a nor on wrqb, with a long
0.42 um nfet against 2 um pfets, which rises once wrqb is down near the raised wvgnd (wflip crossed half
VDD with wrqb at 82 mV at slow, 198 mV at sf and 80 mV at fs, periph_timing, ``/tmp/s7/pt_*``), and zrqb through an inverter with a 1 um nfet and a long 0.42 um pfet, since zrqb
rises only to the drooped zvvdd. A replica now counts as written once its own latch has turned. tt sample 6 and sf
sample 5 then wrote (hand reruns with the sign-off start-up lines, ``/tmp/s4/t_*``), and the trim bench at sf wrote
on samples 1 to 15 (``/tmp/s7/trim_sf``, sample 16 not run). The write pulse at sf grew from 10.3 to 15.45 us and
the write closes 20.2 us after the edge, against 20.2 us for the slowest read (periph_timing, sf, schematic,
``/tmp/s7/pt_sf``). The attempts on the way are listed in doc/failures/write0_short_pulse_fs.md. virVDD above VDD
is not mended.

In the whole macro the write at sf now sets the cycle: function_cycle is 20.95 us at sf against its limit of
21 us (function, sf, schematic, ``/tmp/s8/function_sf``), where reads set it at 20.65 us before. A nor meant to trip
higher on wrqb (its nfet at l 2 and both pfets at 4 um) ended the write of 1 later, not earlier, at 15.9 us at sf
and 12.8 us at slow (periph_timing, schematic, ``/tmp/s9/pt_*``), perhaps because its larger gates load the replica's own
node, which no rerun checked, and it was not kept. The slow fall of wl (3.5 us at sf, pending as wordline_fall) is the larger part of
what follows the pulse.
