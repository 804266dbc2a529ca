//! The menu of shapes the router chooses from.

use crate::layout::{Layer, Rect};
use crate::schematic::Kind;
use crate::tech::{self, column_x, ROWS};

use super::{
    contact_tail, level_rect, node_rect, pad_li1_rect, pad_licon_rect, poly_pad_rect, psdm_notch, rise_rect, Level,
    PadRow, Problem, MET1_PAD, PAD_ROWS,
};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum PadStyle {
    /// 330 wide, li1 enclosing the licon left and right
    Wide,
    /// 330 tall, li1 enclosing the licon above and below
    Tall,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum AtomKind {
    Li1Node(i64, usize),
    Li1Edge(i64, usize, i64, usize),
    RailEdge(i64, bool),
    ContactTail(i64, bool),
    PadLi1(i64, PadRow, PadStyle),
    Met1Node(i64, usize),
    Met1Pad(i64, usize),
    Met1Edge(i64, usize, i64, usize),
    Mcon(i64, usize),
    /// Poly pad and its licon at a column of a pad row
    PadPoly(i64, PadRow),
    PadLicon(i64, PadRow),
    /// A cut stripe's poly up to a level: terminal, level
    Rise(usize, Level),
    /// Poly along a level from a terminal to a pad: terminal, level, pad column
    Jog(usize, Level, i64),
    /// Poly along a level between two terminals of one net
    Bridge(usize, usize, Level),
    /// Fixed poly of a terminal: terminal, piece
    Stripe(usize, usize),
    Rail(Layer, bool),
    RailMcon(i64, bool),
}

#[derive(Clone, Debug)]
pub struct Atom {
    pub kind: AtomKind,
    pub layer: Layer,
    pub rect: Rect,
    /// Net that owns a fixed atom
    pub fixed: Option<usize>,
}

/// Furthest a pad stands from its gate column, in half-columns.
pub const JOG_REACH: i64 = 4;

fn inside(problem: &Problem, layer: Layer, rect: &Rect) -> bool {
    let clearance = tech::side_clearance(layer);
    rect.x0 >= clearance && rect.x1 <= problem.width - clearance
}

/// Free poly keeps poly.4's spacing from every diffusion, and a poly licon
/// licon.14's.
fn clear_of_diffusion(problem: &Problem, rect: &Rect, space: i64) -> bool {
    problem.diffusions.iter().all(|d| d.distance(rect) >= space as f64)
}

/// Whether a poly pad and its licon fit at a column of a pad row: inside
/// the cell, the pad poly.4 and the licon licon.14 from every diffusion,
/// and the licon's psdm notch where it needs one.
pub fn pad_fits(problem: &Problem, column: i64, row: PadRow) -> bool {
    let pad = poly_pad_rect(column, row);
    let licon = pad_licon_rect(column, row);
    inside(problem, Layer::Poly, &pad)
        && clear_of_diffusion(problem, &pad, tech::POLY_4_DIFF_SPACE)
        && clear_of_diffusion(problem, &licon, tech::LICON_14_DIFF_SPACE)
        && notch_fits(problem, &licon)
}

/// A poly licon within licon.9's spacing of psdm needs a notch in psdm that
/// keeps psdm's width from the cell sides and its enclosure from every P
/// diffusion. The whole width stays inside the cell, because a tap cell
/// beside it need not continue psdm at full height.
pub fn notch_fits(problem: &Problem, licon: &Rect) -> bool {
    let Some(notch) = psdm_notch(licon) else { return true };
    let side = tech::PSD_1_WIDTH;
    notch.x0 >= side && notch.x1 <= problem.width - side && clear_of_pdiff(problem, &notch)
}

/// Whether a cut in psdm keeps psdm's enclosure of every P diffusion,
/// measured square so that corners hold it too.
pub fn clear_of_pdiff(problem: &Problem, cut: &Rect) -> bool {
    let grown = cut.grown(tech::PSD_5A_DIFF_ENCLOSURE);
    problem.diffusions.iter().filter(|d| d.y0 > tech::NDIFF_Y.1).all(|d| !grown.overlaps(d))
}

/// Builds the atom list.
pub fn atoms(problem: &Problem) -> Vec<Atom> {
    let mut list = Vec::new();
    let columns = 1..problem.columns;
    let push = |list: &mut Vec<Atom>, kind: AtomKind, layer: Layer, rect: Rect, fixed: Option<usize>| {
        if fixed.is_some() || inside(problem, layer, &rect) {
            list.push(Atom { kind, layer, rect, fixed });
        }
    };

    // Rails
    let low = problem.supply_low;
    let high = problem.supply_high;
    let width = problem.width;
    for (top, net) in [(false, low), (true, high)] {
        let Some(net) = net else { continue };
        let y = if top { tech::ROW_HEIGHT } else { 0 };
        push(&mut list, AtomKind::Rail(Layer::Li1, top), Layer::Li1, Rect::new(0, y - tech::RAIL_LI1_HALF, width, y + tech::RAIL_LI1_HALF), Some(net));
        push(&mut list, AtomKind::Rail(Layer::Met1, top), Layer::Met1, Rect::new(0, y - tech::RAIL_MET1_HALF, width, y + tech::RAIL_MET1_HALF), Some(net));
        let mut column = 1;
        while column < problem.columns {
            push(&mut list, AtomKind::RailMcon(column, top), Layer::Mcon, Rect::centred(column_x(column), y, tech::CT_1_SIZE, tech::CT_1_SIZE), Some(net));
            column += 2;
        }
    }

    // Contacts
    for contact in &problem.contacts {
        push(&mut list, AtomKind::ContactTail(contact.column, contact.kind == Kind::Pmos), Layer::Li1, contact_tail(contact), Some(contact.net));
    }

    // Gate stripes
    for (t, terminal) in problem.terminals.iter().enumerate() {
        for (k, rect) in terminal.stripes.iter().enumerate() {
            push(&mut list, AtomKind::Stripe(t, k), Layer::Poly, *rect, Some(terminal.net));
        }
    }

    // Grid nodes and edges
    for h in columns.clone() {
        for row in 0..ROWS.len() {
            push(&mut list, AtomKind::Li1Node(h, row), Layer::Li1, node_rect(Layer::Li1, h, row), None);
            push(&mut list, AtomKind::Met1Node(h, row), Layer::Met1, node_rect(Layer::Met1, h, row), None);
            push(&mut list, AtomKind::Met1Pad(h, row), Layer::Met1, Rect::centred(column_x(h), ROWS[row], MET1_PAD.0, MET1_PAD.1), None);
            push(&mut list, AtomKind::Mcon(h, row), Layer::Mcon, Rect::centred(column_x(h), ROWS[row], tech::CT_1_SIZE, tech::CT_1_SIZE), None);
            if h + 1 < problem.columns {
                for layer in [Layer::Li1, Layer::Met1] {
                    let rect = node_rect(layer, h, row).union(&node_rect(layer, h + 1, row));
                    let kind = if layer == Layer::Li1 { AtomKind::Li1Edge(h, row, h + 1, row) } else { AtomKind::Met1Edge(h, row, h + 1, row) };
                    push(&mut list, kind, layer, rect, None);
                }
            }
            if row + 1 < ROWS.len() {
                for layer in [Layer::Li1, Layer::Met1] {
                    let rect = node_rect(layer, h, row).union(&node_rect(layer, h, row + 1));
                    let kind = if layer == Layer::Li1 { AtomKind::Li1Edge(h, row, h, row + 1) } else { AtomKind::Met1Edge(h, row, h, row + 1) };
                    push(&mut list, kind, layer, rect, None);
                }
            }
        }
        let x = column_x(h);
        let half = tech::LI_1_WIDTH / 2;
        let supply_contact = |top: bool| {
            let net = if top { high } else { low };
            problem.contacts.iter().any(|c| c.column == h && Some(c.net) == net)
        };
        if low.is_some() && supply_contact(false) {
            push(&mut list, AtomKind::RailEdge(h, false), Layer::Li1, Rect::new(x - half, 0, x + half, ROWS[0]), None);
        }
        if high.is_some() && supply_contact(true) {
            push(&mut list, AtomKind::RailEdge(h, true), Layer::Li1, Rect::new(x - half, ROWS[ROWS.len() - 1], x + half, tech::ROW_HEIGHT), None);
        }
    }

    // Poly pads with their licons, where both keep clear of the diffusions
    for h in columns.clone() {
        for row in PAD_ROWS {
            if !pad_fits(problem, h, row) {
                continue;
            }
            let pad = poly_pad_rect(h, row);
            let licon = pad_licon_rect(h, row);
            push(&mut list, AtomKind::PadPoly(h, row), Layer::Poly, pad, None);
            push(&mut list, AtomKind::PadLicon(h, row), Layer::Licon, licon, None);
            for style in [PadStyle::Wide, PadStyle::Tall] {
                push(&mut list, AtomKind::PadLi1(h, row, style), Layer::Li1, pad_li1_rect(h, row, style), None);
            }
        }
    }

    // Rises, jogs and bridges along the levels
    let free_poly = |list: &mut Vec<Atom>, kind: AtomKind, rect: Rect| {
        if clear_of_diffusion(problem, &rect, tech::POLY_4_DIFF_SPACE) {
            push(list, kind, Layer::Poly, rect, None);
        }
    };
    for (t, terminal) in problem.terminals.iter().enumerate() {
        for &level in &terminal.levels {
            if let Some(rect) = rise_rect(terminal, level) {
                free_poly(&mut list, AtomKind::Rise(t, level), rect);
            }
            if level.is_over() {
                continue;
            }
            for offset in (-JOG_REACH..=JOG_REACH).filter(|o| *o != 0) {
                let pad = terminal.column + offset;
                if pad >= 1 && pad < problem.columns {
                    free_poly(&mut list, AtomKind::Jog(t, level, pad), level_rect(terminal.column, pad, level, false));
                }
            }
            for (u, other) in problem.terminals.iter().enumerate() {
                if u > t && other.net == terminal.net && other.column != terminal.column && other.levels.contains(&level) {
                    free_poly(&mut list, AtomKind::Bridge(t, u, level), level_rect(terminal.column, other.column, level, true));
                }
            }
        }
    }
    list
}
