# ftb does not move the virGND peak at slow, sf and tt

## Symptom

In column_write (schematic) with the narrow PMOS footer in its own well on virGND, the write of 1 completes at every code, but the peak of virGND does not follow ftb:

| Corner | ftb, code 0 to 5 | virGND peak, write of 1 | write of 1 |
|---|---|---|---|
| slow | 13 to 240 mV | 87.5 mV at every code | 2.9 us |
| sf | 3 to 174 mV | 165.0 mV at every code | 6.2 us |
| tt | 6 to 354 mV | 134.6 mV at every code | 0.71 us |
| fs | 17 to 332 mV | 127 to 235 mV | 0.06 us |
| fast | 2 to 391 mV | 183 to 341 mV | 0.04 us |

## Cause

The footer conducts only once virGND stands about a threshold above ftb, even without body effect. At the cold corners and at tt the contention charge of the written cell lifts virGND to 87 to 165 mV, which is below that point for every level of the string, so virGND is set by the charge of the write and stays there until the pulse ends. An nfet_01v8_lvt footer of 0.42 um at l 0.35 changed the slow peak by less than 0.1 mV.

## Fix

Not fixed. Either the footer's levels must reach below VSS, which the string cannot do, or the footer must be an NMOS whose gate level falls as the code rises, as the typical-corner trial in the write disturb note did. Both change the footer bias block and the plan's footer section.
