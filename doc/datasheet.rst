=========
Datasheet
=========

Bitcell
=======

The bitcell is our own 6T cell, drawn under the kit's ordinary logic rules
(SG13G2 Layout Rules, section 5) with no SRAM-area relaxation. Vertical poly
crosses one N strip, which holds both pass gates and both pull-downs, and one P
strip above it with the two pull-ups. The cross-couple contacts sit in the gap
between the strips, on two levels. The wordline runs on Metal1 along the bottom
edge and VDD on Metal1 along the top edge, where it is shared with the mirrored
neighbour. BL, VSS and BLB run on Metal2.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
   * - pull-down (PDL, PDR)
     - ``sg13_lv_nmos``
     - 0.45 / 0.13
   * - pass gate (PGL, PGR)
     - ``sg13_lv_nmos``
     - 0.30 / 0.13
   * - pull-up (PUL, PUR)
     - ``sg13_lv_pmos``
     - 0.15 / 0.13

The cell measures 2.67 um by 2.46 um, or 6.57 um2. The kit's own bitcell in
the ``sg13g2_sram`` macros (cell ``RM_IHPSG13_1P_BITKIT_CELL``, 3.11 um by
1.99 um in the macro GDS) takes 6.19 um2, so ours is 6% larger. The kit cell is
a peer for comparison only and is not used.

Bitcell tile
============

A lone bitcell has no well or substrate ties, so it is signed off inside the
bitcell tile (``bitcell_tile``). The tile holds a tap column, 0.80 um wide, and
two bitcells on one bitline pair, mirrored about the shared VDD rail. The tap
column has a substrate tie beside each N strip and an n-well tie under the VDD
rail, and Metal3 joins its VSS line to the bitcells' VSS line. The upper
bitcell is an unselected neighbour, and its wordline is tied to VSS in the tap
column. The tile measures 3.47 um by 4.92 um, or 17.07 um2.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - WL
     - Metal1
     - wordline of the lower bitcell
   * - BL, BLB
     - Metal2
     - bitline pair of both bitcells
   * - VDD
     - Metal1
     - supply, also the n-well tie
   * - VSS
     - Metal2
     - ground, also the substrate ties
   * - Q, QB
     - Metal1
     - storage nodes of the lower bitcell, for the cell bench

Cell bench
==========

The cell bench (``benches/cell.sp``) holds WL, BL and BLB at VDD. It first
finds the read current of the lower cell with Q low, the cell left to hold its
own state. It then sweeps Q through the Q port and records QB, and sweeps QB
and records Q. ``abbtrack snm`` takes the largest square that fits in the
two outer lobes of the butterfly, the ones at the two stable points, and
prints the smaller one as ``read_snm_mv``. An inner lobe, which a curve with a
step can make, does not count, because the cell loses its state once the lobe
at its own stable point closes.

The figures below are on the extracted tile, from runs on commit ``4bee685``
after ``make``. The nominal ones come from
``signoff sim signoff/sram16x4.toml cell --corner CORNER --samples 0 -j 2``,
run once for each of tt, ff_hot and ss_cold. The mismatch ones come from
``signoff run signoff/sram16x4.toml -j 2`` with the locked 16 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read current, nominal (uA)
     - Read SNM, nominal (mV)
     - Read SNM, mean minus 3 sigma (mV)
   * - tt
     - 73.9
     - 237.5
     - 209.0
   * - ff_hot
     - 101.9
     - 184.4
     - 154.1
   * - ss_cold
     - 40.2
     - 248.4
     - 218.8

At tt the read current spreads over 70.0 uA to 79.5 uA in the 16 samples, a
sigma over mean of 0.034. Both stretch rows are met (read SNM at least 100 mV,
read-current spread at most 0.1). The read currents at ff_hot and ss_cold are
close to the 102 uA and 40 uA that the plan assumed for the replica timing.

Tracking block
==============

Each instance has its own tracking block, ``sram16x4_tracking`` and
``sram16x16_tracking``, which turns the rising CLK edge into node X. Its
circuit, layout and figures at the three corners are in our note Tracking
block. The blocks measure 23.8 um by 24.0 um and 56.64 um by 24.0 um. The
simulated figures below come from ``signoff sim signoff/NAME.toml tracking
--corner CORNER`` on the extracted blocks at commit ``c308157``, and the drawn
resistance from the unit tests of the RC line.

.. list-table::
   :header-rows: 1

   * - Figure
     - sram16x4
     - sram16x16
   * - CLK to TWL_RC at tt, simulated
     - 590 ps
     - 684 ps
   * - CLK to TWL_RC at tt, hand calculation
     - 604 ps
     - 604 ps
   * - RC line resistance, drawn and from the hand calculation
     - 16.44 kohm
     - 16.44 kohm
   * - CLK to X at ff_hot (GD tap)
     - 130.3 ps
     - 130.4 ps
   * - CLK to X at ss_cold (RC tap)
     - 951.7 ps
     - 1083.0 ps
   * - CLK fall to X rise, worst corner (ss_cold)
     - 925.3 ps
     - 1054.6 ps

The hand calculation takes the line's Elmore delay from the kit's ``rppd``
sheet and head resistance and the line's capacitance, plus four FO4 delays
for the TWL driver and the far-end buffer. It does not count the load of the
tracking row, which is why ``sram16x16`` lies further from it.

Timing block
============

Each instance has an adaptive timing block (``sram16x4_timing``,
``sram16x16_timing``) and a plain one for comparison. Their circuit, layout,
figures and the runs that chose the 14 um footer are in our note Timing block.
The figures below are on the extracted blocks, from ``signoff run
signoff/NAME.toml`` at commit ``5d373b2``, with CLK through the model of the
instance's clock buffer as the control block draws it (note Row and control
blocks). Every figure is timed from the CLK pin at VDD/2, and the pin is
driven by an ideal source whose edge takes 50 ps from 0 V to VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - sram16x4
     - sram16x16
   * - CLK to DONE, tt / ff_hot / ss_cold
     - 423 / 359 / 680 ps
     - 447 / 373 / 713 ps
   * - CLK to SAE, tt / ff_hot / ss_cold
     - 535 / 453 / 854 ps
     - 602 / 502 / 952 ps
   * - SAE push-out against the plain block at ff_hot
     - 63.4 ps
     - 64.4 ps
   * - SAE penalty against the plain block at ss_cold
     - 7.5 ps
     - 7.0 ps

The CLK pin drives two gates in the control block, the first stage of the main
clock buffer (a 10/20 um inverter) and one input of the PRE NAND2 (1/0.5 um).
In the adaptive timing block it also drives the tracking branch, which is the
first inverter of the TWL driver (1/2 um) and the threshold-drop stage. The
plain block has nothing on its tracking port. A clock driver of finite
strength therefore gives the adaptive pin a later and slower edge than the
plain one, and the difference adds to the SAE penalty of the ss_penalty row,
which keeps 2.5 ps (``sram16x4``) and 3.0 ps (``sram16x16``) to its 10 ps with
the ideal source. The driver also delays CLK to SAE, which keeps 48 ps to the
1.0 ns of the sae_delay row in ``sram16x16`` at ss_cold. None of our benches
drives the pin from a clock driver, so the figures above are not given for
one. A design that drives CLK from a standard-cell buffer must be simulated
with that buffer on the pin.

Row and control blocks
======================

Each instance has a row block (``sram16x4_rows``, ``sram16x16_rows``) with the
predecoder and the 16 wordline drivers, and a control block
(``sram16x4_control``, ``sram16x16_control``) with the input latches, the main
clock buffer and the read, write and precharge controls. From the same runs,
with the CLK pin driven as in the Timing block section:

.. list-table::
   :header-rows: 1

   * - Figure
     - sram16x4
     - sram16x16
   * - CLK to wordline, tt / ff_hot / ss_cold
     - 282 / 211 / 447 ps
     - 325 / 242 / 512 ps
   * - CLK to CLKM, tt / ff_hot / ss_cold
     - 78 / 61 / 115 ps
     - 89 / 69 / 131 ps
   * - wordlines wrongly raised or missed, every corner
     - 0
     - 0

The setup and hold times of the inputs are not given yet. The first estimate
on the control block is in that note, and the datasheet's figures will come
from the extracted instance.

Column block
============

Each instance has a column block, ``sram16x4_column`` and
``sram16x16_column``, one bitline pair with 16 bitcells and its periphery,
3.81 um by 79.90 um. Its circuit, layout, benches and figures are in our note
Column block. The column bench writes the top-row cell and then reads it
against 15 cells holding the opposite value, with SAE 150 ps after the
wordline (both at VDD/2). It reads a 1 and a 0. The figures below come from
the run of the note's Figures section, ``signoff sim signoff/sram16x4.toml
column --corner CORNER --samples 0 -j 2`` on the extracted block at commit
``4ccbda6``, in which both writes and both reads pass at every corner. The
differential is taken toward the stored value, BL minus BLB for a 1 and BLB
minus BL for a 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt / ff_hot / ss_cold
   * - differential at SAE, read of 1
     - 371 / 510 / 205 mV
   * - differential at SAE, read of 0
     - 346 / 483 / 186 mV
   * - SAE to DOUT, read of 1
     - 137 / 99 / 238 ps
   * - SAE to DOUT, read of 0
     - 216 / 150 / 408 ps

A read of 0 is the slower one, so an access time or CLK high time budgeted
from this table must take 408 ps from SAE to DOUT at ss_cold. The sense
amplifier's input offset has a sigma of 10.8 / 10.6 / 10.3 mV in 30 mismatch
samples at tt / ff_hot / ss_cold, from ``signoff sim signoff/sram16x4.toml
sense --corner CORNER --samples 30`` on the extracted ``column_sense`` at
commit ``241e9ca`` (note Column block, section Sense amplifier offset).

Clock
=====

The whole self-timed access must end within the CLK high time, and X must be
back high before the next rising edge. Until the instances are built and
characterized, the datasheet sets the minimum CLK low time to 1.5 ns, the CLK
high time that the plan expects the benches to need at ss_cold. The tracking
block's X recovery is checked against it in our sign-off configurations.
