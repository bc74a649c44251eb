# Write of 0 ends only with the pulse at the slow corner

With the wider access PMOS (1 um at l 0.18) the write driver's pull-down, two 1 um nmos at l 0.15 in series, took about 6 us at the slow corner to pull the bitline under a cell holding 1, and the cell flipped only when the pulse ended and virVDD returned (write0_us 12.2 us, virVDD at 391 mV, column_write, slow, schematic).

Both driver nmos are now 4 um at l 0.5, the stronger nmos at 0 C. The write of 0 then completes in 1.66 us at slow and 0.24 us at sf (column_write, schematic, every code), and the bitline read of 1 costs about 0.2 us more from the driver's drain capacitance.
