# Replica bitline too fast at pd 0

With a 12 um by 12 um MIM capacitor on the replica bitline, four replica cells crossed the sense threshold only 1.9 times later than one cell on a real column at tt (periph_timing, schematic). A cell whose thresholds sit 35 mV high conducts about 2.7 times less in subthreshold, so the shortest pulse did not cover it. The real column carries more capacitance than the first estimate (its 16 cells, the column I/O and the wire). A 19 um capacitor overshot to 7 times once the cell's pull-up moved to l 0.18. The capacitor is now 14 um by 14 um, which gives 4.0 times the real bitline time at pd 0 and tt (replica crossing at 1.15 us after clk against 0.32 us, both counted from wlb at 0.05 us).
