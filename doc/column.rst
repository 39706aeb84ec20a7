============
Column block
============

The column block is the datapath of one bit: a bitline pair with a bitcell in
every row, and below it the precharge, the write driver, the sense amplifier
and the DOUT latch. Every periphery cell is exactly as wide as the bitcell
(2.67 um), so the columns of an instance abut at the bitcell pitch. Each
instance has its own block, ``sram16x4_column`` and ``sram16x16_column``. Both
have 16 rows and differ only in their names.

Circuit
=======

The precharge (``column_precharge``) is three PMOS with PRE on their gates.
Two pull BL and BLB to VDD and the third joins them, so the pair is precharged
and equalized while PRE is low. The write driver (``column_write``) pulls one
bitline low while WE is high, through two NMOS in series with WE on the one at
VSS. DIN high pulls BLB low, which writes Q = 1, and DIN low pulls BL low
through the inverted DIN.

The sense amplifier (``column_sense``) is a StrongARM latch. While SAE is low
its reset PMOS hold both outputs S and SB at VDD. When SAE rises the tail
device turns on, the input pair (BL and BLB on the gates) draws unequal
currents from the two cross-coupled inverters, and the side of the higher
bitline falls. So SB falls when BL is above BLB, which is a read of Q = 1. The
input pair never conducts to the bitlines, so the amplifier does not discharge
them, and the bitlines see only its gate capacitance.

The DOUT latch (``column_dout``) is a set-reset latch of two NAND2. Because
both outputs of the sense amplifier sit at VDD between reads, the latch holds
DOUT through writes, cycles without a read and the precharge. SB low sets DOUT
high, S low resets it.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - W (um)
   * - precharge PMOS on BL and on BLB
     - ``column_precharge``
     - 1.0 each
   * - equalizer PMOS
     - ``column_precharge``
     - 0.5
   * - write stack NMOS (four)
     - ``column_write``
     - 1.0 each
   * - DIN inverter
     - ``column_write``
     - 0.5 / 1.0
   * - tail NMOS
     - ``column_sense``
     - 2.0
   * - input pair NMOS
     - ``column_sense``
     - 1.0 each
   * - cross-coupled NMOS
     - ``column_sense``
     - 1.0 each
   * - cross-coupled PMOS, reset PMOS
     - ``column_sense``
     - 0.5 each
   * - DOUT latch NAND2 (two)
     - ``column_dout``
     - 1.0 / 1.0

Every device has the kit's shortest length, 0.13 um.

Ports
=====

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - WL0 to WL15
     - input
     - one wordline for each row, WL0 at the bottom
   * - PRE
     - input
     - precharge and equalize while low
   * - SAE
     - input
     - sense enable, fires the sense amplifier on the rising edge
   * - WE
     - input
     - write enable
   * - DIN
     - input
     - write data
   * - DOUT
     - output
     - read data, held until the next read
   * - BL, BLB
     - inout
     - the bitlines at the sense amplifier inputs
   * - Q, QB
     - inout
     - storage nodes of the top-row cell
   * - VDD, VSS
     - supply
     -

Layout
======

The block is 3.57 um wide and 63.96 um tall. The bitcells sit in a column at x
= 0.9 um, every pair mirrored on a shared VDD rail as in the replica column.
Left of every pair a tap cell (``column_tap``, 0.9 um wide) holds the
substrate and n-well ties and carries the VSS and VDD lines on Metal2, and each
pair's own VSS line is strapped to the tap's on Metal3. The tap passes both
wordlines through, so each row keeps its own wordline.

Below the bitcells the periphery is stacked from the bottom up as DOUT latch
(6.46 um), sense amplifier (9.48 um), write driver (5.66 um) and precharge
(2.94 um), alternately upright and mirrored, so that neighbouring rails and
wells merge. The precharge cell turns its VSS rail to the bitcells, 60 nm
below the first wordline (the wide rail keeps 0.22 um from WL0). BL and BLB
run straight down on Metal2 from the bitcells into the sense amplifier. Every
periphery cell uses Metal1 only, apart from the bitlines, and puts its pins on
three vertical tracks (x = 0.735, 1.335 and 1.935 um in cell coordinates), so
that the block can route S, SB and DOUT over the cells on Metal2 with Metal3
jogs. PRE, WE and SAE are Metal3 buses across the whole width, so the columns
of an array join them by abutment. DIN leaves on Metal3 at the left edge,
because the DOUT latch takes all three tracks at the bottom, and DOUT leaves on
Metal2 at the bottom edge.

The sense amplifier holds, from the VSS rail up, the tail device in four
fingers, the input and cross-coupled NMOS as two series stacks with the
bitline gates on the outside, the cross-coupled PMOS and the reset PMOS. SAE
runs on one poly line down the middle. Every device is mirrored about the
cell's centre. The Metal1 links that take S to the left gates and SB to the
right ones are not mirrored, since one metal layer cannot cross them
symmetrically, and they leave 1.19 fF of wiring on S against 1.25 fF on SB
(extracted with the 1 um devices).

The storage nodes of every row are labelled in the top cell (Q0 to Q14 and
QB0 to QB14, and Q and QB for the top row), so that a bench can set them with
``.ic`` on the extracted netlist.

Benches
=======

The column bench (``benches/column.sp``, filled for each instance) drives the
block from its own sources. Every cell starts with Q = 0, set by ``.ic`` on the
labelled storage nodes, and DOUT starts low. The bench writes 1 into the
top-row cell through the write driver (a 0.4 ns wordline pulse with WE and DIN
high), precharges, and then reads the cell with SAE 150 ps after its wordline
starts to rise. The wordline falls with SAE, as DONE does both in the
instance. The precharge returns 300 ps after SAE and SAE falls 0.75 ns after
it rises, so ``dout_ok`` also shows that DOUT holds after both. The other 15
cells hold the opposite value, so their pass gates leak against the read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``write_ok``
     - 1 when Q is above and QB below VDD/2 after the write
   * - ``bl_diff_mv``
     - BL minus BLB when SAE crosses VDD/2
   * - ``dout_ok``
     - 1 when DOUT and Q are both high at the end of the run
   * - ``sae_to_dout_ps``
     - SAE rise to DOUT rise, both at VDD/2
   * - ``sae_to_pre_ps``
     - SAE rise to the return of the precharge (PRE falling through VDD/2)
   * - ``dout_to_pre_ps``
     - the return of the precharge minus the DOUT rise, the margin of R5

The sense bench (``benches/sense.sp``) finds the input offset of
``column_sense`` in one mismatch sample. BL and BLB are sources at 50 mV
below VDD plus and minus half a differential d, SAE comes from the timing
block's SAE driver loaded by three more columns, and the outputs drive a real
DOUT latch. Each run fires SAE once. A search first brackets the flip between
d = +100 mV and -100 mV (or +-300 mV), then halves the bracket 12 times, with
``alterparam`` and ``reset`` between runs, so the sample keeps its mismatch.
It does this twice, with DOUT held low and held high. ``offset_mv`` is the
mean of the two flip points (positive when BL must be higher than BLB) and
``latch_shift_mv`` half their distance. A sample whose search does not bracket
the flip voids the run.

Figures
=======

Nominal figures on the extracted ``sram16x4_column`` come from ``signoff sim
signoff/sram16x4.toml column --corner CORNER --samples 0`` at commit
``241e9ca`` (ss_cold from the same command on ``sram16x16``, whose block is
the same).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
     - ss_cold
   * - ``write_ok``
     - 1
     - 1
     - 1
   * - ``bl_diff_mv``
     - 513
     - 684
     - 274
   * - ``dout_ok``
     - 1
     - 1
     - 1
   * - ``sae_to_dout_ps``
     - 134
     - 93
     - 250
   * - ``sae_to_pre_ps``
     - 300
     - 300
     - 300
   * - ``dout_to_pre_ps``
     - 166
     - 207
     - 50

With mismatch, ``signoff run`` on both configurations at commit ``059c1d2`` ran
10 samples at each corner. Every sample wrote the cell and read it into DOUT
(stretch rows ``column_write_ok`` and ``column_dout_ok`` met), the
differential at SAE had a mean minus 3 sigma of at least 214 mV (ss_cold,
stretch row ``column_bl_diff``, at least 100 mV), and the
precharge returned at least 37.7 ps after DOUT had latched (ss_cold, stretch
row ``column_pre_after_dout``). The 300 ps from SAE to the precharge is the
bench's own choice. The instance must give its delayed SAE at least the 250 ps
that DOUT takes at ss_cold, plus its own spread (R5).

Differential against a hand calculation
---------------------------------------

At tt the bench reads the cell for 150 ps (wordline and SAE both at VDD/2) with
the 73.9 uA read current of the cell bench. The discharged bitline is BLB. The
extraction gives it 9.5 fF of wiring, and to that we add about 3 fF for the 16
pass-gate drains, 5 fF for the 4 um input gate of the sense amplifier and
1.5 fF for the precharge and write drains, about 19 fF in all. The hand
calculation gives 73.9 uA times 150 ps over 19 fF, or 0.58 V. The bench shows
BLB 0.48 V below VDD and a differential of 513 mV. The hand figure is higher
because the cell current falls as BLB drops and the wordline's edges take part
of the window.

BL carries 15.9 fF of wiring against the 9.5 fF of BLB, almost all of the
difference to VSS. The tap's VSS line runs beside BL, 0.35 um away, over the
whole column, and nothing runs beside BLB in a lone block. In an array the
next column's BL runs beside BLB. A read of 0, which discharges BL, is
therefore slower in this block than the read of 1 that the bench runs. The
bench does not run it.

Sense amplifier offset
======================

The three runs of ``signoff sim signoff/sram16x4.toml sense --corner CORNER
--samples 30`` on the extracted ``column_sense`` at commit ``241e9ca`` give:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset range of 30 samples (mV)
     - Sigma (mV)
     - Latch shift (mV)
   * - tt
     - -14.5 to 22.4
     - 10.8
     - -0.7 to -0.3
   * - ff_hot
     - -15.0 to 24.4
     - 10.6
     - 0.3 to 1.0
   * - ss_cold
     - -12.8 to 22.8
     - 10.3
     - -1.5 to -1.2

The stretch row ``sense_offset`` (mean plus and minus 3 sigma within 50 mV)
is met at every corner, at most 39.2 mV (tt) in ``signoff run``.

The kit's mismatch figures are those of its ngspice statistical models (the
mismatch parameters that the ``mos_tt_mismatch`` corner includes): a
threshold coefficient of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for
sg13_lv_pmos, and a current-factor coefficient of 0.5 % um for sg13_lv_nmos,
each divided by the square root of W L. SG13G2 Process Specification,
Attachment A (item A.am) defines the matching coefficient in the same way but
gives no value. For the 4 / 0.13 um input pair this gives 3.9 / sqrt(0.52) =
5.4 mV for one device, or 7.6 mV for the pair. The cross-coupled NMOS pair
sits in series with the input pair, and because XL and XR have no reset of
their own it conducts from the moment SAE rises. Its threshold difference then
reaches the input with a gain of about 1, not the 2 to 3 of a textbook latch,
which adds another 7.6 mV. With the current factors of both pairs (2 mV each)
and the cross-coupled PMOS (about 2.4 mV), the hand calculation is 11.4 mV,
against 10.8 mV simulated at tt. The input pair alone is low by a factor of
1.4.

The first version had 1 / 0.13 um input and cross-coupled NMOS, for which
design review finding R3 assumed 46 mV of 3 sigma offset. It gave a sigma of
27.8 mV over 100 extracted samples at tt (``signoff sim ... sense --samples
100`` on the first layout) and 92.8 mV of mean plus 3 sigma at ff_hot in
``signoff run`` at commit ``327181a``, so it missed the stretch row and did not support
the 100 mV bl_diff bar with the margin that R3 assumed. Its DOUT latch also
took S and SB on the NAND2 input next to the output, whose gate load depends on
the other input, and that added 56 mV (tt) to 101 mV (ff_hot) of shift toward
the value DOUT already held. We moved S and SB to the input next to VSS, which
left about 4 mV, and then tried, in schematic runs of 30 samples at tt on
edited copies of the netlist (``signoff sim --schematic``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sigma at tt (mV)
     - Sigma at ff_hot (mV)
   * - 1 um pairs, latch fixed
     - 30.1
     -
   * - reset PMOS (0.5 um) on XL and XR added
     - 31.3
     -
   * - 2 um input and cross-coupled NMOS
     - 20.0
     - 23.1
   * - 2 um pairs with a 4 um tail
     - 20.8
     -
   * - 3 um pairs with a 4 um tail
     - 17.3
     -
   * - 4 um pairs (the choice)
     - 15.4
     - 16.8
   * - 5 um pairs
     - 15.0
     - 15.7

The reset on XL and XR did not help, and pairs wider than 4 um gave little
more, so the design keeps 4 um pairs, a 2 um tail and no X reset. The
schematic sigma of the 4 um design (15.4 mV) is higher than the extracted one
(10.8 mV). Both use 30 samples, whose sigma is uncertain by about 13 %, so the
gap is larger than sampling alone explains. We have not traced it. The larger
drain areas that the layout gives S and SB are one candidate.

The cost of the wider pairs is about 5 fF of gate on each bitline and 3 um of
cell height (the sense amplifier grew from 6.48 um to 9.48 um).

Budget
======

On two cores (``taskset -c 0,1``) at commit ``241e9ca``, ``signoff sim
signoff/sram16x16.toml column --corner ss_cold --samples 0 -j 2`` took 23 s,
with the extraction of every listed cell. One sample of the sense bench (28
transient runs) took 7.9 s on one core at tt on the extracted cell, and 30
samples at one corner about 100 s on two cores. In ``signoff run`` the column
bench runs 33 times and the sense bench 90 times for each configuration.

Reads of 0 and 1
================

The column bench now reads both values in one transient (R21). Two copies of
the block run side by side. One starts with every cell at 0 and writes its
top cell to 1, the other starts at 1 and writes its top cell to 0, so each
read has the other 15 cells holding the opposite value. Each figure is the
worse of the two reads: ``bl_diff_mv`` the smaller differential in the
direction of the stored value, ``sae_to_dout_ps`` the larger and
``dout_to_pre_ps`` the smaller. A read whose DOUT never moves, or moves
before SAE, fails the run. The measurement lines are in
``benches/column_measure.sp``, and ``tests/column_bench.rs`` runs them in
ngspice on made-up waveforms, with each read the worse in turn and with
missing edges, which must fail.

The precharge no longer returns at a fixed time after SAE. A NAND3 of SAE,
S and SB (``column_hold``) holds it off until the sense amplifier has
resolved, whichever value it reads. The column tap's VDD line now runs beside
BLB as far from it as the VSS line runs from BL. ``signoff extract
signoff/sram16x4.toml sram16x4_column`` on commit ``4ccbda6`` gives 18.60 fF
on BL and 18.34 fF on BLB, summed over every capacitor of each net, against
15.9 fF and 9.5 fF before.

``.ci/run`` on a clean clone of commit ``4ccbda6`` gave, at mean minus
3 sigma of 10 samples, a smallest differential of 165.4 mV at ss_cold for
``column_bl_diff``, and at least 94.6 ps from DOUT to the precharge
returning for ``column_pre_after_dout`` over all 30 samples. ``write_ok``
and ``dout_ok`` are 1 in every sample. The nominal figures of section Figures
are from the bench that read only a 1, and were not taken again.

Open points
===========

- The bitlines rise up to 0.15 V above VDD in the schematic runs when PRE
  turns the precharge off within 30 ps, through the gate overlap of the 2.5 um
  of precharge PMOS. In the extracted runs BL is still 34 mV above VDD at SAE
  (tt). The instance's PRE driver sets the real edge.
- The offset gap between the schematic and the extracted 4 um design is not
  traced.
- Antenna and density rules were not run on the block.
