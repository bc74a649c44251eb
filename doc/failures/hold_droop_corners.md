# Hold droop outside 50 to 120 mV at most corners

## Symptom

With the wide header at 6 um (l 0.15), the wide footer at 24 um (l 0.5) and the narrow pair carrying the rails in hold, the droops of a column with mixed data were in the window only at tt (68 and 90 mV). virVDD drooped 149 mV at slow and 154 mV at sf, and virGND rose 154 to 198 mV at fast and only 49 mV at fs.

## Cause

The narrow pair followed the log of the NMOS to PMOS leakage ratio, and the simulator's gmin of 1 pS across every junction outweighed the column's leakage at 0 C. After the narrow pair was switched off in hold and gmin set to 1e-18 S, three further causes showed in column_hold (schematic, every corner):

- The access PMOS at l 0.15 leaked from q of every cell holding 1 into the bitline at VSS, so an all-ones column drooped 40 to 50 mV more on virVDD than an all-zeros column at tt and fs (96 against 55 mV at tt).
- The off PMOS stack on the wide footer's gate (l 0.15) leaked about 2.7 nA into virGND through the hold switch at fast, which alone lifted virGND to 188 mV.
- At 70 C and at the slow corner the cells' pull-up leakage dominates the load on virGND, while at sf the NMOS leakage does, so the wide footer alone set 27 mV at sf and over 140 mV at fs.

## Fix

The access PMOS is 1 um at l 0.18, the footer gate stack is l 0.25, and each rail in hold is carried by two diodes of opposite type sized from the measured loads: the wide header (20 um, l 0.18) with an nfet_01v8_lvt hold diode (3 um, l 0.5) on virVDD, and a minimum wide footer (0.42 um, l 0.5) with a PMOS hold diode (70 um, l 0.18, in the narrow footer's well) on virGND.

| Corner | virVDD droop, ones / zeros | virGND droop, ones / zeros |
|---|---|---|
| tt | 88.6 / 81.1 mV | 84.8 / 82.1 mV |
| slow | 101.8 / 97.8 mV | 107.8 / 96.1 mV |
| fast | 104.7 / 98.6 mV | 93.8 / 95.1 mV |
| sf | 105.7 / 97.9 mV | 68.7 / 27.4 mV |
| fs | 100.4 / 94.4 mV | 76.5 / 78.1 mV |

The figures come from column_hold (schematic, vnwp from a bench source through 1 kOhm). Changing gmin from 1e-18 S to 1e-19 S moves no droop by more than 0.01 mV.

## Hold load and wider xfhold

With the access nmos at l 1 and the well bias block in column_hold (two columns of well load, schematic, xfhold at 70 um), vnwp sits 275 mV below VDD at slow, 308 mV at sf, 118 mV at fs, 264 mV at tt and 209 mV at fast. The all-zeros column's virGND at sf then stayed at 27.8 mV, because its cells' q nodes sit on virGND and their access nmos, with the bitline at VSS, drain the rail together with the footer. tt virGND was 117.6 mV, and the drawn column went over 120 mV there (doc/failures/column_hold_drawn_window.md).

Earlier changes to the cell did not close it. An access nmos of l 2 gave 39 mV. A pull-down of 2.5 um with the access at l 2 and the virVDD hold diode at 8 um gave 56 to 117 mV on every rail at every corner (column_hold, schematic), but then a write of 1 no longer completed at sf (virGND peaked at 227 mV and q never flipped in column_write at any code) and took 14.7 us at slow, longer than the pulse. Leaving the bitline floating in hold would remove the access path, but that changes the access cycle and the timing block.

virGND now also carries a hold load (xfload, nfet_01v8 of 36 um at l 0.5 from VDD, gate and source on virGND) that leaks like the cells' pull-downs, and xfhold is 120 um. column_hold (schematic, well bias block, gmin 1e-18 S) gives:

| Corner | virVDD droop, ones / zeros | virGND droop, ones / zeros |
|---|---|---|
| tt | 91.3 / 86.7 mV | 104.1 / 103.9 mV |
| slow | 96.8 / 91.9 mV | 101.9 / 93.1 mV |
| fast | 104.4 / 98.3 mV | 90.6 / 92.1 mV |
| sf | 106.7 / 98.7 mV | 90.8 / 63.6 mV |
| fs | 100.5 / 94.6 mV | 63.0 / 64.6 mV |

No cell loses its state at any corner, and a tenth of the gmin moves no droop by more than 0.01 mV. The whole-macro standby bench has not been run on these rails.
