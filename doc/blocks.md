# Blocks and ports

Every block is one SPICE subcircuit in its own file under cells/, named as the block. Ports are listed in
.subckt order. Every subcircuit ends with `vnwp vdd vss`, except the half cell and the bit cell, which end with
`vnwp vss` because they draw only from their virtual rails. The n-well of every PMOS and the VPB pin of every kit
cell sit on vnwp, which haisram6_wellbias holds below vdd to forward-bias the wells at the cold corners. The one
exception is the narrow PMOS footer of each column, whose own n-well is tied to vgnd. The substrate is on vss,
whatever the virtual rails do. All control signals are active high unless the name ends in `b`, and every signal that
a block needs in both polarities is given in both, so no block hides an inverter on a shared net.

Kit devices are `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8` and
`sky130_fd_pr__res_xhigh_po`, with w and l in um and ad, as, pd and ps on every MOSFET. pfet_01v8_lvt is kept out
of the macro. No finger is wider than 100 um, the widest bin of the kit's binned models that a chip testbench may
include, so the well bias diode and the vgnd hold diode of the rails have five fingers (nf), and `make binned` loads
every cell with those models. Kit standard cells
(`sky130_fd_sc_hd__*`) appear only in the decoder, the replica wordline and the synthesised trim search, with
VPWR on vdd, VPB on vnwp, VGND and VNB on vss. Wire loads are estimates, written as plain capacitors named `cw*`.

## Array

| Block | Ports | Notes |
|---|---|---|
| haisram6_halfcell | in out vvdd vgnd vnwp vss | one inverter of the cell |
| haisram6_bitcell | bl wl wlb vvdd vgnd vnwp vss | halves `xa` (q to qb) and `xb` (qb to q); TG between bl and q, NMOS gate wl, PMOS gate wlb |
| haisram6_rails | vvdd vgnd wrp wrpb hld hldb ftb vnwp vdd vss | wide PMOS header and wide NMOS footer with gate switches, narrow NMOS header (gate hldb), narrow PMOS footer (gate ftb) |
| haisram6_column | bl wl0 .. wl15 wlb0 .. wlb15 wrp wrpb hld hldb ftb vnwp vdd vss | cells `xcell0` .. `xcell15`, rails `xrails`, rail nets `vvdd` and `vgnd` |
| haisram6_array | bl0 .. bl15 wl0 .. wl15 wlb0 .. wlb15 wrp wrpb hld hldb ftb vnwp vdd vss | columns `xcol0` .. `xcol15`; column j is data bit j |

The stored bit of row r, bit j is `xcol<j>.xcell<r>.q`. A cell holding 1 charges its bitline on a read.

Rail control:

| wrp | hld | wide header gate | wide footer gate | rails |
|---|---|---|---|---|
| 0 | 0 | vss | vdd | held at the supply |
| 1 | x | vdd | vss | narrow pair only, the write droop |
| 0 | 1 | vvdd | vgnd | wide pair as diodes, the hold droop |

## Periphery

| Block | Ports | Notes |
|---|---|---|
| haisram6_colio | bl dq dqb pdis wde wdeb rde rdeb kon konb dout vnwp vdd vss | pre-discharge NMOS (gate pdis), write driver (bl follows dq while wde), sense inverter, tri-state driver (on while rde), dout keeper (feedback on while kon), internal keeper node `keep` |
| haisram6_inlatch | pin alt sel selb len lenb q qb vnwp vdd vss | alt while sel, else pin; transparent while len |
| haisram6_inselect | own trim_start sel selb vnwp vdd vss | sel = own and not trim_start |
| haisram6_decoder | a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq go wl0 .. wl15 wlb0 .. wlb15 vnwp vdd vss | wlb = nand(go, row), wl = not nand(go, rw) with rw = row and wq; drivers `xwlb<r>`, `xwlx<r>`, `xwl<r>` |
| haisram6_ftbias | c0 c1 c2 c0b c1b c2b wrp wrpb hld hldb ftb vnwp vdd vss | string on only while wrp, ftb at vdd in hold; codes 6 and 7 act as 5 |
| haisram6_timing | clk wq hold_en pd0 pd1 ftb go wrp wrpb wde wdeb rde rdeb kon konb pdis hld hldb len lenb vnwp vdd vss | replica bitline, replica wordline and two write replicas inside; internal nodes rs, done, endst, rwl, rwlb |
| haisram6_wellbias | vnwp vdd vss | n-well bias of the macro |
| haisram6_trim | synthesised from rtl/haisram6_trim.sv | see below |
| haisram6 | clk addr0 .. addr3 din0 .. din15 dout0 .. dout15 we hold_en ft0 ft1 ft2 pd0 pd1 trim_start trim_done trim_code0 trim_code1 trim_code2 vdd vss | the macro |

Timing outputs:

| Signal | Idle (end state set) | Access |
|---|---|---|
| go | 0 | the pulse, from ready until done or the falling clk edge |
| wrp, wrpb | 0, 1 | wrp high while go in a write |
| wde, wdeb | 0, 1 | on while go in a write |
| kon, konb | 1, 0 | keeper off while go in a read, before rde rises and after it falls |
| rde, rdeb | 0, 1 | dout driven while go in a read, after kon |
| pdis | 1 | low from the rising edge until the end state is set again |
| hld, hldb | hold_en, not hold_en | 0 during any access |
| len, lenb | 1, 0 | latches closed from the rising edge until the end state is set again |

## Access cycle

The end of an access is a stored state, `endst`, in the timing block. It is set once the pulse has ended (done, or clk
low on a pulse still open), the replica wl is down and wde and rde are off. Only a rising edge of clk clears it, through
`arm`, which is set while clk is low and endst is set and is cleared only once endst and its set term are both low.
While endst is set the latches are transparent, the bitlines are held at VSS and go cannot start, so a second pulse
in the same high phase is impossible whatever the pins do.

The rising edge clears endst, len and pdis together. They are three copies of one gate, and clk and arm drive
a series pair of nfets in each copy, so the clear takes one falling stage after the edge. go then starts once len and
pdis are low and the replica row shows the old row off (rwlb near VDD and rwl near VSS), and it is held until done or
the falling edge. done latches the replica bitline sense `rs` in a read. In a write it latches both write replicas
flipped, taken from the nodes that regenerate (wrqb down and zrqb up), with the replica wl up, so that a slow
mismatch cell of the schematic column is covered (doc/failures/write_pulse_mismatch_cell.md). It is cleared through len, the
input that also holds go off. The replica row is driven by the same kit cells as a real row, with a row of 16 cells
and the row's wire load. The go buffer drives the row drivers and three nand gates (kon, wdeb and wrpb) that derive
the read and write enables from go and the write flag.

At the end of a read, go falls, kon rises and only then rde falls, so the keeper holds dout before the tri-state
driver lets go. The replica bitline must cross after the slowest cell's dout and the keeper have settled, which
periph_timing prints as the read margin on a column with 75 fF more on its bitline (a cell about 2.7 times weaker).
The replica bitline carries a 17 um by 17 um MIM capacitor, so that at pd 0 it crosses 1.2 to 1.4 times later than
the weak column's bitline.

The trim search (module `haisram6_trim`) has inputs clk, trim_start and dout[15:0] and outputs own, addr[3:0],
din[15:0], we, code[2:0], trim_done and trim_code[2:0], every output straight from a register. Its SPICE
subcircuit lists ports in that order, bit 0 first: `clk trim_start dout0 .. dout15 own addr0 .. addr3 din0 ..
din15 we code0 .. code2 trim_done trim_code0 .. trim_code2 vnwp vdd vss`.
