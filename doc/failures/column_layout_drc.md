# Column layout: broken multi-finger devices and a well gap

## Symptom

The first drawn rails block had 461 errors in Magic's full rules, nearly all inside the 70 um hold diode
(licon.2, li.3, poly.2, diff/tap.2). Every device with one finger was clean. Once the rails were clean,
the column of 16 cells with the rails above them had one error, nwell.2a, between the array's n-well and
the rails' n-well.

## Cause

Magic's sky130 device generator measures its own device with `box values` and takes the result as
internal units. The layout script had set `units microns`, so the finger pitch came out about 200 times
too small and the fingers were drawn on top of each other. A single finger has no pitch, which is why the
bit cell was not affected. The generator also shifts the diffusion away from the cell origin when a device
has its gate contact on one side only, so devices placed by origin were off by up to 0.2 um once the pitch
was right.

The array's well ends at the top of row 15 and the rails' vnwp well starts 0.85 um above it. Both are on
vnwp, but nwell.2a asks 1.27 um between any two wells.

## Fix

The script switches to internal units around each generator call and places every device by the centre
of its measured diffusion. Contact columns and gate contacts are read from the generated cell rather than
computed. The array's well is extended across the gap into the rails' well, so the two are one shape.
