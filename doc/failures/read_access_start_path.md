# Read access at slow held up by the pulse start path

## Symptom

A read of 1 at slow took about 6.0 us from clk to dout. wlb of the read row fell 3.1 us after the edge, the
bitline crossed half VDD 1.6 us later and dout rose 1.3 us after that (periph_timing, slow, schematic, timing nodes
saved).

## Cause

Seven stages stood between clk and wlb, four of them falling, and at ss, 0 C the nfet carries about a quarter of the
pfet's current. With the saved nodes at slow:

| Stage | After the edge |
|---|---|
| clkb down | 0.06 us |
| clr up (nor of clkb and armb) | 0.36 us |
| len, pdis, endst down | 0.67 to 0.72 us |
| ready up | 1.03 us |
| gob down (also carrying konb, wdp and wrpp) | 1.43 us |
| go up | 2.04 us |
| wlb down | 3.10 us |

## Fix

clk and arm drive a series pair of nfets in each copy of the end state gate (endst, len, pdis), so the clear gate and
clkb are off the path and len falls 0.11 us after the edge. kon, wdeb and wrpb are nand gates on go and the write
flag, so gob drives only the go buffer. The go buffer is 24 um each way and the gob and ready stacks are wider.
wlb now falls 2.1 us after the edge at slow and 1.1 us at sf, and the read of 1 takes 4.99 us at slow and 3.84 us at
sf (periph_timing, slow and sf, schematic).

The rest of the read is the bitline and the sense inverter. Doubling both sense devices at the same ratio left the
sense delay at 1.0 us at slow, because the inverter turns only once bl passes about 0.4 V and the wider gate slowed
the bitline by 0.08 us, so the sizes were kept. The read still misses the 3.5 us aim at slow. The nand2_8 that drives
wlb takes 0.9 us after go at slow, so a shorter read needs the wlb fall itself made faster.
