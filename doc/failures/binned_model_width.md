# Devices wider than the kit's binned models

## Symptom

A testbench that includes the kit's binned library ($PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice,
section tt) stopped while loading the macro with "could not find a valid modelname" on the pull-up diode of
the well bias (`xup`, pfet_01v8, w 250 um, l 0.18 um, one finger). With that device split, the same error
came from the vgnd hold diode of the rails (`xfhold`, pfet_01v8, w 120 um, one finger), first reached through
the write replica rails inside haisram6_timing. The sign-off runs never showed it.

## Cause

The sign-off runs use the kit's continuous models, whose widest bin for pfet_01v8 reaches 1010 um a finger.
The binned library stops at 100 um a finger for pfet_01v8, nfet_01v8 and nfet_01v8_lvt, and ngspice picks a
bin from the width of one finger (w/nf), so a single finger of 120 or 250 um has no model. Lengths from 0.15
to 100 um all have a bin. Every other device of the cells, the kit cells of the decoder, timing block and
trim search, and the extracted column lie within the bins.

## Fix

Both diodes are split into five fingers with the same total width, length and junction areas: `xup` into
fingers of 50 um and `xfhold` into fingers of 24 um, as the rails' layout already drew it. The rails'
drawing now takes the number of fingers from the schematic, so the two cannot drift apart, and the drawn
column is unchanged. The width of a finger still enters the continuous models' size terms, so the figures
move slightly. The table gives the wellbias bench and the column configuration's column_hold bench run on the
schematic (`--schematic`), before and after the split.

| Corner | bias_mv, one finger | bias_mv, five fingers | vgnd droop (mV), one finger | vgnd droop (mV), five fingers |
|---|---|---|---|---|
| tt | 241.25 | 240.79 | 99.51 | 97.89 |
| slow | 278.73 | 278.31 | 99.52 | 98.36 |
| fast | 150.33 | 149.90 | 79.68 | 78.07 |
| sf | 325.70 | 325.31 | 79.47 | 79.30 |
| fs | 64.34 | 63.95 | 53.71 | 52.30 |

The vgnd droop of the extracted column, which already had the five fingers, moved by at most 0.15 mV through
the well bias alone.

`make binned` (scripts/binned_models.py) loads every cell and the extracted column with the binned library
at tt and fails on any error that ngspice reports, so a device with no bin is found before a chip
testbench meets it.
