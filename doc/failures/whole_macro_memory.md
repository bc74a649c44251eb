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

Not fixed. At 6.2 GB a run, three whole-macro runs fit at once, which puts the sign-off run well beyond the
120-minute limit of CI. Fewer devices (wordline drivers of fewer fingers, replica loads that are not whole
cells) or fewer whole-macro runs are needed before the revision can pass CI.
