# haisram6

haisram6 is a 256-bit static RAM macro (16 words of 16 bits) for SKY130, built for an always-on sensor chip.
It holds, reads and writes at 0.55 to 0.65 V between 0 and 70 C, clocked at 32.768 kHz. Its cells are
single-ended 6T cells with a transmission-gate access onto one bitline, after "A Sub-200mV 6T SRAM in 0.13 um
CMOS" (Zhai, Blaauw, Sylvester and Hanson, ISSCC 2007), section 18.6. Writes are made possible at this supply
by letting each column's own virtual rails droop during the write pulse. The droop on virGND is set by a 3-bit
footer-bias code, and an on-macro trim search finds the code that writes.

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

Every figure below comes from the schematic and from the clean-clone CI run of commit 55de358 (`.ci/run`,
91.8 minutes), whose sign-off run ended SIGNOFF OPEN. That run predates the revised periphery (the
forward-biased well, the NAND-built search registers, the narrow pair for writes alone, the write replicas
and the drawn column), which has not been through CI yet. The revision's own figures, each with the run
that gave it, stand in `signoff/pending`. Mean minus 3 sigma and
sample counts are over the fixed-seed mismatch samples of that run. `signoff/pending` lists each row that
is not met with what was seen, and `doc/bench_times.rst` gives the time of every run.

| Row | Limit | Figure | Status |
|---|---|---|---|
| function_tt | 0 errors at tt | 0 errors, trim_code 1, worst margin 300 mV | met |
| function | 0 errors, every corner | 0 at tt, 81 at slow, 69 at fast, 73 at sf, 73 at fs; the search does not end at the four outer corners | not met |
| read_access | at most 5 us, slow | no dout bit crossed within the read window, so the figure is the window, 30.52 us, a lower bound | not met |
| read_access_sf (project row) | at most 5 us, sf | as at slow, 30.52 us, a lower bound | not met |
| hold_snm | at least 40 mV, mean minus 3 sigma | 159.4 mV at tt, -1.5 mV at slow, 55.1 mV at fast, 39.5 mV at sf, 31.0 mV at fs | not met |
| trimmed_write | 1 on every sample | 9 of 16 samples at tt and 4 of 16 at fast write with the found code; at slow, sf and fs no code writes, so the search ends with trim_code 7 | not met |
| default_write | 1 at tt | 1, worst margin 300 mV | met |
| standby_current | at most 3 uA, fast | 0.273 uA | met |
| hold_droop_vdd | 50 to 120 mV | 52.7 to 76.6 mV at tt, 133 to 160 mV at slow, 23.4 to 60.1 mV at fast, 141 to 169 mV at sf, 27.0 to 81.4 mV at fs | not met |
| hold_droop_gnd | 50 to 120 mV | 84.5 to 95.1 mV at tt, 104.5 to 122.3 mV at slow, 152.5 to 156.4 mV at fast, 71.6 to 90.3 mV at sf, 39.7 to 41.8 mV at fs | not met |
| hold_current_ratio | at least 1.5, tt | 1.77 | met |
| average_current | at most 1 uA, tt | 0.059 uA | met |
| trim_settle | at most 15.25 us, slow | 30.52 us, a whole period; the search never completes | not met |
| trim_settle_sf (project row) | at most 30.5 us, sf | 30.52 us | not met |
| model_access, logic_bench, logic_reset, flow_route, flow_slack_slow, flow_slack_fast | | no bench yet | not built |
| hold_retention_0v4 | stretch, 0 errors at 0.4 V | 0 errors, worst margin 135 mV | stretch, met |
| trimmed_write_0v5 | stretch, 1 on every sample at 0.5 V | 2 of 16 samples write | stretch, not met |

The hold droops and the standby current come from a transient in which the rails droop from the supply
for 0.5 s, with the figures taken over the last 50 ms once no rail moves 1 mV/ms or more
(`doc/failures/standby_operating_point.md`). The whole-macro benches start from a stated state rather
than an operating point (`doc/failures/function_slow_operating_point.md`), and the trim bench runs on a
column slice that carries the row drivers of the rows it accesses (`doc/failures/trim_sample_time.md`).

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

The input latches are transparent while clk is low and closed from each rising edge until the accessed row
is off again. While clk is low every bitline is held at VSS. The rising edge releases the bitlines and
lowers wlb of the addressed row through one falling kit NAND. A read lowers wlb alone, so a cell holding 1
charges its bitline through its pull-up and the TG PMOS, while a cell holding 0 leaves it low. A write also
raises wl, turns each column's wide header and footer off so that only the narrow pair feeds the rails, and
drives every bitline to din. The pulse ends when a replica bitline crosses its sense threshold, and the
falling clk edge ends any pulse still open.

| Pin | Direction | Function |
|---|---|---|
| clk | in | rising edge starts an access, 32.768 kHz |
| addr[3:0], din[15:0], we | in | latched while clk is low |
| dout[15:0] | out | read data, held until the next read |
| hold_en | in | weakens the wide rail pair while clk is stopped |
| ft_code[2:0] | in | footer-bias code for writes, 6 and 7 act as 5 |
| pd[1:0] | in | pulse length, 0 is the shortest |
| trim_start | in | while high the pins own the array and each rising edge clears the search |
| trim_done | out | high once a search has ended |
| trim_code[2:0] | out | 2 while cleared, then the result, 7 when no code wrote |

hold_en may be high only while clk is stopped low, and must fall at least 15 us before the next rising edge,
so that the wide pair restores both rails before any access. The benches run with pd = 1. At pd = 0 the write pulse at the
typical corner ends before a write of 1 completes, and at pd = 3 the rails drift until other cells flip
(`doc/failures/write_disturb_tt.md`). The trim search must be repeated after pd changes.

## Trim procedure

Hold trim_start high for at least one rising edge of clk, then take it low. The first rising edge with
trim_start low starts the search, which writes and reads back a checkerboard and its inverse in row 15 for
each code from 0 upwards. It keeps the first code that passes plus one step, capped at 5, raises trim_done
and shows the result on trim_code, or shows 7 when no code passed. The search takes at most 32 cycles. The
system then copies trim_code to ft_code.
