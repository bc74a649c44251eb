# Drawn column: virGND hold droop outside the window at sf and tt

In hold each rail of a column is carried by the wide device as a diode and by a hold diode of the other type, and virGND also carries a hold load (xfload). The droop of each rail must lie between 50 and 120 mV at every corner on the extracted column.

## Symptom

With xfhold at 70 um and no hold load, the drawn column's virGND droop fell outside the window at two corners. column_hold_drawn (rows 0 to 7 holding 1 and rows 8 to 15 holding 0, well bias block, gmin 1e-15 S) gave these figures for the extracted layout and for the schematic of the same column:

| Corner | virVDD, extracted / schematic | virGND, extracted / schematic |
|---|---|---|
| tt | 71.7 / 88.9 mV | 121.6 / 117.4 mV |
| slow | 80.5 / 95.1 mV | 99.3 / 94.1 mV |
| fast | 81.7 / 100.9 mV | 113.0 / 109.6 mV |
| sf | 96.3 / 104.2 mV | 47.2 / 45.8 mV |
| fs | 75.0 / 97.3 mV | 84.7 / 81.7 mV |

No cell lost its state, and a tenth of the gmin moved no droop by more than 0.5 mV. The schematic missed at sf as well, so the sizes of the rails caused the sf miss, not the layout. The layout lowers the virVDD droop by 8 to 22 mV and raises the virGND droop by 1 to 5 mV, which put tt over the upper limit.

## Cause

The operating point of column_hold_drawn (schematic, xfhold at 70 um) splits the current that leaves virGND as follows:

| Corner | xfoot | access nmos, cells holding 0 | xfdn through xfdio | xfhold |
|---|---|---|---|---|
| tt | 1.19 pA | 0.45 pA | 0.06 pA | 13.3 pA |
| sf | 0.149 pA | 0.254 pA | 0.042 pA | 0.008 pA |
| fs | 1.42 pA | 1.98 pA | 0.24 pA | 1228 pA |

At tt, fast and fs the forward-biased pull-ups lead the load on virGND and xfhold carries nearly all of it, so the droop at tt follows the width of xfhold. At sf the cells' pull-down leakage leads, and it is drained by xfoot, by the access nmos of the cells holding 0 (bitline at VSS) and by the off xfdn through the hold switch, all of them nmos. xfhold carries 2% there, so no size of xfhold or xfdio lifts sf. The narrow kit nmos make this worse, because at l 0.5 the kit's nfet_01v8 leaks 135 fA per um at 0.42 um but 24 fA per um from 2 to 30 um (sf, 0 C, 0.5 V on the drain, single device), so the minimum footer and the access devices are strong for their width.

## Fix

virGND gets a hold load (xfload), an nmos of 36 um at l 0.5 from VDD with its gate and source on virGND. It leaks like one more set of the cells' pull-downs, so it lifts sf and barely moves the corners that the pull-ups lead. xfhold goes from 70 to 120 um, which brings tt down. The header side, the wide pair and the narrow pair are unchanged.

xfload keeps a gate-source voltage of 0 in every mode. Outside hold virGND sits at VSS or rises during a write, so the device passes only its off current, picoamperes against the microamperes of a write.

In the layout xfload is a row of three fingers in the VSS well below the narrow footer's well, and xfhold now comes before xpfoot in that well. xfhold's fingers are 24 um long, and with its tap at the bottom alone the top of its diffusion was more than 15 um from an n-tap (LU.3, six errors in Magic). The swap puts xpfoot's tap above it. The rails grow from 58.6 to 82.4 um in height (haisram6_column.area_um2 1113.2 from signoff run).

## Attempts

Each line is column_hold_drawn on the schematic at the five corners, with the rails edited in the decks that signoff sim wrote and run by ngspice. The junction areas of the changed devices were left at the kit default in these runs. virGND droop in mV:

| xfload | xfhold | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|
| none | 70 um | 117.4 | 94.1 | 109.6 | 45.8 | 81.7 |
| 2 um, l 0.5 | 70 um | 117.5 | 92.9 | 109.6 | 47.9 | 81.8 |
| 5 um, l 0.5 | 70 um | 117.7 | 94.1 | 109.7 | 51.3 | 81.8 |
| 10 um, l 0.5 | 70 um | 118.0 | 96.6 | 109.7 | 58.0 | 81.8 |
| 20 um, l 0.5 | 70 um | 118.5 | 100.6 | 109.9 | 67.5 | 81.9 |
| none | 100 um | 107.3 | 86.4 | 97.3 | 44.9 | 69.7 |
| none | 140 um | 97.5 | 80.1 | 85.6 | 44.4 | 58.7 |
| 12 um, l 0.5 | 110 um | 105.2 | 88.5 | 94.1 | 58.9 | 66.6 |
| 12 um, l 0.5 | 130 um | 100.4 | 85.5 | 88.3 | 58.7 | 61.2 |
| 16 um, l 0.5 | 110 um | 105.4 | 90.1 | 94.2 | 62.8 | 66.6 |
| 16 um, l 0.5 | 130 um | 100.6 | 87.1 | 88.4 | 62.5 | 61.2 |
| 30 um, l 0.5 | 120 um | 103.7 | 93.7 | 91.4 | 73.6 | 63.9 |
| 36 um, l 0.5 | 100 um | 109.4 | 98.7 | 97.8 | 77.7 | 70.0 |
| 36 um, l 0.5 | 115 um | 105.3 | 96.3 | 92.9 | 77.4 | 65.4 |
| 36 um, l 0.5 | 110 um | 106.6 | 97.1 | 94.5 | 77.5 | 66.8 |
| 40 um, l 0.5 | 110 um | 106.8 | 98.2 | 94.5 | 79.8 | 66.9 |
| 2 um, l 0.15 | 70 um | 117.6 | 92.5 | 109.7 | 51.9 | 81.8 |
| 4 um, l 0.15 | 70 um | 118.0 | 94.3 | 109.9 | 61.1 | 81.8 |
| 6 um, l 0.15 | 70 um | 117.7 | 94.0 | 109.7 | 52.4 | 81.8 |
| 8 um, l 0.15 | 70 um | 117.5 | 93.4 | 109.6 | 48.0 | 81.8 |
| 8 um, l 0.15 | 120 um | 102.1 | 82.6 | 90.9 | 46.8 | 63.7 |
| 12 um, l 0.15 | 120 um | 102.1 | 83.2 | 90.9 | 48.1 | 63.7 |

A load of 16 um sets the drawn column inside the window, but the all-zeros column of column_hold (schematic) stays at 44.7 mV at sf with it, against 57.9 mV at 30 um and 65.8 mV at 40 um. At l 0.15 the load leaks less as it widens past 4 um, because the kit's nfet_01v8 there gives 73 fA per um at 4 um and 5.6 fA per um at 8 um (sf, 0 C, 0.5 V on the drain), so that length was dropped.

With the full junction areas, xfhold at 110 um and xfload at 36 um gave 71.9 to 111.0 mV on the extracted column (signoff run), with virGND 111.0 mV at tt and 70.7 mV at fs. xfhold at 120 um centres the window better.

## Result

xfhold at 120 um and xfload at 36 um, l 0.5. column_hold_drawn, extracted (signoff run of signoff/haisram6_column.toml) and schematic (signoff sim, --schematic), well bias block as committed:

| Corner | virVDD, extracted / schematic | virGND, extracted / schematic |
|---|---|---|
| tt | 71.9 / 89.2 mV | 108.7 / 104.0 mV |
| slow | 80.5 / 95.1 mV | 100.5 / 97.5 mV |
| fast | 82.4 / 101.6 mV | 95.7 / 91.3 mV |
| sf | 95.5 / 103.3 mV | 78.9 / 78.1 mV |
| fs | 75.5 / 97.9 mV | 68.0 / 63.8 mV |

Every corner gives hold_state_errors 0, and a tenth of the gmin moves no droop by more than 0.5 mV. DRC, LVS and the planted layout fault pass in the same run.

The layout still lowers the virVDD droop by 8 to 22 mV. The drawn fingers share their diffusions, so the junction areas on virVDD are smaller than in the schematic. That is the likely cause, but it has not been separated from the other differences.

The hold SNM keeps its margin on these rails. hold_snm (30 samples, schematic, well bias block) gives a mean minus 3 sigma of 112.4 mV at slow, 127.6 mV at sf and 45.7 mV at fs, against 107.9, 142.2 and 34.2 mV with xfhold at 70 um and no hold load. The lower virGND at fs (60.3 to 69.2 mV over the samples) gives the cell more supply there, while the higher virGND at sf costs 15 mV of a wide margin.
