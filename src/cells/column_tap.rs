//! Tap for a mirrored pair of array bitcells, placed on the left of the
//! pair. It ties the substrate and the pair's n-well, passes both
//! wordlines through on Metal1 and carries VSS down the column on Metal2.
//! VDD runs down the other side of the column, as far from BLB as VSS is
//! from BL.

use crate::bitcell::{CELL_HEIGHT, VDD_BOTTOM, WELL_BOTTOM, WL_Y};
use crate::layers::Layer;
use crate::layout::{Cell, Rect};
use crate::rules::{CONT, M1_WIDTH, MN_WIDTH, VIA};

pub const TAP: &str = "column_tap";
/// The n-well tie keeps 0.24 um inside the well's left edge (NW.e) and
/// 0.03 um from the bitcell's pSD (pSD.d1).
pub const TAP_WIDTH: i32 = 570;
pub const PAIR_HEIGHT: i32 = 2 * CELL_HEIGHT;

/// The VSS line on Metal2, in tap coordinates, 0.42 um from BL
pub const VSS_X: i32 = 205;

// Substrate tie level with the bitcell's N strip, under the VSS line; n-well
// tie under the VDD rail. Both meet the Activ area rule (Act.d).
const P_TIE: Rect = Rect { x0: VSS_X - 150, y0: 480, x1: VSS_X + 150, y1: 930 };
const N_TIE: Rect = Rect { x0: 240, y0: CELL_HEIGHT - 210, x1: 540, y1: CELL_HEIGHT + 210 };

fn flip(rect: Rect) -> Rect {
    Rect::new(rect.x0, PAIR_HEIGHT - rect.y1, rect.x1, PAIR_HEIGHT - rect.y0)
}

pub fn tap_layout() -> Cell {
    let mut tap = Cell::new(TAP, Rect::new(0, 0, TAP_WIDTH, PAIR_HEIGHT));

    // wordlines pass through
    let half = M1_WIDTH / 2;
    let wordline = Rect::new(0, WL_Y - half, TAP_WIDTH, WL_Y + half);
    tap.rect(Layer::Metal1, wordline);
    tap.rect(Layer::Metal1, flip(wordline));

    // substrate ties onto the VSS line; the Metal1 pad meets the Metal1 area rule (M1.d)
    let (x, y) = P_TIE.center();
    for (layer, rect) in [
        (Layer::Activ, P_TIE),
        (Layer::PSd, Rect::new(P_TIE.x0 - 40, P_TIE.y0 - 110, P_TIE.x1 + 40, P_TIE.y1 + 110)),
        (Layer::Cont, Rect::centered(x, y, CONT, CONT)),
        (Layer::Metal1, Rect::centered(x, y, 300, 330)),
        (Layer::Via1, Rect::centered(x, y, VIA, VIA)),
    ] {
        tap.rect(layer, rect);
        tap.rect(layer, flip(rect));
    }

    // n-well tie under the shared VDD rail, onto the VDD line
    tap.rect(Layer::NWell, Rect::new(0, WELL_BOTTOM, TAP_WIDTH, PAIR_HEIGHT - WELL_BOTTOM));
    tap.rect(Layer::Activ, N_TIE);
    let (x, y) = N_TIE.center();
    tap.rect(Layer::Cont, Rect::centered(x, y, CONT, CONT));
    tap.rect(Layer::Metal1, Rect::new(0, VDD_BOTTOM, TAP_WIDTH, PAIR_HEIGHT - VDD_BOTTOM));
    tap.rect(Layer::Metal2, Rect::new(VSS_X - MN_WIDTH / 2, 0, VSS_X + MN_WIDTH / 2, PAIR_HEIGHT));
    tap
}
