# Trim search: a loaded register output falls back

## Cause

In the first trim_timing run with nand-built registers (schematic, slow corner, wells on the well bias block), the search never started its second step. The register that samples trim_start (armed) kept armed_n low for the whole run, so the step ring filled with ones and the search ended with trim_done low and trim_code 2. The same run at sf failed the same way.

armed_n was the q_n output of a register whose output gates were nand2_1, and it drove 16 gate inputs. In this register the output pair must flip while clk is high. When clk falls, n3 returns high, and an output pair that has not yet flipped is pulled back to its old state. The trim_register bench with its loads changed (schematic, slow corner, well bias block) shows the margin. With nand2_1 output gates and eight nand4 inputs on each output, q took 20.7 us to fall within 10% of VSS. With nand2_2 output gates and 16 nand4 inputs, the register did not capture 0 at all.

## Fix

The output gates of every register are nand2_2, and nand2_4 in the strong registers, which the search uses for outputs with more than four loads (the step ring, the count, armed, stop, lead, pattern_pass, none_passed and inverse_fail) and for its outputs into the input multiplexer (own, we, din and code). In trim_timing at sf with nand2_2 output gates (schematic, wells on the well bias block), we and din were the slowest signals, 28.3 and 27.7 us after the rising edge, while no register input took more than 24.8 us. armed is built twice, so that each copy drives about eight inputs. In the trim_register bench with nand2_4 output gates, q fell within 10% in 10.3 us with nine nand4 inputs and in 13.9 us with 16 (schematic, slow corner, well bias block).
