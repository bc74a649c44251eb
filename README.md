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

The figures below are schematic figures of the macro on the stored end-state cycle, with the write replicas
sensed on the nodes that regenerate. Rows marked CI come from the sign-off run of commit 336cbc2 on a clean
clone (`.ci/run`, eight jobs, 65.7 minutes), which ended SIGNOFF OPEN for the macro, with only the rows of
parts not yet built failing, and SIGNOFF PASS for the drawn column's configuration. The whole-macro benches
still simulate the column's schematic with estimated wire loads: a run with the column's layout key put
read_access over its limit on the extracted column (`layout_in_macro` in `signoff/pending`), so
read_access, standby_current, hold_current_ratio and average_current are judged on the schematic column.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| function_tt | 0 errors at tt | 0 errors, trim_code 1 | CI | met |
| function | 0 errors, every corner | 0 errors at tt, slow, fast, sf and fs, trim_code 1 at each | CI | met |
| function_cycle (project row) | at most 21 us, slow and sf | 20.34 us at slow, 20.98 us at sf (2.02 at tt, 0.19 at fast, 3.27 at fs) | CI | met, 0.02 us to spare at sf |
| read_access | at most 5 us, slow, extracted | 4.91 us on the schematic column, read margin 13.6 us (CI); 7.80 us at slow on the extracted column (the run with the column's layout key in `doc/failures/read_access_extracted_bitline.md`) | CI, extracted run | missed on the extracted column (7.80 us at slow), pending |
| read_access_sf (project row) | at most 5 us, sf | 3.83 us, read margin 12.9 us, on reads that follow a read, with no write to the column in the previous cycle; a read in the cycle right after a write to the same column is slower at sf | CI | met for reads that follow a read |
| hold_snm | at least 40 mV, mean minus 3 sigma of 30 samples | 55.9 mV at fs, the lowest corner | CI | met |
| trimmed_write | 1 on every sample | schematic column: 16 of 16 samples write at each of tt, slow, fast, sf and fs, each with code 1 | CI | met on the schematic column; on the drawn column writes at the found code fail on some mismatch samples at tt, slow and sf, and reads fail on some at sf, because the write replicas do not carry the drawn cell's wiring and end the pulse before the slowest drawn cells flip |
| default_write | 1 at tt | 1, margin 300 mV | CI | met |
| standby_current | at most 3 uA, fast | 0.521 uA | CI | met |
| hold_droop_vdd | 50 to 120 mV | 84.0 to 109.6 mV over every column and corner, highest at sf | CI | met |
| hold_droop_gnd | 50 to 120 mV | 52.0 to 100.2 mV over every column and corner, lowest at fs | CI | met |
| hold_current_ratio | at least 1.5, tt | 5.46 | CI | met |
| average_current | at most 1 uA, tt | 0.103 uA | CI | met |
| trim_settle | at most 15.25 us, slow | 10.22 us | CI | met |
| trim_settle_sf (project row) | at most 30.5 us, sf | 8.12 us | CI | met |
| wellbias rows (project rows and wellbias_startup) | see `signoff/haisram6.toml` and the limits | bias 278.3 mV at slow, 325.3 at sf, 64.0 at fs, 149.9 at fast; settling at most 289 us; 19.9 nA at tt, 76.2 nA at fast | CI | met |
| column_hold_droop (column configuration) | 50 to 120 mV, extracted | 57.6 to 103.9 mV over both rails and five corners | CI | met |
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

The first rising edge of clk, trim_start's clearing edge included, must come at least 32 clock cycles (977 us)
after VDD is up, the start-up time that the well bias row (wellbias_startup) allows. Accesses right after a fast
supply ramp fail at the slow corner, while every column's idle virGND drains and vnwp settles.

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
of their own, have flipped on the nodes that regenerate and the replica wl is up. The falling clk edge ends any pulse still open, and the
bitlines are pre-discharged only from the stored state, never from clk. At the end of a read the dout
keeper is enabled before the tri-state driver lets go.

| Pin | Direction | Function |
|---|---|---|
| clk | in | rising edge starts an access, 32.768 kHz; the first rising edge at least 32 cycles (977 us) after VDD is up |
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
