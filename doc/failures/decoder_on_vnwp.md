# Decoder stages on vnwp

## Symptom

With every kit cell of the decoder on the well bias block's vnwp and the first cut's sizes (nand4_1,
inv_2, nand3_2, nand4_2 and inv_4), periph_decoder (schematic, default gmin) gave:

| Figure | slow | sf |
|---|---|---|
| bias_mv | 169 | 192 |
| settle_us, new row after len | 8.1 | 9.8 |
| wlb_read_us, clk to wlb at 50% | 2.05 | 0.09 |
| wl_write_us, clk to wl at 50% | 7.0 | 9.4 |
| wlb_off_margin_us, wlb at 90% before the next rising edge | 6.0 | -4.6 |

wlb of the read row was not back at VDD before the next access at sf. With nand3_4 for wlb the new
row took 13.3 us of the 15.25 us low phase at sf, because the inv_2 then rose into a larger input, and
in periph_drivers (schematic, sf) nand4_2 with inv_4 did not bring wl to 90% within the high phase.

## Cause

The bias helps the rising edges, which go through pfet_01v8_hvt, but at sf the rise of a kit _2 cell
into the next stage still takes about 10 us at 190 mV of bias. The fall of wlb at slow goes through
the three-nfet stack of the nand3, which the bias does not help.

## Fix

Same logic, larger drive: inv_4 for the row select, nand3_4 for wlb, nand4_4 and inv_16 for wl. This
doubles the decoder's devices (1664 against 768). periph_decoder (schematic, gmin 1 fS) then gives:

| Figure | slow | sf | tt | fs |
|---|---|---|---|---|
| bias_mv | 160 | 181 | 212 | 115 |
| settle_us | 9.7 | 10.5 | 0.40 | 1.12 |
| wlb_read_us | 1.15 | 0.05 | 0.07 | 0.45 |
| wlb_write_us | 1.20 | 0.05 | 0.07 | 0.45 |
| wl_write_us | 5.0 | 3.4 | 0.22 | 0.74 |
| wl_full_us, clk to wl at 90% | 7.1 | 8.8 | 0.27 | 0.89 |
| wlb_off_margin_us | 8.5 | 3.7 | 15.1 | 15.2 |
| wl_off_margin_us | 7.8 | 6.0 | 15.1 | 15.1 |

periph_drivers (schematic, gmin 1 fS, vnwp 196 mV below VDD at slow and 216 mV at sf) compares the
drivers with the same row load, clk to 50% (wlb fall) or 90% (wl rise), and back to 90% (wlb) or 10% (wl)
after clk falls:

| Driver | slow on / off | sf on / off |
|---|---|---|
| nand3_2, wlb | 2.08 / 12.2 us | 0.09 / 25.3 us |
| nand3_4, wlb | 1.18 / 6.8 us | 0.05 / 14.0 us |
| nand4_2 and inv_8, wl | 8.0 / 7.9 us | 10.7 / 10.9 us |
| nand4_4 and inv_16, wl | 6.1 / 7.5 us | 6.1 / 10.3 us |
| nand4_2 and inv_16, wl | 8.6 / 12.6 us | 6.2 / 17.0 us |
| nand4_4 and inv_8, wl | 6.8 / 5.1 us | 11.0 / 7.1 us |

Not met: wlb falls 1.15 us after clk at slow against the 0.5 us that haisram6 architecture (Timing budget) gives the stage. nand3_4 is the
largest nand3 of the library, so the stage costs about 0.7 us of the read's slack at slow. The bias in
these runs is 80 to 90 mV short of the macro's at the cold corners (kit_junction_default.md), so the
rising edges are pessimistic there.
