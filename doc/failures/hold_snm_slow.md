# Hold SNM misses at the slow corner

## Symptom

On 30 mismatch samples at the slow corner (ss, 0.55 V, 0 C) the hold SNM ranged from 31 to 89 mV, with a mean of 54 mV and a sigma of 18 mV, so mean minus 3 sigma was 0.7 mV against 40 mV. The cell sat on a 0.28 V supply there, because virVDD drooped 125 to 152 mV and virGND rose 65 to 121 mV.

## Cause

The cold droops were partly the simulator's gmin, and the narrow pair set the rails in hold (see the hold droop note).

## Fix

With gmin at 1e-18 S and the rails carried by the wide devices and their hold diodes, the cell sits on about 0.35 V at slow. hold_snm (schematic, 30 samples, vnwp from a bench source through 1 kOhm) gives:

| Corner | snm_mv range | sigma | mean minus 3 sigma |
|---|---|---|---|
| slow | 115.7 to 135.8 mV | 5.6 mV | 107.9 mV |
| fs | 49.1 to 66.2 mV | 4.7 mV | 43.3 mV |
