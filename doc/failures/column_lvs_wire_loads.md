# Column LVS: estimated wire loads in the schematic

## Symptom

The drawn column passed DRC and extraction, but signoff's LVS failed with "the schematic holds ideal
elements, which can't be drawn: cwbl, cwvdd, cwgnd".

## Cause

The column schematic carries three capacitors (6 fF each on bl, vvdd and vgnd) that estimate the wiring
of the column for benches that simulate the schematic. A drawn block is compared device for device, and
the extracted netlist already holds the real wiring capacitance.

## Fix

The estimated wire loads must leave the column schematic once its layout replaces it in the macro's
configuration. Against a copy of the schematic without the three capacitors the layout matches: 118 devices,
with every width and length as in the schematic after the fingers of the wide header (5 of 4 um) and of the
virGND hold diode (5 of 14 um) are merged.
