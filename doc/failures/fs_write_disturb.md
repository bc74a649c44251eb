# Other cells upset by a write at fs

At fs (0.55 V, 70 C) a write of 0 against the fast pull-up pulls virVDD down by 336 mV before the cell flips (7.5 us), and 7 of the 15 other cells of the column lose their data. The narrow nmos header, its source 0.2 to 0.5 V above the substrate, supplies little current to hold virVDD up. ftb has no effect, since the droop is on virVDD.

The narrow nmos header had to carry more current at fs without undoing the hold droop, or the write of 0 had to need less droop.

## Fix

The narrow NMOS header is nfet_01v8_lvt of 4 um at l 0.5. At fs the write of 0 then pulls virVDD down to 317 mV (233 mV of droop) for 0.65 us before the cell flips, and every other cell of the column keeps its data at every code (column_write, fs, schematic).
