# haisram6

haisram6 is a 256-bit static RAM macro (16 words of 16 bits) for SKY130, built for an always-on sensor chip.
It holds, reads and writes at 0.55 to 0.65 V between 0 and 70 C, clocked at 32.768 kHz. Its cells are
single-ended 6T cells with a transmission-gate access onto one bitline, after "A Sub-200mV 6T SRAM in 0.13 um
CMOS" (Zhai, Blaauw, Sylvester and Hanson, ISSCC 2007), section 18.6. Writes are made possible at this supply
by letting each column's own virtual rails droop during the write pulse. The droop on virGND is set by a 3-bit
footer-bias code, and an on-macro trim search finds the code that writes. Every n-well sits on vnwp, which an
on-macro well bias holds 0.28 to 0.33 V below VDD at 0 C and about 0.06 V below it at fs, 70 C, so that the
kit's high-threshold PMOS and the cells' read path work at 0 C.

```
 clk addr din we ─► input mux and latches ─► decoder, wl/wlb drivers (kit cells) ─► 16 columns ─► bitlines
 trim_start ─────► trim search (kit cells) ─┘                                       ▲   ▲          │
 ft_code ───────────────────────────────────► footer bias (res_xhigh_po string) ───┘   │          ▼
 pd hold_en ─────► timing: replica bitline, pulse, enables ─► rails, pre-discharge, write ┘  column I/O ─► dout
```

Every block is a hand-written SPICE subcircuit under `cells/`, and the trim search is SystemVerilog under
`rtl/`, synthesised to sky130_fd_sc_hd cells and simulated on transistors. `doc/blocks.md` lists the ports of
every block, and `doc/design_review.rst` the review findings with the runs that cover them.

## Results

The figures below are schematic figures of the macro on the stored end-state cycle. Rows marked CI come from
the sign-off run of commit 64dc895 on a clean clone (`.ci/run`, eight jobs), which ran every bench of the
macro's configuration and ended with SIGNOFF FAIL only for four rows of `signoff/pending` that its
figures had met, since removed. No whole-macro bench has run on the extracted column yet (`layout_in_macro` in
`signoff/pending`), so read_access, standby_current, hold_current_ratio and average_current are still
judged on the schematic column with estimated wire loads.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| function_tt | 0 errors at tt | 0 errors, trim_code 1 | CI | met |
| function | 0 errors, every corner | 0 errors at tt, slow, fast, sf and fs, trim_code 1 at each | CI | met |
| function_cycle (project row) | at most 21 us, slow and sf | 20.35 us at slow, 20.65 us at sf (2.03 at tt, 0.18 at fast, 1.49 at fs) | CI | met |
| read_access | at most 5 us, slow, extracted | 4.90 us on the schematic, read margin 13.7 us | CI | met on the schematic |
| read_access_sf (project row) | at most 5 us, sf | 3.80 us, read margin 12.9 us | CI | met |
| hold_snm | at least 40 mV, mean minus 3 sigma of 30 samples | about 115 at tt, 109 at slow, 119 at fast, 122 at sf and 55 at fs (mV) | CI | met |
| trimmed_write | 1 on every sample | samples that write: 16 of 16 at slow, 15 at tt, 14 at fast, 10 at sf, 10 at fs | CI | not met |
| default_write | 1 at tt | 1, margin 300 mV | CI | met |
| standby_current | at most 3 uA, fast | 0.522 uA | CI | met |
| hold_droop_vdd | 50 to 120 mV | 84.1 to 89.2 at tt, 92.2 to 97.3 at slow, 99.9 to 105.7 at fast, 102.7 to 109.7 at sf, 96.2 to 101.7 at fs | CI | met |
| hold_droop_gnd | 50 to 120 mV | 96.7 to 97.1 at tt, 92.8 to 101.4 at slow, 75.4 to 76.6 at fast, 64.3 to 91.2 at sf, 53.4 to 54.6 at fs | CI | met |
| hold_current_ratio | at least 1.5, tt | 5.46 | CI | met |
| average_current | at most 1 uA, tt | 0.102 uA | CI | met |
| trim_settle | at most 15.25 us, slow | 10.2 us | CI | met |
| trim_settle_sf (project row) | at most 30.5 us, sf | 8.09 us | CI | met |
| wellbias rows (project rows and wellbias_startup) | see `signoff/haisram6.toml` and the limits | bias 278.7 mV at slow, 325.7 at sf, 241.3 at tt, 64.3 at fs, 150.3 at fast; settling at most 290 us; 19.9 nA at tt, 76.2 nA at fast | CI | met |
| column_hold_droop (column configuration) | 50 to 120 mV, extracted | 68.0 to 108.7 mV over both rails and five corners | an earlier `signoff run signoff/haisram6_column.toml` | met |
| model_access, logic_bench, logic_reset, flow_route, flow_slack_slow, flow_slack_fast | | no bench yet | | not built |
| hold_retention_0v4, trimmed_write_0v5 | stretch | retention 0 errors at 0.4 V; at 0.5 V all 16 samples at tt write with code 1 | CI | met (stretch) |

The hold droops and the standby current come from a transient in which the rails droop from the supply
for 0.5 s, with the figures taken over the last 50 ms once no rail moves 1 mV/ms or more
(`doc/failures/standby_operating_point.md`). The whole-macro benches start from a stated state with every
node at its idle level (`doc/failures/idle_start_state.md`), and the trim bench runs on a column slice that
carries the row drivers of the rows it accesses (`doc/failures/trim_sample_time.md`).

## Use

Two commands do all the work on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | synthesises the trim search, writes the benches and runs the function bench at the typical corner |
| `make test` | runs the project's own tests, the Icarus bench of the search, then `signoff run` on every configuration in `signoff/` |

The project needs `signoff`, the sign-off command of this machine, which judges every figure against the
locked limits in `signoff/haisram6.limits.toml`. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`, which lists every row not yet met and every part
of the specification not yet built, each with what was seen. It also needs ngspice, Yosys, Icarus Verilog,
Python 3 with pytest, and the SKY130 kit under `$PDK_ROOT`.

## Access cycle

Every access ends on a stored state. While it is set the input latches are transparent, every bitline is
held at VSS and no pulse can start. It is set once the pulse has ended, the wordline is down and the write
and read enables are off, and only the next rising edge of clk clears it. That edge closes the latches and
releases the bitlines, and the pulse enable go rises once the replica row shows the previous row off. go
lowers wlb of the addressed row through one falling kit NAND. A read lowers wlb alone, so a cell holding 1
charges its bitline through its pull-up and the TG PMOS, while a cell holding 0 leaves it low. A write also
raises wl through a kit NAND of go and a row-and-write select that settles while clk is low, turns each
column's wide header and footer off so that only the narrow pair feeds the rails, and drives every bitline
to din. A read pulse ends when a replica bitline crosses its sense threshold, and pd sets how many replica
cells charge it. A write pulse ends once two write replicas, one written with 1 and one with 0 through rails
of their own, have flipped and the replica wl is up. The falling clk edge ends any pulse still open, and the
bitlines are pre-discharged only from the stored state, never from clk. At the end of a read the dout
keeper is enabled before the tri-state driver lets go.

| Pin | Direction | Function |
|---|---|---|
| clk | in | rising edge starts an access, 32.768 kHz |
| addr[3:0], din[15:0], we | in | taken at the rising edge of clk, may change from 1 us after it |
| dout[15:0] | out | read data, held until the next read |
| hold_en | in | weakens the wide rail pair while clk is stopped |
| ft_code[2:0] | in | footer-bias code for writes, 6 and 7 act as 5 |
| pd[1:0] | in | read pulse length, 0 is the shortest |
| trim_start | in | while high the pins own the array and each rising edge clears the search |
| trim_done | out | high once a search has ended |
| trim_code[2:0] | out | 2 while cleared, then the result, 7 when no code wrote |

hold_en may be high only while clk is stopped low, and must fall at least 15 us before the next rising edge,
so that the wide pair restores both rails before any access. The benches run with pd = 1. pd sets the read
pulse alone, so it does not bear on writes.

## Trim procedure

Hold trim_start high for at least one rising edge of clk, then take it low. The first rising edge with
trim_start low starts the search, which writes and reads back a checkerboard and its inverse in row 15 for
each code from 0 upwards. It keeps the first code that passes plus one step, capped at 5, raises trim_done
and shows the result on trim_code, or shows 7 when no code passed. The search takes 11 cycles when code 0
passes, 16 when code 1 passes and at most 36 cycles. The system then copies trim_code to ft_code.
