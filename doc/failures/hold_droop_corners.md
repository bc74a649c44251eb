# Hold droop outside 50 to 120 mV at most corners

With the wide header at 6 um (l 0.15) and the wide footer at 24 um (l 0.5), the hold droops on a column with mixed data are in the window only at tt (68 and 90 mV). virVDD droops 149 mV at slow and 154 mV at sf, and virGND rises 154 to 198 mV at fast and only 49 mV at fs. An all-zeros column at tt droops virVDD by 53 mV.

At 0 C the column's hold current is mostly the simulator's gmin (1 pS across every junction, about 0.5 pA each), and widening the header four times lowered the cold droop by only 17 mV. At sf the cells' nmos leakage also loads virVDD while the header pmos is at its slowest, and the narrow nmos header cannot share it because its source sits 0.45 V above the substrate, where a wider one adds junction leakage instead. On virGND the narrow footer pmos is held off by the same body effect, so at 70 C the pmos leakage of the column falls on the nmos diode alone.

Not fixed.
