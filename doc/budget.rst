======
Budget
======

CI has 60 minutes on two cores for everything that ``.ci/run`` does: the
build, the unit tests, the views and both sign-off runs. Sign-off spends most
of it in ngspice, so the simulator settings decide whether the instances fit.
Every bench runs on the KLU solver with the largest step limit that leaves its
figures where the old settings put them.

Settings
========

KLU is set once, in ``signoff/spice.toml``, which both configurations
include. A ``[spice]`` option reaches every deck that sign-off writes,
including the fixed benches (``cell.sp``, ``fo4.sp``, ``sense.sp``) and the
schematic runs of ``signoff sim --schematic``, and nobody has to remember it in
a new deck. The step limit is the fourth argument of each deck's ``tran``
line, because the largest step that the rule admits differs from bench to
bench. A unit test (``every_transient_has_a_step_limit``) fails on a ``tran``
line without one.

.. list-table::
   :header-rows: 1

   * - Bench
     - Step limit before (ps)
     - Step limit now (ps)
     - What refused the next step up
   * - ``cell``
     - DC sweeps
     - DC sweeps
     - no transient
   * - ``tracking``
     - 1
     - 1
     - ``gd_peak_mv`` at ss_cold moved by 1.4 mV at 2 ps
   * - ``fo4``
     - 1
     - 10
     - ``fo4_ps`` at ff_hot moved by 1.6 ps at 20 ps
   * - ``timing``
     - 1
     - 5
     - ``rbl_peak_mv`` moved by 1.7 mV and 2.0 mV at ff_hot at 10 ps
   * - ``timing_lag``
     - 1
     - 5
     - the same circuit and stimulus as ``timing``, whose figures at ff_hot
       refuse 10 ps; ``timing_lag`` has no figure at ff_hot to test, because
       the RBL stays above 10% of VDD there
   * - ``timing_compare``
     - 1
     - 5
     - ``sae_plain_ps`` at ff_hot moved by 1.6 ps (``sram16x4``) and 1.3 ps
       (``sram16x16``) at 10 ps
   * - ``column``
     - 5
     - 5
     - ``bl_diff_mv`` at ff_hot moved by 1.5 mV at 10 ps
   * - ``sense``
     - 2
     - 20
     - 20 ps was the largest step tried

Before this change no ``tran`` line gave a step limit, so ngspice took the
smaller of the print step and a fiftieth of the run, which was the print step
in every deck.

Agreement table
===============

The decks were written by ``signoff sim signoff/NAME.toml BENCH ...
--corner ss_cold,ff_hot --samples 0 --out build/genN`` on commit ``62a6b05``,
at nominal, and ``python3 doc/budget_study.py build/genN build/budgetN.csv``
ran each of them as written (the reference), with KLU, and with KLU and step
limits of 2, 5, 10 and 20 ps, each also with ``noopiter``. The CPU time is the
user and system time of the ngspice process, with five runs side by side on an
eight-core machine. The rule is that no printed figure moves by more than 1 ps
or 1 mV (the raw measures that ngspice prints in seconds and volts included),
no compare difference by more than 0.5 ps, a read current by more than 1%,
and a 0/1 figure not at all.

The table gives, for the settings now in use, the figure that moved most at
each corner. The ``cell``, ``fo4`` and ``sense`` decks are the same in both
configurations and were run from the ``sram16x4`` one.

.. list-table::
   :header-rows: 1

   * - Bench
     - Instance
     - Corner
     - Figure
     - Old
     - New
     - Difference
     - CPU old (s)
     - CPU new (s)
   * - ``cell``
     - both
     - ss_cold
     - ``iread_ua``
     - 40.225
     - 40.225
     - 0
     - 0.40
     - 0.36
   * - ``cell``
     - both
     - ff_hot
     - ``iread_ua``
     - 101.915
     - 101.915
     - 0
     - 0.60
     - 0.65
   * - ``tracking``
     - ``sram16x4``
     - ss_cold
     - every figure
     -
     -
     - 0
     - 6.17
     - 4.44
   * - ``tracking``
     - ``sram16x4``
     - ff_hot
     - every figure
     -
     -
     - 0
     - 5.92
     - 4.18
   * - ``tracking``
     - ``sram16x16``
     - ss_cold
     - every figure
     -
     -
     - 0
     - 12.32
     - 10.49
   * - ``tracking``
     - ``sram16x16``
     - ff_hot
     - every figure
     -
     -
     - 0
     - 11.97
     - 9.08
   * - ``fo4``
     - both
     - ss_cold
     - ``fo4_ps``
     - 110.240
     - 110.250
     - 0.010
     - 0.86
     - 0.27
   * - ``fo4``
     - both
     - ff_hot
     - ``fo4_ps``
     - 49.967
     - 49.958
     - -0.009
     - 0.85
     - 0.26
   * - ``timing``
     - ``sram16x4``
     - ss_cold
     - ``rbl_peak_mv``
     - 91.554
     - 91.303
     - -0.251
     - 36.14
     - 5.33
   * - ``timing``
     - ``sram16x4``
     - ff_hot
     - ``rbl_peak_mv``
     - 87.794
     - 87.088
     - -0.706
     - 30.67
     - 4.73
   * - ``timing``
     - ``sram16x16``
     - ss_cold
     - ``rbl_peak_mv``
     - 90.777
     - 90.629
     - -0.148
     - 78.17
     - 11.72
   * - ``timing``
     - ``sram16x16``
     - ff_hot
     - ``rbl_peak_mv``
     - 83.713
     - 83.266
     - -0.447
     - 59.32
     - 9.79
   * - ``timing_lag``
     - ``sram16x4``
     - ss_cold
     - ``x_lag_ps``
     - 342.493
     - 342.397
     - -0.097
     - 38.66
     - 6.19
   * - ``timing_lag``
     - ``sram16x4``
     - ff_hot
     - no figure
     -
     -
     -
     - 30.98
     - 5.08
   * - ``timing_lag``
     - ``sram16x16``
     - ss_cold
     - ``x_lag_ps``
     - 454.463
     - 454.329
     - -0.134
     - 56.08
     - 16.48
   * - ``timing_lag``
     - ``sram16x16``
     - ff_hot
     - no figure
     -
     -
     -
     - 64.08
     - 9.89
   * - ``timing_compare``
     - ``sram16x4``
     - ss_cold
     - ``sae_plain_ps``
     - 840.229
     - 840.262
     - 0.033
     - 78.21
     - 10.94
   * - ``timing_compare``
     - ``sram16x4``
     - ss_cold
     - ``sae_penalty_ps``
     - 7.164
     - 7.143
     - -0.021
     -
     -
   * - ``timing_compare``
     - ``sram16x4``
     - ff_hot
     - ``sae_plain_ps``
     - 385.546
     - 385.940
     - 0.394
     - 82.76
     - 10.94
   * - ``timing_compare``
     - ``sram16x4``
     - ff_hot
     - ``sae_pushout_ps``
     - 63.285
     - 63.230
     - -0.055
     -
     -
   * - ``timing_compare``
     - ``sram16x16``
     - ss_cold
     - ``sae_plain_ps``
     - 930.640
     - 930.653
     - 0.013
     - 124.62
     - 23.71
   * - ``timing_compare``
     - ``sram16x16``
     - ss_cold
     - ``sae_penalty_ps``
     - 7.349
     - 7.341
     - -0.008
     -
     -
   * - ``timing_compare``
     - ``sram16x16``
     - ff_hot
     - ``sae_plain_ps``
     - 430.172
     - 430.503
     - 0.331
     - 118.03
     - 20.75
   * - ``timing_compare``
     - ``sram16x16``
     - ff_hot
     - ``sae_pushout_ps``
     - 65.231
     - 65.198
     - -0.033
     -
     -
   * - ``column``
     - both
     - ss_cold
     - ``dout_to_pre_one_ps``
     - 210.702
     - 210.710
     - 0.008
     - 21.02
     - 6.91
   * - ``column``
     - both
     - ff_hot
     - every figure
     -
     -
     - 0
     - 19.33
     - 7.04
   * - ``sense``
     - both
     - ss_cold
     - ``offset_mv``
     - 1.514
     - 1.611
     - 0.098
     - 7.20
     - 2.30
   * - ``sense``
     - both
     - ff_hot
     - ``offset_mv``
     - 2.612
     - 2.905
     - 0.293
     - 6.50
     - 2.47

The ``timing_lag`` bench finds no X lag at ff_hot in either setting, because
X cuts the variable group before the RBL reaches 10% of VDD. Its row is taken
at slow devices only. The column bench's figures are the same on both
instances (the block differs only in its name), and the ``sram16x16`` runs
gave the same figures with 6.87 s and 5.81 s of CPU.

Operating point
===============

``noopiter`` skips ngspice's first direct Newton iteration of the operating
point and starts with gmin stepping. On the transient decks it moved no
figure, and over the 96 pairs of runs with and without it the CPU time changed
by -43% to +48% with no clear direction. On the cell bench the operating point
that it found gave a read current of 13.6 uA instead of 101.9 uA at ff_hot and
0.1 uA instead of 40.2 uA at ss_cold. It is therefore not used. The instance
decks, whose operating point under ``.ic`` took most of a read on the proxy
below, get the same test on their own runs.
