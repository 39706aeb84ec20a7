============
Timing block
============

The timing block closes the self-timing loop around the tracking block. It is
drawn twice for each instance, adaptive (``sram16x4_timing``,
``sram16x16_timing``) and plain (``sram16x4_timing_plain``,
``sram16x16_timing_plain``), so that the compare bench can show what the
adaptive replica path of the paper Self-Time Tracking Circuit to Improve Access
Time of SRAM does on drawn, extracted layout.

Circuit
=======

A rising CLK edge fires WLEN through a NAND2 of CLK and the lockout latch, and
a large inverter buffers WLEN for the rows. The replica wordline comes from the
same NAND2 and inverter that a row uses, with the row select tied to VDD, so
the RWL rises with WLEN and has no delay of its own (R9, R10). The replica
column pulls the RBL down, and the sense inverter gives DONE. DONE sets the
lockout latch, a pair of NOR2s that CLK low resets, so WLEN falls at DONE and
cannot fire again until CLK falls (R5). In a read (WE low) a NOR2 of WE and the
inverted clock enables a NAND2 with DONE, and an inverter drives SAE, which
falls with CLK. The RBL precharge is a 1 um PMOS with CLK on its gate, on only
while CLK is low, so the RBL stays low and DONE stays high for the rest of the
CLK high time (R7).

The replica column holds the instance's 16 rows of bitcell-outline cells. From
the control end up it has the variable group (five replica cells whose shared
pull-down source is VSS_VAR), ten dummy cells with their wordline on VSS, and
the fixed group (one replica cell on VSS) at the far end. Each replica and
dummy cell is our bitcell with QB and BLB tied to VDD, so it always holds Q
low. In the adaptive block the footer, one NMOS of width W_f with X on its gate,
joins VSS_VAR to VSS. The plain block has no tracking block and no footer, and
its column's VSS_VAR is VSS.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cell
     - NMOS / PMOS (um)
   * - clock inverter
     - ``inv_n500_p1000``
     - 0.5 / 1.0
   * - lockout latch, read enable (NOR2)
     - ``nor2_n500_p1000``
     - 0.5 / 1.0
   * - WLEN NAND2, row NAND2, SAE NAND2
     - ``nand2_n1000_p1000``
     - 1.0 / 1.0
   * - WLEN buffer
     - ``inv_n2000_p4000``
     - 2.0 / 4.0
   * - RWL driver, SAE driver
     - ``inv_n1000_p2000``
     - 1.0 / 2.0
   * - sense inverter
     - ``inv_n500_p1000``
     - 0.5 / 1.0
   * - RBL precharge
     - ``pswitch_p1000``
     - PMOS 1.0
   * - footer
     - ``nswitch_n14000``
     - NMOS 14.0

The sizes come from one typed parameter set (``CHOICE`` in ``src/sizes.rs``):
one fixed and five variable cells, the tracking block's one threshold-drop
stage and six RC segments, as in the prototype of the plan, and a footer of
14 um instead of the prototype's 4 um (section Attempts).

Layout
======

The control gates stand in one row along the bottom, right of the place of the
replica column, and a channel of Metal3 tracks above them carries every net.
The replica column stands on top of the channel, with its RBL, VSS_VAR and RWL
lines coming down into it, and its VDD and VSS lines reach the supply straps on
Metal3 just below the column. In the adaptive block the tracking block stands
to the right of the control row, and its CLK and X tracks continue into the
channel at their own height. The plain block reserves those two track heights
too, so that every common net of the two blocks is routed alike. Before that
was done, the plain block's RWL rose 3.4 ps before the adaptive one at
ss_cold, which went straight into the penalty.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Wiring from extraction
   * - ``sram16x4_timing``
     - 62.89 by 55.2
     - 148.1 fF, 1730 resistors
   * - ``sram16x16_timing``
     - 95.73 by 55.2
     - 182.1 fF, 2083 resistors
   * - ``sram16x4_timing_plain``, ``sram16x16_timing_plain``
     - 31.41 by 55.2
     - 96.4 fF, 1104 resistors

Both are signed off with ``parasitics = "rc"``. Ports (CLK, WE, WLEN, SAE,
DONE, X, RBL, RWL) are labelled on their Metal3 tracks, VDD and VSS on the
Metal2 straps at the left edge. The plain block has no X.

Benches
=======

Each bench is a template that ``abbtrack cells`` fills for the instance. WLEN
drives one row NAND2 for each of the 16 rows, none selected, and SAE drives one
1 um NMOS gate for each column, the tail of a sense amplifier. CLK rises at
0.2 ns and stays high for 3 ns, well past the fall of X at ss_cold (R16).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
   * - ``timing``
     - ``done_ps`` and ``sae_ps`` (CLK rise to DONE and to SAE), ``rwl_ps``,
       ``rwl_after_done_ps`` (RWL fall minus DONE rise), ``x_ps``
   * - ``timing_lag``
     - ``x_lag_ps``, X falling through VDD/2 minus the RBL reaching 10% of VDD.
       A run in which either does not happen fails its measure.
   * - ``timing_compare``
     - ``pushout_ps`` and ``penalty_ps``, DONE of the adaptive block minus DONE
       of the plain block in the same read, and the waveforms for the plots

Our configurations carry stretch rows with the bounds of the specification
rows that these figures lead to: push-out at least 50 ps at ff_hot, penalty
within 10 ps either way at ss_cold, X lag at least 0 at ss_cold at mean minus
3 sigma of 10 mismatch samples, the RWL falling after DONE at every corner, and
CLK to SAE within the 1.0 ns of the sae_delay row.

Figures
=======

The figures are on the extracted blocks. The nominal ones come from ``signoff
sim signoff/NAME.toml BENCH --corner CORNER`` on commit ``c308157``, and the X
lag with mismatch from ``signoff run signoff/NAME.toml`` on commit
``1d3efd2``, whose blocks are the same.

.. list-table::
   :header-rows: 1

   * - Instance
     - Corner
     - ``rwl_ps``
     - ``x_ps``
     - ``done_ps``
     - ``sae_ps``
     - ``rwl_after_done_ps``
     - push-out (ps)
   * - sram16x4
     - tt
     - 271.6
     - 394.8
     - 437.8
     - 551.2
     - 408.2
     - 7.3
   * - sram16x4
     - ff_hot
     - 203.1
     - 159.3
     - 362.9
     - 454.1
     - 309.2
     - 51.8
   * - sram16x4
     - ss_cold
     - 427.2
     - 1013.8
     - 705.2
     - 891.2
     - 659.1
     - 8.5
   * - sram16x16
     - tt
     - 272.1
     - 396.8
     - 438.3
     - 583.5
     - 408.8
     - 7.4
   * - sram16x16
     - ff_hot
     - 203.4
     - 159.6
     - 363.3
     - 480.7
     - 310.0
     - 52.2
   * - sram16x16
     - ss_cold
     - 427.6
     - 1146.5
     - 705.4
     - 934.0
     - 658.9
     - 9.0

At ss_cold the push-out column is the penalty. The X lag at ss_cold is 361 ps
nominal and 303 ps at mean minus 3 sigma for ``sram16x4``, and 493 ps and
410 ps for ``sram16x16``. Every stretch row is met in both configurations, the
push-out by 2 ps and the penalty by 1 ps.

Against the prototype of the plan, which gave 61 ps of push-out, no penalty and
659 ps of X lag at ss_cold, the drawn blocks give 52 ps, 8.5 to 9.0 ps and 361
to 493 ps. CLK to SAE at ss_cold is 891 ps and 934 ps against the prototype's
766 ps, and it leaves less than 110 ps of the sae_delay row's 1.0 ns for the
instance's own SAE buffer.

.. figure:: timing_ff_hot.png

   RBL, X and DONE of both ``sram16x4`` blocks at ff_hot. X falls before the
   RWL rises, so only the fixed cell discharges the adaptive RBL.

.. figure:: timing_ss_cold.png

   The same at ss_cold. X falls long after DONE, and the adaptive RBL is a
   little slower only through the footer's resistance.

The plots are written by ``python3 doc/timing_plots.py``, which runs the
compare bench of ``sram16x4`` at both corners through ``signoff sim`` and needs
matplotlib. They show two effects that no row measures. The RBL rises above
VDD before it falls, by about 0.07 V when CLK rises and up to 0.15 V at ff_hot
when the RWL rises, and it goes about 0.15 V below VSS later in the cycle. DONE
dips by 25 mV to 65 mV just before it rises. We have not traced these yet and
take them to be coupling from the CLK, RWL and X edges.

Attempts
========

The bounds were not met by the first choice, and these runs moved it. Every
bound stayed as it is.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Push-out at ff_hot (ps)
     - Penalty at ss_cold (ps)
   * - schematic, 4 um footer
     - GD chain with the AND stage (NOR2 of the inverted clock and the TWL
       driver's inner node)
     - 14
     - 9
   * - schematic, 4 um footer
     - threshold-drop stage driven from CLK
     - 50
     - 9
   * - extracted ``sram16x4``
     - footer 4 um
     - 96
     - 20
   * - extracted ``sram16x4``
     - footer 8 um
     - 76
     - 14
   * - extracted ``sram16x4``
     - footer 12 um
     - 60
     - 11
   * - extracted ``sram16x4``
     - plain block routed on the adaptive block's tracks, footer 10 um
     - 67
     - 11
   * - extracted ``sram16x4``
     - footer 14 um
     - 52
     - 9
   * - extracted ``sram16x4``
     - footer 18 um
     - 40
     - 8

The schematic runs used a netlist of the whole loop with an estimated 10 fF of
RBL wiring and are not committed. The extracted runs were ``signoff sim
signoff/sram16x4.toml timing_compare --corner CORNER`` with the footer width
changed in ``src/sizes.rs``, before commit ``1d3efd2``. The footer is the
trade-off that the plan describes: a narrow footer slows the variable group at
ss_cold, a wide one keeps taking charge from the RBL through its drain at
ff_hot. Of the widths tried, only 14 um meets both bounds, with 2 ps and 1 ps
to spare.

Budget
======

On two cores (``taskset -c 0,1``) and commit ``c308157``, ``signoff sim
signoff/sram16x16.toml BENCH --corner ss_cold -j 2`` took 41 s for ``timing``,
65 s for ``timing_compare`` and 211 s for ``timing_lag`` with its 10 mismatch
samples, each with the extraction of every listed cell.
