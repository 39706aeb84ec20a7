============
Column block
============

The column block is the datapath of one bit: a bitline pair with a bitcell in
every row, and below it the precharge, the write driver, the sense amplifier,
the DOUT latch and the gates that decide when the precharge returns after a
read. Every periphery cell is exactly as wide as the bitcell (2.67 um), so the
columns of an instance abut at the bitcell pitch. Each instance has its own
block, ``sram16x4_column`` and ``sram16x16_column``. Both have 16 rows and
differ only in their names.

Circuit
=======

The precharge (``column_precharge``) is three PMOS on one gate, PREG. Two pull
BL and BLB to VDD and the third joins them, so the pair is precharged and
equalized while PREG is low. The write driver (``column_write``) pulls one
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
high in one stage. S low sets DOUTB high first, and DOUTB then pulls DOUT low,
so a read of 0 takes two stages.

The precharge return
--------------------

The latch cannot take the same number of stages for both values. S and SB
both fall, DOUT must rise for a 1 and fall for a 0, and every CMOS gate
inverts, so the path from SB to DOUT has an odd number of stages and the path
from S to DOUT an even number. We therefore let the block hold the precharge
off during a read until the sense amplifier has resolved, with enough delay
behind that to cover the latch's second stage. Four small cells do this:

- ``column_hold``: HOLD_B, a NAND3 of SAE, S and SB, falls when SAE rises and
  rises again as soon as S or SB falls.
- ``column_hold_inv``: HOLD is HOLD_B inverted. Its NMOS is 0.3 um, so HOLD
  falls slowly.
- ``column_return``: PREG_B is the NOR2 of PRE and HOLD.
- ``column_return_inv``: PREG, the precharge gate, is PREG_B inverted.

So PREG is PRE or HOLD. In a write and between cycles SAE is low, HOLD is low
and the precharge follows PRE through two stages (100 ps at ss_cold, 48 ps at
ff_hot, in the extracted block). In a read the precharge stays off while SAE
is high and the amplifier has not resolved, whatever PRE does, and it returns
four stages after S or SB falls (NAND3, inverter, NOR2, inverter), against two
stages from S to DOUT in the latch. A read in which the amplifier never
resolves releases the precharge when SAE falls.

HOLD takes time to come up. In the read of 0 at ss_cold it reaches VDD/2 137
ps after SAE. In the read of 1 SB falls 95 ps after SAE and HOLD peaks at
0.49 V, below VDD/2, so there the return is set by PRE, which the bench drops
200 ps after SAE, slowed by the partly raised HOLD: the precharge returns 449
ps after SAE, 211 ps after DOUT. The instance must therefore drop PRE no
earlier than the bench does. SAE may fall at any time after the latch has
settled.

The gates of the hold cell load S and SB with 1 um of NMOS and 0.3 um of PMOS
each. The NMOS stack asserts HOLD_B against the three PMOS, which turn on as S
and SB both dip at the start of the amplifier's decision, so the stack is
wide and the PMOS narrow.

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
     - 4.0 each
   * - cross-coupled NMOS
     - ``column_sense``
     - 4.0 each
   * - cross-coupled PMOS, reset PMOS
     - ``column_sense``
     - 0.5 each
   * - DOUT latch NAND2 (two)
     - ``column_dout``
     - 1.0 / 1.0
   * - NAND3 of SAE, S and SB
     - ``column_hold``
     - 1.0 / 0.3
   * - HOLD inverter
     - ``column_hold_inv``
     - 0.3 / 1.0
   * - NOR2 of PRE and HOLD
     - ``column_return``
     - 0.5 / 1.0
   * - PREG driver
     - ``column_return_inv``
     - 0.5 / 1.0

Every device has the kit's shortest length, 0.13 um. Widths are NMOS / PMOS.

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
     - precharge and equalize while low, held off by the block during a read
       until the sense amplifier has resolved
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

The block is 3.81 um wide and 79.90 um tall. The bitcells sit in a column at x
= 0.57 um, every pair mirrored on a shared VDD rail as in the replica column.
Left of every pair a tap cell (``column_tap``, 0.57 um wide) holds the
substrate and n-well ties and carries the VSS line on Metal2, 0.42 um left of
BL. Each pair's own VSS line joins the tap's on a Metal3 strap, which runs on
over BLB as far as it reaches past BL. Right of the bitcells a 0.57 um margin
carries the VDD line on Metal2, 0.42 um right of BLB, and each pair's VDD rail
reaches it on Metal1 inside a strip of n-well. The tap passes both wordlines
through, so each row keeps its own wordline. The n-well tie sets the tap's
width: it keeps 0.24 um inside the well's edge (NW.e) and 0.03 um from the
bitcell's pSD (pSD.d1).

Below the bitcells the periphery is stacked from the bottom up as DOUT latch
(6.46 um), sense amplifier (9.48 um), hold (4.08 um), hold inverter (3.57
um), return (4.515 um), return inverter (3.77 um), precharge (2.94 um) and write
driver (5.66 um), alternately upright and mirrored, so that neighbouring rails
and wells merge. The write driver turns its VSS rail to the bitcells, 60 nm
below the first wordline (the wide rail keeps 0.22 um from WL0). BL and BLB
run straight down on Metal2 from the bitcells into the sense amplifier. Every
periphery cell uses Metal1 only, apart from the bitlines, and puts its pins on
three vertical tracks (x = 0.735, 1.335 and 1.935 um in cell coordinates), so
that the block can route S, SB, DOUT and the hold chain over the cells on
Metal2 with Metal3 jogs. A net with more than two pins runs from each pin to
the next. PRE, WE and SAE are Metal3 buses across the whole width, so the
columns of an array join them by abutment, and each lies at its net's lowest
pin. DIN leaves on Metal3 at the left edge, because the DOUT latch takes all
three tracks at the bottom, and DOUT leaves on Metal2 at the bottom edge.

The order follows the tracks. S, SB and SAE leave the sense amplifier upward
on the three tracks, so the NAND3 sits right above it, and each cell of the
hold chain hands one net to the next. Each of these cells has one NMOS and one
PMOS strip on shared gates. A PMOS strip keeps 0.31 um of n-well on each side
(NW.c), which leaves room for three contacted gates in the 2.67 um width, and
a column that carries its net across the channel must either lie on a track,
as the output's own pad, or keep 0.39 um from a contacted gate beside it. The
NAND3 and an inverter do not fit in one such row, hence four cells. Their
number also keeps the rails alternating up to the write driver.

The sense amplifier holds, from the VSS rail up, the tail device in four
fingers, the input and cross-coupled NMOS as two series stacks with the
bitline gates on the outside, the cross-coupled PMOS and the reset PMOS. SAE
runs on one poly line down the middle. Every device is mirrored about the
cell's centre. The Metal1 links that take S to the left gates and SB to the
right ones are not mirrored, since one metal layer cannot cross them
symmetrically, and they leave 1.19 fF of wiring on S against 1.25 fF on SB
(extracted with the 1 um devices).

The storage nodes of every row are labelled in the top cell (Q0 to Q14 and
QB0 to QB14, and Q and QB for the top row), and so is PREG, so that a bench
can set the nodes with ``.ic`` and time the precharge on the extracted
netlist.

Bitline wiring
--------------

``signoff extract signoff/sram16x4.toml sram16x4_column`` at commit
``4ccbda6`` gives, summed over the capacitors of the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - To VSS
     - To VDD
     - To SB or S
   * - BL
     - 18.60
     - 11.51
     - 1.03
     - 2.00
   * - BLB
     - 18.34
     - 3.53
     - 8.76
     - 2.00

The two differ by 1.4 %. Before, the tap was 0.9 um wide with both supply
lines in it and nothing right of BLB, and BL carried 15.9 fF against 9.5 fF on
BLB (commit ``241e9ca``). Each bitline now has one supply line beside it at the
same distance, so both carry about what BL carried before. In an array of
these blocks each bitline keeps its own line, and the next column's lines lie
further off. S and SB carry 6.26 fF and 6.36 fF, more than before
because they now also run up to the hold cell.

Benches
=======

The column bench (``benches/column.sp``, filled for each instance) drives the
block from its own sources. It holds two copies of the block in one transient.
In ``Xone`` every cell starts at 0, set by ``.ic`` on the labelled storage
nodes, and DOUT starts low. In ``Xzero`` every cell starts at 1 and DOUT high.
Both copies share the wordlines, PRE, WE and SAE, and each has its own DIN.
Each writes the opposite value into its top-row cell through the write driver
(a 0.4 ns wordline pulse with WE high), precharges, and then reads the cell
with SAE 150 ps after its wordline starts to rise. So ``Xone`` reads a 1 and
``Xzero`` a 0, each against 15 cells holding the opposite value, and both
reads flip DOUT. The wordline falls with SAE, as DONE does both in the
instance. PRE falls 200 ps after SAE and SAE falls 0.75 ns after it rises, so
the block sets the return of the precharge at every corner, and ``dout_ok``
also shows that DOUT holds after SAE and the precharge.

One copy cannot give both reads with ``.ic`` alone, because the other 15 rows
keep their starting value through the transient unless they are written. We
tried writing them together through the block's own write driver between two
reads of one copy. It did not work: at ss_cold BL floated down to 0 V through
the 15 cells holding 0, BLB stopped at 0.32 V, and no cell flipped. Writing
them one at a time would take 15 more cycles. The two copies cost about twice
the devices of one. With a 5 ps time step, which moves the figures by less
than 1 mV and 1 ps against a 1 ps step, the bench takes about a quarter of the
time it took with two copies at 1 ps.

The measurement lines are kept in ``benches/column_measure.sp``, which the
bench includes. Each figure is the worse of the two reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``write_ok``
     - 1 when both top cells hold their written value as SAE rises (Q above
       and QB below VDD/2 for the 1, the reverse for the 0)
   * - ``bl_diff_mv``
     - the differential toward the stored value when SAE crosses VDD/2 (BL
       minus BLB for the 1, BLB minus BL for the 0), the smaller of the two;
       a read that goes the wrong way is negative
   * - ``dout_ok``
     - 1 when at the end of the run DOUT and Q are high in ``Xone`` and low
       in ``Xzero``
   * - ``sae_to_dout_ps``
     - SAE rise to the first DOUT edge after it (rise for the 1, fall for the
       0), both at VDD/2, the larger of the two
   * - ``sae_to_pre_ps``
     - SAE rise to the first fall of PREG through VDD/2 after it, the larger
   * - ``dout_to_pre_ps``
     - the return of the precharge minus the DOUT edge, the smaller of the two

The bench also prints each figure for each read (``bl_diff_one_mv``,
``bl_diff_zero_mv``, ``sae_to_dout_one_ps`` and so on). A DOUT or PREG edge
that does not come after SAE leaves its measurement undefined, and every
figure that uses it, which voids the run. The unit tests in
``tests/column_bench.rs`` run these lines in ngspice on made-up waveforms: a
read of 0 worse than a read of 1 in every figure, the other way round, worst
figures from different reads, a precharge that returns 2 ps before DOUT and a
read that goes the wrong way (both negative), and runs in which DOUT never
moves for either read, moves before SAE, or PREG or SAE never move, none of
which may print the figures.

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

Nominal figures on the extracted blocks come from ``signoff sim
signoff/sram16x4.toml column --corner CORNER --samples 0 -j 2`` at commit
``4ccbda6`` (ss_cold also from the same command on ``sram16x16``, whose block
is the same). Figures with mismatch come from ``signoff run
signoff/sram16x4.toml -j 2`` at the same commit, 10 samples at each corner;
mean minus 3 sigma uses the sample standard deviation, as the stretch rows do.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
     - ss_cold
   * - ``bl_diff_mv``, read of 1 (mV)
     - 371
     - 510
     - 205
   * - ``bl_diff_mv``, read of 0 (mV)
     - 346
     - 483
     - 186
   * - ``bl_diff_mv`` mean minus 3 sigma, read of 1 (mV)
     - 324
     - 463
     - 170
   * - ``bl_diff_mv`` mean minus 3 sigma, read of 0 (mV)
     - 324
     - 463
     - 167
   * - ``bl_diff_mv`` mean minus 3 sigma, the worse read in each sample (mV)
     - 317
     - 456
     - 165
   * - ``sae_to_dout_ps``, read of 1 (ps)
     - 137
     - 99
     - 238
   * - ``sae_to_dout_ps``, read of 0 (ps)
     - 216
     - 150
     - 408
   * - ``sae_to_dout_ps``, largest of 10 samples, read of 1 / read of 0 (ps)
     - 142 / 220
     - 102 / 152
     - 249 / 441
   * - ``dout_to_pre_ps``, read of 1 (ps)
     - 159
     - 167
     - 211
   * - ``dout_to_pre_ps``, read of 0 (ps)
     - 106
     - 116
     - 171
   * - ``dout_to_pre_ps``, smallest of 10 samples, read of 1 / read of 0 (ps)
     - 154 / 95
     - 163 / 113
     - 175 / 135
   * - ``sae_to_pre_ps`` (ps)
     - 321
     - 266
     - 578
   * - ``write_ok``, ``dout_ok``
     - 1, 1
     - 1, 1
     - 1, 1

Every sample of both configurations wrote both cells and read them into DOUT
(stretch rows ``column_write_ok`` and ``column_dout_ok`` met), and the stretch
rows ``column_bl_diff`` (at least 100 mV at mean minus 3 sigma) and
``column_pre_after_dout`` (at least 0 ps in every sample) were met at every
corner. The smallest margin of the precharge behind DOUT
was 94.6 ps (tt, read of 0), and ``column_bl_diff`` was 165.4 mV at ss_cold.
``signoff run signoff/sram16x16.toml -j 2`` at the same commit gave the same
figures for its block. ``.ci/run`` on a clean clone of commit ``4ccbda6`` gave the same
row figures.

A read of 0 still takes about 170 ps longer from SAE to DOUT than a read of 1
at ss_cold, and about 80 ps at tt, because of the latch's second stage. The
precharge returns 0.57 ns after SAE at ss_cold, so the instance's CLK high
time must leave room for that before the next cycle's precharge has to be
complete. The remaining gap between the two differentials at ss_cold (10 mV
in the mean) is not wiring, which now differs by 0.26 fF.

Differential against a hand calculation
---------------------------------------

At tt the bench reads the cell for 150 ps (wordline and SAE both at VDD/2) with
the 73.9 uA read current of the cell bench. The extraction gives each bitline
about 18.5 fF of wiring, and to that we add about 3 fF for the 16 pass-gate
drains, 5 fF for the 4 um input gate of the sense amplifier and 1.5 fF for the
precharge and write drains, about 28 fF in all. The hand calculation gives
73.9 uA times 150 ps over 28 fF, or 0.40 V. The bench shows a differential of
371 mV for a 1 and 346 mV for a 0. The hand figure is higher because the cell
current falls as the bitline drops and the wordline's edges take part of the
window.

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

On the shared machine at commit ``4ccbda6``, ``signoff sim
signoff/sram16x4.toml column --corner CORNER --samples 0 -j 2`` took 22 to 24
s at each corner, and the same on ``sram16x16`` at ss_cold 27 s, each with the
extraction of every listed cell (23 s at commit ``241e9ca`` for the bench with
one copy and a 1 ps step). The whole ``signoff run`` took 1460 s for
``sram16x4`` and 1197 s for ``sram16x16`` on two cores. One sample of the
sense bench (28 transient runs) took 7.9 s on one core at tt on the extracted
cell at commit ``241e9ca``. Both benches now run on KLU, and the sense bench
with a 5 ps step limit, which took a sample from 7.6 s to 4.4 s of CPU (note
Budget). The column block differs between the instances only in its name (unit
test ``column_blocks_differ_only_in_their_name``), so in ``signoff run`` the
column bench runs 30 times and the sense bench 90 times, both in the
``sram16x4`` configuration only. The column bench stays in the ``sram16x16``
configuration for ``signoff sim``.

Attempts
========

Before the design above we tried, on working copies that were not committed:

- Writing the other 15 rows together between two reads of one copy (see
  Benches). No cell flipped at ss_cold.
- A DONE signal from the DOUT latch (DONE high once S and DOUT, or SB and
  DOUTB, are both low), so that the precharge would follow the settled latch
  and not a delay. In the schematic it worked, but the latch sits below the
  sense amplifier, and DONE, S, SB and SAE would all have to cross the
  amplifier's three tracks, which only S, SB and one more net can. We found no
  place for it.
- The NAND3 in one cell and a PRE inverter with a NAND2 in another, two
  stages after S, with the release edges made slow by narrow devices (0.3 um)
  or long ones (0.26 um and 0.39 um). In schematic runs at ss_cold the
  precharge returned 28 to 61 ps before DOUT, because S and SB both dip
  before the amplifier resolves and the NAND3 turns over early.
- The NAND3 of the hold cell with 0.7 um NMOS and 0.5 um PMOS, on the
  extracted block: at ss_cold HOLD_B fell only to 0.46 V and HOLD never rose,
  so the precharge followed PRE and returned 91 ps before DOUT. On that
  extracted netlist with the widths edited, 1.4 um NMOS held the precharge
  back, but the load on S and SB took SAE to DOUT for a 0 from 430 ps (1 um
  NMOS, 0.3 um PMOS, the choice) to 482 ps.
- For the wiring, the tap's VSS line off Metal2: straps to the cells' VSS line
  in the array and a Metal3 line 0.65 um from BL in the periphery, dropping to
  Metal2 under the buses. BL then carried 17.37 fF against 12.66 fF, now
  largely to the tap's VDD line 0.75 um away, so moving lines away from BL
  could not reach 10 %.

Open points
===========

- The instance read bench with reads of 0 and 1 in one transient (R21, R28)
  does not exist yet.
- The timing benches load SAE with a ``column_sense``, a ``column_dout`` and
  a ``column_hold`` with its inverter for each column, so the hold cell's 1 um
  of NMOS and 0.3 um of PMOS gate on SAE is in the load. It took CLK to SAE at
  ss_cold from 847.4 ps to 858.1 ps on ``sram16x4`` and from 937.9 ps to
  950.1 ps on ``sram16x16`` (``signoff run`` at ``62a6b05`` and at
  ``4213032``).
- The sense bench drives a DOUT latch from S and SB but not the hold cell's
  gates or the routes up to it. In the block S and SB carry 6.26 fF and
  6.36 fF of wiring, within 0.1 fF of each other.
- The bitlines rise up to 0.15 V above VDD in the schematic runs when the
  precharge turns off within 30 ps, through the gate overlap of the 2.5 um
  of precharge PMOS. PREG now comes from the block's own driver, two stages
  after PRE (100 ps at ss_cold), and the bench raises PRE 200 ps before the
  wordline for that reason.
- The offset gap between the schematic and the extracted 4 um design is not
  traced.
- Antenna and density rules were not run on the block.
