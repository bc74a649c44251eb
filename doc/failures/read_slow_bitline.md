# Read too slow at the slow corner

A cell holding 1 charges the bitline (about 20 fF) with 1.8 nA at the slow corner and 0.74 nA at sf. The sense inverter has a dc threshold of 0.19 V at the slow corner, but there its nmos sinks only a few pA until the bitline passes about 0.4 V, so the sense output falls about 5 us after the wordline, and dout follows 0.7 us later. That is over the 5 us read access on its own.

Not fixed. A shorter pull-up (l 0.15) gives 2.7 nA but loses the hold SNM at fs. Both the read current and the sense need another step.
