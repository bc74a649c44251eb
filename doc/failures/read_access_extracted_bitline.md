# Read access over 5 us on the extracted column

## Symptom

With the drawn column's extracted netlist in the whole macro, read_access missed its 5 us limit at both cold
corners, where the schematic column had met it.

| Corner | Extracted column | Schematic column (CI, commit 64dc895) |
|---|---|---|
| slow | 7.80 us | 4.90 us |
| sf | 6.76 us, read margin 9.84 us | 3.80 us, read margin 12.9 us |

Reads of 1 set the figure. At sf a read of 0 reached dout 2.2 us after the clk edge, a read of 1 6.7 to 6.8 us
after it. The operating points converged (dynamic gmin stepping completed at sf), and no log held
'Transient op started'.

## Cause

The bitline of the drawn column carries 36.8 fF of wiring, against the 6 fF that the schematic estimated. The
drawn column is 196 um tall, where the estimate assumed 16 rows at a 2.8 um pitch (about 50 um), and bl runs
in metal2 beside the virtual rails, which take 12.2 fF (vvdd) and 11.5 fF (vgnd) of it.

A read of 1 from row 0 of one column into its column I/O was rerun by hand at sf (0.55 V, 0 C, vnwp 0.309 V
below VDD, gmin 1e-15 S, rows 1 to 15 holding 0, 3 fF on dout, the sign-off start-up lines in `.spiceinit`
and KLU named in every log). Times are from wl0 rising.

| Column | bl at 0.2 V | bl at 0.4 V | dout at VDD/2 |
|---|---|---|---|
| extracted | 1.81 us | 4.82 us | 5.04 us |
| schematic | 0.81 us | 2.10 us | 2.53 us |
| schematic with 30.75 fF more on bl | 1.64 us | 4.44 us | 4.70 us |

The bitline wiring alone gives 2.2 us of the 2.5 us that the extracted column adds, so the access follows the
bitline's capacitance, charged by the 0.74 nA of a cell holding 1 at sf (`doc/failures/read_slow_bitline.md`).

## Fix

Not mended. The read path needs either a shorter bitline (a denser column layout, or the bitline moved away
from the rails) or more read current. The cells were not changed here.
