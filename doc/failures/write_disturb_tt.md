# Writes of 1 disturb the column at the typical corner

## Symptom

The column slice of the trim bench was run at tt with the row-0 and row-15 sequence of the bench, once for
each footer code at pd = 1 and once for each pd at code 1 (schematic, one run each, maximum step 1 us). Code 3
wrote and read every access and kept all 15 other cells. Code 1 left one error, code 0 several, and code 2
lost every cell of the column, so the outcome did not follow the code in order. In the sign-off run of the
function bench at tt (schematic, maximum step 1 us) the search ended with trim_code 1, but every write of 1
failed and every cell that held 1 had lost it by the end, which gave 104 errors.

## Cause

The maximum time step of 1 us, chosen to save CPU time, let ngspice take one step of about 0.7 us across the
end of a write pulse. Within that step wrp, wl and the wide devices' gates all moved, and every cell of the
column swapped its state, even a cell written with the value it already held. The same slice deck passes
every access and keeps every cell with a maximum step of 200 ns or 50 ns, and with 1 us under the gear
method. Which step lands on which edge shifts with small changes of the deck, which is why the codes showed
no order.

Beneath the artefact lies a real flaw of the rails. During the write pulse both narrow devices are off. The
NMOS header conducts only once virVDD falls a threshold below VDD, but the column's charge pushes virVDD 84 mV
above VDD instead. The PMOS footer needs virGND a threshold above ftb with a body bias of about 0.38 V, and
virGND reaches only 0.22 V. virGND is therefore set by the write current charging a floating node, the
footer code changes nothing (0.216 V peak at code 1 and at code 3), and the written cell is left undecided at
the end of the pulse (q 0.60 V, qb 0.51 V) and flips only when the wide footer returns.

## Fix

The function and trim benches now run with a maximum step of 200 ns. With it the function bench at tt gives
0 errors, and the trim bench at tt without mismatch writes with the found code 1 and with the default code 2. A rails block whose narrow header is a
PMOS switched on by wrpb and whose footer is an NMOS driven by a level that falls as the code rises (vdd - ftb)
wrote and read every access at codes 1 to 5 and pd 0 to 3 in a scratch copy of the slice at tt, with virGND
peaking at 0.03 to 0.15 V and the write completing about 0.75 us into the pulse. That block, the mirrored
footer bias it needs, and the other corners are not built yet.
