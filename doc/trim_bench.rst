Trim bench
==========

The trim bench (``benches/trim.py``) runs the trim search on a slice of the macro and then writes and reads
the verified rows with the code that the search found. The slice is data bit 0: one column with its rails,
its column I/O and the dout load, the input latches of the address, din0, we and the code, the input
select, and the timing block, decoder, footer bias and well bias of the macro. The last five are taken
from the haisram6 subcircuit of the netlist, with the top's vss named 0 and bit 0's nets named as the
slice names them, so the slice follows a change of their ports. The other 15 columns are left out, and
their gate and wire load stays on the wordlines (15 fF each) and on ftb (20 fF).

Operation
---------

One ngspice run carries a whole sample, as one transient from the operating point to its end that is never
paused and resumed. At nominal tt the verified rows are first written and read with the default code, as
an untrimmed part does. The search then tries codes 0 to 5 on row 15 in the order of the search logic, and
the circuit of the deck takes the search's decision. Each of the two reads of a code is held from its
sample time, the code passes when both held reads are on the right side of half the supply, and the
selector of the first passing code rises over 5 ns just after that code's second read. The selector hands
every pin from the search's waveform to the waveform of that code's verification, and the run goes on with
the rows written and read with the found code. The pins of the cycle after a decision are already set when
the decision falls, so the verification starts one cycle later, and that cycle is the next code's first
write (the inverse checkerboard to row 15 with code 5), which leaves every cell as it was.

The run stops where done rises (``stop when v(done) > 0.5``), 0.5 us after the last measure of the chosen
verification, or 0.5 us after the second read of code 5 where no code passes. The control block then
takes the code whose selector rose (search_passed), measures the search up to that code and the
verification after it, and the bench prints the strongest code's figures where no code passed. The script
judges the reads again from the log and fails if the selector that rose is not the one of the first code
that the reads pass.

.. list-table:: Decision nodes of code C
   :header-rows: 1

   * - Node
     - Element
     - Value
   * - held_rN
     - 1 pF, charged by 100 uS times sample_rN times (dout minus held_rN)
     - dout of read rN, sampled in the 100 ns that end at its measure time
   * - passC
     - behavioural voltage
     - 1 when both reads of code C are on the right side of half the supply
   * - firstC
     - behavioural voltage
     - passC with no earlier pass, from the second read's sample time (readyC)
   * - chosenC
     - switch from 1 V (choice, 1 mOhm and 1 TOhm) onto 1 MOhm, closed by firstC
     - 1 after the first pass at code C
   * - selC
     - behavioural voltage
     - chosenC rising over 5 ns from 5 ns after the second read (decideC)
   * - done
     - behavioural voltage
     - selC times the end of verification C, or no pass times the end after code 5

The held nodes draw no current from dout and have 1 TOhm to ground, which moves a held read by less than
1 mV over the run. The switch is placed between the decision and the selectors because a behavioural
selector computed from the held nodes ties them into the matrix rows of every pin through its zero
derivatives, and such a deck took some 24 Newton iterations per time step (a fast sample had not ended
after 8 minutes of CPU). With the switch the first 200 us of fast sample 6 took 2,122 time points and
44.4 s of CPU, against 2,050 and 42.0 s for the earlier deck without the decision nodes, both run to
200 us without a pause (``/tmp/trimrun/dbg``, ``s200`` and ``old200``).

The run starts at rest. The pins begin at the levels of the idle macro of ``benches/idle_state.txt``
(address 0, write enable and data low, code 2, pd 0), out of hold, and move to the first access 1 us
later. Every idle level of a node that the slice holds is clamped by ``.ic`` through the operating point,
except those of the footer bias and of the hold gate. The stored cells, both rails, the bitline, every
wordline and wlx, the latch outputs, go, the keeper enables and the other enables, and the timing block's
stored end state, done, sense and replica row are stated the same way, from the tables that the whole-macro
benches use (``benches/gen_benches.py``), and vnwp has a node set 0.24 V below VDD. A stated node that the
timing block must have (endst, for example) and the slice lacks fails the bench. Node sets in place of the clamps converged at slow but fell back at sf sample 1, where the replicas'
load cells flipped once Newton's method let them go (``doc/failures/trim_operating_point_fallback.md``).
The log must show no transient fallback and no failed gmin or source stepping (``benches/oplog.py``), or
the bench fails.

The deck integrates with the gear method at a largest step of 0.2 us, as the function deck does. It saves
dout, ftb and the 16 storage nodes. The decoder keeps the three driver cells of row 15 and of the verified
rows and every kit cell that still drives one of them. Each row left out has its wlb held at VDD and its
wl at VSS through 1 kOhm, and the Liberty input capacitance (tt, 1.8 V) of every removed cell stays on
the nets that still have a driver or enter through a port. With rows 0 and 15 driven, that removes 14 of
each of xwlb, xwlx and xwl, 14 row selects (nand4_1 and inv_4) and 14 row and write selects (nor2_4), and
puts 474.1 fF on go, 121.6 fF on wqb and 16.1 to 16.7 fF on each address line.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - op_converged
     - 1 when the operating point converged; a fallback prints 0 and fails the run
   * - trim_code
     - the search's result, min(c + 1, 5) for the first passing code c, or 7
   * - rows_verified
     - rows written and read with the found code (TRIM_ROWS, row 0 by default), 0 after trim_code 7
   * - write_ok, write_errors
     - 1 when every read and every cell checked in the verification is right, and the count of those wrong
   * - margin_mv
     - worst distance of a read or cell from half the supply, on the right side when positive
   * - ftb_mv
     - largest ftb in the verification's write cycles, or in the strongest code's block after trim_code 7
   * - default_ok, default_margin_mv
     - the rows written and read with the default code, at nominal tt only

Checks against the run that paused
----------------------------------

The decision in the circuit was checked against the bench that paused after each code and resumed, on the
same seeds (trim, schematic, ``signoff sim signoff/haisram6.toml trim --corner CORNER -j 2``). The paused
bench's runs are ``/tmp/s1/trim_tt`` and ``/tmp/s1/trim_fast``, and those of the present bench are
``/tmp/trimrun/tt`` and ``/tmp/trimrun/fast``, each with the nominal run, 16 samples and 16 samples at
0.5 V. The paused tt run was stopped after its eighth sample at 0.5 V, and two of the paused fast runs at
0.5 V gave no figure, so those runs are not compared.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs compared
     - Same trim_code and write_ok
     - Largest change of ftb_mv where they agree
     - CPU per run (s)
   * - tt
     - 26
     - 26
     - 0.23
     - 75.6
   * - fast
     - 31
     - 29
     - 0.40
     - 55.8

Every run that was compared found code 1, and margin_mv agreed within 0.01 mV wherever both benches
wrote. The two runs that differ are fast samples 6 and 16, where the paused bench lost cells that are
never accessed at the first step after the resume at 182.11 us and failed with 4 and 10 errors. At sample
6 cells 1 and 5 fell from 1 to 0, and at sample 16 cells 3 and 13 fell and cells 4, 6 and 14 rose. The
present bench kept every cell in both samples and wrote with 324.71 and 324.63 mV of margin
(``doc/failures/trim_resume_upset_fast.md``). tt sample 6 fails in both benches with the same 2 errors,
since the write of 1 to row 0 after the search left the cell at 0 and its read returned 0. That run never
paused in the present bench, so the failure is the circuit's.

The CPU per run is the user time of the whole ``signoff sim`` run divided by its 33 runs, beside other jobs
on the machine. Fast samples 6 and 2 run by hand as two pairs at a similar load took 69.3 and
62.9 s of CPU with the present bench (``/tmp/trimrun/n_fast6`` and ``n_fast2``) and 59.1 and 61.9 s with
the paused bench (``/tmp/trimrun/p_fast6`` and ``p_fast2``). Both benches end those runs at 335.2 us.

Checks against the earlier bench
--------------------------------

The figures of this section were taken on the previous access cycle (pulse on pul, decoder on clk). The
earlier bench ran the search and the verification as two runs, from operating points with the cells
alone clamped, with the trapezoidal rule, and with every row select in the decoder. The decks below start
from node sets, the first form of the fix. The committed bench, which clamps the same levels, gave the
same figures on tt samples 5, 12 and 15 and slow sample 1, and 226.04 mV in place of 226.17 mV of ftb on
slow sample 2 (``/tmp/bench/m_*``). Each change was run on
the same samples with the sign-off start-up lines: ``trim.py`` with signoff's header for the sample and
its netlist, by hand, since ``signoff sim`` runs samples from the first. The run folders are under
``/tmp/bench`` on the machine that ran them (``b_`` the earlier bench, ``v1_`` one run with node sets and
the trapezoidal rule, ``v2_`` the same with gear, ``n_`` the bench as committed), all schematic. CPU is
the user time of the whole bench on a machine shared with other runs.

.. list-table:: tt samples 5, 12 and 15 and slow samples 1 and 2
   :header-rows: 1

   * - Sample
     - Bench
     - Operating point
     - trim_code
     - write_ok (errors)
     - margin_mv
     - ftb_mv
     - CPU (s)
   * - tt 5
     - earlier
     - verification fell back
     - 1
     - 0 (20)
     - -300.00
     - 84.44
     - 128.5
   * - tt 5
     - one run, trapezoidal
     - converged
     - 1
     - 1 (0)
     - 299.98
     - 84.52
     - 47.7
   * - tt 5
     - one run, gear
     - converged
     - 1
     - 1 (0)
     - 299.98
     - 77.68
     - 51.0
   * - tt 5
     - committed
     - converged
     - 1
     - 1 (0)
     - 299.97
     - 79.16
     - 40.9
   * - tt 12
     - earlier
     - verification fell back
     - 1
     - 0 (16)
     - -299.99
     - 86.11
     - 107.9
   * - tt 12
     - one run, trapezoidal
     - converged
     - 1
     - 1 (0)
     - 299.99
     - 85.34
     - 62.2
   * - tt 12
     - one run, gear
     - converged
     - 1
     - 1 (0)
     - 299.99
     - 78.85
     - 59.6
   * - tt 12
     - committed
     - converged
     - 1
     - 1 (0)
     - 299.99
     - 79.10
     - 43.4
   * - tt 15
     - earlier
     - converged
     - 1
     - 0 (1)
     - -299.98
     - 85.57
     - 65.3
   * - tt 15
     - one run, trapezoidal
     - converged
     - 1
     - 1 (0)
     - 299.98
     - 85.57
     - 62.0
   * - tt 15
     - one run, gear
     - converged
     - 1
     - 1 (0)
     - 299.98
     - 78.39
     - 43.1
   * - tt 15
     - committed
     - converged
     - 1
     - 1 (0)
     - 299.97
     - 80.02
     - 40.5
   * - slow 1
     - earlier
     - search fell back
     - 7
     - 0 (1)
     - -274.99
     - 245.69
     - 178.2
   * - slow 1
     - one run, trapezoidal
     - converged
     - 7
     - 0 (1)
     - -274.99
     - 245.52
     - 82.5
   * - slow 1
     - one run, gear
     - converged
     - 7
     - 0 (1)
     - -274.99
     - 244.48
     - 89.2
   * - slow 1
     - committed
     - converged
     - 7
     - 0 (1)
     - -274.99
     - 219.34
     - 67.8
   * - slow 2
     - one run, trapezoidal
     - converged
     - 7
     - 0 (1)
     - -275.02
     - 232.79
     - 106.2
   * - slow 2
     - one run, gear
     - converged
     - 7
     - 0 (1)
     - -275.00
     - 236.02
     - 108.2
   * - slow 2
     - committed
     - converged
     - 7
     - 0 (1)
     - -275.00
     - 226.17
     - 87.3

Every search decision and every read agrees between the decks of a sample, within 0.05 mV of the
supply or of 0 V. The earlier bench lost its tt 5 and tt 12 verifications to the fallback, and its tt 15
verification to the dout keeper at the end of a read of 0 under the trapezoidal rule
(``doc/failures/dout_keeper_trapezoidal.md``). The one run with the trapezoidal rule did not flip the keeper
on tt 15, since its steps fall differently, so gear is kept for the reason of that note and not for a
figure here. Gear lowers the largest ftb of a write by 6 to 8 mV at tt, the overshoot that the trapezoidal
rule adds to the peak.

Leaving out the row selects moves ftb_mv by 0.2 to 1.6 mV at tt but by 25 and 10 mV at slow samples 1 and
2. That is the mismatch draw and not the circuit: ngspice draws each device's mismatch in the order of the
flattened netlist, so removing devices of the decoder gives every device after it (footer bias, column I/O
and column) another draw under the same seed. At slow without mismatch, the two decks put the string's
top node at 366.6 and 366.7 mV and ftb at 223.8 and 223.9 mV 4.5 us into the first write, and their ftb
peaks differ by 1.1 mV (50 us of the slow sample 1 deck with ``MC_MM_SWITCH=0``, ``/tmp/bench/diag``). For
the same reason the earlier bench and this one are different draws for the blocks after the decoder.

Times
-----

On the access cycle with the stored end state, a sample that passes at code 0 took 32 to 62 s of CPU at the
corners below and 50 s at nominal tt with the default rows. fs sample 4, which tried every code, took 114.5 s.
The runs went one sample at a time (``-j 1``), at most three of them beside other runs, and the CPU is that of
the ngspice process.

Results
-------

``signoff sim signoff/haisram6.toml trim --corner CORNER -j 1 --samples 4`` and, for nominal tt,
``--samples 0`` (schematic, run folders ``/tmp/bench/nc_CORNER/spec/trim/CORNER_sample_N`` and
``/tmp/bench/nc_tt_nom/spec/trim/tt``). The operating point converged in every run.

.. list-table::
   :header-rows: 1

   * - Sample
     - trim_code
     - write_ok (errors)
     - margin_mv
     - ftb_mv
     - CPU (s)
   * - tt nominal
     - 1
     - 1 (0), default_ok 1 (299.98 mV)
     - 299.98
     - 78.59
     - 50
   * - slow 1
     - 1
     - 1 (0)
     - 274.99
     - 41.78
     - 44.1
   * - slow 2
     - 1
     - 1 (0)
     - 274.93
     - 41.75
     - 31.7
   * - slow 3
     - 1
     - 0 (2)
     - -274.99
     - 43.21
     - 34.2
   * - slow 4
     - 1
     - 1 (0)
     - 274.99
     - 46.60
     - 33.2
   * - sf 1
     - 1
     - 1 (0)
     - 274.96
     - 29.81
     - 53.2
   * - sf 2
     - 1
     - 1 (0)
     - 274.96
     - 30.58
     - 42.0
   * - sf 3
     - 1
     - 1 (0)
     - 274.95
     - 32.01
     - 41.3
   * - sf 4
     - 1
     - 1 (0)
     - 274.95
     - 31.83
     - 62.0
   * - fs 1
     - 1
     - 1 (0)
     - 269.00
     - 81.46
     - 41.1
   * - fs 2
     - 1
     - 0 (2)
     - -275.00
     - 79.21
     - 36.6
   * - fs 3
     - 1
     - 1 (0)
     - 270.32
     - 81.85
     - 48.8
   * - fs 4
     - 7
     - 0 (1)
     - -275.00
     - 332.27
     - 114.5
   * - fast 1
     - 1
     - 1 (0)
     - 324.69
     - 87.64
     - 35.8
   * - fast 2
     - 1
     - 0 (2)
     - -324.61
     - 83.93
     - 45.1
   * - fast 3
     - 1
     - 1 (0)
     - 324.60
     - 85.75
     - 44.2
   * - fast 4
     - 1
     - 1 (0)
     - 324.72
     - 86.40
     - 41.9

The nominal runs of slow, sf, fs and fast found code 1 and wrote (274.99, 274.96, 270.15 and 324.72 mV of
margin). Every
read of 1 at slow now returns 1, so slow finds code 1 where it found none on the previous cycle.

Three samples fail. At slow sample 3 the row select of row 0 had not settled when go started, after the address
moved from row 15 to row 0, and wl0 never rose (``doc/failures/row_select_late_slow.md``). At fs the write
replicas ended the write of 0 before the cell flipped, at sample 2 on row 0 and at sample 4 on row 15 at every
code (``doc/failures/write0_short_pulse_fs.md``). Both are the design's. At fast sample 2 the cells were upset
by ngspice where the run resumed after the decision, and a run without the pause kept them
(``doc/failures/trim_resume_upset_fast.md``), so that error was the bench's. The bench now decides in the
circuit and never resumes (see the comparison below).

The same runs also ran trimmed_write_0v5 at each corner, which the limits ask for at tt only. At 0.5 V every
sample of slow and sf found no code (trim_code 7), every sample of fast found code 1 and wrote, and at fs the
samples ranged from code 1 with a write to code 7.
