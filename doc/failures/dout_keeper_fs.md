# dout keeper loses a 0 at fs

At fs (0.55 V, 70 C) dout rose from 0 to 0.21 V within 1 us with rde low and reached VDD after 17 us, although keep stayed at VDD (column_write, fs, schematic). The keeper's nmos stack of 0.42 um at l 0.15 sank less than the leakage of the off PMOS on dout, since at fs the short nmos is the weak one. The read of 0 was sensed correctly but not held, so read0_ok was 0 at every code.

The keeper's nmos stack is now l 0.5. dout then stays at 6 to 14 mV, and read0_ok is 1 at every code at fs.
