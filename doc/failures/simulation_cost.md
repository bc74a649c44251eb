# Simulation cost of the whole macro

The first whole-macro function run at tt spent 13 minutes reading its netlist before the operating point
started, and each whole-macro ngspice run held 4.4 GB. Five of them at once were killed by the kernel for
want of memory. The kit's transistors are subcircuits whose binned models are copied for every instance, so
ngspice's model lookup grows with the square of the device count (800 inverters took 66 s to read) and every
device costs about 0.8 MB. A column slice of 2,300 devices then took about 10 s of CPU for each 30.5 us clock
cycle, about 6 us for each device evaluation.

The following were changed, and each figure was taken on this machine with the schematic:

| Change | Effect |
|---|---|
| `set skywaterpdk` in the sign-off start-up lines | 800 inverters read in 12 s instead of 66 s |
| `option klu` | a 2-cycle slice run in 58 s instead of 107 s |
| maximum time step 1 us instead of 50 ns | 148 instead of 836 time points in the first 40 us of the slice; the function and trim benches went back to 200 ns, because a 1 us step jumped across the end of a write pulse (`write_disturb_tt.md`) |
| wordline drivers of sizes _1 to _4 instead of _2 to _16 | 1,024 fewer devices in the decoder |
| `signoff run -j 5` | five whole-macro runs fit in 24 GB |
| analysis started inside `.control` instead of a `.tran` card | ngspice -b ran a deck's `.tran` card a second time after `.endc`, so every bench had simulated twice |
| trim search step and the rows after it in one run | one operating point less for each sample |

The function bench allows the search 12 cycles, enough for a pass at code 0 or 1, and the sign-off trim bench
writes and reads row 0 on top of the search's row 15. Every bench has a time limit in its configuration, so
a run that does not end in time fails rather than holding up the whole run. The full-length search window
and every row of the slice are left to longer runs, listed in signoff/pending.
