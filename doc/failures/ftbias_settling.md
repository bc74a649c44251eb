# Footer bias settling

The first string had 4 Mohm above ftb and 16 um code switches. At tt it drew about 0.1 uA, but code 5 took 1.15 us to reach 98% of its level (ftbias, schematic), which is far beyond a tenth of a write pulse. The poly's own capacitance and the drain junctions of the wide switches along the string dominated the load, not the 16 footer gates. The string was shortened four times (1 Mohm above ftb) and the switches narrowed to 8 um, which brings the slowest code to 0.17 us at tt. The cost is a string current of 0.18 to 0.6 uA during a write pulse, and switches that drop more at ss, 0 C.

# Footer bias levels at ss and sf

With a 20 um top switch the levels at sf, 0 C spanned only 4 to 111 mV, against 7 to 358 mV at tt, because the pfet_01v8 top switch carried only about 140 nA there. It was widened to 40 um, which gives 4 to 175 mV at sf and 40 to 245 mV at slow (ftbias, schematic). The 8 um code switches then hold code 0 at 40 mV at slow. Both skews stay compressed. The trim search picks the code at each corner, so the levels need only be monotonic there, but the span the array can use at sf and slow must be checked against this table.
