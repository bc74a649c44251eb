# Hold SNM at fs with the well bias block

With vnwp from a bench source 100 mV below VDD, hold_snm at fs (schematic, 30 samples) gives 49.1 to 66.2 mV with a sigma of 4.7 mV, so mean minus 3 sigma is 43.3 mV against 40 mV. With the well bias block in the bench, vnwp sits 118 mV below VDD at fs under the load of one column, and the same run gives 38.2 to 62.7 mV with a sigma of 5.6 mV, so mean minus 3 sigma is 34.2 mV.

The extra forward bias strengthens the pull-ups, which already outdrive the pull-downs at fs. A pull-down of 1.2 um instead of 0.75 um raised the nominal SNM at fs from about 57 to 68 mV (hold_snm, fs, schematic, well bias block), but then the write of 1 at sf took 14.3 us and completed only after the pulse (column_write, sf, schematic).

Not fixed. Either the well bias at fs must stay near 100 mV with the macro's load, or the array and its replicas go back to VDD together, which costs the read current at the cold corners.
