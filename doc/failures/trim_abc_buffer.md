# Trim synthesis: abc stops on a library without a buffer

## Cause

The logic between the search's registers is limited to nand2_1, nand3_1, nand4_1 and inverters, and the first synthesis script kept every other kit cell out of the abc mapping with `-dont_use`. With every buffer excluded, abc ended with "ABC failed with status B" and wrote no netlist. The same mapping ran once sky130_fd_sc_hd__buf_1 was left in the library, and abc did not use it.

A wildcard `*and*` in the exclusion list had also matched the nand cells, which left abc with inverters alone.

## Fix

The synthesis script leaves buf_1 in the library and excludes and and or cells by their full prefix. After the mapping, `select -assert-none` stops the flow if any cell other than a nand2_1, nand3_1, nand4_1, an inverter or a search register remains.
