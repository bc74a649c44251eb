# Whole-macro runs outgrow five jobs

## Symptom

A sign-off run of the macro with five jobs was stopped by the kernel's out-of-memory killer two minutes in.
Each whole-macro ngspice run (function, read_access) held about 6.2 GB, against 3.7 GB before the revision,
and five of them with a block bench beside them exceed the machine's 24 GB.

## Cause

The kit's transistor subcircuits give every instance its own model card (their threshold terms depend on
the instance's size and mismatch), so memory grows with the device count. The revision added the larger
wordline drivers (768 to 1664 devices in the decoder), the search's NAND-built registers (556 cells) and the
two write replicas.

## Fix

In part. Each kit device instance carries its own copies of the kit's binned model cards, about 0.8 MB in
ngspice whatever its size. scripts/kit_junctions.py now writes the parallel fingers of a kit cell (same gate,
body, size and diffusion nets) as one device with m and mult set to their count, so an inv_16 is two
devices instead of 32. A merged inv_16 gives the same delay as its 16 fingers to four digits (ss, 0 C,
0.55 V, 200 fF), since m copies the finger and mult scales the mismatch draw as for that many fingers. The
macro falls from 8611 kit and custom devices to about 6030, and a whole-macro function run at slow or tt
(signoff sim, schematic) now holds 4.47 GB. Five such runs still exceed the machine's 24 GB, and the
sign-off run starts the function bench at all five corners first. So the whole-macro benches (function,
read_access, standby, average_current and retention) run their generated decks through
benches/macro_run.py, a command bench that holds one of a few file-lock slots while ngspice runs.
hold_ratio, with two arrays and no periphery, stays a plain deck.

A clean-clone CI run with five jobs and four slots held 17 GB while four function runs went at once, but a
job that waits for a slot does nothing, and the sign-off queues the function bench at five corners and
read_access at two before any smaller run. After 58 minutes it had finished the whole-macro runs of the
first rows and 28 of the 97 trim runs, whose runs at slow took 4 to 5.5 minutes each (against about
2.3 at tt), so it would have ended well past the 120-minute limit. The sign-off run therefore uses eight
jobs and three slots (13.5 GB), so that five jobs take the slice and cell runs while the whole-macro runs
wait for a slot.
