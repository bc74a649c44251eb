# Footer bias code 0 at 207 mV with the top switch on vnwp

Once the top switch's n-well moved to vnwp, the 40 um switch with 0.3 V of forward bias at slow passed the whole string current (about 0.55 uA through 1 Mohm), and the 8 um code switches at l 0.15 could not sink it. At slow the levels were 207 to 342 mV, with code 0 at 207 mV (ftbias, slow, schematic).

The top switch is now 8 um and the code switches are l 0.5, the stronger nmos at 0 C. The levels are then:

| Corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | slowest settling |
|---|---|---|---|---|---|---|---|
| slow | 13.3 | 40.6 | 72.5 | 113.8 | 166.7 | 239.8 mV | 0.46 us |
| sf | 3.3 | 23.8 | 47.9 | 79.0 | 118.9 | 174.3 mV | 0.35 us |
| tt | 6.1 | 75.5 | 142.9 | 212.9 | 282.5 | 353.6 mV | 0.18 us |
| fast | 2.4 | 82.7 | 158.8 | 236.5 | 312.7 | 389.5 mV | 0.13 us |
| fs | 16.9 | 80.7 | 142.0 | 205.1 | 267.6 | 331.1 mV | 0.18 us |

These come from ftbias (schematic, vnwp from a bench source through 1 kOhm).
