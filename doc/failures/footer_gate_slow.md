# Wide footer too slow to switch

A 40 um by 0.5 um wide footer has about 160 fF of gate. Its minimum gate switches took 1.2 us at tt to turn it off for a write and about 25 us at the slow corner to turn it back on, so writes were decided by the footer's slow turn-off rather than by ftb, and virGND stayed 0.1 to 0.17 V high into the next access.

The footer is now 24 um (about 100 fF), turned off by a 4 um l 0.5 nmos in about 0.5 us at the slow corner. Its 1.5 um pmos stack still needs about 7 us there to bring the gate back to 0.37 V. A 6 um stack did it in 2 us but leaked into virGND in hold at 70 C. Recovery at the slow corner remains open.

## Status

The hold droop now sets the wide footer at 0.42 um (l 0.5), with a gate of a few femtofarads, and its gate switches at 0.42 um and 1 um at l 0.25 (see the hold droop note). Its turn-on after a write at the slow corner has not been measured since.
