//! Layouts of the column periphery, each one bitcell column wide. The cells
//! draw the rails and ties of a gate row, so they stack with gate rows and
//! with each other, but each is only as tall as its devices need. BL and
//! BLB pass through on the bitcell's Metal2 lines.

use crate::bitcell::{C, CELL_WIDTH};
use crate::cells::gate_layout;
use crate::cells::gate_layout::{
    contact, island, metal, pin, poly_contact, poly_line, Frame, Island, Region, Role, Side, CONT_PAD,
    HALF_PITCH_PADDED, NARROW, N_LOWEST, PIN_HEIGHT, PIN_WIDTH, P_HIGHEST, RAIL_WIDTH, ROW_HEIGHT, WELL_CLEARANCE,
    WELL_EDGE, WELL_TIE, WIDE_SPACE,
};
use crate::cells::periphery::{Sizes, DIN_INVERTER, DOUT, LATCH_NAND, PRECHARGE, WRITE};
use crate::layers::Layer;
use crate::layout::{Cell, Library, Rect};
use crate::lef::PinKind;
use crate::rules::{
    ACTIV_OVER_CONT, CONT, ENDCAP, M1_END, M1_WIDTH, MN_WIDTH, POLY, POLY_PAD, POLY_TO_ACTIV, VIA, VIA_END,
};

/// Centres of the Metal1 pads of the signal pins.
pub const PIN_TRACKS: [i32; 3] = [735, 1335, 1935];

pub const PRECHARGE_PINS: [(&str, PinKind); 5] = [
    ("PRE", PinKind::Input),
    ("BL", PinKind::Inout),
    ("BLB", PinKind::Inout),
    ("VDD", PinKind::Power),
    ("VSS", PinKind::Ground),
];

pub const WRITE_PINS: [(&str, PinKind); 6] = [
    ("WE", PinKind::Input),
    ("DIN", PinKind::Input),
    ("BL", PinKind::Inout),
    ("BLB", PinKind::Inout),
    ("VDD", PinKind::Power),
    ("VSS", PinKind::Ground),
];

pub const DOUT_PINS: [(&str, PinKind); 5] = [
    ("S", PinKind::Input),
    ("SB", PinKind::Input),
    ("DOUT", PinKind::Output),
    ("VDD", PinKind::Power),
    ("VSS", PinKind::Ground),
];

/// Widest device the cells take, in nm.
pub const MAX_WIDTH: i64 = 5000;

/// GatPoly space (SG13G2 Layout Rules, section 5.8, Gat.b)
const POLY_SPACE: i32 = 180;
/// Metal1 space (SG13G2 Layout Rules, section 5.16, M1.b)
const M1_SPACE: i32 = 180;
/// Cont on GatPoly space to Activ (SG13G2 Layout Rules, section 5.14, Cnt.e)
const POLY_CONT_TO_ACTIV: i32 = 140;

// distances from the top edge, as in a gate row
const TOP_ACTIV: i32 = ROW_HEIGHT - P_HIGHEST;
const TOP_TIE: i32 = ROW_HEIGHT - WELL_TIE.0;

// Via1 landing on a bitline: end caps left and right
const LANDING_WIDTH: i32 = VIA + 2 * VIA_END;
const LANDING_HEIGHT: i32 = VIA + 20;

fn width_nm(cell: &str, what: &str, width: i64) -> Result<i32, String> {
    if !(NARROW as i64..=MAX_WIDTH).contains(&width) || width % 5 != 0 {
        return Err(format!(
            "{cell}: the {what} width must lie on the 5 nm grid between {} and {} um ({width} nm given)",
            NARROW as f64 / 1000.0,
            MAX_WIDTH as f64 / 1000.0
        ));
    }
    Ok(width as i32)
}

/// Rails with their ties, NWell from `well_edge` to the top and pSD over
/// the PMOS part from `psd_bottom`, all as wide as the column.
fn frame(cell: &mut Cell, height: i32, well_edge: i32, psd_bottom: i32) {
    gate_layout::frame(cell, CELL_WIDTH, height, well_edge, psd_bottom);
}

/// Shapes drawn in a gate row's coordinates, moved up by `dy`. The gate
/// generator's PMOS fingers hang from the top of a 5.28 um row.
fn lifted(cell: &mut Cell, dy: i32, draw: impl FnOnce(&mut Cell) -> Result<(), String>) -> Result<(), String> {
    let mut scratch = Cell::new(&cell.name, cell.boundary);
    draw(&mut scratch)?;
    for shape in scratch.shapes {
        let r = shape.rect;
        cell.rect(shape.layer, Rect::new(r.x0, r.y0 + dy, r.x1, r.y1 + dy));
    }
    Ok(())
}

/// BL and BLB on the bitcell's Metal2 lines, over the full height.
fn bitlines(cell: &mut Cell, height: i32) {
    for (name, x) in [("BL", C[0]), ("BLB", C[4])] {
        let line = Rect::new(x - MN_WIDTH / 2, 0, x + MN_WIDTH / 2, height);
        cell.rect(Layer::Metal2, line);
        cell.label(Layer::Metal2, name, line);
    }
}

/// A Via1 from Metal1 up to a bitline.
fn landing(cell: &mut Cell, x: i32, y: i32, height: i32) {
    cell.rect(Layer::Via1, Rect::centered(x, y, VIA, VIA));
    cell.rect(Layer::Metal1, Rect::centered(x, y, LANDING_WIDTH, height));
}

/// PL, PE and PR in one PMOS strip (VDD, BL, BLB, VDD) with one PRE gate
/// bar above it. The bitline columns drop to Via1 landings below the strip,
/// and PRE is contacted on the equalizer's gate, above its finger and as
/// close under the bar as the bitline columns beside it allow.
pub fn precharge_layout(sizes: &Sizes) -> Result<Library, String> {
    let wide = width_nm(PRECHARGE, "precharge", sizes.precharge)?;
    let equalizer = width_nm(PRECHARGE, "equalizer", sizes.equalizer)?;
    let tallest = wide.max(equalizer);
    let frame_x = Frame { x0: (CELL_WIDTH - 6 * HALF_PITCH_PADDED) / 2, half: HALF_PITCH_PADDED };
    let pre_x = frame_x.poly(1);

    // vertical plan, bottom up; the landing bars run over 1 um along the rail
    let landing_y = RAIL_WIDTH + WIDE_SPACE + LANDING_HEIGHT / 2;
    let p_bottom = landing_y + LANDING_HEIGHT / 2 + M1_SPACE + M1_END - ACTIV_OVER_CONT;
    let p_top = p_bottom + tallest;
    let well_edge = p_bottom - WELL_CLEARANCE;
    let bar = (p_top + POLY_TO_ACTIV, p_top + POLY_TO_ACTIV + POLY);
    let drain_top = p_bottom + wide.min(equalizer) - ACTIV_OVER_CONT + M1_END;
    let pre_y = [
        bar.0 - POLY_PAD / 2,
        p_bottom + equalizer + POLY_CONT_TO_ACTIV + CONT / 2,
        drain_top + M1_SPACE + PIN_HEIGHT / 2,
    ]
    .into_iter()
    .max()
    .unwrap_or(bar.0);
    let height = [
        p_top + TOP_ACTIV,
        bar.1 + POLY_TO_ACTIV + TOP_TIE,
        pre_y + POLY_PAD / 2 + POLY_TO_ACTIV + TOP_TIE,
        pre_y + PIN_HEIGHT / 2 + M1_SPACE + RAIL_WIDTH,
    ]
    .into_iter()
    .max()
    .unwrap_or(ROW_HEIGHT);

    let mut cell = Cell::new(PRECHARGE, Rect::new(0, 0, CELL_WIDTH, height));
    frame(&mut cell, height, well_edge, 0);

    // PMOS strip
    let dy = height - ROW_HEIGHT;
    let region = Region { side: Side::P, front: ROW_HEIGHT - (p_bottom - dy) };
    let widths = [wide, equalizer, wide];
    let roles = vec![Role::Rail, Role::Net, Role::Net, Role::Rail];
    lifted(&mut cell, dy, |scratch| {
        island(scratch, &frame_x, &region, &Island { first: 0, widths: &widths, roles, links: Vec::new() })
    })?;

    // gates, the bar over them and the PRE contact on the equalizer's gate
    for (index, width) in widths.iter().enumerate() {
        let x = frame_x.poly(index as i32);
        let top = if index == 1 { pre_y } else { bar.1 };
        poly_line(&mut cell, x, p_bottom - ENDCAP, top.max(p_bottom + width + ENDCAP));
    }
    cell.rect(Layer::GatPoly, Rect::new(frame_x.poly(0) - POLY / 2, bar.0, frame_x.poly(2) + POLY / 2, bar.1));
    let half_pad = POLY_PAD / 2;
    cell.rect(
        Layer::GatPoly,
        Rect::new(pre_x - half_pad, (pre_y - half_pad).min(bar.0), pre_x + half_pad, (pre_y + half_pad).max(bar.1)),
    );
    contact(&mut cell, pre_x, pre_y);
    pin(&mut cell, "PRE", pre_x, pre_y);

    // bitline columns down to their landings
    for (column, x) in [(1, C[0]), (2, C[4])] {
        let drain = frame_x.col(column);
        let low = landing_y - LANDING_HEIGHT / 2;
        metal(&mut cell, drain - M1_WIDTH / 2, low, drain + M1_WIDTH / 2, p_bottom + ACTIV_OVER_CONT + CONT);
        metal(&mut cell, x.min(drain), low, x.max(drain), low + LANDING_HEIGHT);
        landing(&mut cell, x, landing_y, LANDING_HEIGHT);
    }
    bitlines(&mut cell, height);

    let mut library = Library::default();
    library.add(cell);
    Ok(library)
}

/// The write stack is one NMOS strip (BL, WL_N, VSS, WR_N, BLB) whose end
/// columns sit right under the bitlines, and the DIN inverter stands above
/// it on the VSS column. The inverter's input reaches NR's gate on a poly
/// bar that passes under that column, and its output drops to NL's gate on
/// the left. WE is contacted on the bar joining EL and ER.
pub fn write_layout(sizes: &Sizes) -> Result<Library, String> {
    let stack = width_nm(WRITE, "write stack", sizes.write_stack)?;
    let inverter_n = width_nm(WRITE, "DIN inverter NMOS", DIN_INVERTER.n_nm)?;
    let inverter_p = width_nm(WRITE, "DIN inverter PMOS", DIN_INVERTER.p_nm)?;
    let columns = Frame { x0: C[0], half: (C[4] - C[0]) / 8 };
    let inverter = Frame { x0: columns.col(1), half: columns.half };
    let (we_x, din_x) = (PIN_TRACKS[0], PIN_TRACKS[2]);

    // vertical plan, bottom up
    let n_top = N_LOWEST + stack;
    let we_y = n_top + POLY_CONT_TO_ACTIV + CONT / 2;
    let we_contact = columns.poly(0) + POLY / 2 + POLY_SPACE + POLY_PAD / 2;
    let din_y = [
        we_y + POLY_PAD / 2 + POLY_SPACE + POLY / 2,
        we_y + PIN_HEIGHT / 2 + M1_SPACE + M1_WIDTH / 2,
        we_y + POLY_PAD + POLY_SPACE,
    ]
    .into_iter()
    .max()
    .unwrap_or(we_y);
    let inverter_bottom = din_y + POLY_PAD / 2 + POLY_TO_ACTIV;
    let inverter_top = inverter_bottom + inverter_n;
    let well_edge = inverter_top + WELL_CLEARANCE;
    let p_bottom = well_edge + WELL_CLEARANCE;
    let p_top = p_bottom + inverter_p;
    let height = (p_top + TOP_ACTIV).max(p_top + ENDCAP + POLY_TO_ACTIV + TOP_TIE);

    let mut cell = Cell::new(WRITE, Rect::new(0, 0, CELL_WIDTH, height));
    frame(&mut cell, height, well_edge, well_edge);

    // write stack, bitline columns landed on Metal2
    let stack_region = Region { side: Side::N, front: n_top };
    let widths = [stack; 4];
    let roles = vec![Role::Net, Role::Bare, Role::Rail, Role::Bare, Role::Net];
    island(&mut cell, &columns, &stack_region, &Island { first: 0, widths: &widths, roles, links: Vec::new() })?;
    for x in [C[0], C[4]] {
        landing(&mut cell, x, n_top - stack / 2, PIN_HEIGHT);
    }

    // inverter, its source on the stack's VSS column
    let n_region = Region { side: Side::N, front: inverter_top };
    let roles = vec![Role::Net, Role::Rail];
    island(
        &mut cell,
        &inverter,
        &n_region,
        &Island { first: 0, widths: &[inverter_n], roles: roles.clone(), links: Vec::new() },
    )?;
    let dy = height - ROW_HEIGHT;
    let p_region = Region { side: Side::P, front: ROW_HEIGHT - (p_bottom - dy) };
    lifted(&mut cell, dy, |scratch| {
        island(scratch, &inverter, &p_region, &Island { first: 0, widths: &[inverter_p], roles, links: Vec::new() })
    })?;

    // stack gates
    for index in 0..4 {
        let top = match index {
            0 | 3 => din_y,
            _ => we_y,
        };
        poly_line(&mut cell, columns.poly(index), N_LOWEST - ENDCAP, top);
    }

    // WE: bar over EL and ER, contacted left of them
    let half_pad = POLY_PAD / 2;
    cell.rect(
        Layer::GatPoly,
        Rect::new(we_contact - half_pad, we_y - POLY / 2, columns.poly(2) + POLY / 2, we_y + POLY / 2),
    );
    poly_contact(&mut cell, we_contact, we_y);
    metal(&mut cell, we_x - PIN_WIDTH / 2, we_y - PIN_HEIGHT / 2, we_contact + CONT / 2, we_y + PIN_HEIGHT / 2);
    cell.label(Layer::Metal1, "WE", Rect::centered(we_x, we_y, PIN_WIDTH, PIN_HEIGHT));

    // DIN: inverter gate, and a bar under the VSS column to NR's gate
    let gate = inverter.poly(0);
    poly_line(&mut cell, gate, din_y - POLY / 2, p_top + ENDCAP);
    let nr = columns.poly(3);
    cell.rect(Layer::GatPoly, Rect::new(gate - POLY / 2, din_y - POLY / 2, nr + POLY / 2, din_y + POLY / 2));
    poly_contact(&mut cell, nr, din_y);
    metal(&mut cell, din_x - PIN_WIDTH / 2, din_y - PIN_HEIGHT / 2, nr + CONT / 2, din_y + PIN_HEIGHT / 2);
    cell.label(Layer::Metal1, "DIN", Rect::centered(din_x, din_y, PIN_WIDTH, PIN_HEIGHT));

    // DINB: output strap, down and across to NL's gate
    let drain = inverter.col(0);
    let nl = columns.poly(0);
    metal(
        &mut cell,
        drain - M1_WIDTH / 2,
        din_y - M1_WIDTH / 2,
        drain + M1_WIDTH / 2,
        p_bottom + ACTIV_OVER_CONT + CONT + M1_END,
    );
    poly_contact(&mut cell, nl, din_y);
    metal(&mut cell, nl - CONT / 2 - M1_END, din_y - M1_WIDTH / 2, drain + M1_WIDTH / 2, din_y + M1_WIDTH / 2);

    bitlines(&mut cell, height);
    let mut library = Library::default();
    library.add(cell);
    Ok(library)
}

/// The latch's four NMOS share one strip (DOUT, DOUTB, NS1, SB, VSS, S,
/// NS2, DOUT, DOUTB), which is as wide as the column. Four PMOS fingers do
/// not fit in one strip inside the NWell enclosure, so the PMOS are two
/// strips of two on the same columns (DOUT, VDD, DOUTB): SB and S in the
/// lower strip, straight above their NMOS gates, and the cross-coupled
/// gates in the upper strip, reached by poly that passes beside the lower
/// strip. The channel holds three rows: the SB and S contacts, the DOUT bar
/// over to its gate on the right, and above it the DOUTB bar over to its
/// gate on the left. Both outputs climb the cell edges and join their PMOS
/// columns beside the lower strip.
pub fn dout_layout() -> Result<Library, String> {
    let n = width_nm(DOUT, "latch NMOS", LATCH_NAND.n_nm)?;
    let p = width_nm(DOUT, "latch PMOS", LATCH_NAND.p_nm)?;
    let columns = Frame { x0: C[0], half: (C[4] - C[0]) / 8 };
    let pmos = Frame { x0: columns.col(1), half: columns.half };
    let [sb_x, dout_x, s_x] = PIN_TRACKS;
    let half = M1_WIDTH / 2;
    let half_pad = POLY_PAD / 2;
    let (left, right) = (columns.col(0), columns.col(4));

    // contacts: SB and S just clear of the outer gates, so that the DOUT
    // pad between them can reach down to their row; DOUTB and DOUT off
    // their gates towards the middle, clear of the output columns
    let sb_contact = columns.poly(0) + POLY / 2 + POLY_SPACE + half_pad;
    let s_contact = CELL_WIDTH - sb_contact;
    let doutb_contact = left + half + M1_SPACE + M1_END + CONT / 2;
    let dout_contact = right - half - M1_SPACE - M1_END - CONT / 2;

    // vertical plan, bottom up
    let n_top = N_LOWEST + n;
    let strip_top = n_top - ACTIV_OVER_CONT + M1_END;
    let inputs = n_top + POLY_CONT_TO_ACTIV + CONT / 2;
    let dout_y = (inputs + POLY_PAD + POLY_SPACE)
        .max(inputs + PIN_HEIGHT / 2 + M1_SPACE + half)
        .max(strip_top + M1_SPACE + PIN_HEIGHT - half);
    let doutb_y = dout_y + half + M1_SPACE + half;
    let lower_bottom = (doutb_y + half + M1_SPACE + M1_END - ACTIV_OVER_CONT)
        .max(doutb_y + CONT / 2 + POLY_CONT_TO_ACTIV)
        .max(n_top + 2 * WELL_CLEARANCE);
    let lower_top = lower_bottom + p;
    let jog_y = lower_bottom + p / 2;
    let bar_y = lower_top + ENDCAP + POLY_SPACE + POLY / 2;
    let upper_bottom = bar_y + POLY / 2 + POLY_TO_ACTIV;
    let upper_top = upper_bottom + p;
    let height = (upper_top + TOP_ACTIV).max(upper_top + ENDCAP + POLY_TO_ACTIV + TOP_TIE);
    let well_edge = WELL_EDGE.max(n_top + WELL_CLEARANCE).min(lower_bottom - WELL_CLEARANCE);

    let mut cell = Cell::new(DOUT, Rect::new(0, 0, CELL_WIDTH, height));
    frame(&mut cell, height, well_edge, well_edge);

    // NMOS strip
    let region = Region { side: Side::N, front: n_top };
    let roles = vec![Role::Net, Role::Bare, Role::Rail, Role::Bare, Role::Net];
    island(&mut cell, &columns, &region, &Island { first: 0, widths: &[n; 4], roles, links: Vec::new() })?;

    // PMOS strips, VDD in the middle column up to the rail
    let dy = height - ROW_HEIGHT;
    for bottom in [lower_bottom, upper_bottom] {
        let region = Region { side: Side::P, front: ROW_HEIGHT - (bottom - dy) };
        let roles = vec![Role::Net, Role::Rail, Role::Net];
        lifted(&mut cell, dy, |scratch| {
            island(scratch, &pmos, &region, &Island { first: 0, widths: &[p; 2], roles, links: Vec::new() })
        })?;
    }

    // SB and S: straight from the NMOS to the lower PMOS strip, contacted
    // beside their gates with the pads further out
    let gate_bottom = N_LOWEST - ENDCAP;
    for (index, contact_x, pin_x, name) in [(1, sb_contact, sb_x, "SB"), (2, s_contact, s_x, "S")] {
        poly_line(&mut cell, columns.poly(index), gate_bottom, lower_top + ENDCAP);
        poly_contact(&mut cell, contact_x, inputs);
        let pad = Rect::centered(pin_x, inputs, PIN_WIDTH, PIN_HEIGHT);
        cell.rect(
            Layer::Metal1,
            Rect::new(pad.x0.min(contact_x - CONT / 2), pad.y0, pad.x1.max(contact_x + CONT / 2), pad.y1),
        );
        cell.label(Layer::Metal1, name, pad);
    }

    // cross-coupled gates: contacted in the channel, then beside the lower
    // strip and over to the upper strip's gates
    let clear = POLY_TO_ACTIV + POLY / 2 + CONT_PAD;
    let doutb_beside = (pmos.col(0) - clear).min(columns.poly(0));
    let dout_beside = (pmos.col(2) + clear).max(columns.poly(3));
    for (lower, beside, upper, contact_x, contact_y) in [
        (columns.poly(0), doutb_beside, pmos.poly(0), doutb_contact, doutb_y),
        (columns.poly(3), dout_beside, pmos.poly(1), dout_contact, dout_y),
    ] {
        poly_line(&mut cell, lower, gate_bottom, contact_y + half_pad);
        poly_line(&mut cell, beside, contact_y - half_pad, bar_y + POLY / 2);
        cell.rect(
            Layer::GatPoly,
            Rect::new(beside.min(upper) - POLY / 2, bar_y - POLY / 2, beside.max(upper) + POLY / 2, bar_y + POLY / 2),
        );
        poly_line(&mut cell, upper, bar_y - POLY / 2, upper_top + ENDCAP);
        poly_contact(&mut cell, contact_x, contact_y);
    }

    // DOUT: bar over to its gate, the pad hanging below it between the SB
    // and S pads
    metal(&mut cell, left - half, dout_y - half, dout_contact + CONT / 2 + M1_END, dout_y + half);
    let pad = Rect::centered(dout_x, dout_y + half - PIN_HEIGHT / 2, PIN_WIDTH, PIN_HEIGHT);
    cell.rect(Layer::Metal1, pad);
    cell.label(Layer::Metal1, "DOUT", pad);

    // DOUTB: bar over to its gate, above the DOUT bar
    metal(&mut cell, doutb_contact - CONT / 2 - M1_END, doutb_y - half, right + half, doutb_y + half);

    // outputs up the edges, then beside the lower strip to the PMOS columns
    for (edge, column) in [(left, pmos.col(0)), (right, pmos.col(2))] {
        metal(&mut cell, edge - half, strip_top - M1_END, edge + half, jog_y + half);
        metal(&mut cell, edge.min(column) - half, jog_y - half, edge.max(column) + half, jog_y + half);
        metal(
            &mut cell,
            column - half,
            lower_bottom + ACTIV_OVER_CONT - M1_END,
            column + half,
            upper_bottom + ACTIV_OVER_CONT + CONT,
        );
    }

    let mut library = Library::default();
    library.add(cell);
    Ok(library)
}
