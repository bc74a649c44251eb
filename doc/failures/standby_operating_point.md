# Standby bench stuck in its operating point

## Symptom

In a clean-clone CI run every standby run was still in ngspice's dynamic gmin stepping at its 8-minute
limit, so standby_current, a met row, gave no value and the run failed. A `signoff sim` of the same bench
at fast on this machine, beside four other whole-macro runs, ended at the limit in the same state.

## Cause

The bench asked for the operating point of the whole macro in hold, with the stored words clamped by
`.ic`. It has the same trouble as the function bench at slow (`function_slow_operating_point.md`): too many
weakly held and bistable nodes for Newton's method, and gmin stepping that creeps. Clamping the periphery's
logic nodes as well did not help (direct Newton ran 6 minutes, then gmin stepping), and neither did source
stepping in place of gmin stepping.

## Fix

The standby and retention benches start from the stated state of the other whole-macro benches with the
hold enables asserted (`uic`), so both rails of every column begin at the supply and droop to their hold
levels in a transient of 0.5 s with steps of up to 10 ms. The figures are taken over the last 50 ms, and
the rail slope over that span must be under 1 mV/ms, or the run fails. At fast a `signoff sim` run
of the deck with a 50 ms transient took about a minute and gave the droops that the earlier
operating-point runs gave (23.6 and 60.4 mV on virVDD, 153.0 and 156.7 mV on virGND), and the 0.5 s deck
gave 23.4 to 60.1 mV and 152.5 to 156.4 mV in the clean-clone CI run. At sf the rails still moved 1.8 mV/ms after 50 ms, which set the length of 0.5 s.
hold_ratio keeps its operating point, since the array alone converges in about two minutes.
