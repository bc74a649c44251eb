# Latch outputs too weak for the decoder

The first latch used a 0.42 um nfet and a 1 um pfet in each output inverter. Each of q and qb carries eight nand4_2 inputs of the decoder and the wire, about 60 fF, and at the slow corner ab0 took about 12 us to fall after len rose (periph_decoder, schematic). The output inverters were widened to 1.5 um and 2 um. The pfet width is kept at 2 um because every latch leaks through one off pfet at fast, 70 C, at about 1.8 nA per um.
