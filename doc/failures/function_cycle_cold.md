# The access cycle does not close at slow and sf in the function bench

## Symptom

With vnwp at its level from the first edge (269.3 mV of bias), the function bench at slow still gave 81
errors (function, slow, schematic, `signoff sim`, run folder /tmp/macro/function_slow). The latch enable
len fell at the first rising edge (30.9 us) and did not rise again until 303 us, so the first write to
row 1 was repeated on each of the next eight edges, rde never rose, and none of the eight reads drove
dout. In all, len stayed low from one edge to the next in 17 of the 32 cycles. The bench printed:

| Figure | slow | sf | tt |
|---|---|---|---|
| errors | 81 | 24 | 0 |
| well_bias_mv | 269.3 | 318.2 | 233.2 |
| reopen_us | 30.518 (a lower bound, the period) | 28.692 | 15.563 |
| wlb_up_us | 20.101 | 21.467 | 2.290 |
| cycle_us | 30.518 | 28.692 | 15.563 |
| unclosed_cycles | 17 | 0 | 0 |
| read_margin_us | -30.518 (8 reads without rde) | -18.450 (2 reads with wrong data) | 1.209 |

The sf and tt figures come from function, schematic, run folders /tmp/macro/function_sf and
/tmp/macro/function_tt. At sf the latches reopened 22 to 29 us after each edge, so in the writes of the
two patterns the next row's wlb fell while the old row's was still low (rows 0 and 1, then 1 and 15, in
one cycle). The reads of row 0 after them returned 0 in the eight bits written with 1. The six reads that
returned the right word had 9.41 us or more between the last dout bit and rde falling.

## Cause

This is review item 23. In today's timing block the latch enable is the NOR of clk and pdisb, and pdisb
returns only once the replica wordline activity has ended, which at slow waits for the replica row's wlb
to be near VDD. The old row's wlb takes about 20 us after the edge to come back to 90 % of VDD, so the
latches stay closed through the low phase, the latched write flag stays high, and every later access
repeats the first. At tt the latches reopen 0.3 us after the falling clk edge.

## Fix

The end of an access is now a stored state in the timing block (doc/blocks.md, Access cycle). It reopens
the latches once the pulse has ended, the replica wl is down and wde and rde are off, and the next edge
waits for the old row's wlb before it starts a pulse. The row function_cycle in signoff/haisram6.toml holds
cycle_us to 21 us at slow and sf. On the new timing block the function bench gave (function, schematic,
`signoff sim`, one run per corner):

| Figure | slow | sf | tt |
|---|---|---|---|
| errors | 0 | 0 | 0 |
| well_bias_mv | 275.1 | 323.4 | 236.4 |
| reopen_us | 19.214 | 21.120 | 1.706 |
| wlb_up_us | 19.351 | 20.687 | 1.571 |
| cycle_us | 19.351 | 21.120 | 1.706 |
| read_margin_us | 11.547 | 10.107 | 0.977 |

At sf the latches reopen 0.12 us later than the row allows, so function_cycle stands in signoff/pending
there, with the first of its attempts recorded here.
