# Whole-macro benches at the cold corners start with vnwp far from its level

## Symptom

On the revised macro the function bench at slow and sf read every 1 as 0 and the search never ended. A run
at slow that saved the timing and well nodes (function, slow, schematic, `signoff sim`) showed vnwp at
0.59 V one nanosecond into the transient, against the `.ic` of VDD minus 0.24 V (0.31 V), and still at
0.41 to 0.43 V, a bias of about 130 mV, through the first three cycles. The search's `own` and `trim_done`
sat at 0.15 V for the first 40 us, and the timing block left pdis low and the pulse high after the first
edge.

## Cause

The transient started with `uic` from a stated state that gave initial conditions to the cells, rails,
bitlines, wordlines and enables only. Every other node started at 0 V. In the first nanosecond the kit
cells' outputs and internal nodes that settle at VDD charged up, and their junction and gate capacitance
to the n-wells lifted vnwp by about 0.28 V. At 0 C the well bias carries picoamperes, so vnwp took the
whole bench to fall back (it settles in about 0.6 ms at slow, wellbias bench). The nand registers of the
search started with both nodes of each latch at 0 V, their metastable point, and at slow they had not left
it 25 us later (a 25 us start of the function deck at slow saving every node left 783 nodes between 10 and
90 % of VDD, among them every search output).

Stating the idle level of every node (below) fixed the registers but not vnwp. vnwp still stood at about
0.49 V one nanosecond into the function bench at slow, and the bench gave 73 errors at slow and 40 at sf
(sign-off run, schematic). The kit's transistor models switch on their body resistor network (rbodymod 1),
so every MOSFET has internal body nodes that hold its junction capacitances. ngspice gives no initial
condition to those nodes (`.ic` on them is ignored as a node that does not exist), so with `uic` they start
at 0 V, every source junction on VDD starts forward-biased by the whole supply, and the wells charge
towards VDD in the first nanosecond. A lone pfet_01v8 on a well node with an `.ic` of 0.31 V showed the
same thing: 0.86 V after 1 ns with `uic`, and 0.31 V without it.

## Fix

The function, read_access and average_current benches no longer use `uic`. ngspice solves their operating
point with every stated node clamped at its `.ic`, so the internal body nodes come out of the solve and
nothing charges at the start of the transient. vnwp gets a `.nodeset` only, so the solve puts it at its own
level at each corner instead of one stated level for all five.

The stated nodes are the stored words, both rails of every column at the supply, every bitline at VSS,
every wordline off with the decoder's wl drivers idle, the replica row off, the enables idle with clk low
(`stated_state` in `benches/gen_benches.py`), and every other node at its idle level from
`benches/idle_state.txt`. benches/gen_idle_state.py writes that table from the idle macro at tt with the
clock low and trim_start and hold_en high (24 us from `uic`, every node that ends within 10 % of a rail,
1002 nodes), leaving out the array's data and rails, the hold enables and vnwp, which each bench sets
itself. `make idle-state` writes it again after a change of the netlists, and gen_benches.py refuses a
table that names a node of the top netlist, timing block or decoder that the netlist no longer has.

The operating point converged without gmin or source stepping at tt, slow and sf, within about 5 minutes of
the start, and vnwp stood within 8 mV of its wellbias-bench level at the first edge. The bias falls by a
few millivolts in the first period, while the input latches and the decoder take the pins of the first
access.

| Corner | Bias in the operating point | Bias at the first edge (function) | Bias at the first edge (read_access) | wellbias bench |
|---|---|---|---|---|
| tt | 237.1 mV | 233.2 mV | 230.6 mV | 241.3 mV |
| slow | 273.9 mV | 269.3 mV | 265.3 mV | 278.7 mV |
| sf | 320.0 mV | 318.2 mV | 311.5 mV | 325.7 mV |

The figures come from the function and read_access benches at each corner (schematic, `signoff sim`, run
folders /tmp/macro/function_tt, function_slow, function_sf, read_access_tt, read_access_slow and
read_access_sf). With this start the function bench at sf gave 24 errors, down from 40, and its search
ended with code 1, and read_access at sf read every bit within 2.77 us, where no bit had crossed within the
period before. The errors that remain at slow and sf come from the access cycle (function_cycle_cold.md).
average_current at tt starts with 229.3 mV of bias and draws 0.094 uA (run folder
/tmp/macro/average_current_tt).

A failed operating point would leave latches metastable without an error, so every post of these benches
(`benches/measure.py`) fails and prints no figure when the log shows `Transient op started` or a failed gmin
or source stepping.

## Open

The hold benches (standby, retention) still start from `uic`. They run 0.5 s, so vnwp has settled long
before their figures are taken, and the clamped operating point has not been run on them. The operating
point has not been run at fast and fs either.
