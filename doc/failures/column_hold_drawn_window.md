# Drawn column: virGND hold droop outside the window at sf and tt

The drawn column's virGND hold droop falls outside the 50 to 120 mV window at two corners. column_hold_drawn (rows 0 to 7 holding 1 and rows 8 to 15 holding 0, well bias block, gmin 1e-15 S) gives the following figures for the extracted layout and for the schematic of the same column:

| Corner | virVDD, extracted / schematic | virGND, extracted / schematic |
|---|---|---|
| tt | 71.7 / 88.9 mV | 121.6 / 117.4 mV |
| slow | 80.5 / 95.1 mV | 99.3 / 94.1 mV |
| fast | 81.7 / 100.9 mV | 113.0 / 109.6 mV |
| sf | 96.3 / 104.2 mV | 47.2 / 45.8 mV |
| fs | 75.0 / 97.3 mV | 84.7 / 81.7 mV |

No cell lost its state, and a tenth of the gmin moves no droop by more than 0.5 mV. The schematic misses at sf as well, so the sizes of the rails cause the sf miss, not the layout. The layout lowers the virVDD droop by 8 to 22 mV and raises the virGND droop by 1 to 4 mV, which puts tt over the upper limit. The drawn fingers share their diffusions, so the junction areas on virVDD are smaller than in the schematic. That is the likely cause of the shift, but it has not been separated from the other differences. Not fixed yet. The rails must be sized against the extracted column.
