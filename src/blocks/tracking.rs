//! The tracking block turns the rising CLK edge into node X. A two-inverter
//! driver fires the TWL along the tracking row, whose far end feeds the RC
//! line and a two-inverter buffer (TWL_RC). The GD chain starts from the
//! clock: a NOR2 of the inverted clock and the driver's inner node is the
//! AND of CLK and the TWL near end, and threshold-drop stages follow.
//! X is the NOR of TWL_GD and TWL_RC.

use crate::cells::gates::Gate;
use crate::cells::{rc_line, tracking_row};
use crate::instance::Instance;
use crate::layout::Library;
use crate::netlist::Subckt;
use crate::sizes::Sizes;

pub const PORTS: [&str; 6] = ["CLK", "X", "TWL_GD", "TWL_RC", "VDD", "VSS"];

/// Gate sizes of the block, in nanometres. These are design choices of the
/// block, not outputs of the sizing step.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Gates {
    pub driver_in: Gate,
    pub driver_out: Gate,
    pub clock: Gate,
    pub and: Gate,
    pub threshold_drop: Gate,
    pub inverter: Gate,
    pub buffer_in: Gate,
    pub buffer_out: Gate,
    pub nor: Gate,
}

pub const GATES: Gates = Gates {
    driver_in: Gate::inverter(1000, 2000),
    driver_out: Gate::inverter(1000, 2000),
    clock: Gate::inverter(300, 600),
    and: Gate::nor2(500, 2000),
    threshold_drop: Gate::threshold_drop(1500, 500, 500),
    inverter: Gate::inverter(500, 1000),
    buffer_in: Gate::inverter(500, 1000),
    buffer_out: Gate::inverter(500, 1000),
    nor: Gate::nor2(1000, 2000),
};

pub fn name(instance: &Instance) -> String {
    format!("{}_tracking", instance.name())
}

/// The stages of the GD chain after the AND, in order, each with its output net.
pub fn chain(sizes: &Sizes, gates: &Gates) -> Vec<(Gate, String)> {
    let mut stages = Vec::new();
    for _ in 0..sizes.gd.threshold_drop {
        stages.push(gates.threshold_drop);
        stages.push(gates.inverter);
    }
    for _ in sizes.gd.threshold_drop..sizes.gd.inverters {
        stages.push(gates.inverter);
    }
    let last = stages.len();
    stages
        .into_iter()
        .enumerate()
        .map(|(index, gate)| {
            let net = if index + 1 == last { "TWL_GD".to_string() } else { format!("GD{}", index + 1) };
            (gate, net)
        })
        .collect()
}

/// The distinct gates of the block, in the order of first use.
pub fn used_gates(sizes: &Sizes, gates: &Gates) -> Vec<Gate> {
    let mut all = vec![gates.driver_in, gates.driver_out, gates.buffer_in, gates.buffer_out, gates.clock, gates.and];
    all.extend(chain(sizes, gates).into_iter().map(|(gate, _)| gate));
    all.push(gates.nor);
    let mut used: Vec<Gate> = Vec::new();
    for gate in all {
        if !used.contains(&gate) {
            used.push(gate);
        }
    }
    used
}

/// The block's layout, top first.
pub fn layout(instance: &Instance, _sizes: &Sizes, _gates: &Gates) -> Result<Library, String> {
    Err(format!("{}: the block layout is not drawn yet", name(instance)))
}

/// Every subcircuit of the block, the block first, each once.
pub fn netlists(instance: &Instance, sizes: &Sizes, gates: &Gates) -> Result<Vec<Subckt>, String> {
    sizes.check()?;
    let row = tracking_row::row_netlist(instance.columns);
    let line = rc_line::netlist(&sizes.rc);
    let mut block = Subckt::new(&name(instance), &PORTS);
    let mut used: Vec<Gate> = Vec::new();
    let mut gate = |block: &mut Subckt, label: &str, gate: Gate, nets: &[&str]| {
        block.instance(label, &gate.netlist(), nets);
        if !used.contains(&gate) {
            used.push(gate);
        }
    };

    // TWL driver, row and RC line
    gate(&mut block, "drv0", gates.driver_in, &["CLK", "TWLB", "VDD", "VSS"]);
    gate(&mut block, "drv1", gates.driver_out, &["TWLB", "TWL", "VDD", "VSS"]);
    block.instance("row", &row, &["TWL", "VDD", "VSS"]);
    block.instance("line", &line, &["TWL", "RCE", "VSS"]);
    gate(&mut block, "buf0", gates.buffer_in, &["RCE", "RCB", "VDD", "VSS"]);
    gate(&mut block, "buf1", gates.buffer_out, &["RCB", "TWL_RC", "VDD", "VSS"]);

    // GD chain from the clock
    gate(&mut block, "ck", gates.clock, &["CLK", "CLKB", "VDD", "VSS"]);
    gate(&mut block, "and", gates.and, &["CLKB", "TWLB", "GD0", "VDD", "VSS"]);
    let mut input = "GD0".to_string();
    for (index, (stage, output)) in chain(sizes, gates).into_iter().enumerate() {
        gate(&mut block, &format!("gd{index}"), stage, &[&input, &output, "VDD", "VSS"]);
        input = output;
    }
    gate(&mut block, "nor", gates.nor, &["TWL_GD", "TWL_RC", "X", "VDD", "VSS"]);

    let mut all = vec![block, row, tracking_row::load_netlist(), crate::bitcell::bitcell_netlist(), line];
    all.extend(used.iter().map(Gate::netlist));
    for gate in &used {
        gate.check()?;
    }
    let library: Vec<&Subckt> = all.iter().collect();
    for cell in &all {
        cell.check(&library)?;
    }
    Ok(all)
}
