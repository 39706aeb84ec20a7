//! The tracking row: C wordline loads on the TWL, each a bitcell whose
//! storage nodes and bitlines are tied, so that the TWL sees the gate and
//! wire load of a real wordline and nothing in the row ever switches.

use crate::bitcell;
use crate::layout::Library;
use crate::netlist::Subckt;

pub const LOAD: &str = "twl_load";

pub fn row_name(columns: u32) -> String {
    format!("tracking_row_c{columns}")
}

/// A bitcell that holds Q low with BL at VSS and QB, BLB at VDD, as a read
/// cell does on the side that stays high.
pub fn load_netlist() -> Subckt {
    let cell = bitcell::bitcell_netlist();
    let mut load = Subckt::new(LOAD, &["TWL", "VDD", "VSS"]);
    load.instance("0", &cell, &["TWL", "VSS", "VDD", "VSS", "VDD", "VDD", "VSS"]);
    load
}

pub fn row_netlist(columns: u32) -> Subckt {
    let load = load_netlist();
    let mut row = Subckt::new(&row_name(columns), &["TWL", "VDD", "VSS"]);
    for column in 0..columns {
        row.instance(&column.to_string(), &load, &["TWL", "VDD", "VSS"]);
    }
    row
}

/// The row's layout, top first, with the load cell, the bitcell and the
/// tap cells below it.
pub fn row_layout(columns: u32) -> Result<Library, String> {
    Err(format!("{}: the tracking row layout is not drawn yet", row_name(columns)))
}
