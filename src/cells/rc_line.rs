//! The RC line of the TWL_RC tap: unbent `rppd` segments in series, each
//! followed by an NMOS gate capacitor to VSS.

use crate::layout::Library;
use crate::netlist::{MosKind, Subckt};
use crate::sizes::RcLine;

pub fn name(line: &RcLine) -> String {
    format!(
        "rc_line_{}x{}_w{}_c{}x{}",
        line.segments, line.length_nm, line.width_nm, line.load_width_nm, line.load_length_nm
    )
}

pub fn netlist(line: &RcLine) -> Subckt {
    let mut cell = Subckt::new(&name(line), &["IN", "OUT", "VSS"]);
    let node = |index: u32| match index {
        0 => "IN".to_string(),
        i if i == line.segments => "OUT".to_string(),
        i => format!("N{i}"),
    };
    for segment in 0..line.segments {
        let (from, to) = (node(segment), node(segment + 1));
        cell.rppd(&format!("R{segment}"), &from, &to, "VSS", line.width_nm, line.length_nm);
        cell.mos(&format!("C{segment}"), MosKind::Nmos, "VSS", &to, "VSS", "VSS", line.load_width_nm, line.load_length_nm);
    }
    cell
}

/// The line's layout, top first.
pub fn layout(line: &RcLine) -> Result<Library, String> {
    Err(format!("{}: the RC line layout is not drawn yet", name(line)))
}
