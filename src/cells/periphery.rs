//! The column periphery: bitline precharge and equalizer, write driver,
//! latch-type sense amplifier and DOUT latch. Each cell is one bitcell
//! column wide.

use crate::cells::gates::{Gate, LENGTH_NM};
use crate::netlist::{MosKind, Subckt};

pub const PRECHARGE: &str = "column_precharge";
pub const WRITE: &str = "column_write";
pub const SENSE: &str = "column_sense";
pub const DOUT: &str = "column_dout";
pub const HOLD: &str = "column_hold";
pub const HOLD_INV: &str = "column_hold_inv";
pub const RETURN: &str = "column_return";
pub const RETURN_INV: &str = "column_return_inv";

/// Device widths in nanometres. Every device has the kit's shortest
/// length.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub precharge: i64,
    pub equalizer: i64,
    pub write_stack: i64,
    pub sense_tail: i64,
    pub sense_input: i64,
    pub sense_cross_n: i64,
    pub sense_cross_p: i64,
    pub sense_reset: i64,
    /// the NAND3 of the hold cell, each NMOS and each PMOS
    pub hold_n: i64,
    pub hold_p: i64,
    /// the inverter to HOLD, whose NMOS sets how late HOLD falls
    pub hold_inverter_n: i64,
    pub hold_inverter_p: i64,
    /// the NOR2 of PRE and HOLD, each NMOS and each PMOS
    pub return_n: i64,
    pub return_p: i64,
    /// the inverter that drives the precharge gates
    pub driver_n: i64,
    pub driver_p: i64,
}

pub const SIZES: Sizes = Sizes {
    precharge: 1000,
    equalizer: 500,
    write_stack: 1000,
    sense_tail: 2000,
    sense_input: 4000,
    sense_cross_n: 4000,
    sense_cross_p: 500,
    sense_reset: 500,
    hold_n: 1000,
    hold_p: 300,
    hold_inverter_n: 300,
    hold_inverter_p: 1000,
    return_n: 500,
    return_p: 1000,
    driver_n: 500,
    driver_p: 1000,
};

/// DIN inverter of the write driver
pub const DIN_INVERTER: Gate = Gate::inverter(500, 1000);

/// The two NAND2 of the DOUT latch
pub const LATCH_NAND: Gate = Gate::nand2(1000, 1000);

/// PMOS on BL, on BLB and between them, all on while PRE is low.
pub fn precharge_netlist(sizes: &Sizes) -> Subckt {
    let mut cell = Subckt::new(PRECHARGE, &["PRE", "BL", "BLB", "VDD", "VSS"]);
    cell.mos("PL", MosKind::Pmos, "BL", "PRE", "VDD", "VDD", sizes.precharge, LENGTH_NM);
    cell.mos("PE", MosKind::Pmos, "BL", "PRE", "BLB", "VDD", sizes.equalizer, LENGTH_NM);
    cell.mos("PR", MosKind::Pmos, "BLB", "PRE", "VDD", "VDD", sizes.precharge, LENGTH_NM);
    cell
}

/// While WE is high, BLB is pulled low for DIN high (the cell stores 1 on
/// Q) and BL for DIN low. Each side is a series pair with WE next to VSS.
pub fn write_netlist(sizes: &Sizes) -> Subckt {
    let mut cell = Subckt::new(WRITE, &["WE", "DIN", "BL", "BLB", "VDD", "VSS"]);
    cell.instance("inv", &DIN_INVERTER.netlist(), &["DIN", "DINB", "VDD", "VSS"]);
    let width = sizes.write_stack;
    cell.mos("NL", MosKind::Nmos, "BL", "DINB", "WL_N", "VSS", width, LENGTH_NM);
    cell.mos("EL", MosKind::Nmos, "WL_N", "WE", "VSS", "VSS", width, LENGTH_NM);
    cell.mos("NR", MosKind::Nmos, "BLB", "DIN", "WR_N", "VSS", width, LENGTH_NM);
    cell.mos("ER", MosKind::Nmos, "WR_N", "WE", "VSS", "VSS", width, LENGTH_NM);
    cell
}

/// StrongARM latch. While SAE is low both outputs are held at VDD; when
/// SAE rises, the output on the side of the higher bitline falls, so SB
/// falls when BL is above BLB (Q holds 1).
pub fn sense_netlist(sizes: &Sizes) -> Subckt {
    let mut cell = Subckt::new(SENSE, &["SAE", "BL", "BLB", "S", "SB", "VDD", "VSS"]);
    let l = LENGTH_NM;
    cell.mos("NT", MosKind::Nmos, "TAIL", "SAE", "VSS", "VSS", sizes.sense_tail, l);
    cell.mos("NIL", MosKind::Nmos, "XL", "BL", "TAIL", "VSS", sizes.sense_input, l);
    cell.mos("NIR", MosKind::Nmos, "XR", "BLB", "TAIL", "VSS", sizes.sense_input, l);
    cell.mos("NXL", MosKind::Nmos, "SB", "S", "XL", "VSS", sizes.sense_cross_n, l);
    cell.mos("NXR", MosKind::Nmos, "S", "SB", "XR", "VSS", sizes.sense_cross_n, l);
    cell.mos("PXL", MosKind::Pmos, "SB", "S", "VDD", "VDD", sizes.sense_cross_p, l);
    cell.mos("PXR", MosKind::Pmos, "S", "SB", "VDD", "VDD", sizes.sense_cross_p, l);
    cell.mos("PRL", MosKind::Pmos, "SB", "SAE", "VDD", "VDD", sizes.sense_reset, l);
    cell.mos("PRR", MosKind::Pmos, "S", "SAE", "VDD", "VDD", sizes.sense_reset, l);
    cell
}

/// HOLD_B is low from SAE rising until the sense amplifier has resolved:
/// a NAND3 of SAE, S and SB.
pub fn hold_netlist(sizes: &Sizes) -> Subckt {
    let mut cell = Subckt::new(HOLD, &["SAE", "S", "SB", "HOLD_B", "VDD", "VSS"]);
    let l = LENGTH_NM;
    cell.mos("NB", MosKind::Nmos, "HOLD_B", "SB", "N1", "VSS", sizes.hold_n, l);
    cell.mos("NA", MosKind::Nmos, "N1", "SAE", "N2", "VSS", sizes.hold_n, l);
    cell.mos("NS", MosKind::Nmos, "N2", "S", "VSS", "VSS", sizes.hold_n, l);
    for (name, gate) in [("PB", "SB"), ("PA", "SAE"), ("PS", "S")] {
        cell.mos(name, MosKind::Pmos, "HOLD_B", gate, "VDD", "VDD", sizes.hold_p, l);
    }
    cell
}

/// One inverter, A to Y.
fn inverter(name: &str, ports: [&str; 2], n: i64, p: i64) -> Subckt {
    let [input, output] = ports;
    let mut cell = Subckt::new(name, &[input, output, "VDD", "VSS"]);
    cell.mos("N", MosKind::Nmos, output, input, "VSS", "VSS", n, LENGTH_NM);
    cell.mos("P", MosKind::Pmos, output, input, "VDD", "VDD", p, LENGTH_NM);
    cell
}

/// HOLD is high while a read waits for the sense amplifier.
pub fn hold_inv_netlist(sizes: &Sizes) -> Subckt {
    inverter(HOLD_INV, ["HOLD_B", "HOLD"], sizes.hold_inverter_n, sizes.hold_inverter_p)
}

/// PREG_B, the NOR2 of PRE and HOLD, is low while the precharge stays off.
pub fn return_netlist(sizes: &Sizes) -> Subckt {
    let mut cell = Subckt::new(RETURN, &["PRE", "HOLD", "PREG_B", "VDD", "VSS"]);
    let l = LENGTH_NM;
    cell.mos("NH", MosKind::Nmos, "PREG_B", "HOLD", "VSS", "VSS", sizes.return_n, l);
    cell.mos("NP", MosKind::Nmos, "PREG_B", "PRE", "VSS", "VSS", sizes.return_n, l);
    cell.mos("PH", MosKind::Pmos, "P1", "HOLD", "VDD", "VDD", sizes.return_p, l);
    cell.mos("PP", MosKind::Pmos, "PREG_B", "PRE", "P1", "VDD", sizes.return_p, l);
    cell
}

/// PREG, the gate of the precharge devices: PRE or HOLD.
pub fn return_inv_netlist(sizes: &Sizes) -> Subckt {
    inverter(RETURN_INV, ["PREG_B", "PREG"], sizes.driver_n, sizes.driver_p)
}

/// NAND2 set-reset latch on the sense amplifier's outputs. Both outputs
/// sit high between reads, so DOUT holds; SB low sets DOUT high.
///
/// S and SB drive the NAND2 input next to VSS (B). On the input next to
/// the output the gate load depends on the other input, so the amplifier
/// would see unequal loads and lean toward the value DOUT already holds.
pub fn dout_netlist() -> Subckt {
    let nand = LATCH_NAND.netlist();
    let mut cell = Subckt::new(DOUT, &["S", "SB", "DOUT", "VDD", "VSS"]);
    cell.instance("set", &nand, &["DOUTB", "SB", "DOUT", "VDD", "VSS"]);
    cell.instance("reset", &nand, &["DOUT", "S", "DOUTB", "VDD", "VSS"]);
    cell
}
