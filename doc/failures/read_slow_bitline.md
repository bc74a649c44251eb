# Read too slow at the slow corner

A cell holding 1 charges the bitline (about 20 fF) with 1.8 nA at the slow corner and 0.74 nA at sf. The sense inverter has a dc threshold of 0.19 V at the slow corner, but there its nmos sinks only a few pA until the bitline passes about 0.4 V, so the sense output falls about 5 us after the wordline, and dout follows 0.7 us later. That is over the 5 us read access on its own.

A shorter pull-up (l 0.15) gave 2.7 nA but lost the hold SNM at fs.

## Fix

With every n-well on vnwp (0.3 V below VDD at the cold corners) and the access PMOS at 1 um and l 0.18, the bitline crosses the sense threshold 1.85 us after wlb falls at slow and 2.68 us at sf, and dout crosses 50% at 2.03 us and 2.96 us (column_write, schematic, vnwp from a bench source through 1 kOhm). With 0.5 us from clk to wlb the read takes about 2.5 us at slow and 3.5 us at sf against 5 us.
