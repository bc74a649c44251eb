Bench times
===========

The times below are wall-clock times of single runs in the clean-clone CI run of the revision that
introduced the stated starts, the single trim search and the reduced trim slice (commit 55de358), on this
machine with 8 cores and 24 GB and ``signoff run -j 5``. They are taken from the file times of each run's
folder under ``build/signoff/haisram6/spec``. The whole ``.ci/run`` took 91.8 minutes, of which the sign-off
run took 91.5 minutes (445 CPU-minutes), so CI stays within its 120-minute limit and is far over the
30-minute aim.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Time of one run
     - Limit in the configuration
   * - function
     - tt, fast, sf, slow, fs
     - 1 each
     - 24.7, 22.3, 12.4, 12.2 and 37.9 min
     - 60 min
   * - read_access
     - slow, sf
     - 1 each
     - 3.1 and 2.7 min
     - 20 min
   * - hold_snm
     - every corner
     - 30 each
     - 0.3 to 0.4 min on average, 1.0 min at most
     - 2 min
   * - trim
     - tt (and the nominal tt run)
     - 17
     - 2.1 min on average, 4.5 min at most
     - 12 min
   * - trim
     - fast
     - 16
     - 2.5 min on average, 4.8 min at most
     - 12 min
   * - trim
     - slow, sf, fs
     - 16 each
     - 2.4, 2.1 and 3.5 min on average, 4.3 min at most
     - 12 min
   * - trim, 0.5 V
     - tt
     - 16
     - 2.4 min on average, 3.0 min at most
     - 12 min
   * - standby
     - tt, slow, fast, sf, fs
     - 1 each
     - 1.8, 2.9, 1.0, 2.2 and 1.3 min
     - 8 min
   * - hold_ratio
     - tt
     - 1
     - 2.0 min
     - 15 min
   * - average_current
     - tt
     - 1
     - 12.1 min
     - 20 min
   * - trim_timing
     - slow, sf
     - 1 each
     - 3.3 and 3.6 min
     - 15 min
   * - retention, 0.4 V
     - tt
     - 1
     - 2.4 min
     - 15 min

The function bench at fs is the longest single run, and with the first whole-macro runs it sets the first
40 minutes of the sign-off run. The trim samples, 97 runs and about 250 CPU-minutes, fill most of the rest.
The limit of the function bench is 1.6 times its longest run under this load, and the other limits are at
least 2.5 times theirs. An earlier clean-clone run of the full trim slice was stopped after 52 minutes,
when 26 of its 97 trim runs had ended, because it would have run past 120 minutes
(``doc/failures/trim_sample_time.md``).

Revised periphery
-----------------

The macro on the forward-biased well, with the NAND-built search registers, the two write replicas and the
finger-merged kit cells, went through a sign-off run on a clean clone (commit de92bae, ``.ci/run``, five
jobs, four whole-macro slots). The run was stopped after 60 minutes, because it would have ended past the
120-minute limit. The times below come from the file times of its run folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Time of one run
   * - function
     - tt, slow, fast, sf, fs
     - 1 each
     - 33, 19, 26, 27 and 33 min (fs waited 22 min for a slot)
   * - read_access
     - slow
     - 1
     - 3 min
   * - hold_snm
     - every corner
     - 30 each
     - 0.21 to 0.29 min on average, 0.4 min at most
   * - trim
     - tt
     - 16
     - 2.5 min on average, 3.8 min at most
   * - trim
     - slow
     - 9 ended
     - 5.2 min on average, 8.8 min at most

Each whole-macro run held 4.5 GB, so four ran at once in 17 GB, but the threads that waited for a slot ran
nothing, and for the first 20 minutes only four of the five jobs worked. From these times the whole run
needs about 615 CPU-minutes, 400 of them in the slice and cell runs (the trim runs at slow take twice as
long as at tt, since their searches run through every code). The Makefile therefore runs the sign-off with
eight jobs, three whole-macro slots (13.5 GB) and up to eight slice runs, so that at least five jobs take
the slice and cell runs while the whole-macro runs queue (``doc/failures/whole_macro_memory.md``). That
setting has not been through a whole sign-off run yet.

Single runs of ``signoff sim`` on the same netlists (schematic) took: function at slow 13 to 20 min,
standby 3 min at each corner, hold_ratio 2 min, the trim slice at tt without mismatch 2.3 min, trim_timing
at slow and sf 6 min each, and the wellbias bench under 10 s at each corner.

Stored end-state cycle
----------------------

The macro with the stored end of access, the one-run trim slice on the gear method and the clamped start
of the whole-macro benches went through a sign-off run on a clean clone (commit 64dc895, ``.ci/run``, eight
jobs, three whole-macro slots, this machine with 8 cores). The times are ngspice's elapsed time where its
log gives one (the whole-macro benches), and otherwise the time from a run folder's deck to its log. The
well bias runs write their deck and log within one second, so their share is taken as nil.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Time of one run
     - Sum (core-minutes)
   * - function
     - tt, slow, fast, sf, fs
     - 1 each
     - 26.2, 18.9, 20.4, 28.2 and 39.6 min
     - 133.3
   * - read_access
     - slow, sf
     - 1 each
     - 4.6 and 22.8 min (sf spent most of it in dynamic gmin stepping of its operating point)
     - 27.4
   * - average_current
     - tt
     - 1
     - 18.5 min
     - 18.5
   * - standby
     - tt, slow, fast, sf, fs
     - 1 each
     - 1.4, 1.2, 0.6, 2.1 and 0.8 min
     - 6.1
   * - retention, 0.4 V
     - tt
     - 1
     - 1.7 min
     - 1.7
   * - hold_ratio
     - tt
     - 1
     - 0.6 min
     - 0.6
   * - hold_snm
     - every corner
     - 30 each
     - 0.13 to 0.17 min on average, 0.22 min at most
     - 22.2
   * - trim
     - tt (with the nominal run), slow, fast, sf, fs
     - 17, 16, 16, 16, 16
     - 0.81, 0.65, 0.77, 1.26 and 1.04 min on average, 2.6 min at most
     - 73.2
   * - trim, 0.5 V
     - tt
     - 16
     - 0.91 min on average
     - 14.5
   * - trim_timing
     - slow, sf
     - 1 each
     - 4.0 and 5.5 min
     - 9.5

The macro's configuration sums to about 307 core-minutes, and the whole ``.ci/run`` took 74 minutes
of wall-clock time (it stopped after the macro's configuration, as below), against 368 for the run of commit 4976efb. The trim
samples fell from about half of that run to 88 core-minutes, because the search and its verification are
one run a sample and the slice's operating point converges at once. The whole-macro benches now solve a
clamped operating point of 4 to 6 minutes before their transients. The sum is still over the 240
core-minutes that a machine of 2 cores needs (``two_cores`` in signoff/pending). The run ended with SIGNOFF FAIL
for four rows of signoff/pending under which nothing failed (function, read_access, read_access_sf and
function_cycle), which were removed afterwards, so the column's own configuration did not run in it and
is not counted here.

Write replicas on the regenerating nodes
----------------------------------------

The write replicas sensed on the nodes that regenerate, the trim search decided inside the circuit and the
binned-model check went through a sign-off run on a clean clone (commit 336cbc2, ``.ci/run``, eight jobs,
three whole-macro slots, this machine with 8 cores and no other runs beside it). The times are taken as in
the section above.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Time of one run
     - Sum (core-minutes)
   * - function
     - tt, slow, fast, sf, fs
     - 1 each
     - 29.2, 20.0, 21.0, 33.3 and 37.5 min
     - 140.9
   * - read_access
     - slow, sf
     - 1 each
     - 5.1 and 13.6 min
     - 18.6
   * - average_current
     - tt
     - 1
     - 18.4 min
     - 18.4
   * - standby
     - tt, slow, fast, sf, fs
     - 1 each
     - 0.8, 1.0, 0.5, 2.0 and 0.5 min
     - 4.8
   * - retention, 0.4 V
     - tt
     - 1
     - 0.8 min
     - 0.8
   * - hold_ratio
     - tt
     - 1
     - 0.6 min
     - 0.6
   * - hold_snm
     - every corner
     - 30 each
     - 0.14 to 0.18 min on average, 0.24 min at most
     - 24.4
   * - trim
     - tt (with the nominal run), slow, fast, sf, fs
     - 17, 16, 16, 16, 16
     - 1.06, 0.73, 0.91, 0.82 and 0.89 min on average, 1.45 min at most
     - 71.6
   * - trim, 0.5 V
     - tt
     - 16
     - 0.69 min on average
     - 11.0
   * - trim_timing
     - slow, sf
     - 1 each
     - 3.7 min each
     - 7.4

The macro's configuration sums to about 298 core-minutes, and the whole ``.ci/run``, both configurations
included, took 65.7 minutes of wall-clock time. The trim samples no longer stop and resume, which costs
about 9% a sample at fast (``doc/trim_bench.rst``), and the function bench took 7.6 core-minutes more
than in the run above, so the sum is still over the 240 core-minutes that a machine of 2
cores needs (``two_cores`` in signoff/pending). No run with two cores has been made.
