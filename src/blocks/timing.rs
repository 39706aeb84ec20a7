//! The timing block closes the self-timing loop. CLK fires WLEN through a
//! NAND2 with the lockout latch, WLEN drives the replica wordline through
//! the same NAND2 and inverter that a row uses, the replica column pulls
//! the RBL down, and the sense inverter gives DONE, which resets WLEN and,
//! in a read, fires SAE. The latch holds WLEN off until CLK falls. In the
//! adaptive block the tracking block's X gates the footer of the variable
//! group, and the plain block ties the variable group to VSS.

use crate::blocks::route::{self, Pin};
use crate::blocks::tracking;
use crate::blocks::{
    distinct_gates, gate_row, label_centres, GateRow, Stage, CHANNEL_MARGIN, FIRST_X, STRAP_VDD, STRAP_VSS, STRAP_WIDTH,
};
use crate::cells::gate_layout;
use crate::cells::gates::Gate;
use crate::cells::replica;
use crate::instance::Instance;
use crate::layers::Layer;
use crate::layout::{Cell, Library, Rect};
use crate::lef::PinKind;
use crate::netlist::Subckt;
use crate::sizes::Sizes;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Variant {
    Adaptive,
    Plain,
}

pub const PINS: [(&str, PinKind); 10] = [
    ("CLK", PinKind::Input),
    ("WE", PinKind::Input),
    ("WLEN", PinKind::Output),
    ("SAE", PinKind::Output),
    ("DONE", PinKind::Output),
    ("X", PinKind::Output),
    ("RBL", PinKind::Inout),
    ("RWL", PinKind::Output),
    ("VDD", PinKind::Power),
    ("VSS", PinKind::Ground),
];

/// Gate sizes of the control, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Gates {
    pub clock: Gate,
    pub latch: Gate,
    pub wlen: Gate,
    pub wlen_buffer: Gate,
    pub row_nand: Gate,
    pub row_driver: Gate,
    pub precharge: Gate,
    pub sense: Gate,
    pub read: Gate,
    pub sae_nand: Gate,
    pub sae_driver: Gate,
}

pub const GATES: Gates = Gates {
    clock: Gate::inverter(500, 1000),
    latch: Gate::nor2(500, 1000),
    wlen: Gate::nand2(1000, 1000),
    wlen_buffer: Gate::inverter(2000, 4000),
    row_nand: Gate::nand2(1000, 1000),
    row_driver: Gate::inverter(1000, 2000),
    precharge: Gate::pswitch(1000),
    sense: Gate::inverter(500, 1000),
    read: Gate::nor2(500, 1000),
    sae_nand: Gate::nand2(1000, 1000),
    sae_driver: Gate::inverter(1000, 2000),
};

impl Variant {
    pub fn name(self, instance: &Instance) -> String {
        match self {
            Variant::Adaptive => format!("{}_timing", instance.name()),
            Variant::Plain => format!("{}_timing_plain", instance.name()),
        }
    }

    pub fn pins(self) -> Vec<(&'static str, PinKind)> {
        PINS.iter().copied().filter(|(name, _)| self == Variant::Adaptive || *name != "X").collect()
    }

    /// The variable group's source: the footer's drain, or VSS.
    fn variable_source(self) -> &'static str {
        match self {
            Variant::Adaptive => "VSS_VAR",
            Variant::Plain => "VSS",
        }
    }
}

/// The control gates in the order they are placed, with their nets.
pub fn stages(variant: Variant, sizes: &Sizes, gates: &Gates) -> Vec<Stage> {
    let stage = Stage::new;
    let mut order = vec![
        stage(gates.clock, "ck", &["CLK", "CKB"]),
        stage(gates.latch, "lock0", &["CKB", "LOCKB", "LOCK"]),
        stage(gates.latch, "lock1", &["DONE", "LOCK", "LOCKB"]),
        stage(gates.wlen, "wlen0", &["CLK", "LOCKB", "WLENB"]),
        stage(gates.wlen_buffer, "wlen1", &["WLENB", "WLEN"]),
        stage(gates.row_nand, "rwl0", &["WLEN", "VDD", "RWLB"]),
        stage(gates.row_driver, "rwl1", &["RWLB", "RWL"]),
        stage(gates.precharge, "pre", &["CLK", "RBL"]),
        stage(gates.sense, "sense", &["RBL", "DONE"]),
        stage(gates.read, "read", &["WE", "CKB", "READ"]),
        stage(gates.sae_nand, "sae0", &["DONE", "READ", "SAEB"]),
        stage(gates.sae_driver, "sae1", &["SAEB", "SAE"]),
    ];
    if variant == Variant::Adaptive {
        order.push(stage(Gate::nswitch(sizes.footer_nm), "footer", &["X", "VSS_VAR"]));
    }
    order
}

/// Every subcircuit of the block, the block first, each once. The adaptive
/// block includes the tracking block's subcircuits too.
pub fn netlists(variant: Variant, instance: &Instance, sizes: &Sizes, gates: &Gates) -> Result<Vec<Subckt>, String> {
    sizes.check()?;
    let column = replica::column_netlist(instance.rows, sizes.fixed_cells, sizes.variable_cells)?;
    let pins: Vec<&str> = variant.pins().iter().map(|(name, _)| *name).collect();
    let mut block = Subckt::new(&variant.name(instance), &pins);
    let order = stages(variant, sizes, gates);
    for stage in &order {
        let mut nets: Vec<&str> = stage.nets.iter().map(String::as_str).collect();
        nets.extend(["VDD", "VSS"]);
        block.instance(&stage.label, &stage.gate.netlist(), &nets);
    }
    block.instance("column", &column, &["RWL", "RBL", variant.variable_source(), "VDD", "VSS"]);

    let mut all = vec![block, column, replica::replica_netlist(), replica::dummy_netlist()];
    if variant == Variant::Adaptive {
        let parts = tracking::netlists(instance, sizes, &tracking::GATES)?;
        all[0].instance("tracking", &parts[0], &["CLK", "X", "TWL_GD", "TWL_RC", "VDD", "VSS"]);
        for part in parts {
            if !all.iter().any(|cell| cell.name == part.name) {
                all.push(part);
            }
        }
    }
    for gate in distinct_gates(&order) {
        gate.check()?;
        if !all.iter().any(|cell| cell.name == gate.name()) {
            all.push(gate.netlist());
        }
    }
    let library: Vec<&Subckt> = all.iter().collect();
    for cell in &all {
        cell.check(&library)?;
    }
    Ok(all)
}

/// Space between the control row and the tracking block.
const BLOCK_GAP: i32 = 1440;
/// Metal2 stubs that carry a supply down from the column end this far
/// below it, where Metal3 straps take them to the supply straps.
const SUPPLY_DROP: i32 = 2 * route::PITCH;

fn label_centre(library: &Library, cell: &str, text: &str) -> Result<(i32, i32, Layer), String> {
    Ok(label_centres(library, cell, text)?[0])
}

/// The block's layout, top first: the control gates in one row at the
/// bottom with a channel of Metal3 tracks above them, the replica column on
/// top of the channel and, in the adaptive block, the tracking block to
/// the right. The tracking block's CLK and X tracks continue into the
/// channel at their own height.
pub fn layout(variant: Variant, instance: &Instance, sizes: &Sizes, gates: &Gates) -> Result<Library, String> {
    sizes.check()?;
    let top = variant.name(instance);
    let mut library = Library::default();
    let mut pins: Vec<Pin> = Vec::new();

    // control row, right of the replica column's place
    let order = stages(variant, sizes, gates);
    let column_x = FIRST_X;
    let GateRow { mut placements, pins: row_pins, end: row_end, height: row_height } =
        gate_row(&mut library, &order, column_x + replica::COLUMN_WIDTH + route::PITCH)?;
    pins.extend(row_pins);
    let y0 = row_height + CHANNEL_MARGIN;

    // the NAND2 of the replica wordline takes VDD from the strap
    pins.push(Pin::new("VDD", STRAP_VDD, y0, Layer::Metal2));
    if variant == Variant::Plain {
        pins.push(Pin::new("VSS", STRAP_VSS, y0, Layer::Metal2));
    }

    // tracking block to the right, its CLK and X tracks carried on
    let mut given: Vec<(&str, i32)> = Vec::new();
    let mut joins: Vec<(&str, i32, i32)> = Vec::new();
    let mut tracking_width = 0;
    let mut tracking_height = 0;
    let tracking_x = row_end + BLOCK_GAP;
    let inner = tracking::layout(instance, sizes, &tracking::GATES)?;
    let name = tracking::name(instance);
    for net in ["CLK", "X"] {
        let (lx, ly, layer) = label_centre(&inner, &name, net)?;
        if layer != Layer::Metal3 {
            return Err(format!("{name}: port {net} is not on Metal3"));
        }
        // the plain block keeps the same tracks, so the two route alike
        given.push((net, ly));
        joins.push((net, ly, tracking_x + lx));
    }
    if variant == Variant::Adaptive {
        let cell = inner.get(&name)?.clone();
        tracking_width = cell.boundary.width();
        tracking_height = cell.boundary.height();
        for inner_cell in inner.cells.values() {
            library.add(inner_cell.clone());
        }
        placements.push((cell, tracking_x));
    }

    // replica column above the channel
    let column = replica::column_layout(instance.rows, sizes.fixed_cells, sizes.variable_cells)?;
    let column_name = replica::column_name(instance.rows, sizes.fixed_cells, sizes.variable_cells);
    let column_cell = column.get(&column_name)?.clone();
    let mut nets: Vec<&str> = pins.iter().map(|p| p.net.as_str()).collect();
    nets.extend(["RWL", "RBL", variant.variable_source()]);
    nets.extend(given.iter().map(|(net, _)| *net));
    nets.sort();
    nets.dedup();
    let highest_given = given.iter().map(|(_, y)| *y).max().unwrap_or(y0);
    let tracks_top = (y0 + nets.len() as i32 * route::PITCH).max(highest_given + route::PITCH);
    let column_y = tracks_top + CHANNEL_MARGIN + SUPPLY_DROP;
    let at = |net: &str, text: &str| -> Result<Pin, String> {
        let (px, py, layer) = label_centre(&column, &column_name, text)?;
        Ok(Pin::new(net, column_x + px, column_y + py, layer))
    };
    pins.extend([at("RWL", "RWL")?, at("RBL", "RBL")?, at(variant.variable_source(), "VSS_VAR")?]);
    let supplies = [at("VDD", "VDD")?, at("VSS", "VSS")?];
    // The column draws its own lines at 0.41 um, Metal2 width and space,
    // and the supply stubs end above every track, so that is what they need.
    let line_pitch = crate::rules::MN_WIDTH + 210;
    if let Some(pin) = supplies.iter().find(|s| pins.iter().any(|p| p.net != s.net && (p.x - s.x).abs() < line_pitch)) {
        return Err(format!("{top}: the column's {} line comes too close to a pin", pin.net));
    }

    let width = (column_x + column_cell.boundary.width()).max(row_end).max(tracking_x + tracking_width) + FIRST_X / 2;
    let height = (column_y + column_cell.boundary.height()).max(tracking_height);
    let mut block = Cell::new(&top, Rect::new(0, 0, width, height));
    for (cell, x) in &placements {
        block.place(cell, *x, 0, false);
    }
    block.place(&column_cell, column_x, column_y, false);
    for cell in column.cells.values() {
        library.add(cell.clone());
    }

    // signal routing, with the tracking block's tracks joined
    let tracks = route::channel_with(&mut block, &pins, y0, &given)?;
    for (net, y, to_x) in joins.iter().filter(|_| variant == Variant::Adaptive) {
        let from = pins.iter().filter(|p| p.net == *net).map(|p| p.x).max().unwrap_or(*to_x);
        route::metal3_horizontal(&mut block, *y, from, *to_x);
    }
    for (net, _) in &PINS {
        if matches!(*net, "VDD" | "VSS") || (variant == Variant::Plain && *net == "X") {
            continue;
        }
        let (_, y) = tracks.iter().find(|(n, _)| n == net).ok_or_else(|| format!("{top}: port {net} has no track"))?;
        let x = pins.iter().filter(|p| p.net == *net).map(|p| p.x).min().unwrap_or(0);
        block.label(Layer::Metal3, net, Rect::centered(x, *y, 100, 100));
    }

    // supplies: the control rails reach the straps on the left and, in the
    // adaptive block, run on into the tracking block's rails
    let rail = gate_layout::RAIL_WIDTH;
    let rail_end = if variant == Variant::Adaptive { tracking_x + FIRST_X } else { row_end };
    block.rect(Layer::Metal1, Rect::new(STRAP_VSS - STRAP_WIDTH / 2, 0, rail_end, rail));
    block.rect(Layer::Metal1, Rect::new(STRAP_VDD - STRAP_WIDTH / 2, row_height - rail, rail_end, row_height));
    route::via(&mut block, Layer::Via1, STRAP_VSS, rail / 2);
    route::via(&mut block, Layer::Via1, STRAP_VDD, row_height - rail / 2);

    // the column's supply lines drop to Metal3 straps below it
    let [vdd, vss] = supplies;
    let strap_y = [
        (vdd, STRAP_VDD, tracks_top + CHANNEL_MARGIN / 2),
        (vss, STRAP_VSS, tracks_top + CHANNEL_MARGIN / 2 + route::PITCH),
    ];
    for (pin, strap_x, y) in strap_y {
        route::metal2_vertical(&mut block, pin.x, pin.y, y);
        route::via(&mut block, Layer::Via2, pin.x, y);
        route::metal3_horizontal(&mut block, y, strap_x, pin.x);
        route::via(&mut block, Layer::Via2, strap_x, y);
    }
    let strap_top = tracks_top + CHANNEL_MARGIN / 2 + route::PITCH + 145;
    block.rect(Layer::Metal2, Rect::new(STRAP_VSS - STRAP_WIDTH / 2, 0, STRAP_VSS + STRAP_WIDTH / 2, strap_top));
    block.rect(
        Layer::Metal2,
        Rect::new(STRAP_VDD - STRAP_WIDTH / 2, row_height - rail, STRAP_VDD + STRAP_WIDTH / 2, strap_top),
    );
    block.label(Layer::Metal2, "VSS", Rect::centered(STRAP_VSS, row_height / 2, 100, 100));
    block.label(Layer::Metal2, "VDD", Rect::centered(STRAP_VDD, row_height + CHANNEL_MARGIN, 100, 100));

    library.add(block);
    library.check(&top)?;
    Ok(library)
}
