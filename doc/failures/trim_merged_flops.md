# Trim search: merged flip-flops and shared output nets

## Cause

Yosys merges flip-flops whose inputs are identical. The eight odd bits of din, and the eight even bits, therefore came from one flip-flop each, and the gate-level netlist joined their ports with assign statements. A SPICE subcircuit cannot join two of its ports without a device between them, so the netlist could not be converted. Constant flip-flops (addr) are removed even when marked.

## Fix

The synthesis script marks every register with the keep attribute before synthesis, which stops the merge, so each output bit has its own flip-flop. addr is a constant and is driven by one sky130_fd_sc_hd__conb_1 tie cell per bit. The converter rejects an assign that would join two ports or a port and a supply.
