# Write of 1 does not complete at the cold corners

At the slow corner and at sf (0.55 V, 0 C), with a 12 us pulse, the bitline and q of the written cell reach VDD, but qb stays at or above VDD. The narrow footer pmos is effectively off at 0 C for any ftb, because its source sits about 0.4 V below its n-well, so virGND floats up to 0.17 to 0.21 V on the contention charge and ftb changes nothing. The pull-down that must discharge qb then has about 0.38 V of gate drive and sinks tens of pA. Switching the header gate also lifts virVDD, and with it qb, 40 mV above VDD. When the pulse ends, the cell falls back to 0.

Ending the write pulse (wrp) 3 us before the wordline lets the footer return while the access devices still hold q high. That completed the write at the slow corner in one run and lost it in a rerun that differed only in the saved nodes, so it is a race, and sf still fails.

## Fix

The narrow footer now sits in its own n-well on virGND, the wide header's gate switches and the write driver sit on vnwp, and the header is no longer the cell's only source during the pulse. The write of 1 completes at slow in 2.9 us and at sf in 6.2 us, at every code, with the other 15 cells kept (column_write, schematic, vnwp from a bench source through 1 kOhm). virGND still floats to 87 mV at slow and 165 mV at sf whatever ftb is, which the note on footer control covers.
