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
