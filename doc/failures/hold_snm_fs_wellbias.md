# Hold SNM at fs with the well bias block

The extra forward bias of the n-wells strengthens the cell's pull-ups, which already outdrive its pull-downs at fs, so the hold SNM at fs falls as the bias rises. The well bias block (doc/failures/wellbias_cold_window.md) now holds vnwp about 74 mV below VDD at fs under the one column of the hold_snm bench, against 118 mV with the first cut. The bench's column carries far less junction current than the macro's wells, so its bias sits about 10 mV above the 64.3 mV of the wellbias bench at fs.

| Corner | well_bias_mv | snm_mv | Mean minus 3 sigma |
|---|---|---|---|
| fs | 70.6 to 76.9 | 59.7 to 84.2 | 55.0 |
| slow | 283.4 to 290.1 | 114.8 to 141.3 | 108.5 |
| sf | 332.6 to 338.7 | 121.1 to 156.1 | 121.5 |

The table comes from hold_snm (schematic, 30 samples at each corner) on the rails with the vgnd hold load, and the row holds at the three corners run.

## First cut

With vnwp from a bench source 100 mV below VDD, hold_snm at fs (schematic, 30 samples) gave 49.1 to 66.2 mV with a sigma of 4.7 mV, so mean minus 3 sigma was 43.3 mV. With the first-cut block, vnwp sat 118 mV below VDD at fs under one column, and the same run gave 38.2 to 62.7 mV with a sigma of 5.6 mV, so mean minus 3 sigma was 34.2 mV. A pull-down of 1.2 um instead of 0.75 um raised the nominal SNM at fs from about 57 to 68 mV (hold_snm, fs, schematic, well bias block), but then the write of 1 at sf took 14.3 us and completed only after the pulse (column_write, sf, schematic), so the cell keeps its sizes.

## Attempts

Each block below is described in doc/failures/wellbias_cold_window.md. Every figure is mean minus 3 sigma from hold_snm (schematic, 30 samples), with the mean bias under one column beside it.

| Block | Rails | fs bias | fs | slow | sf |
|---|---|---|---|---|---|
| first cut | before the vgnd hold load | 118.3 | 34.2 | 112.4 | 141.6 |
| diode w 5, 21 copies with m, sink l 16 | before the vgnd hold load | 79.0 | 46.0 | 109.2 | 139.9 |
| diode w 5, 28 copies with m, seven lvt sinks | before the vgnd hold load | 78.8 | 41.2 | 102.6 | 141.1 |
| diode w 80, two sinks l 16 in series | before the vgnd hold load | 87.8 | 42.7 | | |
| diode w 250, sink l 16 | before the vgnd hold load | 73.6 | 47.8 | 111.8 | 141.4 |
| first cut | with the vgnd hold load | 118.3 | 45.7 | | 127.6 |
| diode w 250, sink l 16 | with the vgnd hold load | 73.6 | 55.0 | 108.5 | 121.5 |

The vgnd hold load in the rails raised the SNM at fs by 7 to 12 mV, and the lower bias of the new block adds 9 to 14 mV.

Note that the column's cells draw their mismatch after the block's devices, so a block with another number of devices is compared on other draws of the cells. One inert device added to the first cut moved sample 1 at fs from 68.3 to 57.6 mV (hold_snm, fs, schematic), so a few millivolts between two blocks is not a design difference.
