==============
Tracking block
==============

The tracking block turns the rising CLK edge into node X, which gates the
footer of the variable replica group. It is drawn once per instance
(``sram16x4_tracking`` and ``sram16x16_tracking``) from the sizes in
``src/sizes.rs`` and the gate sizes in ``src/blocks/tracking.rs``.

Circuit
=======

A two-inverter driver fires the TWL from CLK, and the TWL runs along the
tracking row of C wordline loads. Each load is our bitcell with Q and BL tied
to VSS and QB and BLB tied to VDD, so the TWL sees the gate and wire load of a
real wordline on a cell that holds 0, and nothing in the row switches. The far
end of the row feeds the RC line, six unbent ``rppd`` segments of 0.5 um by
5 um, each followed by an NMOS gate capacitor of 2 um by 0.2 um to VSS. A
two-inverter buffer at the far end gives TWL_RC.

The GD chain starts at CLK itself. Its first stage is the threshold-drop
stage, and an inverter follows and gives TWL_GD. In the threshold-drop stage the input drives the PMOS pull-up
directly and reaches the pull-down gate through an NMOS pass device whose gate
is at VDD, so a rising input lifts the pull-down gate only to VDD minus a
threshold. X is the NOR2 of TWL_GD and TWL_RC.

The plan folds the AND of the clock and the TWL near end into the first GD
stage. The first version of this block did that with a NOR2 of the inverted
clock and the TWL driver's inner node, which waits for the TWL driver's first
inverter and adds a clock inverter and the NOR2 to the path. In schematic runs
of the whole timing loop it left 14 ps of push-out at ff_hot, against 50 ps
with the threshold-drop stage driven from CLK (our note Timing block, section
Attempts). Because the TWL is itself driven from CLK and held until CLK falls,
the AND only repeated the clock, and CLK falling also resets TWL_GD at once, so
the stage was dropped.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cell
     - NMOS / PMOS / pass (um)
   * - TWL driver, both inverters
     - ``inv_n1000_p2000``
     - 1.0 / 2.0
   * - threshold-drop stage
     - ``tdinv_n1500_p500_s500``
     - 1.5 / 0.5 / 0.5
   * - GD inverter, far-end buffer
     - ``inv_n500_p1000``
     - 0.5 / 1.0
   * - X NOR2
     - ``nor2_n1000_p2000``
     - 1.0 / 2.0

In a NOR2 the PMOS width is that of each series device. The gate sizes were
chosen in schematic runs at the three corners, so that X falls early at ff_hot
and near 1 ns at ss_cold, as in the prototype of the plan. The loads of the RC
line were shortened from 1 um to 0.2 um after the first extracted runs put X
at 1.26 ns at ss_cold in ``sram16x16``.

Layout
======

Every gate comes from one generator. NMOS and PMOS rows sit between a VSS rail
and a VDD rail on Metal1, 0.48 um wide, and the row is 5.28 um high for every
kind and size. Each gate has a substrate tie under its VSS rail and an n-well
tie under its VDD rail, so every gate passes the latch-up rules and LVS on its
own. Wide devices are folded into fingers. Gates use Metal1 only, and their
pins are Metal1 pads that take a Via1.

The block places the gates in one row along the bottom, in the order of the
signal flow. Above them a channel holds one Metal3 track for each net, and
every pin reaches its track on a Metal2 vertical. The tracking row and the RC
line sit side by side on top of the channel. The TWL near end and the TWL far
end are routed on separate tracks, so the wordline's own resistance stays in
the path to the RC line. VDD and VSS come in on two Metal2 straps at the left
edge. The tracking row holds a tap cell at each end and between groups of at
most 14 loads, which keeps every device within the 20 um of LU.a and LU.b
(SG13G2 Layout Rules, section 7.2).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - CLK
     - Metal3
     - clock input
   * - X
     - Metal3
     - gate of the variable group's footer
   * - TWL_GD
     - Metal3
     - gate-delay tap
   * - TWL_RC
     - Metal3
     - RC tap
   * - VDD
     - Metal2
     - supply
   * - VSS
     - Metal2
     - ground

``sram16x4_tracking`` measures 23.8 um by 24.0 um and ``sram16x16_tracking``
56.64 um by 24.0 um (lef check of ``signoff run``). Both are signed off with
``parasitics = "rc"``. Magic's resistance extraction gave 489 and 899 wiring
resistors, together with 41.2 fF and 75.1 fF of wiring capacitance.

Bench
=====

``benches/tracking.sp`` is a template that ``abbtrack cells`` fills with the
instance's name. CLK rises at 0.2 ns with a 50 ps edge and stays high for
3 ns, so TWL_RC has risen at every corner before CLK falls. X drives the gate
of a 4 um kit NMOS, the prototype's footer. The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``rc_ps``
     - CLK rise to TWL_RC rise, VDD/2 to VDD/2
   * - ``x_ps``
     - CLK rise to X fall
   * - ``gd_at_rc_mv``
     - TWL_GD when TWL_RC crosses VDD/2, above VDD/2 when the GD tap came first
   * - ``gd_peak_mv``
     - the highest TWL_GD while CLK is high
   * - ``x_recover_ps``
     - CLK fall to X rise

A CLK to TWL_GD time is not a figure, because at ss_cold the threshold-drop
stage is not meant to switch at all (R14).

Our configurations carry three stretch rows for the block. TWL_GD must be above
VDD/2 at ff_hot when TWL_RC crosses VDD/2 (660 mV), below VDD/2 at ss_cold
(540 mV), and X must be back high within the 1.5 ns minimum CLK low time that
the datasheet sets.

Figures
=======

The figures below are on the extracted blocks with RC parasitics. They come
from ``signoff sim signoff/NAME.toml tracking --corner CORNER`` on commit
``c308157``, one run for each instance and corner. The stretch rows were met
in ``signoff run`` on both configurations at commit ``1d3efd2``, whose tracking
block is the same.

.. list-table::
   :header-rows: 1

   * - Instance
     - Corner
     - ``rc_ps``
     - ``x_ps``
     - ``gd_at_rc_mv``
     - ``gd_peak_mv``
     - ``x_recover_ps``
   * - sram16x4
     - tt
     - 589.9
     - 348.3
     - 1225.3
     - 1227.3
     - 673.1
   * - sram16x4
     - ff_hot
     - 487.5
     - 130.3
     - 1346.8
     - 1349.0
     - 541.0
   * - sram16x4
     - ss_cold
     - 853.7
     - 951.7
     - 16.9
     - 123.5
     - 925.3
   * - sram16x16
     - tt
     - 683.5
     - 349.4
     - 1224.9
     - 1226.8
     - 758.4
   * - sram16x16
     - ff_hot
     - 556.4
     - 130.4
     - 1346.0
     - 1348.3
     - 611.6
   * - sram16x16
     - ss_cold
     - 984.0
     - 1083.0
     - 18.0
     - 122.2
     - 1054.6

At ff_hot and tt the GD tap takes X down, at ss_cold the RC tap does. The wider
instance has a slower RC tap, because its TWL carries 16 loads and 42.7 fF of
row wiring against 4 loads and 10.9 fF. X falls about when the prototype's did
at ss_cold (0.92 ns) in ``sram16x4`` and 160 ps later in ``sram16x16``. At
ss_cold TWL_GD creeps up to about 120 mV in 3 ns of CLK high time, far below
VDD/2.

Gate delay against the GD chain
===============================

R1 asks for a gate-delay tap that moves far more between the corners than an
ordinary gate does. ``benches/fo4.sp`` drives one ``inv_n500_p1000`` with four
of its kind on its output and prints the mean of its rise and fall delay. The
runs were ``signoff sim signoff/sram16x4.toml fo4 --corner CORNER`` on commit
``c308157``, on the extracted gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - FO4 inverter (ps)
     - CLK to X through the GD chain (ps)
     - TWL_GD peak while CLK is high (mV)
   * - ff_hot
     - 50.0
     - 130.4
     - 1348.3
   * - tt
     - 68.5
     - 349.4
     - 1226.8
   * - ss_cold
     - 110.2
     - no transition within 3 ns
     - 122.2

The inverter is 2.2 times slower at ss_cold than at ff_hot. The GD chain is
2.7 times slower at tt than at ff_hot already, and at ss_cold its output rises
by about 120 mV in 3 ns of CLK high time, so there the chain is more than 20
times slower. The chain columns are from ``sram16x16``, and ``sram16x4`` gives
130.3 ps, 348.3 ps and 123.5 mV. The plan quotes the cell read current as 2.1
times weaker at ss_cold, so a chain of ordinary gates would track the replica
bitline, and the threshold-drop stage does not.

RC line against a hand calculation
==================================

LVS does not compare resistor bodies, so the RC line is compared with a hand
calculation. Each segment has 10 squares of ``rppd`` at 260 ohm per square and two heads of
35 ohm um over 0.5 um (SG13G2 Process Specification, section 2.8), or
2740 ohm. The unit test ``rc_line`` reads the drawn bodies from the layout and
gets the same 16.44 kohm for the line. Each node carries one load gate of
2 um by 0.2 um, 5.6 fF from the 2.45 nm thin oxide (section 2.16) and 1.4 fF of
overlap at 0.36 fF/um on both edges (section 2.1), and 1.2 fF of wiring, a
sixth of the 7.1 fF that extraction gives for the line cell. With 8.3 fF a node
the Elmore constant of six segments is 2740 ohm x 8.3 fF x 21 = 478 ps, and the
50% delay is 0.69 times that, 330 ps. The two inverters of the TWL driver and
the two of the far-end buffer add about four FO4 delays at tt, 274 ps, so the
hand figure for CLK to TWL_RC at tt is 604 ps. The simulated ``rc_ps`` at tt is
590 ps for ``sram16x4`` and 684 ps for ``sram16x16``, whose row carries more
load. A line of half the resistance would put the hand figure at 439 ps and one
of twice the resistance at 934 ps, so either would stand out against the
simulation.

Budget
======

On two cores (``taskset -c 0,1``) one ``signoff sim signoff/sram16x16.toml
tracking --corner ss_cold -j 2`` took 28 s, with its extraction, and the whole
``signoff run signoff/sram16x16.toml -j 2`` took 82 s on commit ``e38408b``.
A whole ``.ci/run`` on a clean clone of commit ``ccb31f8``, under the same
``taskset``, took 204 s: 39 s of ``cargo test``, 52 s of ``make``, and 45 s and
66 s for the two sign-off runs.
