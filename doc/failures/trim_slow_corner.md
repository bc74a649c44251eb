# Trim search: kit cells too slow at the slow corner

## Cause

At the slow corner (ss, 0.55 V, 0 C) every PMOS of the sky130_fd_sc_hd cells is hvt and conducts a fraction of a nanoampere. A rising cell output therefore needs 10 to 16 us to come within 10% of VDD, against the planning figure of 4.1 us for the rise of an inv_1. A lone sky130_fd_sc_hd__dfxtp_1 clocked at 32.768 kHz at this corner, with its data input toggling every second period, set its output only 173 us after the first edge that should have set it, and never cleared it again within 500 us. A flip-flop built from six kit NAND gates failed the same way, because its clocked NAND outputs must rise back to VDD during the low half of the clock and took about 16 us to do so.

In the trim_timing bench at this corner the search never completes (trim_done stays low and trim_code stays at 2), and the same holds at sf. Of 133 moves of flip-flop inputs and outputs after a rising edge, 67 settle within 15.25 us and 28 never settle within the period, so settle_us prints the whole period (30.52 us). The latch outputs take up to 23.13 us after the falling edge because their data arrives late.

## Status

Neither the kit flip-flop nor a flip-flop built from kit gates works at this corner, and one rising stage uses most of the half period, so the 15.25 us row is out of reach with sky130_fd_sc_hd cells as far as these runs show. The row stays unmet. Meeting it would need registers and gates built from pfet_01v8 devices like the input latches, which the specification does not allow for the search, or a search clocked more slowly than clk, which changes the row.
