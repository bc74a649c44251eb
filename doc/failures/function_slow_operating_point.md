# Whole-macro benches at slow never reached their transient

## Symptom

The function bench at the slow corner (ss, 0.55 V, 0 C) printed no figure. In a `signoff sim` run on this
machine the operating point spent 11 minutes in ngspice's direct Newton iterations and then entered dynamic
gmin stepping, which had not ended when the run was stopped after 13 minutes. An earlier sign-off run had
stopped it after 28 minutes in the same state.

## Cause

The decks held the stored words with `.ic` and asked ngspice for an operating point with those nodes
clamped. At 0 C and 0.55 V most nodes of the kit cells and of the custom periphery are held by currents of
picoamperes, and the bistable nodes of the latches, keepers and the search's registers have no preferred
state, so the whole-macro Newton solve did not converge and gmin stepping crept along with thousands of
iterations.

## Fix

The function, read_access and average_current benches start their transient with `uic` from a stated
state: the stored words in every cell, both rails of every column at the supply, every bitline at VSS,
every wordline off with the decoder's wl drivers idle, the replica row off, and the pulse, write, read,
pre-discharge and latch enables at their levels with clk low (`stated_state` in `benches/gen_benches.py`).
The other nodes start at 0 V and charge during the first low phase of clk, which lasts a whole period
before the first rising edge. With this start the function bench at slow ran its transient to the end in
11 minutes (schematic, `signoff sim` with four other runs on the machine) and printed its errors. None of
its 13 preloaded rows that the bench never accesses lost a bit, so the start itself disturbs no cell.

The hold benches (standby, hold_ratio, retention) still start from the operating point in hold, because
their figures need the rails settled at their hold levels.

The whole-macro benches with accesses (function, read_access, average_current) have since moved back to an
operating point, with every idle node clamped by its `.ic` and vnwp free, because `uic` left the kit models'
body nodes at 0 V and the wells far from their bias (doc/failures/idle_start_state.md). The clamped operating
point took 4 to 6 minutes at every corner of the function bench in the clean-clone sign-off run of commit
64dc895, and most of the 23 minutes of the read_access deck at sf there, which went through dynamic gmin
stepping.
