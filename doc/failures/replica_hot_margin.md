# Read margin on the weak column thin at the hot corners

## Symptom

At pd 0 the replica bitline ended the read 20 ns after the weak column's dout and keeper had settled at fast and
43 ns after at fs, where the keeper alone takes tens of nanoseconds (periph_timing, fast and fs, schematic, gear).

## Cause

With the 14 um by 14 um capacitor, four replica cells crossed at 0.97 to 1.10 times the weak column's bitline time,
so the whole margin came from the control path after rs, which is short at the hot corners and long at the cold ones.

## Fix

The replica capacitor is 17 um by 17 um and its pre-discharge 10 um. At pd 0 the replica now crosses 1.22 times
the weak column's bitline time at fast, 1.28 at fs, 1.34 at tt and 1.40 to 1.42 at sf and slow. The weak column's
read margin at pd 0 is 46 ns at fast, 0.19 us at fs, 0.59 us at tt, 5.3 us at sf and 6.4 us at slow
(periph_timing, all five corners, schematic). At slow and sf the reads at pd 2 and 3 are now ended by the falling
clk edge, and the latest of the latches reopening and the old row's wlb back up stays at 20.1 us at slow and
20.2 us at sf.
