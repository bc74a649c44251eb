# Hold SNM lost at fs with short pull-ups

With pull-ups of pfet_01v8 at l 0.15 the hold SNM at fs (0.55 V, 70 C) was 8 to 20 mV on the nominal cell, while sf gave 70 to 100 mV. The off pull-up leaks through drain-induced barrier lowering at 70 C, so the low output of each half cell sat 30 mV above virGND and the trip point moved to 0.38 V on a 0.35 V cell supply. Widening or narrowing the pull-up did not help.

Fix: pull-up length 0.18 um (l 0.25 over-corrected, with sf falling to 37 mV). The nominal SNM is then 70 to 80 mV at sf and fs and 170 mV or more at tt.
