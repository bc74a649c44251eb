# Trim slice started from ngspice's transient fallback

## Symptom

With the sign-off start-up lines (`set ngbehavior=hsa`, `set skywaterpdk`, `set ng_nomodcheck`, `option klu`) the
search run of the trim slice at slow sample 1 logged failed dynamic and true gmin stepping, failed source
stepping and `Note: Transient op started`, and then ran its search as usual. It printed trim_code 7 and no
error. The verification runs of tt samples 5 and 12 did the same after the search had found code 1, and
failed with 20 and 16 errors, cells of rows that were never written among them. Each fallback also cost
about a minute of CPU before the transient began. (trim, slow and tt, schematic, the bench of commit
9851437 run by hand with signoff's header and start-up lines in /tmp/bench/b_slow1, b_tt5 and b_tt12.)

## Cause

The deck clamped the 16 cells with `.ic` and left every other node to Newton's method. The latches, the
dout keeper, the timing block's stored end state and the write replicas are bistable, and at 0.55 V most
of the slice's nodes are held by picoamperes, so the direct solve did not converge. Gmin stepping starts
again from zero and forgets the clamped states, and ngspice then took the end of a short transient as the
operating point, which leaves bistable nodes near their metastable point. Nothing else in the log or the
exit code shows it.

## Fix

benches/oplog.py fails a run whose log holds `Transient op started` or a failed gmin or source stepping, and
fails a missing or empty log. The trim bench checks its log with it and prints op_converged, the hold_snm,
hold_ratio and wellbias benches run it as their post, and benches/macro_run.py runs it for any deck that is
not a transient from uic.

The slice now starts at rest. Its pins begin at the levels of the idle macro that benches/idle_state.txt
was taken from (address 0, write enable and data low, code 2, pd 0), out of hold, and move to the first
access 1 us later, a whole low phase before the first rising edge. Every idle level of a node that the
slice holds is given, except those of the footer bias and the hold gate, which belong to hold. The stored
cells, both rails, the bitline, every wordline, the latch outputs and the pulse, write, read,
pre-discharge and latch enables are stated, and vnwp starts 0.24 V below VDD.

Given as `.nodeset`, these levels let Newton's method converge directly at slow sample 1 in about 5 s,
where the same deck without them fell back after 67 s. At sf sample 1 they still fell back, also with
`itl1` at 1000. There the replicas' load cells (xrload, xrrow, xwload and xzload in the timing block), which
hold whatever the idle run left in them, flipped or stayed near their metastable point once the node sets
were released. Every level is therefore an `.ic`, so the operating point is solved with every logic node
clamped and only vnwp, the string and the kit cells' inner nodes free. At sf sample 1 that converged
through dynamic gmin stepping in 13 s of CPU, and the bench accepts a gmin stepping that completes.

With the fix, slow sample 1 still finds no code (trim_code 7). Every read of 1 returns 0 V with the
operating point converged, as in review item 23, so that result is the design's and not the simulator's.
