Design review
=============

The plan of haisram6 was reviewed before any circuit was drawn, and a second set of cases was raised later
against the same plan. Each finding below is kept with the failing case, its severity, the fix that the design
carries and the bench, row or test that covers it. Where the cover is not yet in place, the row says which work
will bring it and the item stands in signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Footer bias taken from string taps through an 8:1 TG charges ftb as a subthreshold follower at 0.55 V,
       so codes 2 to 5 give one level.
     - critical
     - ftb hangs on a fixed string node and each code's TG shorts a lower node to VSS, so every switch has its
       source at VSS and full gate drive.
     - ``benches/ftbias.sp`` prints ftb per code and its settling; the trim bench prints ftb at the pulse end
       (``trim.ftb_mv``) at every corner.
   * - 2
     - A pulse ended by a kit-cell delay chain ends before the bitline moves at fs, so every code fails.
     - critical
     - The pulse is ended by a replica bitline charged by replica cells, and a write also waits for a replica
       wordline. The falling clk edge is a backstop.
     - Rows function (every corner), read_access (slow) and trimmed_write (every corner, with mismatch).
       function and read_access print the read margin (``read_margin_us``), and ``benches/periph_timing.sp``
       prints the write and read margins at every corner.
   * - 3
     - A read through rising kit-cell stages takes 6 to 25 us at slow.
     - critical
     - Bitlines are pre-discharged to VSS, a read lowers wlb alone through one falling kit NAND with clk as a
       direct input, and the sense path is custom.
     - Row read_access at slow, and the project's row read_access_sf at sf.
   * - 4
     - With the wide pair simply off in hold, the droop follows the log of the NMOS to PMOS leakage ratio and
       spans 3 to 290 mV over the corners.
     - critical
     - In hold each wide device's gate goes to its own rail, and the widths follow the column's leakage
       proportion. Cell devices are sized for the SNM's 3 sigma.
     - Rows hold_droop_vdd and hold_droop_gnd (standby bench, every corner) and hold_snm (30 samples, every
       corner).
   * - 5
     - Bitlines held at VDD in standby bypass the rails through every TG PMOS, and the hold saving drops to
       about 1.38.
     - major
     - Bitlines sit at VSS in standby. Benches hold half the columns at all ones and half at all zeros.
     - Rows standby_current and hold_current_ratio, whose decks preload mixed column data.
   * - 6
     - A trim bench that reaches only row 15 passes by construction.
     - major
     - After the search the trim bench writes and reads both polarities with the found code in rows other
       than row 15 and checks every cell of the column after each row's first write.
     - Rows trimmed_write and default_write (``benches/trim.py``), which write and read row 0 besides the
       search's row 15, for CPU time, on a slice that carries the drivers of those two rows only
       (``doc/failures/trim_sample_time.md``). ``TRIM_ROWS`` selects more rows, but no run has covered all
       16 yet, and that stands in signoff/pending.
   * - 7
     - Search timing booked against the falling edge leaves 10.3 us for a compare and too little for the
       latches and decoder.
     - major
     - The search is clocked on the rising edge with registered outputs, dout is registered and compared a
       cycle later, and the multiplexer and latches are custom.
     - Row trim_settle at slow, the project's row trim_settle_sf, and row function at every corner.
   * - 8
     - The kit's sf corner has the slowest hvt PMOS, so kit-cell paths are up to 2.2 times slower than at the
       slow corner.
     - major
     - Every kit-cell path is budgeted at sf 0 C as well.
     - Row function at sf, and the project's row trim_settle_sf.
   * - 9
     - Without a reset pin the search may come up running and own the pins forever.
     - major
     - While trim_start is high the pins own the array whatever the search's state, each rising edge clears
       it, and unused states decode to idle.
     - The Icarus bench and reset test of the search (``make trim-logic``), and every whole-macro bench, which
       starts with trim_start high. Rows logic_bench and logic_reset wait for the logic configuration.
   * - 10
     - Hold rails settle in tens of milliseconds, so a short run from a non-DC start measures full rails.
     - minor
     - The whole-macro operating point in hold did not converge within the bench limits
       (``doc/failures/standby_operating_point.md``), so the standby and retention benches let the rails
       droop from the supply for 0.5 s in a transient, print the rail slope over the last 50 ms, and refuse
       the figures while any rail moves 1 mV/ms or more. hold_snm and hold_ratio keep their operating points.
     - The standby bench (``rail_slope_mv_per_ms``) at every corner, hold_ratio and hold_snm.
   * - 11
     - CI time unbudgeted, 23 to 100 minutes on 8 cores.
     - major
     - Each bench has a time limit, the trim search runs as one simulation that ends at its first pass,
       whole-macro benches start from a stated state instead of an operating point, benches save only
       measured nodes, and the sign-off run uses eight jobs, of which at most three run whole-macro decks
       at once (``benches/macro_run.py``), because each holds about 4.5 GB
       (``doc/failures/simulation_cost.md``, ``trim_sample_time.md``, ``function_slow_operating_point.md``,
       ``whole_macro_memory.md``).
     - Bench times recorded in ``doc/bench_times.rst``. The run is far over the 30-minute aim.

Cases raised later
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The din and we latches open at the falling clk edge while a slow write at sf is still open, so the next
       word goes into the old row.
     - major
     - The latches stay closed from the rising edge until wl and wlb are both off and clk is low (len from the
       timing block).
     - The function bench writes opposite words to rows 0, 1 and 15 in successive cycles and moves the pins
       1 us after each rising edge, at every corner.
   * - 13
     - A replica with a column's load and one charging cell can never outlast a cell whose thresholds are
       35 mV high, and pd only shortens the pulse.
     - major
     - The replica carries more load per charging cell than a real column, so the shortest pd setting covers
       a slow mismatch cell.
     - Reads at pd = 1 on every mismatch sample of the trim bench (rows trimmed_write). Reads at pd = 0
       under mismatch are not run yet, which stands in signoff/pending.
   * - 14
     - A write right after a long hold starts from rails drooped by up to 120 mV, which the write droop was
       not sized for.
     - major
     - hold_en may be high only while clk is stopped, and must fall at least 15 us before the next rising
       edge, so the wide pair restores both rails first (see also row 15).
     - The function bench starts in hold from its stated state, releases hold_en 15 us after the start and
       15.5 us before the first edge, and writes and reads back at once, at every corner. Its rails start at
       the supply, so the case of fully drooped rails is not reproduced by it, and the hold rule carries it.

Review of the changes
---------------------

The changes made while the blocks were first built were reviewed against the specification and the plan by
hand calculation. Where a block simulation already answers a case, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - 15
     - A read with hold_en high starts on rails drooped by up to 120 mV, which weakens the pull-up that
       must hold a 1 against the discharged bitline and slows the read at the slow corner. The search's own
       writes would also start on drooped rails.
     - critical
     - The release rule covers every access: hold_en may be high only while clk is stopped, and must fall at
       least 15 us before the next rising edge, which also suits a system that moves it at the falling edge.
     - The function bench releases hold_en 15.5 us before its first edge. No bench accesses the array with
       hold_en high, as the rule forbids it.
   * - 16
     - At sf the row stays open past the falling clk edge until about 27 us, and the address latches opened
       only then leave the decoder's rising stage too little time, so the next access reaches the old row.
     - critical
     - Open. The address latches can stay transparent while clk is low, because the NAND with clk low keeps
       every wlb high, and only din, we and ft_code need to wait for the row to close. The decoder misses
       the low phase at slow and sf anyway (``doc/failures/decoder_rising_stages.md``).
     - Row function at sf, listed in signoff/pending.
   * - 17
     - At pd = 0 the write pulse (2.2 us at tt) ends before a write of 1 completes (2.8 us), so a pin
       setting fails at the typical corner while benches run at a longer setting never show it.
     - major
     - Open. Writes need a pulse that tracks a cell being written, not a read replica. The benches run at
       pd = 1, because at pd = 3 the rails drift until other cells flip, and the trim must be repeated after
       pd changes (``doc/failures/write_disturb_tt.md``).
     - Listed in signoff/pending.
   * - 18
     - Code switches that short string nodes to VSS carry the string current, so at the slow corner each
       shorted node was estimated to rise to 0.35 to 0.5 V.
     - critical (estimate)
     - Not seen in simulation: the string carries far less than the estimate, and code 0 gives 40 mV at
       the slow corner and 7 mV at tt.
     - ``benches/ftbias.sp`` at every corner, levels in ``doc/failures/ftbias_settling.md``.
   * - 19
     - A scrambled running state after a trim keeps the array for up to 45 edges and overwrites row 15,
       and idle with trim_start low then starts a search that nobody asked for.
     - major
     - Open. Unused states should stop with the pins owning the array, and a search should start only on a
       registered falling edge of trim_start.
     - The reset test of the search checks the 45-edge bound only. Listed in signoff/pending.
   * - 20
     - Tie cells on the search's address and its two extra writes of row 15 after a pass.
     - sound
     - None.
     - The Icarus bench of the search.

Second review of the plan
-------------------------

The first cut of every block ran at the typical corner and failed at the cold corners. The plan was revised
for the measured causes, and the revised plan was read again against the specification to break it. The
findings and the fixes that the design carries are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Kit cells at 0 C: a rising kit output takes 8.6 us into one gate at ss, and no kit flip-flop or latch
       captures within 15 us at ss or sf, so the decoder misses the low phase and the search never ends.
     - critical
     - Every n-well sits on vnwp, which haisram6_wellbias holds about 0.3 V below VDD at the cold corners.
       The search's registers are built from kit NAND gates by a techmap in the synthesis script.
     - Row function at every corner, trim_settle at slow, trim_settle_sf, the well bias bench, and
       ``benches/trim_register.sp`` for a lone register at ss and sf.
   * - 22
     - The narrow pair is cut off by its body effect at 0 C, so virGND floats on the contention charge and
       ftb loses control of the write droop.
     - critical
     - The narrow PMOS footer sits in its own n-well on virGND, and the narrow NMOS header is an
       nfet_01v8_lvt.
     - Row trimmed_write at every corner; ``benches/column_write.sp`` prints the virGND peak for each code.
   * - 23
     - ngspice's gmin of 1 pS across every junction outweighs the column's leakage at 0 C, so the cold hold
       droops are partly the simulator's.
     - major
     - The hold benches set gmin to 1e-15 S and print it (gmin_s). So do the other whole-macro benches,
       the trim slice and trim_timing, since across every diffusion on vnwp the default would carry more
       than the well bias draws at 0 C.
     - Rows hold_droop_vdd, hold_droop_gnd and hold_snm at every corner; gmin_s in every whole-macro log.
   * - 24
     - A write pulse ended by a read replica is too short at pd = 0 for a write of 1 at tt, and at pd = 3 the
       rails drift until other cells flip.
     - major
     - Writes end on two write replicas, copies of a column with their own rails and the same ftb, one reset
       to 0 and written with 1 and one reset to 1 and written with 0, once both have flipped and wl is up. pd
       sets the read pulse alone. A replica counts as flipped on the node that regenerates, not the written
       node, so the pulse also covers a slow mismatch cell (doc/failures/write_pulse_mismatch_cell.md).
     - ``benches/periph_timing.sp`` prints the written cell's flip, the replica's flip and the margin; rows
       function and trimmed_write at every corner.
   * - 25
     - The whole macro at slow never reached its transient from an operating point.
     - major
     - Whole-macro benches start from a stated state with ``uic``, which holds every node at its level in
       the idle macro (``benches/idle_state.txt``), so no search register starts metastable and vnwp is not
       coupled away from its level (``doc/failures/idle_start_state.md``).
     - Row function at slow within its time limit.
   * - 26
     - One narrow pair for writes and hold: strong enough for the write it holds virVDD within 15 mV in
       hold, and sized for hold it lets virVDD collapse in a write.
     - critical
     - The narrow pair is off in hold (header gate on hldb, ftb at VDD). Each rail in hold is carried by the
       weakened wide device and a small hold diode of the other type.
     - Rows hold_droop_vdd, hold_droop_gnd, hold_current_ratio and trimmed_write.
   * - 27
     - The read is too slow at slow, and a lower sense trip point would read 1 where 15 leaking cells hold a
       read-0 bitline at fs.
     - critical
     - The sense keeps its trip point, and the read current comes from the cell on the forward-biased well.
     - Rows read_access, read_access_sf and function at fs.
   * - 28
     - Replicas in a biased well beside an unbiased array end reads early.
     - major
     - The replicas share the array's vnwp, and the timing bench prints the ratio of the replica's crossing
       time to a real bitline's for every pd.
     - ``benches/periph_timing.sp`` (replica_ratio_pd0 to replica_ratio_pd3) at slow and sf; rows function
       and read_access.
   * - 29
     - A NAND register's clk-to-q of up to 10 us at ss leaves no room for two logic levels in 15.25 us.
     - major
     - One kit gate without series PMOS between registers, larger decisions pipelined over more cycles; the
       input latches get their own figure from the falling edge.
     - Rows trim_settle and trim_settle_sf.
   * - 30
     - Every mismatch sample is a run, so 80 trim runs and 150 hold_snm runs exceed the CPU budget.
     - major
     - hold_snm is a DC deck, the trim search stops at its first pass, and the sum of runs is recorded.
     - ``doc/bench_times.rst`` and the CI log.
   * - 31
     - Switching the wide header's gate at the start of the pulse couples charge into virVDD, which rose to
       about 0.67 V and boosted the written cell.
     - major
     - The wide header turns off without lifting virVDD, and the write driver sits on vnwp and is sized for
       the slow corner.
     - ``benches/column_write.sp`` prints the virVDD peak and the time to the flip at every corner; row
       trimmed_write.

Third review: the revised macro at the corners
----------------------------------------------

A clean-clone sign-off run of the revised macro was read run by run, and decks of its trim slice were rerun
with more nodes saved. The access cycle was then revised (item 32) and read once more against the
specification to break it (items 40 to 43). The findings are numbered on from the second review, in the
order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The access cycle does not close within a period at slow: wl reached VDD about 10 us after the edge,
       the write pulse ran to the falling clk edge, and the latches reopened only once the replica wordline
       was near VDD, after the next rising edge, so every later access repeated the first.
     - critical
     - The end of an access is a stored state that reopens the latches once the pulse has ended, wl is down,
       the write driver is off and rde is down. The wait for the old row's wlb moves to the start of the
       next access, and wl is driven by a kit nand2 of the pulse enable and a row-and-write select that
       settles before the edge.
     - Row function_cycle (``function.cycle_us``, at most 21 us at slow and sf), function at slow and sf,
       trimmed_write at slow and sf; ``benches/periph_timing.sp`` at every corner.
   * - 33
     - A failed operating point booked as the design's result: 15 of 16 trim samples at slow started their
       search from ngspice's transient fallback.
     - critical
     - Every bench that solves an operating point fails when its log shows the fallback
       (``benches/oplog.py``), and the trim slice's operating point is solved from stated node sets.
     - ``tests/test_oplog.py`` (a log with the fallback must fail); rows trimmed_write, hold_snm,
       hold_current_ratio and the well bias rows.
   * - 34
     - The trim deck's trapezoidal rule at a 0.2 us step flipped the dout keeper at the end of a read of 0.
     - major
     - The trim deck integrates with the gear method, as the function deck does, and the keeper is enabled
       before the tri-state driver lets go.
     - Row trimmed_write at tt; ``benches/column_keeper.sp`` ends reads of 0 and 1 at every corner with
       both integration methods.
   * - 35
     - At ff, 70 C, 0.55 V the column reads 0 as 1, because 15 unselected cells lift the read-0 bitline
       above the sense trip point.
     - critical
     - Open. The crossing becomes a project corner with a read row.
     - ``crossings`` in signoff/pending.
   * - 36
     - At fs, 0 C no replica ends a pulse, and footer code 0 leaves ftb at 204 mV.
     - major
     - Open. The crossing becomes a project corner with rows for the pulse end and the code-0 level.
     - ``crossings`` in signoff/pending.
   * - 37
     - The footer code moves neither the virGND peak nor the write time at slow, sf and tt.
     - minor
     - Not a failure by itself. The trim bench prints the found code and ftb at every corner.
     - ``trim.trim_code`` and ``trim.ftb_mv`` at every corner of row trimmed_write.
   * - 38
     - virVDD rises above VDD in a write (0.645 V at tt in a trim sample).
     - minor
     - As item 31.
     - ``benches/column_write.sp`` prints the virVDD peak.
   * - 39
     - The sign-off run took 368 core-minutes, about 185 minutes on 2 cores.
     - major
     - The trim search and its verification run as one ngspice run a sample, on the gear method.
     - ``doc/bench_times.rst``.
   * - 40
     - The latches reopen at the start of every access if the end of an access is a level (wl down and the
       write driver off), so the search's next we passes before wl rises and a write becomes a read.
     - critical
     - The end of an access is stored and cleared only by the next rising edge.
     - Row function at sf with the search running; ``benches/periph_timing.sp`` with the pins moved 1 us
       after the edge.
   * - 41
     - A pulse made from clk and an end condition that the end of the access clears starts again in the same
       high phase.
     - critical
     - The stored end state holds the pulse enable off until the next rising edge.
     - Row average_current (each write once); ``benches/periph_timing.sp`` with the pins moved in the high
       phase.
   * - 42
     - Once the pre-discharge no longer waits for wlb, a read replica that crosses before the slowest cell's
       dout has settled lets the bitline be cleared while the driver still passes it.
     - major
     - rde falls before the pre-discharge returns, the read replica is loaded more heavily than a column, and
       the margin is printed.
     - ``read_access.read_margin_us`` and ``function.read_margin_us`` at every corner; reads at pd 0 under
       mismatch stand in signoff/pending as replica_pd0.
   * - 43
     - A write still open at the falling edge would be pulled back by a pre-discharge driven from clk.
     - minor
     - The pre-discharge returns only from the stored end state.
     - Row function at slow and sf.
   * - 44
     - At fs, 70 C the read pulse ended 0.15 us after dout reached VDD, before the keeper's inverter had
       flipped, and the keeper pulled the read 1 back to 0 (14 of 32 trim samples at fast and fs failed).
     - critical
     - As item 42, and rde falls only once dout and the keeper have settled. The keeper's inverter has a
       long nmos, since at l 0.15 a mismatch sample at fs left keep at 0.5 V for 0.7 us after dout reached VDD
       (doc/failures/dout_keeper_inverter_fs.md).
     - Row trimmed_write at fast and fs; ``read_margin_us`` at every corner.
   * - 45
     - A chip testbench that includes the kit's binned library stops at the well bias diode (w 250 um, one
       finger) and the vgnd hold diode (w 120 um), since no bin is wider than 100 um.
     - minor
     - Both devices have five fingers, drawn the same way in the rails (doc/failures/binned_model_width.md).
     - ``make binned`` (``scripts/binned_models.py``, ``tests/test_binned_models.py``), run by ``make test``.
   * - 46
     - The documents gave no wait after power-up, and gave trimmed_write and read_access as met where the drawn
       column misses them.
     - major
     - README and signoff/pending state the wait and both misses.
     - No bench; ``layout_in_macro`` in signoff/pending.
