# Read margin at sf with the well bias block

With vnwp from a bench source 300 mV below VDD, dout crosses 50% 2.96 us after wlb falls at sf (column_write, sf, schematic), which leaves 1.54 us of the 5 us read access with 0.5 us from clk to wlb. With the well bias block in the bench, vnwp sits 281 mV below VDD at sf and 255 mV at slow under the load of one column, and dout crosses at 3.24 us at sf and 2.57 us at slow. The margin at sf is then 1.26 us, under the 1.5 us wanted.

Not fixed. The read current follows the cold well bias, so the level that the well bias block holds with the macro's load decides this margin.
