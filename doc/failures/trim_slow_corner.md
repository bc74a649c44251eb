# Trim search: kit cells too slow at the slow corner

## Cause

At the slow corner (ss, 0.55 V, 0 C) every PMOS of the sky130_fd_sc_hd cells is hvt and conducts a fraction of a nanoampere. With the n-wells on VDD, a rising cell output needed 10 to 16 us to come within 10% of VDD. A lone sky130_fd_sc_hd__dfxtp_1 clocked at 32.768 kHz at this corner, with its data input toggling every second period, set its output only 173 us after the first edge that should have set it, and never cleared it again within 500 us. A flip-flop built from six kit NAND gates failed the same way, because its clocked NAND outputs must rise back to VDD during the low half of the clock and took about 16 us to do so.

In the trim_timing bench at this corner the search built from dfxtp_1 never completed (trim_done stayed low and trim_code at 2), and the same held at sf. settle_us printed the whole period (30.52 us).

## Fix

Every n-well of the search, with the VPB pin of every cell, now sits on vnwp, and the registers are built from kit NAND gates by the synthesis mapping, with one NAND or inverter between registers. The lone register in the trim_register bench captured both values on vnwp from the well bias block (schematic):

| Corner | Well bias | q rise, 50% | q fall, 50% | q within 10% of the rail |
|---|---|---|---|---|
| slow | 0.21 V | 3.2 us | 6.8 us | 7.4 us |
| sf | 0.24 V | 3.6 us | 6.3 us | 7.9 us |

The whole search in the trim_timing bench (schematic, FIRST_PASS 3) found code 4 and raised trim_done at every corner run:

| Corner | Wells | Well bias | settle_us | latch_settle_us |
|---|---|---|---|---|
| slow | well bias block | 0.17 V | 14.81 | 1.65 |
| slow | bench source | 0.32 V | 8.90 | 1.42 |
| sf | well bias block | 0.18 V | 25.32 | 5.32 |
| sf | bench source | 0.33 V | 9.02 | 1.01 |
| tt | well bias block | 0.21 V | 1.16 | 0.09 |

The search meets trim_settle at slow with 0.4 us to spare on the bias that the well bias block gives today, about half of the 0.25 to 0.35 V that the cold corners are meant to have.
