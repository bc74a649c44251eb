Bench times
===========

The times below are wall-clock times of single runs, taken from the run folders of a sign-off run in a
clean clone on this machine (8 cores, 24 GB, five jobs at once). That run used a maximum step of 1 us in the
function and trim benches, and was stopped after 31 minutes, once the trim samples at tt had ended, because
the step was found to be too coarse (``doc/failures/write_disturb_tt.md``). The function and trim benches now
run at 200 ns, which made the column slice about 5% slower. Runs of the other benches are from ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Time of one run
     - Limit in the configuration
   * - function
     - tt
     - 1
     - 19.0 min
     - 40 min
   * - function
     - fast
     - 1
     - 9.7 min
     - 40 min
   * - function
     - sf
     - 1
     - 16.1 min
     - 40 min
   * - function
     - fs
     - 1
     - 11.9 min, stopped on a time step too small
     - 40 min
   * - function
     - slow
     - 1
     - not ended after 27.8 min, still finding its operating point
     - 40 min
   * - read_access
     - slow
     - 1
     - 3.0 min
     - 20 min
   * - hold_snm
     - every corner
     - 30 each
     - 0.1 to 0.5 min
     - 2 min
   * - trim
     - tt
     - 16 samples
     - 2.3 min on average, 5.1 min at most
     - 3.5 min
   * - trim
     - slow
     - 5 samples ended
     - 1.8 to 3.2 min
     - 3.5 min
   * - standby
     - fast
     - 1
     - about 3 min (``signoff sim``)
     - 8 min
   * - hold_ratio
     - tt
     - 1
     - about 2 min (``signoff sim``)
     - 15 min
   * - average_current
     - tt
     - 1
     - about 7 min (``signoff sim``)
     - 20 min
   * - trim_timing
     - tt, fast, fs
     - 1 each
     - 8.5, 7 and 8.9 min (``signoff sim``)
     - 15 min

The function bench at the slow corner has not ended within any limit tried so far, because its operating
point does not converge in the time given. The whole sign-off run of this revision has not been timed to its
end. An estimate from the figures above is 100 minutes with five jobs, against the 30-minute aim, and the
limits in the configuration bound it below the 120 minutes that CI allows. Trim samples that need more than
3.5 minutes, such as the ones at slow and sf where every code fails, end as time-outs and count as misses.
