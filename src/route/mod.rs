//! Cell routing on a grid of li1 and met1 nodes and a few poly levels in the
//! channel, solved with z3.
//!
//! Every piece of wire the router may draw is an atom with a fixed rectangle.
//! z3 gives each atom at most one net. Spacing is kept by forbidding pairs of
//! atoms that would sit too close, unless a third atom of the same net fills
//! the gap between them, so a routed cell is clean in li1, poly, licon, mcon
//! and met1 by construction. Connectivity is added lazily: z3's SAT engine
//! answers, and every piece of a net that holds some of its terminals but not
//! all of them is told to reach across its own boundary in the next answer.
//!
//! The work is in three parts: `model` builds the atoms and their
//! constraints, `search` adds the connectivity cuts and lowers the cost, and
//! `collect` here turns the chosen atoms into a routing.

mod atoms;
mod model;
mod search;

use std::collections::{BTreeMap, BTreeSet};

use crate::layout::{Layer, Rect};
use crate::place::{Joint, Placement};
use crate::schematic::Kind;
use crate::tech::{self, column_x, ROWS};

pub use atoms::{pad_fits, Atom, AtomKind, PadStyle};

/// Horizontal poly levels in the channel, by centre y. A jog or a bridge
/// runs along one of them, and each meets the pads of one pad row.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Level {
    /// Just above narrow nmos, meeting the low pad row
    Low,
    /// Just above nmos of any width, inside the middle pad row
    StrapN,
    /// The middle of the channel
    Mid,
    /// Just below the nmos strap, inside the middle pad row
    StrapP,
    /// Just below narrow pmos, meeting the high pad row
    High,
    /// Poly.4's spacing above the nmos, leaving its stripe off centre
    SideN,
    /// Poly.4's spacing below the pmos, leaving its stripe off centre
    SideP,
    /// Straight on from a cut stripe across the channel to a pad in a row
    /// over the other diffusion row
    Over(PadRow),
}

/// Rows of poly contacts: low and high ones fit only beside narrow devices,
/// and the rows over the diffusions only where the other row is empty.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum PadRow {
    Low,
    Mid,
    High,
    /// Over the pmos row, for an nmos gate whose column holds no pmos: on
    /// the routing rows at y = 1.53 and 2.21 um
    OverP1,
    OverP2,
    /// Over the nmos row, for a pmos gate whose column holds no nmos: on the
    /// routing rows at y = 0.85 and 0.51 um
    OverN1,
    OverN2,
}

pub const PAD_ROWS: [PadRow; 7] =
    [PadRow::Low, PadRow::Mid, PadRow::High, PadRow::OverP1, PadRow::OverP2, PadRow::OverN1, PadRow::OverN2];

impl Level {
    pub fn y(self) -> i64 {
        match self {
            Level::Low => tech::POLY_LICON_LOW_Y,
            Level::StrapN => 1070,
            Level::Mid => tech::POLY_LICON_Y,
            Level::StrapP => 1250,
            Level::High => tech::POLY_LICON_HIGH_Y,
            Level::SideN => tech::NDIFF_Y.1 + tech::POLY_4_DIFF_SPACE + POLY_WIRE / 2,
            Level::SideP => tech::PDIFF_Y.0 - tech::POLY_4_DIFF_SPACE - POLY_WIRE / 2,
            Level::Over(row) => row.y(),
        }
    }

    /// A level over the other row is no horizontal poly: the stripe runs
    /// straight on to a pad in its own column, with no jog or bridge.
    pub fn is_over(self) -> bool {
        matches!(self, Level::Over(_))
    }

    /// A side level starts just short of its stripe's far edge, so that an
    /// N and a P gate of different nets one half-column apart can turn away
    /// from each other.
    pub fn is_side(self) -> bool {
        matches!(self, Level::SideN | Level::SideP)
    }

    pub fn pad_row(self) -> PadRow {
        match self {
            Level::Low => PadRow::Low,
            Level::High => PadRow::High,
            Level::Over(row) => row,
            _ => PadRow::Mid,
        }
    }
}

impl Part {
    /// Levels a terminal's jogs and bridges may run along: a joined column
    /// the middle one, a cut stripe the ones on its own side.
    pub fn levels(self) -> &'static [Level] {
        match self {
            Part::Through => &[Level::Mid],
            Part::Nmos => &[Level::Low, Level::StrapN, Level::Mid],
            Part::Pmos => &[Level::Mid, Level::StrapP, Level::High],
        }
    }

    /// The levels over the other row, for a stripe whose column holds no
    /// device of that row.
    pub fn over_levels(self) -> &'static [Level] {
        match self {
            Part::Nmos => &[Level::Over(PadRow::OverP1), Level::Over(PadRow::OverP2)],
            Part::Pmos => &[Level::Over(PadRow::OverN1), Level::Over(PadRow::OverN2)],
            Part::Through => &[],
        }
    }

    /// The side level a cut stripe may leave along.
    pub fn side_level(self) -> Option<Level> {
        match self {
            Part::Nmos => Some(Level::SideN),
            Part::Pmos => Some(Level::SideP),
            Part::Through => None,
        }
    }
}

impl PadRow {
    /// Centre y of the row's licons.
    pub fn y(self) -> i64 {
        match self {
            PadRow::Low => tech::POLY_LICON_LOW_Y,
            PadRow::Mid => tech::POLY_LICON_Y,
            PadRow::High => tech::POLY_LICON_HIGH_Y,
            PadRow::OverP1 | PadRow::OverP2 | PadRow::OverN1 | PadRow::OverN2 => ROWS[self.home()],
        }
    }

    /// The level a pad on its own gate column is reached at.
    pub fn level(self) -> Level {
        match self {
            PadRow::Low => Level::Low,
            PadRow::Mid => Level::Mid,
            PadRow::High => Level::High,
            over => Level::Over(over),
        }
    }

    /// Routing row of the li1 node that a pad's li1 ties into.
    pub fn home(self) -> usize {
        match self {
            PadRow::Low => tech::CHANNEL_ROW - 1,
            PadRow::Mid => tech::CHANNEL_ROW,
            PadRow::High => tech::CHANNEL_ROW + 1,
            PadRow::OverP1 => tech::PMOS_ROWS[2],
            PadRow::OverP2 => tech::PMOS_ROWS[0],
            PadRow::OverN1 => tech::NMOS_ROWS[1],
            PadRow::OverN2 => tech::NMOS_ROWS[0],
        }
    }
}

/// A diffusion contact column and the licon rows its net has taken.
#[derive(Clone, Debug, PartialEq)]
pub struct Contact {
    pub column: i64,
    pub kind: Kind,
    pub net: usize,
    /// Licon centres that fit the diffusion, from the rail inwards
    pub licon_y: Vec<i64>,
}

/// Which parts of a gate column a terminal holds.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Part {
    Nmos,
    Pmos,
    /// N and P gates of one net in one column, joined through the channel
    Through,
}

/// A gate to be reached in poly: one device's stripe, or an N and a P
/// stripe of one net in one column with the neck between them.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub column: i64,
    pub net: usize,
    pub part: Part,
    /// Top of the nmos stripe's endcap
    pub n_top: Option<i64>,
    /// Bottom of the pmos stripe's endcap
    pub p_bottom: Option<i64>,
    /// Fixed poly: the stripes over the diffusions, and the neck
    pub stripes: Vec<Rect>,
    /// Transistors whose gates this is
    pub devices: Vec<usize>,
    /// Width of the poly that rises from a cut stripe: a lowered pfet's
    /// stripe ends close to the channel levels, so its rise is as wide as its
    /// gate and covers the gap to a level or pad
    pub rise: i64,
    /// Levels its jogs and bridges may run along
    pub levels: Vec<Level>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pad {
    pub terminal: usize,
    pub column: i64,
    pub row: PadRow,
}

#[derive(Clone, Debug)]
pub struct Routing {
    pub nets: Vec<String>,
    /// Atoms in use and their nets, rails and stripes included
    pub wires: Vec<(Atom, usize)>,
    pub pads: Vec<Pad>,
    /// Pin node of each signal port: net, column, row
    pub pins: Vec<(usize, i64, usize)>,
    /// Diffusion licons: column, centre y
    pub diffusion_licons: Vec<(i64, i64)>,
}

#[derive(Clone, Copy, Debug)]
pub struct Options {
    pub rlimit: u32,
    pub seed: u32,
}

impl Default for Options {
    fn default() -> Options {
        Options { rlimit: 60_000_000, seed: 7 }
    }
}

#[derive(Debug, PartialEq)]
pub struct RouteError {
    pub cell: String,
    pub group: String,
    pub message: String,
}

impl std::fmt::Display for RouteError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}: routing ({}): {}", self.cell, self.group, self.message)
    }
}

impl std::error::Error for RouteError {}

/// Why a placement did not route, for the placement to learn from.
#[derive(Clone, Debug, PartialEq)]
pub enum Refusal {
    /// z3 proved that no routing exists
    Proved,
    /// A gate has no poly contact or bridge it could use: the nmos and pmos
    /// that crowd it, and the pmos column minus the nmos column
    Crowded(usize, usize, i64),
}

pub struct Problem {
    pub cell: String,
    pub width: i64,
    pub columns: i64,
    pub nets: Vec<String>,
    pub ports: Vec<usize>,
    pub supply_low: Option<usize>,
    pub supply_high: Option<usize>,
    pub contacts: Vec<Contact>,
    pub terminals: Vec<Terminal>,
    /// Every diffusion rectangle, which free poly and poly licons keep clear of
    pub diffusions: Vec<Rect>,
}

fn net_index(nets: &mut Vec<String>, name: &str) -> usize {
    match nets.iter().position(|n| n == name) {
        Some(i) => i,
        None => {
            nets.push(name.to_string());
            nets.len() - 1
        }
    }
}

/// Contacts, gate terminals and diffusions of a placement.
pub fn problem(cell: &str, placement: &Placement, ports: &[String]) -> Result<Problem, RouteError> {
    let error = |group: &str, message: String| RouteError { cell: cell.to_string(), group: group.into(), message };
    let mut nets = Vec::new();
    for port in ports {
        if port != "VPB" && port != "VNB" {
            net_index(&mut nets, port);
        }
    }

    // Contacts, with the licons that fit the narrower neighbour; a stack
    // node has none
    let mut contacts: BTreeMap<(i64, bool), (usize, i64, i64)> = BTreeMap::new();
    for kind in [Kind::Nmos, Kind::Pmos] {
        let row = placement.in_row(kind);
        for (i, placed) in row.iter().enumerate() {
            let transistor = &placement.transistors[placed.transistor];
            let reach = transistor.reach();
            let left_stack = i > 0 && placement.joint(row[i - 1], placed) == Joint::Stack;
            let right_stack = i + 1 < row.len() && placement.joint(placed, row[i + 1]) == Joint::Stack;
            let left_column = match i {
                0 => placed.column - reach,
                _ if placement.joint(row[i - 1], placed) == Joint::Contact => placement.contact_column(row[i - 1], placed),
                _ => placed.column - reach,
            };
            let right_column = match row.get(i + 1) {
                Some(next) if placement.joint(placed, next) == Joint::Contact => placement.contact_column(placed, next),
                _ => placed.column + reach,
            };
            let mut ends = Vec::new();
            if !left_stack {
                ends.push((left_column, transistor.left(placed.flipped)));
            }
            if !right_stack {
                ends.push((right_column, transistor.right(placed.flipped)));
            }
            for (column, net_name) in ends {
                let net = net_index(&mut nets, net_name);
                let key = (column, kind == Kind::Pmos);
                let (bottom, top) = transistor.diffusion_y();
                let entry = contacts.entry(key).or_insert((net, bottom, top));
                if entry.0 != net {
                    return Err(error("contacts", format!("nets {} and {} share column {column}", nets[entry.0], net_name)));
                }
                entry.1 = entry.1.max(bottom);
                entry.2 = entry.2.min(top);
            }
        }
    }
    let contacts: Vec<Contact> = contacts
        .into_iter()
        .map(|((column, pmos), (net, bottom, top))| {
            let rows: &[i64] = if pmos { &tech::PMOS_LICON_Y } else { &tech::NMOS_LICON_Y };
            let margin = tech::LICON_1_SIZE / 2 + tech::LICON_5A_DIFF_ENCLOSURE;
            let licon_y: Vec<i64> = rows.iter().copied().filter(|y| y - margin >= bottom && y + margin <= top).collect();
            Contact { column, kind: if pmos { Kind::Pmos } else { Kind::Nmos }, net, licon_y }
        })
        .collect();
    if let Some(contact) = contacts.iter().find(|c| c.licon_y.is_empty()) {
        return Err(error("contacts", format!("no licon fits the diffusion at column {}", contact.column)));
    }

    // Gate terminals: a column's N and P gates of one net are joined through
    // the channel, and different nets stay two parts
    let mut by_column: BTreeMap<i64, (Option<usize>, Option<usize>)> = BTreeMap::new();
    for placed in &placement.placed {
        let t = &placement.transistors[placed.transistor];
        let entry = by_column.entry(placed.column).or_default();
        let slot = if t.kind == Kind::Nmos { &mut entry.0 } else { &mut entry.1 };
        if slot.is_some() {
            return Err(error("gates", format!("two gates of one row in column {}", placed.column)));
        }
        *slot = Some(placed.transistor);
    }
    let mut terminals = Vec::new();
    for (column, (nmos, pmos)) in by_column {
        let x = column_x(column);
        let n_stripe = |i: usize| {
            let t = &placement.transistors[i];
            let top = tech::NDIFF_Y.0 + t.width + tech::POLY_8_ENDCAP;
            (Rect::new(x - t.length / 2, tech::NDIFF_Y.0 - tech::POLY_8_ENDCAP, x + t.length / 2, top), top)
        };
        let p_stripe = |i: usize| {
            let t = &placement.transistors[i];
            let (diffusion_bottom, diffusion_top) = t.diffusion_y();
            let bottom = diffusion_bottom - tech::POLY_8_ENDCAP;
            (Rect::new(x - t.length / 2, bottom, x + t.length / 2, diffusion_top + tech::POLY_8_ENDCAP), bottom)
        };
        let gate_net = |i: usize, nets: &mut Vec<String>| net_index(nets, &placement.transistors[i].gate);
        match (nmos, pmos) {
            (Some(n), Some(p)) if placement.transistors[n].gate == placement.transistors[p].gate => {
                let (ns, top) = n_stripe(n);
                let (ps, bottom) = p_stripe(p);
                let neck = tech::POLY_1A_WIDTH.max(placement.transistors[n].length.min(placement.transistors[p].length));
                let neck = Rect::new(x - neck / 2, top - 10, x + neck / 2, bottom + 10);
                let net = gate_net(n, &mut nets);
                terminals.push(Terminal { column, net, part: Part::Through, n_top: Some(top), p_bottom: Some(bottom), stripes: vec![ns, neck, ps], devices: vec![n, p], rise: POLY_WIRE, levels: Vec::new() });
            }
            _ => {
                if let Some(n) = nmos {
                    let (rect, top) = n_stripe(n);
                    let net = gate_net(n, &mut nets);
                    terminals.push(Terminal { column, net, part: Part::Nmos, n_top: Some(top), p_bottom: None, stripes: vec![rect], devices: vec![n], rise: POLY_WIRE, levels: Vec::new() });
                }
                if let Some(p) = pmos {
                    let (rect, bottom) = p_stripe(p);
                    let net = gate_net(p, &mut nets);
                    let t = &placement.transistors[p];
                    let rise = if t.lowered { t.length.max(POLY_WIRE) } else { POLY_WIRE };
                    terminals.push(Terminal { column, net, part: Part::Pmos, n_top: None, p_bottom: Some(bottom), stripes: vec![rect], devices: vec![p], rise, levels: Vec::new() });
                }
            }
        }
    }

    side_levels(&mut terminals);
    for terminal in terminals.iter_mut() {
        if placement.placed.iter().filter(|p| p.column == terminal.column).count() == 1 {
            terminal.levels.extend_from_slice(terminal.part.over_levels());
        }
    }

    let ports: Vec<usize> = ports
        .iter()
        .filter(|p| !["VPB", "VNB", "VPWR", "VGND"].contains(&p.as_str()))
        .map(|p| net_index(&mut nets, p))
        .collect();
    let supply_low = nets.iter().position(|n| n == "VGND");
    let supply_high = nets.iter().position(|n| n == "VPWR");
    Ok(Problem {
        cell: cell.to_string(),
        width: placement.width(),
        columns: 2 * placement.sites,
        nets,
        ports,
        supply_low,
        supply_high,
        contacts,
        terminals,
        diffusions: placement.diffusions(),
    })
}

/// The atoms an answer keeps once each net is pruned, as atom and net, in
/// the order of the atoms.
pub(crate) fn kept(model: &model::Model, chosen: &z3::Model) -> Vec<(usize, usize)> {
    let is_true = |b: &z3::ast::Bool| chosen.eval(b, true).and_then(|v| v.as_bool()).unwrap_or(false);
    let nets = model.terminals.len();
    let chosen_atoms: Vec<Vec<bool>> =
        model.vars.iter().map(|per_net| per_net.iter().map(|v| v.as_ref().map(is_true).unwrap_or(false)).collect()).collect();
    let mut kept = Vec::new();
    for net in 0..nets {
        let used: BTreeSet<usize> =
            model.links.iter().enumerate().filter(|(_, l)| l.uses[net].as_ref().map(is_true).unwrap_or(false)).map(|(i, _)| i).collect();
        let used = prune(model, net, &chosen_atoms, used);
        kept.extend(net_atoms(model, net, &chosen_atoms, &used).into_iter().map(|i| (i, net)));
    }
    kept.sort();
    kept
}

/// The atoms of one net that its used links keep: those on the tree from the
/// net's first terminal, with each wire and mcon only while its own link is
/// used.
fn net_atoms(model: &model::Model, net: usize, chosen: &[Vec<bool>], used: &BTreeSet<usize>) -> Vec<usize> {
    let links: Vec<&model::Link> = used.iter().map(|&i| &model.links[i]).collect();
    let tree = match model.terminals[net].first() {
        Some(&root) => search::reached(&links, root),
        None => BTreeSet::new(),
    };
    let on_tree = |vertex: model::Vertex| tree.contains(&vertex);
    let linked = |from: model::Vertex, to: model::Vertex| links.iter().any(|l| l.from == from && l.to == to);
    (0..model.atoms.len())
        .filter(|&i| chosen[i][net])
        .filter(|&i| match model.atoms[i].kind {
            AtomKind::Li1Node(h, r) => on_tree(model::Vertex::Li1(h, r)),
            AtomKind::Met1Node(h, r) => on_tree(model::Vertex::Met1(h, r)),
            AtomKind::Met1Pad(h, r) | AtomKind::Mcon(h, r) => {
                on_tree(model::Vertex::Met1(h, r)) && linked(model::Vertex::Li1(h, r), model::Vertex::Met1(h, r))
            }
            AtomKind::Li1Edge(a, r, b, t) => on_tree(model::Vertex::Li1(a, r)) && linked(model::Vertex::Li1(a, r), model::Vertex::Li1(b, t)),
            AtomKind::Met1Edge(a, r, b, t) => {
                on_tree(model::Vertex::Met1(a, r)) && linked(model::Vertex::Met1(a, r), model::Vertex::Met1(b, t))
            }
            _ => true,
        })
        .collect()
}

/// Drops each met1 wire and mcon of a net that only closes a loop, such as a
/// ring through two mcons, and then each li1 wire that only leads to a dead
/// end, as long as the net's terminals stay joined and every gap below a
/// layer's spacing between two of its remaining shapes is still filled. The
/// li1 between a contact's licons stays, since it holds them.
fn prune(model: &model::Model, net: usize, chosen: &[Vec<bool>], mut used: BTreeSet<usize>) -> BTreeSet<usize> {
    let is_metal = |link: &model::Link| {
        link.layer == Some(Layer::Met1) || matches!((link.from, link.to), (model::Vertex::Li1(..), model::Vertex::Met1(..)))
    };
    let holds_licons = |link: &model::Link| match (link.from, link.to) {
        (model::Vertex::Li1(a, r), model::Vertex::Li1(b, t)) => {
            a == b && model.contact_nodes[net].contains(&(a, r)) && model.contact_nodes[net].contains(&(b, t))
        }
        _ => false,
    };
    let metal = used.iter().copied().filter(|&i| is_metal(&model.links[i]));
    let li1 = used.iter().copied().filter(|&i| model.links[i].layer == Some(Layer::Li1) && !holds_licons(&model.links[i]));
    let candidates: Vec<usize> = metal.chain(li1).collect();
    let terminals = &model.terminals[net];
    let Some(&root) = terminals.first() else { return used };
    let mut changed = true;
    while changed {
        changed = false;
        for &link in &candidates {
            if !used.contains(&link) {
                continue;
            }
            let mut fewer = used.clone();
            fewer.remove(&link);
            let links: Vec<&model::Link> = fewer.iter().map(|&i| &model.links[i]).collect();
            let tree = search::reached(&links, root);
            if !terminals.iter().all(|t| tree.contains(t)) {
                continue;
            }
            let kept = net_atoms(model, net, chosen, &fewer);
            let shapes: Vec<(Layer, Rect)> = kept.iter().map(|&i| (model.atoms[i].layer, model.atoms[i].rect)).collect();
            if filled(&shapes) {
                used = fewer;
                changed = true;
            }
        }
    }
    used
}

/// Whether every two shapes of one net and layer that stand closer than the
/// layer's spacing touch or have a third between them that covers the gap.
pub fn filled(shapes: &[(Layer, Rect)]) -> bool {
    for (k, (layer, first)) in shapes.iter().enumerate() {
        for (other, second) in &shapes[k + 1..] {
            if layer != other || first.touches(second) {
                continue;
            }
            let space = tech::min_space(*layer);
            let (dx, dy) = first.gaps(second);
            if dx * dx + dy * dy >= space * space {
                continue;
            }
            let region = model::gap_region(first, second);
            let covered = shapes.iter().any(|(l, r)| l == layer && r != first && r != second && r.contains(&region));
            if !covered {
                return false;
            }
        }
    }
    true
}

/// Each terminal's levels: those of its part, and the side level of its row
/// for a cut stripe. A joined column takes the side levels of the cut
/// stripes of its net, so that they can bridge to it, and no others, which
/// keeps a cell of joined columns as small a problem as before.
fn side_levels(terminals: &mut [Terminal]) {
    let cut: Vec<(usize, Level)> = terminals.iter().filter_map(|t| t.part.side_level().map(|level| (t.net, level))).collect();
    for terminal in terminals.iter_mut() {
        let mut levels = terminal.part.levels().to_vec();
        match terminal.part.side_level() {
            Some(level) => levels.push(level),
            None => {
                for &(net, level) in &cut {
                    if net == terminal.net && !levels.contains(&level) {
                        levels.push(level);
                    }
                }
            }
        }
        terminal.levels = levels;
    }
}

// Shapes shared with the drawing

pub const MET1_WIRE: i64 = 140;
pub const MET1_PAD: (i64, i64) = (290, 230);
/// Met1 that a block router puts over a pin: the larger of the kit's via
/// from met1 to met2 (0.32 x 0.26 um) and an mcon pad grown to met1's
/// minimum area (0.37 x 0.23 um).
pub const PIN_ACCESS: (i64, i64) = (370, 260);
const WIDE_PAD: (i64, i64) = (330, 170);
const TALL_PAD: (i64, i64) = (170, 330);
const POLY_PAD: (i64, i64) = (270, 330);
const POLY_WIRE: i64 = tech::POLY_1A_WIDTH;

pub fn node_rect(layer: Layer, column: i64, row: usize) -> Rect {
    let (w, h) = if layer == Layer::Met1 { (MET1_WIRE, MET1_WIRE) } else { (tech::LI_1_WIDTH, tech::LI_1_WIDTH) };
    Rect::centred(column_x(column), ROWS[row], w, h)
}

pub fn pad_li1_rect(column: i64, row: PadRow, style: PadStyle) -> Rect {
    let (w, h) = if style == PadStyle::Wide { WIDE_PAD } else { TALL_PAD };
    Rect::centred(column_x(column), row.y(), w, h)
}

/// A middle-row pad is tall, as the kit draws its poly contacts, and so is a
/// pad over the other row, which its stripe meets from below or above. Low
/// and high pads lie on their side (licon.8a's longer enclosure left and
/// right), so that a low and a high pad in one column keep poly.2 apart.
pub fn poly_pad_rect(column: i64, row: PadRow) -> Rect {
    match row {
        PadRow::Low | PadRow::High => Rect::centred(column_x(column), row.y(), POLY_PAD.1, POLY_PAD.0),
        _ => Rect::centred(column_x(column), row.y(), POLY_PAD.0, POLY_PAD.1),
    }
}

/// Where psdm is cut away around a poly licon that would otherwise lie
/// within licon.9's spacing of it: from psdm's lower edge to licon.9's
/// spacing past the licon's top and sides. None for a licon that keeps the
/// spacing already, such as the middle row's (top at y = 1.245 um).
pub fn psdm_notch(licon: &Rect) -> Option<Rect> {
    let space = tech::LICON_9_PSDM_SPACE;
    (licon.y1 + space > tech::PSDM_Y.0).then(|| Rect::new(licon.x0 - space, tech::PSDM_Y.0, licon.x1 + space, licon.y1 + space))
}

/// psdm between two notches closer than its spacing is cut away too, from
/// psdm's lower edge to the lower of the two tops. None when the notches
/// overlap or keep psdm's spacing.
pub fn psdm_fill(a: &Rect, b: &Rect) -> Option<Rect> {
    let (left, right) = if a.x0 <= b.x0 { (a, b) } else { (b, a) };
    let gap = right.x0 - left.x1;
    (gap > 0 && gap < tech::PSD_2_SPACE).then(|| Rect::new(left.x1, tech::PSDM_Y.0, right.x0, left.y1.min(right.y1)))
}

pub fn pad_licon_rect(column: i64, row: PadRow) -> Rect {
    Rect::centred(column_x(column), row.y(), tech::LICON_1_SIZE, tech::LICON_1_SIZE)
}

/// How far a side level reaches past its stripe's centre towards the other
/// gate, and where the stripes it leaves end: the N stripe below its level's
/// top and the P stripe above its level's bottom, so that an N and a P gate
/// one half-column apart keep poly.2 between them and poly.1a across each
/// junction.
pub const SIDE_REACH: i64 = 40;
pub const SIDE_N_STRIPE_TOP: i64 = 1070;
pub const SIDE_P_STRIPE_BOTTOM: i64 = 1300;

/// Horizontal poly along a level from a terminal's column `from` to a pad's
/// or another terminal's column `to`. A side level stops SIDE_REACH past the
/// centre of each stripe it meets, and at the centre line of a pad's column
/// plus half a wire, as the other levels do.
pub fn level_rect(from: i64, to: i64, level: Level, to_terminal: bool) -> Rect {
    let (left, right) = (from.min(to), from.max(to));
    let half = POLY_WIRE / 2;
    let reach = |column: i64, is_terminal: bool, outer: i64| {
        if level.is_side() && is_terminal { column_x(column) + outer * SIDE_REACH } else { column_x(column) + outer * half }
    };
    let left_is_terminal = left == from || to_terminal;
    let right_is_terminal = right == from || to_terminal;
    Rect::new(reach(left, left_is_terminal, -1), level.y() - half, reach(right, right_is_terminal, 1), level.y() + half)
}

/// Poly from a cut stripe's endcap to a level, in its own column; a joined
/// column's neck already spans the channel, so it has none. It reaches the
/// level's far edge, but a side level's stripe stops inside the level.
pub fn rise_rect(terminal: &Terminal, level: Level) -> Option<Rect> {
    let x = column_x(terminal.column);
    let (top, bottom) = match level {
        Level::SideN => (SIDE_N_STRIPE_TOP, SIDE_N_STRIPE_TOP),
        Level::SideP => (SIDE_P_STRIPE_BOTTOM, SIDE_P_STRIPE_BOTTOM),
        // Into the middle of the pad over the other row
        _ if level.is_over() => (level.y(), level.y()),
        _ => (level.y() + POLY_WIRE / 2, level.y() - POLY_WIRE / 2),
    };
    match terminal.part {
        Part::Nmos => {
            let start = terminal.n_top? - 10;
            Some(Rect::new(x - terminal.rise / 2, start.min(bottom), x + terminal.rise / 2, top))
        }
        Part::Pmos => {
            let start = terminal.p_bottom? + 10;
            Some(Rect::new(x - terminal.rise / 2, bottom, x + terminal.rise / 2, start.max(top)))
        }
        Part::Through => None,
    }
}

/// The li1 that carries a contact's licons beyond its node: down towards the
/// ground rail for nmos, up towards the supply rail for pmos.
pub fn contact_tail(contact: &Contact) -> Rect {
    let x = column_x(contact.column);
    let half = tech::LI_1_WIDTH / 2;
    match contact.kind {
        Kind::Nmos => {
            let bottom = contact.licon_y[0] - tech::LICON_1_SIZE / 2 - tech::LI_5_ENCLOSURE;
            Rect::new(x - half, bottom, x + half, ROWS[tech::NMOS_ROWS[0]])
        }
        Kind::Pmos => {
            let top = contact.licon_y[0] + tech::LICON_1_SIZE / 2 + tech::LI_5_ENCLOSURE;
            Rect::new(x - half, ROWS[contact_rows(contact)[0]], x + half, top)
        }
    }
}

/// Row of the node that holds each licon of a contact.
pub fn contact_rows(contact: &Contact) -> Vec<usize> {
    let (rows, licons): (&[usize], &[i64]) = match contact.kind {
        Kind::Nmos => (&tech::NMOS_ROWS, &tech::NMOS_LICON_Y),
        Kind::Pmos => (&tech::PMOS_ROWS, &tech::PMOS_LICON_Y),
    };
    contact.licon_y.iter().map(|y| rows[licons.iter().position(|l| l == y).unwrap()]).collect()
}

/// Rows between a contact's first node and its rail, which a supply net
/// crosses to reach a lowered pfet's contact.
pub fn rail_rows(contact: &Contact) -> Vec<usize> {
    let rows: &[usize] = if contact.kind == Kind::Nmos { &tech::NMOS_ROWS } else { &tech::PMOS_ROWS };
    let first = contact_rows(contact)[0];
    rows.iter().copied().take_while(|r| *r != first).collect()
}

/// Routes a placement; Err(Refusal) when it cannot be routed. Each call gets
/// a fresh z3 context, like a placement.
pub fn route(problem: &Problem, options: &Options) -> Result<Result<Routing, Refusal>, RouteError> {
    z3::with_z3_config(&z3::Config::new(), || {
        let model = model::build(problem, options)?;
        let model = match model {
            Ok(model) => model,
            Err(refusal) => return Ok(Err(refusal)),
        };
        let answer = search::solve(&model, options);
        crate::place::add_work(crate::place::work_of(&model.solver));
        match answer {
            search::Answer::Found(chosen) => Ok(Ok(collect(problem, &model, &chosen))),
            search::Answer::None => Ok(Err(Refusal::Proved)),
            search::Answer::GaveUp(reason) => Err(RouteError { cell: problem.cell.clone(), group: "limit".into(), message: format!("solver gave up: {reason}") }),
        }
    })
}

/// The routing that a model's answer chose: its atoms, less pieces that
/// reach no terminal, its pads, pins and diffusion licons.
fn collect(problem: &Problem, model: &model::Model, chosen: &z3::Model) -> Routing {
    let is_true = |b: &z3::ast::Bool| chosen.eval(b, true).and_then(|v| v.as_bool()).unwrap_or(false);
    let wires: Vec<(Atom, usize)> = kept(model, chosen).into_iter().map(|(i, net)| (model.atoms[i].clone(), net)).collect();
    let pads = model
        .pad_choices
        .iter()
        .filter(|c| is_true(&c.choice))
        .map(|c| Pad { terminal: c.terminal, column: c.column, row: c.row })
        .collect();
    let pins = model.pin_choices.iter().filter(|c| is_true(&c.3)).map(|c| (c.0, c.1, c.2)).collect();

    // Licons under each contact: the first always, further ones where the bar reaches
    let taken: BTreeSet<(AtomKind, usize)> = wires.iter().map(|(a, n)| (a.kind, *n)).collect();
    let mut diffusion_licons = Vec::new();
    for contact in &problem.contacts {
        let rows = contact_rows(contact);
        diffusion_licons.push((contact.column, contact.licon_y[0]));
        for (k, pair) in rows.windows(2).enumerate() {
            let (a, b) = (pair[0].min(pair[1]), pair[0].max(pair[1]));
            if taken.contains(&(AtomKind::Li1Edge(contact.column, a, contact.column, b), contact.net)) {
                diffusion_licons.push((contact.column, contact.licon_y[k + 1]));
            } else {
                break;
            }
        }
    }
    Routing { nets: problem.nets.clone(), wires, pads, pins, diffusion_licons }
}
