# Well bias at slow just below its window

## Symptom

The wellbias bench (schematic) holds vnwp 242.7 mV below VDD at slow, against 250 to 350 mV wanted at
the cold corners. The other corners are in their windows.

## Cause

At 0 C the well junctions of the macro, not the diode-connected PMOS, carry most of the current into
vnwp, so the cold bias is set by the NMOS of the divider against the junctions. A wider NMOS raises the
bias at every corner by about the same amount. At fast the same change moves vnwp above 200 mV of bias
and the supply current toward the 0.3 uA of the current budget, because the junctions then carry
hundreds of nanoamperes. In operating points with the wellbias bench's load at its first count of
1900 kit diffusions (schematic), nfet_01v8 of w 8 and l 0.5 with the 300 um leakage device gave 250 mV
at slow and 211 mV at fast with 289 nA. nfet_01v8_lvt alone drew up to 1.3 uA at fast, and two of them
stacked left under 30 mV of bias at fs.

## Fix

nfet_01v8 of w 6 and l 1 keeps fast at 198 mV and 257 nA, and slow stays 7 mV short. A pull-up that
grows faster with temperature than the 300 um leakage device would free the NMOS to be wider.
