# Decoder rising stages at the slow and sf corners

Every rising output of a kit cell goes through pfet_01v8_hvt, which conducts about 0.17 nA/um at ss, 0 C and 0.08 nA/um at sf, 0 C. With the loads of this macro the rising stages of the decoder are far slower than a kit inverter into one gate (periph_decoder and periph_drivers, schematic):

| Edge | Cells | slow | sf |
|---|---|---|---|
| clk rising to wlb at 50% | nand3_4, 16 tg pmos and 10 fF | 0.83 us | 0.04 us |
| clk falling to wlb at 90% | nand3_4 | 20 us | 53 us |
| clk rising to wl at 90% | nand4_4 and inv_16, 16 tg nfet of l 0.5 and 10 fF | 12.3 us | not reached in 15 us |
| clk falling to wl at 10% | nand4_4 and inv_16 | 26 us | 35 us |
| new row select at 90% after len | nand4_2 and inv_4 | 19 us | over 30 us |

The row select therefore misses the low phase at slow as well as at sf, a write at sf cannot raise wl within the high phase, and wlb of a finished access is not back at vdd before the next rising edge at sf. No sizing of kit cells closes these edges, because the rise time of a kit cell is held near its self-loaded value (about 4 us at slow and 9 us at sf) even without any external load.

Not fixed. The wordline drivers need a pull-up of pfet_01v8 (about 40 times the current of the hvt device at ss, 0 C), which the rule that the decoder is built from kit cells does not allow. The address latches can also open at the falling clk edge, since a row cannot turn on while clk is low, which gives the row select the whole low phase.
