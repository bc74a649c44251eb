# Whole-macro benches at the cold corners start with vnwp far from its level

## Symptom

On the revised macro the function bench at slow and sf read every 1 as 0 and the search never ended. A run
at slow that saved the timing and well nodes (function, slow, schematic, `signoff sim`) showed vnwp at
0.59 V one nanosecond into the transient, against the `.ic` of VDD minus 0.24 V (0.31 V), and still at
0.41 to 0.43 V, a bias of about 130 mV, through the first three cycles. The search's `own` and `trim_done`
sat at 0.15 V for the first 40 us, and the timing block left pdis low and the pulse high after the first
edge.

## Cause

The transient starts with `uic` from a stated state that gave initial conditions to the cells, rails,
bitlines, wordlines and enables only. Every other node started at 0 V. In the first nanosecond the kit
cells' outputs and internal nodes that settle at VDD charged up, and their junction and gate capacitance
to the n-wells lifted vnwp by about 0.28 V. At 0 C the well bias carries picoamperes, so vnwp took the
whole bench to fall back (it settles in about 0.6 ms at slow, wellbias bench). The nand registers of the
search started with both nodes of each latch at 0 V, their metastable point, and at slow they had not left
it 25 us later (a 25 us start of the function deck at slow saving every node left 783 nodes between 10 and
90 % of VDD, among them every search output).

## Fix

benches/gen_idle_state.py runs the idle macro at tt with the clock low and trim_start and hold_en high
for 24 us, and writes the level of every node that ends within 10 % of a rail to benches/idle_state.txt
(1002 nodes). `stated_state` in benches/gen_benches.py adds these levels as initial conditions to every
whole-macro deck, except the array's data and rails, the hold enables and vnwp, which each bench sets
itself. `make idle-state` writes the table again after a change of the netlists.

This fixes the registers but not vnwp. With the idle levels, gear and the well bias of the wide diode and
sink, vnwp still stood at about 0.49 V one nanosecond into the function bench at slow and fell only to 0.42
V within four cycles, and the bench gave 73 errors at slow and 40 at sf (sign-off run, schematic). The kit's
transistor models switch on their body resistor network (rbodymod 1), so every MOSFET has internal body
nodes that hold its junction capacitances. ngspice gives no initial condition to those nodes (`.ic` on
them is ignored as a node that does not exist), so with `uic` they start at 0 V, every source junction on
VDD starts forward-biased by the whole supply, and the wells charge towards VDD in the first nanosecond. A
lone pfet_01v8 on a well node with an `.ic` of 0.31 V showed the same thing: 0.86 V after 1 ns with `uic`,
and 0.31 V without it, where ngspice solves the operating point with the `.ic` nodes clamped.

## Open

With every node given its idle level, the operating point is no longer the whole-macro solve that failed
before (`function_slow_operating_point.md`). Without `uic` the function bench at slow reached its
transient with vnwp at 0.31 V within nine minutes of its start (schematic, `signoff sim`,
stopped before its end to free memory for a sign-off run). The whole-macro benches still start with `uic`,
until a full run at each corner shows the clamped operating point converging within the bench limits.
