Crossings of the operating ranges
=================================

haisram6 is signed off at five corners, each of which pairs a process corner with one end of the
temperature and supply ranges. Slow transistors sit at 0 C and 0.55 V with high resistance and
capacitance, fast transistors at 70 C and 0.65 V with low resistance and capacitance, sf at 0 C, fs at
70 C, both at 0.55 V, and tt at 25 C and 0.60 V. The crossings below give the slow and fast transistors
the other end of the supply range, the skews the other end of the temperature range, and typical
transistors the kit's passive corners. Each block's shortest bench was run once at each crossing, and
this page records what the benches printed. No row of the specification is judged here. The windows
that the decks, the limits or haisram6 architecture give are compared at the end.

Crossings
---------

==============  ===========  ===========  ======  ===========================  ========================================
Crossing        Transistors  Temperature  VDD     Resistors and capacitors     signoff sim options
==============  ===========  ===========  ======  ===========================  ========================================
1 slow, 0.65 V  ss           0 C          0.65 V  high                         ``--corner slow --at vdd=0.65``
2 fast, 0.55 V  ff           70 C         0.55 V  low                          ``--corner fast --at vdd=0.55``
3 sf, 70 C      sf           70 C         0.55 V  typical                      ``--corner sf --at temp=70``
4 fs, 0 C       fs           0 C          0.55 V  typical                      ``--corner fs --at temp=0``
5 tt, high RC   tt           25 C         0.60 V  high                         ``--corner tt_rc_high``
6 tt, low RC    tt           25 C         0.60 V  low                          ``--corner tt_rc_low``
==============  ===========  ===========  ======  ===========================  ========================================

Crossings 1 and 2 keep the passive corner of the sign-off corner that they start from, because ``--at``
changes only the supply. The kit's passive corners reach two devices of the macro, the res_xhigh_po string
of the footer bias and the MIM capacitor on the replica bitline of the timing block. Crossings 5 and 6
therefore differ only in ftbias, column_write (which carries the footer bias) and periph_timing, and every
other bench printed the same figures at both.

Runs
----

Every figure on this page comes from a schematic run of ``signoff sim`` on the schematics in cells/, with
one thread and without mismatch samples, one run per bench and crossing:

.. code-block:: sh

   signoff sim signoff/work_cross.toml BENCH --corner CORNER [--at NAME=VALUE] --schematic -j 1 --out /tmp/cross/BENCH_CROSSING

hold_snm was run with ``--samples 0`` as well, which leaves out its 30-sample row and runs the nominal cell
once. signoff/work_cross.toml is a scratch copy of signoff/haisram6.toml that is not kept in git. It adds:

- a ``[[bench]]`` entry for each block bench that signoff/haisram6.toml lacks (column_hold, column_write,
  ftbias, periph_latch, periph_decoder, periph_drivers, trim_register and periph_timing), each with its deck
  under benches/ and ``minutes = 10``, and ``may_fail`` for the four measures of column_write that the deck
  presets to -1 us (w1_t, w0_t, r1_bl and r1_dout)
- a ``[[cell]]`` entry for haisram6_column on cells/haisram6_column.spice, because periph_timing instantiates
  the column without including it
- the corners tt_rc_high and tt_rc_low (process tt, 25 C, 0.60 V, res and cap both high or both low), which
  ``--at`` cannot reach

hold_snm keeps its post script (benches/snm.py) from the sign-off configuration, and no other bench needs
one. The 60 runs took 29 minutes of simulation in all, with at most two runs at once and periph_timing
alone. A periph_timing run took under 2 minutes and 1.2 GB.

At crossing 4, ``signoff sim`` voided the periph_drivers and periph_timing runs, because measures that
other lines use found nothing. The ngspice logs of both runs are complete, and their figures below are
read from those logs. A figure that rests on a failed measure is given as none, and the event that never
happened is named under the block.

Well bias
---------

Figures from wellbias (benches/wellbias.sp), a schematic run of ``signoff sim`` at each crossing. vnwp
settles from a supply ramp under the macro's well load, and the bias is VDD minus vnwp at 2 ms.

==============  ============  ==============  ===========
Crossing        bias_mv (mV)  settle_us (us)  idd_na (nA)
==============  ============  ==============  ===========
1 slow, 0.65 V  331.9         54.8            24.1
2 fast, 0.55 V  106.8         10.1            20.4
3 sf, 70 C      148.6         25.2            25.2
4 fs, 0 C       191.2         46.7            2.10
5 tt, high RC   241.2         41.2            19.9
6 tt, low RC    241.2         41.2            19.9
==============  ============  ==============  ===========

The architecture asks for 0.2 V of bias or less at 70 C, which crossings 2 and 3 meet, and crossing 1 lies
inside the 250 to 350 mV window of the slow corner. Crossing 4 gives 191 mV, between the cold window of slow
and sf and the 50 to 150 mV window of fs at 70 C. No document gives a window for fs at 0 C. Every run
settles within the 977 us of row wellbias_startup, and crossings 5 and 6 draw 19.9 nA against the 30 nA of
row wellbias_current at tt.

Bit cell in hold
----------------

Figures from hold_snm (benches/hold_snm.sp), a schematic run of ``signoff sim`` at each crossing, nominal
cell, no samples. The bench finds the rails of a column in hold with the well bias and then the butterfly
SNM of the cell's two half cells on those rails. gmin_s is 1e-18 S in every run.

==============  =================  =================  ==================  ==================  ==================  ==================  ===========
Crossing        well_bias_mv (mV)  hold_state_errors  vvdd_droop_mv (mV)  vgnd_droop_mv (mV)  snm_lobe_a_mv (mV)  snm_lobe_b_mv (mV)  snm_mv (mV)
==============  =================  =================  ==================  ==================  ==================  ==================  ===========
1 slow, 0.65 V  337.9              0                  109.6               113.9               160.7               160.7               160.7
2 fast, 0.55 V  119.0              0                  98.3                65.3                108.9               108.9               108.9
3 sf, 70 C      208.9              0                  105.7               77.2                142.5               142.5               142.5
4 fs, 0 C       191.8              0                  87.2                92.9                83.5                83.5                83.5
5 tt, high RC   247.8              0                  87.7                99.5                139.3               139.3               139.3
6 tt, low RC    247.8              0                  87.7                99.5                139.3               139.3               139.3
==============  =================  =================  ==================  ==================  ==================  ==================  ===========

Every droop lies inside the 50 to 120 mV hold window, and no cell of the column is lost. Row hold_snm
judges the mean minus 3 sigma of 30 samples, which these nominal runs do not give.

Column in hold
--------------

Figures from column_hold (benches/column_hold.sp), a schematic run of ``signoff sim`` at each crossing.
The bench holds a column of ones and a column of zeros in hold with the well bias, and prints each droop
once for each column. droop_mv repeats the four droops and is left out of the table. gmin_s is 1e-18 S in
every run.

==============  =================  ==================  =================  ===================  ========================  =========================  ========================  =========================
Crossing        well_bias_mv (mV)  gmin_shift_mv (mV)  hold_state_errors  column_hold_na (nA)  vvdd_droop_mv, ones (mV)  vvdd_droop_mv, zeros (mV)  vgnd_droop_mv, ones (mV)  vgnd_droop_mv, zeros (mV)
==============  =================  ==================  =================  ===================  ========================  =========================  ========================  =========================
1 slow, 0.65 V  337.9              0.0255              0                  12.0                 111.3                     107.8                      116.4                     111.1
2 fast, 0.55 V  118.9              1.3e-04             0                  11.1                 101.0                     94.9                       64.8                      65.9
3 sf, 70 C      208.6              1.9e-04             0                  12.6                 109.2                     101.7                      83.0                      71.0
4 fs, 0 C       191.8              6.9e-04             0                  1.06                 89.3                      84.7                       92.3                      93.7
5 tt, high RC   247.8              2.5e-04             0                  9.95                 90.0                      85.1                       99.7                      99.4
6 tt, low RC    247.8              2.5e-04             0                  9.95                 90.0                      85.1                       99.7                      99.4
==============  =================  ==================  =================  ===================  ========================  =========================  ========================  =========================

Every droop lies inside the 50 to 120 mV hold window, and no cell of either column is lost.

Column write
------------

Figures from column_write (benches/column_write.sp), a schematic run of ``signoff sim`` at each crossing.
The bench writes 1 and then 0 into cell 0 of a column with its I/O and the footer bias, with the other
cells alternating 1 and 0, and reads each value back, once for each footer code from 0 to 5. Write times
run from wl at half VDD to the flip of qb, and read times from wlb at half VDD.

well_bias_mv (mV):

==============  =================
Crossing        well_bias_mv (mV)
==============  =================
1 slow, 0.65 V  337.8
2 fast, 0.55 V  118.5
3 sf, 70 C      205.2
4 fs, 0 C       191.7
5 tt, high RC   247.6
6 tt, low RC    247.6
==============  =================

Completion, where 1 means written or read correctly and others_errors counts the other 15 cells that lost
their data:

==============  ===============  ===============  ===============  ===============  ===============
Crossing        write1_ok        write0_ok        read1_ok         read0_ok         others_errors
==============  ===============  ===============  ===============  ===============  ===============
1 slow, 0.65 V  1 at every code  1 at every code  1 at every code  1 at every code  0 at every code
2 fast, 0.55 V  1 at every code  1 at every code  1 at every code  0 at every code  0 at every code
3 sf, 70 C      1 at every code  1 at every code  1 at every code  1 at every code  0 at every code
4 fs, 0 C       1 at every code  1 at every code  1 at every code  1 at every code  0 at every code
5 tt, high RC   1 at every code  1 at every code  1 at every code  1 at every code  0 at every code
6 tt, low RC    1 at every code  1 at every code  1 at every code  1 at every code  0 at every code
==============  ===============  ===============  ===============  ===============  ===============

code{N}_ftb_mv (mV), ftb at the end of the write of 1:

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  4.04    80.4    154.2   230.7   306.6   383.8
2 fast, 0.55 V  8.02    74.3    137.3   202.0   265.7   330.1
3 sf, 70 C      5.26    70.3    132.7   197.1   260.9   325.8
4 fs, 0 C       203.1   209.9   219.6   238.0   275.5   329.6
5 tt, high RC   5.47    77.2    145.8   216.4   286.2   357.0
6 tt, low RC    7.42    77.9    145.6   215.7   285.1   355.8
==============  ======  ======  ======  ======  ======  ======

code{N}_write1_us (us):

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  1.41    1.41    1.41    1.41    1.41    1.41
2 fast, 0.55 V  0.0867  0.0867  0.0867  0.0867  0.0867  0.0867
3 sf, 70 C      0.694   0.694   0.694   0.694   0.694   0.694
4 fs, 0 C       0.487   0.487   0.486   0.487   0.487   0.488
5 tt, high RC   0.586   0.586   0.586   0.586   0.586   0.587
6 tt, low RC    0.586   0.586   0.586   0.586   0.585   0.586
==============  ======  ======  ======  ======  ======  ======

code{N}_write1_vgnd_peak_mv (mV), the virGND peak during the write of 1:

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  142.9   142.9   142.8   142.8   142.8   142.8
2 fast, 0.55 V  134.5   156.0   166.6   171.1   172.5   173.0
3 sf, 70 C      136.5   137.1   137.2   137.3   137.3   137.3
4 fs, 0 C       29.8    29.8    29.7    29.7    29.7    29.8
5 tt, high RC   113.7   113.6   113.6   113.7   113.6   113.7
6 tt, low RC    113.6   113.6   113.6   113.7   113.6   113.7
==============  ======  ======  ======  ======  ======  ======

code{N}_write1_vvdd_min_mv (mV):

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  634.6   634.4   634.4   634.4   634.7   635.0
2 fast, 0.55 V  536.8   536.5   536.4   536.4   536.6   536.8
3 sf, 70 C      531.3   531.2   531.1   531.2   531.5   531.8
4 fs, 0 C       545.6   545.6   545.6   545.6   545.6   545.6
5 tt, high RC   587.4   587.3   587.3   587.4   587.6   587.9
6 tt, low RC    587.5   587.4   587.3   587.2   587.4   587.7
==============  ======  ======  ======  ======  ======  ======

code{N}_write1_vvdd_peak_mv (mV):

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  699.6   699.5   699.4   699.4   699.3   699.3
2 fast, 0.55 V  582.2   582.2   582.2   582.2   582.2   582.2
3 sf, 70 C      585.7   585.7   585.6   585.6   585.6   585.6
4 fs, 0 C       567.4   567.3   567.3   567.2   567.2   567.2
5 tt, high RC   649.3   649.2   649.2   649.2   649.2   649.2
6 tt, low RC    649.3   649.3   649.2   649.2   649.1   649.2
==============  ======  ======  ======  ======  ======  ======

code{N}_write0_us (us):

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  0.192   0.192   0.192   0.192   0.192   0.192
2 fast, 0.55 V  0.141   0.140   0.140   0.140   0.140   0.140
3 sf, 70 C      0.0640  0.0640  0.0639  0.0639  0.0639  0.0639
4 fs, 0 C       2.93    2.93    2.93    2.92    2.92    2.92
5 tt, high RC   0.180   0.180   0.180   0.180   0.180   0.180
6 tt, low RC    0.180   0.180   0.180   0.180   0.180   0.180
==============  ======  ======  ======  ======  ======  ======

code{N}_write0_vgnd_peak_mv (mV):

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  8.34    8.29    8.24    8.19    8.15    8.16
2 fast, 0.55 V  17.3    17.3    17.3    17.3    17.2    17.2
3 sf, 70 C      8.17    8.12    8.07    8.02    7.97    7.91
4 fs, 0 C       0.129   0.129   0.129   0.130   0.129   0.130
5 tt, high RC   9.54    9.50    9.46    9.42    9.39    9.41
6 tt, low RC    9.54    9.50    9.46    9.42    9.38    9.37
==============  ======  ======  ======  ======  ======  ======

code{N}_write0_vvdd_min_mv (mV):

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  565.1   565.0   564.9   565.0   565.4   565.9
2 fast, 0.55 V  408.0   408.0   408.1   408.3   408.7   409.0
3 sf, 70 C      477.2   477.1   477.1   477.2   477.5   477.7
4 fs, 0 C       370.7   370.7   370.7   370.7   370.7   370.8
5 tt, high RC   504.4   504.3   504.3   504.4   504.7   505.1
6 tt, low RC    504.5   504.4   504.3   504.2   504.5   504.8
==============  ======  ======  ======  ======  ======  ======

code{N}_write0_vvdd_peak_mv (mV):

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  651.4   651.4   651.4   651.4   651.4   651.4
2 fast, 0.55 V  555.3   555.3   555.3   555.4   555.4   555.4
3 sf, 70 C      550.7   550.7   550.7   550.7   550.7   550.6
4 fs, 0 C       550.9   550.9   550.9   550.9   550.9   550.9
5 tt, high RC   602.0   602.0   602.0   602.0   602.0   602.0
6 tt, low RC    602.0   602.0   602.0   602.0   602.0   602.0
==============  ======  ======  ======  ======  ======  ======

code{N}_read1_bl_us (us), wlb to the sense output:

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  0.357   0.357   0.357   0.357   0.357   0.357
2 fast, 0.55 V  0.0687  0.0687  0.0687  0.0687  0.0687  0.0687
3 sf, 70 C      0.241   0.241   0.241   0.241   0.241   0.241
4 fs, 0 C       0.526   0.526   0.526   0.526   0.526   0.526
5 tt, high RC   0.208   0.208   0.208   0.208   0.208   0.208
6 tt, low RC    0.208   0.208   0.208   0.208   0.208   0.208
==============  ======  ======  ======  ======  ======  ======

code{N}_read1_dout_us (us), wlb to dout:

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  0.394   0.394   0.394   0.394   0.394   0.394
2 fast, 0.55 V  0.0750  0.0750  0.0750  0.0750  0.0750  0.0750
3 sf, 70 C      0.270   0.270   0.270   0.270   0.270   0.270
4 fs, 0 C       0.593   0.593   0.593   0.593   0.593   0.593
5 tt, high RC   0.230   0.230   0.230   0.230   0.230   0.230
6 tt, low RC    0.230   0.230   0.230   0.230   0.230   0.230
==============  ======  ======  ======  ======  ======  ======

code{N}_read0_bl_max_mv (mV), the bitline peak during the read of 0:

==============  ======  ======  ======  ======  ======  ======
Crossing        code 0  code 1  code 2  code 3  code 4  code 5
==============  ======  ======  ======  ======  ======  ======
1 slow, 0.65 V  -5.64   -5.64   -5.64   -5.64   -5.64   -5.64
2 fast, 0.55 V  249.8   249.8   249.8   249.8   249.8   249.8
3 sf, 70 C      35.4    35.4    35.4    35.4    35.4    35.4
4 fs, 0 C       3.86    3.86    3.87    3.88    3.88    3.90
5 tt, high RC   8.75    8.75    8.75    8.75    8.75    8.75
6 tt, low RC    8.75    8.75    8.75    8.75    8.75    8.75
==============  ======  ======  ======  ======  ======  ======

Every write completes at every code and crossing, and the other 15 cells keep their data. The read of 0
fails at crossing 2, which is listed at the end with the virGND peak and the virVDD peak.

Footer bias
-----------

Figures from ftbias (benches/ftbias.sp), a schematic run of ``signoff sim`` at each crossing. Code k is
applied in slot k with a 4 us write pulse, the levels are taken at the end of each pulse, and settle{k}_us
is the time to 98% of level k. Hold starts at 82 us. string_code5_na and hold_na are the supply current
of the bench, which includes the well bias block.

Levels:

==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
Crossing        level0_mv (mV)  level1_mv (mV)  level2_mv (mV)  level3_mv (mV)  level4_mv (mV)  level5_mv (mV)  level6_mv (mV)  level7_mv (mV)
==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============
1 slow, 0.65 V  4.04            80.4            154.3           230.7           306.6           383.8           383.8           383.8
2 fast, 0.55 V  8.02            74.3            137.4           202.0           265.7           330.1           330.1           330.1
3 sf, 70 C      5.26            70.3            132.7           197.2           261.0           325.9           325.9           325.9
4 fs, 0 C       204.1           211.0           220.6           238.7           276.0           329.9           329.8           329.8
5 tt, high RC   5.47            77.2            145.9           216.4           286.2           357.0           357.0           357.0
6 tt, low RC    7.42            77.9            145.7           215.7           285.1           355.8           355.8           355.8
==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============  ==============

Settling:

==============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ==============
Crossing        settle1_us (us)  settle2_us (us)  settle3_us (us)  settle4_us (us)  settle5_us (us)  settle6_us (us)  settle7_us (us)  settle_us (us)
==============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ==============
1 slow, 0.65 V  0.0368           0.0680           0.106            0.153            0.215            0.215            0.215            0.215
2 fast, 0.55 V  0.0258           0.0439           0.0679           0.0973           0.135            0.135            0.135            0.135
3 sf, 70 C      0.0303           0.0530           0.0827           0.118            0.164            0.164            0.164            0.164
4 fs, 0 C       0.0583           0.0618           0.0685           0.0837           0.110            0.216            0.216            0.216
5 tt, high RC   0.0348           0.0634           0.0992           0.144            0.202            0.201            0.202            0.202
6 tt, low RC    0.0279           0.0474           0.0730           0.105            0.146            0.145            0.146            0.146
==============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ==============

Other figures:

==============  ==============  ===============  ====================  ================  ============
Crossing        ftb_op_mv (mV)  ftb_max_mv (mV)  string_code5_na (nA)  ftb_hold_mv (mV)  hold_na (nA)
==============  ==============  ===============  ====================  ================  ============
1 slow, 0.65 V  9.7e-05         387.0            195.5                 650.0             23.9
2 fast, 0.55 V  0.178           332.8            245.1                 550.0             29.7
3 sf, 70 C      0.00798         328.4            189.5                 549.9             26.0
4 fs, 0 C       0.0154          544.1            159.6                 550.0             2.31
5 tt, high RC   0.00337         360.0            170.4                 600.0             20.1
6 tt, low RC    0.00337         358.4            229.0                 600.0             19.7
==============  ==============  ===============  ====================  ================  ============

At crossing 4, code 0 leaves ftb at 204 mV, so the six levels span only 204 to 330 mV, and ftb peaks at
544 mV before hold starts (ftb_max_mv). At every other crossing code 0 stays under 9 mV and the levels
rise in nearly equal steps.

Input latch
-----------

Figures from periph_latch (benches/periph_latch.sp), a schematic run of ``signoff sim`` at each crossing.
q_rise_us runs from the pin's rise while the latch is transparent, q_fall_us from the latch opening after
the pin fell while it was closed, and sel_us and unsel_us from trim_start falling and rising. hold_mv is q
while the latch is closed and the pin is low.

==============  ==============  ==============  ===========  =============  ============
Crossing        q_rise_us (us)  q_fall_us (us)  sel_us (us)  unsel_us (us)  hold_mv (mV)
==============  ==============  ==============  ===========  =============  ============
1 slow, 0.65 V  0.148           0.169           0.303        0.351          650.0
2 fast, 0.55 V  0.0457          0.0499          0.113        0.0888         549.9
3 sf, 70 C      0.0794          0.0797          0.148        0.169          550.0
4 fs, 0 C       1.11            1.72            2.93         3.01           550.0
5 tt, high RC   0.0972          0.106           0.223        0.207          600.0
6 tt, low RC    0.0972          0.106           0.223        0.207          600.0
==============  ==============  ==============  ===========  =============  ============

The latch captures and holds at every crossing.

Decoder
-------

Figures from periph_decoder (benches/periph_decoder.sp), a schematic run of ``signoff sim`` at each
crossing. settle_us is the slower of two row changes after len rises, against the 15.26 us low phase. The
wlb and wl times run from clk rising, and the margins are those of the row's return before the next rising
edge.

==============  ============  ==============  ================  =================  ================  ===============  ======================  =====================
Crossing        bias_mv (mV)  settle_us (us)  wlb_read_us (us)  wlb_write_us (us)  wl_write_us (us)  wl_full_us (us)  wlb_off_margin_us (us)  wl_off_margin_us (us)
==============  ============  ==============  ================  =================  ================  ===============  ======================  =====================
1 slow, 0.65 V  331.0         0.745           0.116             0.118              0.419             0.535            14.9                    14.8
2 fast, 0.55 V  106.7         0.210           0.0454            0.0473             0.114             0.147            15.2                    15.2
3 sf, 70 C      149.5         0.348           0.0188            0.0191             0.126             0.228            15.0                    15.0
4 fs, 0 C       189.1         14.6            5.39              5.60               11.4              12.8             15.1                    14.1
5 tt, high RC   240.5         0.448           0.0851            0.0857             0.266             0.327            15.1                    15.1
6 tt, low RC    240.5         0.448           0.0851            0.0857             0.266             0.327            15.1                    15.1
==============  ============  ==============  ================  =================  ================  ===============  ======================  =====================

Wordline drivers
----------------

Figures from periph_drivers (benches/periph_drivers.sp), a schematic run of ``signoff sim`` at each
crossing. Each cell gives on_K_us / off_K_us of one driver on a row of 16 cells: clk rising to wlb at 50% or
wl at 90%, and clk falling to wlb at 90% or wl at 10%. b2 and b4 are nand3_2 and nand3_4 driving wlb. w2,
w4, w5 and w6 are nand4_2 with inv_8, nand4_4 with inv_16, nand4_2 with inv_16 and nand4_4 with inv_8
driving wl. The decoder uses b4 and w4.

==============  ============  ===============  ===============  ==============  ==============  ==============  ==============
Crossing        bias_mv (mV)  b2 (us)          b4 (us)          w2 (us)         w4 (us)         w5 (us)         w6 (us)
==============  ============  ===============  ===============  ==============  ==============  ==============  ==============
1 slow, 0.65 V  331.8         0.185 / 0.753    0.115 / 0.456    0.655 / 0.592   0.529 / 0.571   0.726 / 0.876   0.554 / 0.437
2 fast, 0.55 V  106.3         0.0730 / 0.0400  0.0451 / 0.0255  0.158 / 0.0497  0.139 / 0.0414  0.208 / 0.0588  0.124 / 0.0399
3 sf, 70 C      146.8         0.0299 / 0.598   0.0194 / 0.377   0.328 / 0.374   0.222 / 0.346   0.254 / 0.525   0.312 / 0.281
4 fs, 0 C       193.6         8.21 / 0.290     5.35 / 0.193     12.7 / 1.64     12.2 / 1.12     none / 0.609    9.15 / 1.64
5 tt, high RC   241.2         0.136 / 0.251    0.0847 / 0.152   0.348 / 0.233   0.317 / 0.203   0.452 / 0.321   0.285 / 0.181
6 tt, low RC    241.2         0.136 / 0.251    0.0847 / 0.152   0.348 / 0.233   0.317 / 0.203   0.452 / 0.321   0.285 / 0.181
==============  ============  ===============  ===============  ==============  ==============  ==============  ==============

At crossing 4, w5 never brought its row to 90% of VDD within the run, so on_w5_us is none and the run was
voided by ``signoff sim``. The other figures of that row are read from the run's log.

Search register
---------------

Figures from trim_register (benches/trim_register.sp), a schematic run of ``signoff sim`` at each
crossing. One NAND-built register of the trim search, with three NAND inputs on each output, captures 1 at
the third rising edge and 0 at the fourth. Times run from clk at 50% to q or qn at 50%, and the settled
times to q at 90% or 10%.

==============  ==============  ==============  ======================  ======================  ===============  ===============  ============  =============  ===============
Crossing        q_rise_us (us)  q_fall_us (us)  q_rise_settled_us (us)  q_fall_settled_us (us)  qn_rise_us (us)  qn_fall_us (us)  captured_one  captured_zero  well_bias_v (V)
==============  ==============  ==============  ======================  ======================  ===============  ===============  ============  =============  ===============
1 slow, 0.65 V  0.293           0.549           0.461                   0.730                   0.339            0.512            1             1              0.340
2 fast, 0.55 V  0.0572          0.129           0.0874                  0.187                   0.0781           0.0961           1             1              0.117
3 sf, 70 C      0.106           0.239           0.254                   0.305                   0.115            0.228            1             1              0.209
4 fs, 0 C       4.59            9.60            5.12                    11.8                    6.63             7.31             1             1              0.194
5 tt, high RC   0.150           0.319           0.204                   0.404                   0.196            0.273            1             1              0.249
6 tt, low RC    0.150           0.319           0.204                   0.404                   0.196            0.273            1             1              0.249
==============  ==============  ==============  ======================  ======================  ===============  ===============  ============  =============  ===============

The register captures both values at every crossing.

Timing
------

Figures from periph_timing (benches/periph_timing.sp), a schematic run of ``signoff sim`` at each
crossing. The bench reads row 0 with pd at 0, 1, 2 and 3, then writes 1 into row 15, on one real column
with the decoder, the input latches, the footer bias and the well bias.

Reads, each cell giving pulse_pdN_us / margin_pdN_us / replica_ratio_pdN:

==============  ====================  ====================  ====================  ====================
Crossing        pd 0 (us, us, ratio)  pd 1 (us, us, ratio)  pd 2 (us, us, ratio)  pd 3 (us, us, ratio)
==============  ====================  ====================  ====================  ====================
1 slow, 0.65 V  2.43 / 2.03 / 3.11    2.95 / 2.54 / 3.72    3.98 / 3.57 / 5.03    6.92 / 6.50 / 8.92
2 fast, 0.55 V  0.465 / 0.352 / 2.51  0.554 / 0.440 / 2.83  0.662 / 0.548 / 3.52  1.06 / 0.945 / 5.60
3 sf, 70 C      1.13 / 0.921 / 3.63   1.41 / 1.20 / 4.65    1.97 / 1.75 / 6.80    3.60 / 3.38 / 13.2
4 fs, 0 C       none / none / none    none / none / none    none / none / none    none / none / none
5 tt, high RC   1.41 / 1.15 / 3.05    1.69 / 1.43 / 3.62    2.22 / 1.96 / 4.82    3.77 / 3.51 / 8.41
6 tt, low RC    1.23 / 0.976 / 2.66   1.45 / 1.19 / 3.11    1.89 / 1.63 / 4.05    3.14 / 2.87 / 6.88
==============  ====================  ====================  ====================  ====================

Read edges of the first read, from clk rising:

==============  =================  ===========  ============  ==========  ===============
Crossing        well_bias_mv (mV)  wlb_us (us)  pdis_us (us)  bl_us (us)  rbl_pd0_us (us)
==============  =================  ===========  ============  ==========  ===============
1 slow, 0.65 V  333.4              0.113        0.0253        0.408       1.27
2 fast, 0.55 V  113.0              0.0489       0.0163        0.113       0.283
3 sf, 70 C      166.5              0.0189       0.0131        0.209       0.757
4 fs, 0 C       189.9              5.50         0.379         7.79        none
5 tt, high RC   244.2              0.0844       0.0229        0.258       0.786
6 tt, low RC    244.2              0.0844       0.0229        0.258       0.685
==============  =================  ===========  ============  ==========  ===============

Write:

==============  ==================  ====================  ===================  ===================  =============  ====================
Crossing        write_flip_us (us)  replica_flip_us (us)  flip_margin_us (us)  write_pulse_us (us)  wl_up_us (us)  write_margin_us (us)
==============  ==================  ====================  ===================  ===================  =============  ====================
1 slow, 0.65 V  1.04                3.35                  2.89                 3.94                 0.536          3.40
2 fast, 0.55 V  0.189               0.390                 0.324                0.513                0.137          0.377
3 sf, 70 C      0.650               0.900                 0.361                1.01                 0.217          0.795
4 fs, 0 C       13.5                none                  none                 none                 none           none
5 tt, high RC   0.558               0.923                 0.600                1.16                 0.325          0.834
6 tt, low RC    0.559               0.927                 0.602                1.16                 0.319          0.842
==============  ==================  ====================  ===================  ===================  =============  ====================

Order of the edges at the end of the write:

==============  ===============  ==================  =================  ==================  ===================
Crossing        row_off_us (us)  len_margin_us (us)  wq_margin_us (us)  wde_margin_us (us)  pdis_margin_us (us)
==============  ===============  ==================  =================  ==================  ===================
1 slow, 0.65 V  4.55             11.1                11.4               11.0                0.117
2 fast, 0.55 V  0.600            14.8                14.8               14.7                0.0291
3 sf, 70 C      1.40             14.1                14.2               14.0                0.0445
4 fs, 0 C       15.8             14.2                none               12.5                1.47
5 tt, high RC   1.42             14.1                14.3               14.0                0.0797
6 tt, low RC    1.42             14.1                14.2               14.0                0.0798
==============  ===============  ==================  =================  ==================  ===================

At crossing 4, pul does not fall through half of VDD after any rising edge, the replica bitline does not
rise through half of VDD after any rising edge, the flip signal of the write replicas (xtim.wflip) does not
rise, wl15 does not reach 90% of VDD, and wq has not fallen when the run ends. The pulse, margin and ratio figures that rest on those events are none. ``signoff sim``
voided the run, and the other figures of that row are read from the run's log.

Outside a window
----------------

The crossings leave these windows of the decks, the limits and haisram6 architecture:

- Column read of 0 at crossing 2 (ff, 70 C, 0.55 V). column_write prints read0_ok = 0 at every code. The
  bitline rises to 249.8 mV during the read of 0 (read0_bl_max_mv) and dout reads 1.
- Timing at crossing 4 (fs, 0 C, 0.55 V). No read or write pulse is ended by a replica in periph_timing,
  so every pulse runs to the falling clk edge (see Timing above). The bitline of the read of 1 reaches half of VDD 7.79 us
  after clk (bl_us), and wlb falls 5.50 us after clk (wlb_us). The architecture allows a whole read 5 us
  and the clk to wlb stage 0.5 us, both set at the slow corner. The decoder alone gives 5.39 us from clk to
  wlb (periph_decoder, wlb_read_us), while its rows still settle 14.6 us after len, inside the 15.26 us low
  phase. The write of 1 completes 13.5 us after clk (write_flip_us), 1.8 us before the falling edge.
- Footer bias code 0 at crossing 4. Code 0 gives 204.1 mV (ftbias, level0_mv) and 203.1 mV in the column
  (column_write, code0_ftb_mv), where the architecture has code 0 short ftb to 0 V. The six levels span only
  204 to 330 mV.
- Footer bias settling against the write pulse. The architecture asks every level to settle within a tenth
  of the shortest write pulse. The one write pulse printed is that of periph_timing (write_pulse_us, a
  write of 1 at code 2), and ftbias settle_us exceeds a tenth of it at crossings 2 (0.135 us against
  0.051 us), 3 (0.164 us against 0.101 us), 5 (0.202 us against 0.116 us) and 6 (0.146 us against
  0.116 us). Crossing 1 meets it against that pulse (0.215 us against 0.394 us), and crossing 4 has no write
  pulse figure.
- virGND peak against ftb. The architecture asks every level of ftb to change the peak of virGND at every
  corner. In column_write the peak of the write of 1 moves by at most 0.8 mV over codes 0 to 5 at
  crossings 1, 3, 4, 5 and 6, and only crossing 2 follows ftb (134.5 to 173.0 mV). The sign-off corners
  show the same at slow, sf and tt (doc/failures/ftb_no_control_cold.md).
- virVDD above VDD. The architecture asks the wide header to turn off without coupling virVDD above VDD.
  During the write of 1, column_write prints write1_vvdd_peak_mv of 699.6 mV at crossing 1 (VDD 0.65 V),
  582.2, 585.7 and 567.4 mV at crossings 2, 3 and 4 (VDD 0.55 V) and 649.3 mV at crossings 5 and 6
  (VDD 0.60 V), which is 17 to 50 mV above VDD. The sign-off corners show the same
  (doc/failures/write_vvdd_overshoot.md).
- Driver option w5 at crossing 4. nand4_2 with inv_16 never brings its row to 90% of VDD in
  periph_drivers. The decoder does not use it, and its own w4 takes 12.2 us.

Every other window is met at every crossing. The well bias meets the windows that apply to it, the hold
droops lie inside 50 to 120 mV with no cell lost, every write completes with the other cells kept, the
input latch and the search register capture, the decoder settles within the low phase, and every margin
that periph_decoder and periph_timing print is positive where it is printed.

Not run
-------

The whole-macro benches (function, read_access, standby, average_current, retention, hold_ratio, trim and
trim_timing) were not run at the crossings, so the macro's access time, currents, retention and trim
search are not known there. hold_snm ran without mismatch samples, column_hold ran on the schematic column
rather than the drawn one (benches/column_hold_drawn.sp), and no bench ran on extracted netlists.
