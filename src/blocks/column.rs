//! The column block: one bitline pair with a bitcell in every row and the
//! periphery below it.

use crate::bitcell;
use crate::cells::periphery::{self, Sizes, DIN_INVERTER, LATCH_NAND};
use crate::instance::Instance;
use crate::lef::PinKind;
use crate::netlist::Subckt;

pub fn name(instance: &Instance) -> String {
    format!("{}_column", instance.name())
}

/// The ports after the wordlines, which come first, WL0 at the bottom.
pub const PINS: [(&str, PinKind); 11] = [
    ("PRE", PinKind::Input),
    ("SAE", PinKind::Input),
    ("WE", PinKind::Input),
    ("DIN", PinKind::Input),
    ("DOUT", PinKind::Output),
    ("BL", PinKind::Inout),
    ("BLB", PinKind::Inout),
    ("Q", PinKind::Inout),
    ("QB", PinKind::Inout),
    ("VDD", PinKind::Power),
    ("VSS", PinKind::Ground),
];

pub fn wordline(row: u32) -> String {
    format!("WL{row}")
}

/// Storage nodes of a row. The top row's are the ports Q and QB; the
/// others are labelled nets that a bench can set with `.ic`.
pub fn storage(instance: &Instance, row: u32) -> (String, String) {
    if row + 1 == instance.rows {
        ("Q".to_string(), "QB".to_string())
    } else {
        (format!("Q{row}"), format!("QB{row}"))
    }
}

pub fn pins(instance: &Instance) -> Vec<(String, PinKind)> {
    let mut pins: Vec<(String, PinKind)> = (0..instance.rows).map(|row| (wordline(row), PinKind::Input)).collect();
    pins.extend(PINS.iter().map(|(name, kind)| (name.to_string(), *kind)));
    pins
}

/// Every subcircuit of the block, the block first, each once.
pub fn netlists(instance: &Instance, sizes: &Sizes) -> Vec<Subckt> {
    let bitcell = bitcell::bitcell_netlist();
    let precharge = periphery::precharge_netlist(sizes);
    let write = periphery::write_netlist(sizes);
    let sense = periphery::sense_netlist(sizes);
    let dout = periphery::dout_netlist();

    let names: Vec<String> = pins(instance).into_iter().map(|(name, _)| name).collect();
    let ports: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut block = Subckt::new(&name(instance), &ports);
    for row in 0..instance.rows {
        let (q, qb) = storage(instance, row);
        let wl = wordline(row);
        block.instance(&format!("row{row}"), &bitcell, &[&wl, "BL", "BLB", &q, &qb, "VDD", "VSS"]);
    }
    block.instance("precharge", &precharge, &["PRE", "BL", "BLB", "VDD", "VSS"]);
    block.instance("write", &write, &["WE", "DIN", "BL", "BLB", "VDD", "VSS"]);
    block.instance("sense", &sense, &["SAE", "BL", "BLB", "S", "SB", "VDD", "VSS"]);
    block.instance("dout", &dout, &["S", "SB", "DOUT", "VDD", "VSS"]);

    vec![block, bitcell, precharge, write, DIN_INVERTER.netlist(), sense, dout, LATCH_NAND.netlist()]
}
