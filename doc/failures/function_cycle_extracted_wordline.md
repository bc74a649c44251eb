# Access cycle over 21 us at sf on the extracted column

## Symptom

The function bench at sf on the extracted column wrote and read without error (trim_code 1, margin 275 mV)
but printed cycle_us = 24.05 us against the 21 us of function_cycle, where the schematic column gave
20.65 us (CI, commit 64dc895) and 20.95 us on the present write replicas (function, sf, schematic). From the run's waves.raw, in every cycle the accessed row's wlb fell through
90 % of VDD 0.95 us after the clk edge and began to rise (10 %) 16.4 to 16.6 us after it, as on the
schematic, but reached 90 % only 21.6 to 24.1 us after the edge. The latches reopened 17.7 us after the
edge in reads and up to 21.2 us after it in writes. The operating point converged and the log held no
'Transient op started'.

## Cause

Not confirmed by a rerun. The wlb rise from 10 to 90 % takes 5 to 7.4 us, the slow end of a kit pull-up
into a row of access PMOS gates at sf (0.55 V, 0 C). The extracted column carries 1.6 fF of wiring on each
wl and wlb, about 26 fF across the 16 columns, where the array's estimate was 11 fF, so each wlb driver
charges about 15 fF more. The reopening of the latches in writes, which also passed 21 us, has not been
traced yet.

## Fix

Not mended. The next step is the periph_decoder bench at sf with 26 fF of wire on wlb against 11 fF, and
a rerun of the function deck by hand at sf with len and the write replica nodes saved.
