//! Transistor placement in two diffusion rows, solved with z3.
//!
//! Each transistor's gate stands on a half-column of the site grid. A gate of
//! up to 0.18 um has its contacts one half-column away, a longer one two. Two
//! devices of a row that share a contact stand that far apart on either side
//! of it and agree on its net. Two series devices whose middle net has no
//! other connection share diffusion without a contact, at the pitch their
//! gates need. A break between diffusions costs three half-columns. The N
//! and P gates of one column may carry different nets only where the stripe
//! can be cut and each part reach its own poly contact.

use std::collections::BTreeSet;

use z3::ast::Bool;
use z3::{Params, SatResult, Solver};

use crate::layout::Rect;
use crate::schematic::{Kind, Schematic};
use crate::tech::{self, column_x};

#[derive(Clone, Debug, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub kind: Kind,
    pub model: String,
    pub gate: String,
    pub drain: String,
    pub source: String,
    pub width: i64,
    pub length: i64,
    /// A standard-threshold pfet among hvt ones, drawn under a cut in hvtp
    /// with its diffusion below the strip that the cut leaves
    pub lowered: bool,
}

/// A transistor with its gate on half-column `column`.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Placed {
    pub transistor: usize,
    pub column: i64,
    pub flipped: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub sites: i64,
    pub transistors: Vec<Transistor>,
    pub placed: Vec<Placed>,
    /// Nets drawn as stacks without a contact
    pub private: Vec<String>,
}

#[derive(Clone, Debug)]
pub struct Options {
    pub rlimit: u32,
    pub seed: u32,
    /// Widest cell tried, in sites
    pub max_sites: i64,
    /// Sites tried beyond the first width that has a placement
    pub margin: i64,
    /// Pairs that the router found unroutable: nmos, pmos and the pmos
    /// column minus the nmos column. Never placed again.
    pub refused: Vec<(usize, usize, i64)>,
}

impl Default for Options {
    fn default() -> Options {
        Options { rlimit: 20_000_000, seed: 7, max_sites: 24, margin: 3, refused: Vec::new() }
    }
}

#[derive(Debug, PartialEq)]
pub struct PlaceError {
    pub cell: String,
    pub group: String,
    pub message: String,
}

impl std::fmt::Display for PlaceError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{}: placement ({}): {}", self.cell, self.group, self.message)
    }
}

impl std::error::Error for PlaceError {}

/// Splits fingers and multipliers into single transistors.
pub fn transistors(schematic: &Schematic) -> Vec<Transistor> {
    let mut list = Vec::new();
    for device in &schematic.devices {
        let copies = device.fingers * device.multiplier;
        for index in 0..copies {
            let name = if copies == 1 { device.name.clone() } else { format!("{}.{}", device.name, index) };
            list.push(Transistor {
                name,
                kind: device.kind,
                model: device.model.clone(),
                gate: device.gate.clone(),
                drain: device.drain.clone(),
                source: device.source.clone(),
                width: device.width_nm,
                length: device.length_nm,
                lowered: false,
            });
        }
    }
    let hvt = list.iter().any(|t| t.kind == Kind::Pmos && t.model.ends_with("_hvt"));
    for t in list.iter_mut() {
        t.lowered = hvt && t.kind == Kind::Pmos && !t.model.ends_with("_hvt");
    }
    list
}

impl Transistor {
    pub fn left(&self, flipped: bool) -> &str {
        if flipped { &self.drain } else { &self.source }
    }

    pub fn right(&self, flipped: bool) -> &str {
        if flipped { &self.source } else { &self.drain }
    }

    /// Half-columns from the gate to each of its contacts.
    pub fn reach(&self) -> i64 {
        contact_reach(self.length)
    }

    /// Top and bottom of the diffusion.
    pub fn diffusion_y(&self) -> (i64, i64) {
        match (self.kind, self.lowered) {
            (Kind::Nmos, _) => (tech::NDIFF_Y.0, tech::NDIFF_Y.0 + self.width),
            (Kind::Pmos, false) => (tech::PDIFF_Y.1 - self.width, tech::PDIFF_Y.1),
            (Kind::Pmos, true) => (tech::LOWERED_PDIFF_TOP - self.width, tech::LOWERED_PDIFF_TOP),
        }
    }
}

/// Whether two devices of a row are a lowered pfet and an hvt one, which
/// never share diffusion.
pub fn mixed(a: &Transistor, b: &Transistor) -> bool {
    a.kind == Kind::Pmos && b.kind == Kind::Pmos && a.lowered != b.lowered
}

/// Half-columns between the gates of an hvt and a lowered pfet: hvtp.3's
/// enclosure of the one and hvtp.4's spacing of the other from the cut's
/// edge between them.
pub fn threshold_pitch(a: &Transistor, b: &Transistor) -> i64 {
    let need = a.length / 2 + b.length / 2 + tech::HVTP_3_GATE_ENCLOSURE + tech::HVTP_4_GATE_SPACE;
    (need + tech::HALF_SITE - 1) / tech::HALF_SITE
}

/// Half-columns that keep a lowered gate clear of the cell sides: the hvtp
/// beside the cut stays hvtp.1 wide, and the gate hvtp.4 inside the cut.
pub fn lowered_clearance(length: i64) -> i64 {
    let need = tech::HVTP_1_WIDTH + tech::HVTP_4_GATE_SPACE + length / 2;
    (need + tech::HALF_SITE - 1) / tech::HALF_SITE
}

// Pitch rules

/// Half-columns between a gate and its contacts: half the gate, licon.11's
/// spacing and half a licon must fit.
pub fn contact_reach(length: i64) -> i64 {
    let need = length / 2 + tech::LICON_11_GATE_SPACE + tech::LICON_1_SIZE / 2;
    (need + tech::HALF_SITE - 1) / tech::HALF_SITE
}

/// Half-columns between two gates that share diffusion without a contact:
/// half of each gate and poly.7's source and drain length, which is longer
/// than poly.2's spacing.
pub fn stack_pitch(a: i64, b: i64) -> i64 {
    let need = a / 2 + b / 2 + tech::POLY_7_DIFF_EXTENSION.max(tech::POLY_2_SPACE);
    (need + tech::HALF_SITE - 1) / tech::HALF_SITE
}

/// Half-columns from a gate to where its diffusion may step down to a
/// narrower neighbour's: half the gate and poly.7's source and drain length.
fn step_reach(length: i64) -> i64 {
    (length / 2 + tech::POLY_7_DIFF_EXTENSION + tech::HALF_SITE - 1) / tech::HALF_SITE
}

/// Gate to gate, in half-columns, of two neighbours that share a contact.
/// Where their widths differ, the wider diffusion runs poly.7's length past
/// its gate before it steps down at the contact, so its gate stands further
/// off; the narrower gate keeps its usual reach.
pub fn contact_gap(a: &Transistor, b: &Transistor) -> i64 {
    if a.width == b.width {
        return a.reach() + b.reach();
    }
    let (narrow, wide) = if a.width < b.width { (a, b) } else { (b, a) };
    narrow.reach() + wide.reach().max(step_reach(wide.length))
}

/// Gate to gate, in half-columns, of two neighbours that share a stack node.
/// Where their widths differ, the step stands poly.7's length from the wider
/// gate and poly.4's spacing from the narrower one.
pub fn stack_gap(a: &Transistor, b: &Transistor) -> i64 {
    let pitch = stack_pitch(a.length, b.length);
    if a.width == b.width {
        return pitch;
    }
    let need = a.length / 2 + b.length / 2 + tech::POLY_7_DIFF_EXTENSION + tech::POLY_4_DIFF_SPACE;
    pitch.max((need + tech::HALF_SITE - 1) / tech::HALF_SITE)
}

/// Half-columns between the facing contacts of two diffusions with a break:
/// both diffusion ends past their licons and difftap.3's spacing.
pub const BREAK_COLUMNS: i64 = 3;

/// Half-columns a stack node may stretch beyond its pitch, which lets the
/// other row's gates stand clear of a stack's gates.
pub const STRETCH: i64 = 3;

/// Candidates drawn at one width for each placement offered to the router.
const CANDIDATES: usize = 4;

/// Steps by which the break and shared-column bounds are eased at one width.
const EASING: i32 = 2;

/// Diffusion end past a contact centre (licon.5c).
pub const DIFF_END: i64 = tech::LICON_1_SIZE / 2 + tech::LICON_5C_DIFF_ENCLOSURE;

/// The leftmost and rightmost half-columns a contact may take in a cell of
/// `sites`, which keeps half of difftap.3 clear of each side.
pub fn contact_columns(sites: i64) -> (i64, i64) {
    let clear = DIFF_END + tech::DIFFTAP_3_SPACE / 2;
    let first = (clear + tech::HALF_SITE - 1) / tech::HALF_SITE;
    let last = (sites * tech::SITE_WIDTH - clear) / tech::HALF_SITE;
    (first, last)
}

/// The widest nmos and pmos of a split column, whose cut stripe parts each
/// reach a poly contact row outside the middle one. The high row's licon
/// (top at y = 1.505 um) has psdm notched to licon.9's spacing above it, and
/// psdm encloses the pmos by psd.5a's 0.125 um above the notch, so the pmos
/// starts at y = 1.74 um and is at most 0.745 um wide.
pub const SPLIT_NMOS_WIDTH: i64 = 420;
pub const SPLIT_PMOS_WIDTH: i64 = tech::PDIFF_Y.1
    - (tech::POLY_LICON_HIGH_Y + tech::LICON_1_SIZE / 2 + tech::LICON_9_PSDM_SPACE + tech::PSD_5A_DIFF_ENCLOSURE);

/// Steps by which the count of wide gates with room over the other row is
/// eased before any placement is taken.
const ROOM_EASING: i32 = 3;

/// A gate too wide for the low or high poly contact row, which needs room
/// for its contact in the middle row or over the other row.
pub fn needs_room(t: &Transistor) -> bool {
    match t.kind {
        Kind::Nmos => t.width > SPLIT_NMOS_WIDTH,
        Kind::Pmos => t.width > SPLIT_PMOS_WIDTH,
    }
}

/// Half-columns within which a gate of the other row leaves no room for a
/// contact over that row: its contacts' diffusion must keep licon.14 from
/// the licon, and over the pmos row also psd.5a from psdm's notch, which
/// takes a third half-column.
pub fn room_reach(gate: &Transistor, other: &Transistor) -> i64 {
    let clear = match gate.kind {
        Kind::Nmos => tech::LICON_1_SIZE / 2 + tech::LICON_9_PSDM_SPACE + tech::PSD_5A_DIFF_ENCLOSURE,
        Kind::Pmos => tech::LICON_1_SIZE / 2 + tech::LICON_14_DIFF_SPACE,
    };
    // The diffusion ends DIFF_END past the contact, which stands `reach` from its gate
    let contacts = (clear + DIFF_END + tech::HALF_SITE - 1) / tech::HALF_SITE;
    other.reach() + contacts - 1
}

/// Whether an nmos and a pmos with different gate nets may share a column.
pub fn split_allowed(nmos: &Transistor, pmos: &Transistor) -> bool {
    nmos.width <= SPLIT_NMOS_WIDTH && pmos.width <= SPLIT_PMOS_WIDTH
}

/// Nets that join two diffusions of one row and nothing else: no gate, no
/// port and no third terminal. Such a node is drawn without a contact.
pub fn private_nodes(transistors: &[Transistor], ports: &[String]) -> Vec<(String, usize, usize)> {
    let mut nodes = Vec::new();
    let mut nets: BTreeSet<&str> = BTreeSet::new();
    for t in transistors {
        nets.insert(&t.drain);
        nets.insert(&t.source);
    }
    for net in nets {
        if ports.iter().any(|p| p == net) || transistors.iter().any(|t| t.gate == net) {
            continue;
        }
        let ends: Vec<usize> = transistors
            .iter()
            .enumerate()
            .flat_map(|(i, t)| [(i, &t.drain), (i, &t.source)])
            .filter(|(_, n)| n.as_str() == net)
            .map(|(i, _)| i)
            .collect();
        if ends.len() == 2 && ends[0] != ends[1] && transistors[ends[0]].kind == transistors[ends[1]].kind {
            nodes.push((net.to_string(), ends[0], ends[1]));
        }
    }
    nodes
}

impl Placement {
    pub fn width(&self) -> i64 {
        self.sites * tech::SITE_WIDTH
    }

    pub fn in_row(&self, kind: Kind) -> Vec<&Placed> {
        let mut row: Vec<&Placed> = self.placed.iter().filter(|p| self.transistors[p.transistor].kind == kind).collect();
        row.sort_by_key(|p| p.column);
        row
    }

    /// How two neighbours of a row meet, left one first.
    pub fn joint(&self, left: &Placed, right: &Placed) -> Joint {
        let (a, b) = (&self.transistors[left.transistor], &self.transistors[right.transistor]);
        let gap = right.column - left.column;
        if a.right(left.flipped) != b.left(right.flipped) || mixed(a, b) {
            Joint::Break
        } else if gap == contact_gap(a, b) && !self.private(a.right(left.flipped)) {
            Joint::Contact
        } else if gap >= stack_gap(a, b) && gap <= stack_gap(a, b) + STRETCH && self.private(a.right(left.flipped)) {
            Joint::Stack
        } else {
            Joint::Break
        }
    }

    fn private(&self, net: &str) -> bool {
        self.private.iter().any(|n| n == net)
    }

    /// Diffusion breaks in both rows.
    pub fn breaks(&self) -> usize {
        [Kind::Nmos, Kind::Pmos]
            .iter()
            .map(|&kind| {
                let row = self.in_row(kind);
                row.windows(2).filter(|pair| self.joint(pair[0], pair[1]) == Joint::Break).count()
            })
            .sum()
    }

    /// How hard the placement looks to route, lower first: twenty for each
    /// pair of neighbouring gates of one net with another net's gate between
    /// them, which a poly bridge cannot pass, twenty for each wide gate with
    /// no room for a contact over the other row, and one for each
    /// half-column that each net spans over its gates and contacts.
    pub fn score(&self) -> i64 {
        let mut columns: std::collections::BTreeMap<&str, Vec<i64>> = std::collections::BTreeMap::new();
        let mut gates: Vec<(i64, &str)> = Vec::new();
        for p in &self.placed {
            let t = &self.transistors[p.transistor];
            gates.push((p.column, &t.gate));
            columns.entry(&t.gate).or_default().push(p.column);
            for (side, net) in [(-1, t.left(p.flipped)), (1, t.right(p.flipped))] {
                if !self.private(net) {
                    columns.entry(net).or_default().push(p.column + side * t.reach());
                }
            }
        }
        let span: i64 = columns.values().map(|c| c.iter().max().unwrap() - c.iter().min().unwrap()).sum();
        let mut blocked = 0;
        let nets: BTreeSet<&str> = gates.iter().map(|g| g.1).collect();
        for net in nets {
            let mut own: Vec<i64> = gates.iter().filter(|g| g.1 == net).map(|g| g.0).collect();
            own.sort();
            own.dedup();
            for pair in own.windows(2) {
                if gates.iter().any(|g| g.1 != net && g.0 > pair[0] && g.0 < pair[1]) {
                    blocked += 1;
                }
            }
        }
        20 * blocked + span + 20 * self.without_room() as i64
    }

    /// Wide gates with no gate of their net beside them in the other row and
    /// no room for a contact over that row, which all need the middle row.
    pub fn without_room(&self) -> usize {
        self.placed
            .iter()
            .filter(|p| needs_room(&self.transistors[p.transistor]))
            .filter(|p| {
                let a = &self.transistors[p.transistor];
                let others = self.placed.iter().filter(|q| self.transistors[q.transistor].kind != a.kind);
                let partner = others.clone().any(|q| q.column == p.column && self.transistors[q.transistor].gate == a.gate);
                !partner && others.clone().any(|q| (q.column - p.column).abs() <= room_reach(a, &self.transistors[q.transistor]))
            })
            .count()
    }

    /// Column of the contact that two neighbours share: the narrower
    /// device's reach from its gate.
    pub fn contact_column(&self, left: &Placed, right: &Placed) -> i64 {
        let (a, b) = (&self.transistors[left.transistor], &self.transistors[right.transistor]);
        if b.width < a.width {
            right.column - b.reach()
        } else {
            left.column + a.reach()
        }
    }

    /// Where the diffusions of two joined neighbours meet: the shared
    /// contact's centre, or in a stack the middle between equal gates and
    /// poly.7's length past the wider gate otherwise.
    fn meeting(&self, left: &Placed, right: &Placed) -> Option<i64> {
        let (a, b) = (&self.transistors[left.transistor], &self.transistors[right.transistor]);
        match self.joint(left, right) {
            Joint::Break => None,
            Joint::Contact => Some(column_x(self.contact_column(left, right))),
            Joint::Stack if a.width == b.width => Some((column_x(left.column) + column_x(right.column)) / 2),
            Joint::Stack if a.width > b.width => Some(column_x(left.column) + a.length / 2 + tech::POLY_7_DIFF_EXTENSION),
            Joint::Stack => Some(column_x(right.column) - b.length / 2 - tech::POLY_7_DIFF_EXTENSION),
        }
    }

    /// Diffusion rectangle of each placed transistor, in `placed` order.
    pub fn diffusions(&self) -> Vec<Rect> {
        let mut rects = vec![Rect::new(0, 0, 0, 0); self.placed.len()];
        for kind in [Kind::Nmos, Kind::Pmos] {
            let row = self.in_row(kind);
            for (i, placed) in row.iter().enumerate() {
                let t = &self.transistors[placed.transistor];
                let x = column_x(placed.column);
                let reach = column_x(t.reach());
                let x0 = (i > 0).then(|| self.meeting(row[i - 1], placed)).flatten().unwrap_or(x - reach - DIFF_END);
                let x1 = row.get(i + 1).and_then(|next| self.meeting(placed, next)).unwrap_or(x + reach + DIFF_END);
                let (y0, y1) = t.diffusion_y();
                let index = self.placed.iter().position(|p| p == *placed).unwrap();
                rects[index] = Rect::new(x0, y0, x1, y1);
            }
        }
        rects
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Joint {
    Contact,
    Stack,
    Break,
}

/// Fewest breaks a row can have: each connected group of its diffusion graph
/// needs a trail per pair of odd nets, and the groups are laid end to end.
pub fn least_breaks(transistors: &[Transistor], kind: Kind) -> usize {
    // A lowered pfet never shares diffusion with an hvt one, so the two
    // classes make their trails apart
    let trails: usize = [false, true]
        .iter()
        .map(|&lowered| {
            let devices: Vec<&Transistor> = transistors.iter().filter(|t| t.kind == kind && t.lowered == lowered).collect();
            trails(&devices)
        })
        .sum();
    trails.saturating_sub(1)
}

/// Trails that cover every device of one diffusion graph: one for each pair
/// of odd nets in each connected group, and one for a group with none.
fn trails(row: &[&Transistor]) -> usize {
    let nets: Vec<&str> = row.iter().flat_map(|t| [t.drain.as_str(), t.source.as_str()]).collect::<BTreeSet<_>>().into_iter().collect();
    let mut group: Vec<usize> = (0..nets.len()).collect();
    fn find(group: &mut Vec<usize>, i: usize) -> usize {
        if group[i] != i {
            let root = find(group, group[i]);
            group[i] = root;
        }
        group[i]
    }
    let index = |n: &str| nets.iter().position(|m| *m == n).unwrap();
    let mut degree = vec![0usize; nets.len()];
    for t in row {
        let (a, b) = (index(&t.drain), index(&t.source));
        degree[a] += 1;
        degree[b] += 1;
        let (ra, rb) = (find(&mut group, a), find(&mut group, b));
        group[ra] = rb;
    }
    let roots: BTreeSet<usize> = (0..nets.len()).map(|i| find(&mut group, i)).collect();
    roots
        .iter()
        .map(|&root| {
            let odd = (0..nets.len()).filter(|&i| find(&mut group, i) == root && degree[i] % 2 == 1).count();
            (odd / 2).max(1)
        })
        .sum()
}

/// Narrowest width a row could take: its gates at their pitches, its
/// private stacks, its least breaks and its two end contacts. The width
/// search starts here.
pub fn least_sites(transistors: &[Transistor], ports: &[String]) -> i64 {
    let private = private_nodes(transistors, ports);
    let mut sites = 1;
    for kind in [Kind::Nmos, Kind::Pmos] {
        let row: Vec<usize> = (0..transistors.len()).filter(|&i| transistors[i].kind == kind).collect();
        if row.is_empty() {
            continue;
        }
        let reach: i64 = row.iter().map(|&i| 2 * transistors[i].reach()).sum();
        let saved: i64 = private
            .iter()
            .filter(|p| transistors[p.1].kind == kind)
            .map(|p| {
                let (a, b) = (&transistors[p.1], &transistors[p.2]);
                a.reach() + b.reach() - stack_gap(a, b)
            })
            .sum();
        let span = reach - saved + least_breaks(transistors, kind) as i64 * BREAK_COLUMNS;
        while contact_columns(sites).1 - contact_columns(sites).0 < span {
            sites += 1;
        }
    }

    // Every gate net needs a poly contact of its own
    let gate_nets = transistors.iter().map(|t| t.gate.as_str()).collect::<BTreeSet<_>>().len() as i64;
    while pad_capacity(transistors, sites) < gate_nets {
        sites += 1;
    }
    sites
}

/// Most poly contacts a cell of `sites` can hold: the middle row's pads
/// stand three half-columns apart (poly.2 between 0.27 um pads) from the
/// second half-column to the last but one, and the low and high rows add as
/// many where some device is narrow enough for them.
pub fn pad_capacity(transistors: &[Transistor], sites: i64) -> i64 {
    let row = (2 * sites - 4) / 3 + 1;
    let low = transistors.iter().any(|t| t.kind == Kind::Nmos && t.width <= SPLIT_NMOS_WIDTH);
    let high = transistors.iter().any(|t| t.kind == Kind::Pmos && t.width <= SPLIT_PMOS_WIDTH);
    row * (1 + low as i64 + high as i64)
}

/// Placements in the fewest sites from `sites` up, up to `attempts` of them,
/// each with its own gate columns, so that the router can try the next when
/// one fails. The search stops `margin` sites past the first width that has
/// a placement.
pub fn place_from(
    cell: &str,
    transistors: &[Transistor],
    ports: &[String],
    mut sites: i64,
    attempts: usize,
    options: &Options,
) -> Result<Vec<Placement>, PlaceError> {
    // A width the solver gives up on is passed over like one without a
    // placement, since a wider cell is easier to place
    let mut gave_up = Vec::new();
    while sites <= options.max_sites {
        match place(cell, transistors, ports, sites, attempts, options) {
            Ok(found) if !found.is_empty() => return Ok(found),
            Ok(_) => {}
            Err(error) if error.group == "limit" => gave_up.push(sites),
            Err(error) => return Err(error),
        }
        sites += 1;
    }
    let mut message = format!("no placement in {} sites or fewer", options.max_sites);
    if !gave_up.is_empty() {
        message += &format!(", and the solver gave up at {gave_up:?} sites");
    }
    Err(PlaceError { cell: cell.to_string(), group: "width".to_string(), message })
}

/// Placements in exactly `sites` sites, fewest breaks first; empty when the
/// width is too small. Each call gets a fresh z3 context, so that an answer
/// never depends on what the process solved before.
pub fn place(
    cell: &str,
    transistors: &[Transistor],
    ports: &[String],
    sites: i64,
    attempts: usize,
    options: &Options,
) -> Result<Vec<Placement>, PlaceError> {
    z3::with_z3_config(&z3::Config::new(), || place_in_context(cell, transistors, ports, sites, attempts, options))
}

/// z3's work on the last solver of this thread, read by the benchmark.
pub fn work_of(solver: &Solver) -> u64 {
    match solver.get_statistics().value("rlimit count") {
        Some(z3::StatisticsValue::UInt(v)) => v as u64,
        Some(z3::StatisticsValue::Double(v)) => v as u64,
        None => 0,
    }
}

thread_local! {
    /// z3 work summed over every placement and routing solve of this thread.
    pub static WORK: std::cell::Cell<u64> = const { std::cell::Cell::new(0) };
}

pub fn add_work(amount: u64) {
    WORK.with(|w| w.set(w.get() + amount));
}

fn place_in_context(
    cell: &str,
    transistors: &[Transistor],
    ports: &[String],
    sites: i64,
    attempts: usize,
    options: &Options,
) -> Result<Vec<Placement>, PlaceError> {
    let error = |group: &str, message: String| PlaceError { cell: cell.to_string(), group: group.to_string(), message };
    if transistors.is_empty() {
        return Err(error("devices", "no transistors".to_string()));
    }
    let (first, last) = contact_columns(sites);
    let n = transistors.len();
    let private = private_nodes(transistors, ports);
    let is_private = |net: &str| private.iter().any(|p| p.0 == net);

    // Pure booleans, so z3's SAT engine takes the problem
    let solver = Solver::new_for_logic("QF_FD").ok_or_else(|| error("solver", "no QF_FD solver".into()))?;
    let mut params = Params::new();
    params.set_u32("rlimit", options.rlimit);
    params.set_u32("random_seed", options.seed);
    solver.set_params(&params);

    // at[i][c]: the gate of device i stands on half-column c
    let columns: Vec<Vec<i64>> = transistors
        .iter()
        .map(|t| {
            let (mut low, mut high) = (first + t.reach(), last - t.reach());
            if t.lowered {
                low = low.max(lowered_clearance(t.length));
                high = high.min(2 * sites - lowered_clearance(t.length));
            }
            (low..=high).collect()
        })
        .collect();
    if columns.iter().any(|c| c.is_empty()) {
        return Ok(Vec::new());
    }
    let at: Vec<Vec<(i64, Bool)>> = columns
        .iter()
        .enumerate()
        .map(|(i, list)| list.iter().map(|&c| (c, Bool::new_const(format!("at_{i}_{c}")))).collect())
        .collect();
    let var = |i: usize, c: i64| -> Option<&Bool> { at[i].iter().find(|(k, _)| *k == c).map(|(_, b)| b) };
    let flips: Vec<Bool> = (0..n).map(|i| Bool::new_const(format!("flip_{i}"))).collect();
    for list in &at {
        let terms: Vec<(&Bool, i32)> = list.iter().map(|(_, b)| (b, 1)).collect();
        solver.assert(&Bool::pb_eq(&terms, 1));
    }
    // Net on each side of a device for its orientation
    let side_is = |i: usize, right: bool, net: &str| -> Bool {
        let t = &transistors[i];
        let plain = if right { t.right(false) } else { t.left(false) } == net;
        let flipped = if right { t.right(true) } else { t.left(true) } == net;
        match (plain, flipped) {
            (true, true) => Bool::from_bool(true),
            (false, false) => Bool::from_bool(false),
            (true, false) => flips[i].not(),
            (false, true) => flips[i].clone(),
        }
    };

    // Rows: spacing, sharing and breaks
    let between = |i: usize, j: usize, ci: i64, cj: i64| -> Vec<Bool> {
        (0..n)
            .filter(|&k| k != i && k != j && transistors[k].kind == transistors[i].kind)
            .flat_map(|k| at[k].iter().filter(|(c, _)| *c > ci && *c < cj).map(|(_, b)| b.clone()).collect::<Vec<_>>())
            .collect()
    };
    let filled = |i: usize, j: usize, ci: i64, cj: i64| -> Bool {
        let list = between(i, j, ci, cj);
        if list.is_empty() { Bool::from_bool(false) } else { Bool::or(&list) }
    };
    let mut joined: Vec<Vec<Bool>> = vec![Vec::new(); 2];
    for i in 0..n {
        for j in 0..n {
            if i == j || transistors[i].kind != transistors[j].kind {
                continue;
            }
            let (a, b) = (&transistors[i], &transistors[j]);
            let reaches = a.reach() + b.reach();
            let contact = contact_gap(a, b);
            // A lowered pfet and an hvt one never share diffusion, and their
            // gates keep hvtp.3 and hvtp.4 apart
            let shared = !mixed(a, b);
            let least = if shared { contact } else { contact.max(threshold_pitch(a, b)) };
            let stack = private
                .iter()
                .find(|p| shared && ((p.1 == i && p.2 == j) || (p.1 == j && p.2 == i)))
                .map(|p| (p.0.clone(), stack_gap(a, b)));
            let row = if a.kind == Kind::Nmos { 0 } else { 1 };
            // i left of j
            for (ci, xi) in &at[i] {
                for (cj, xj) in &at[j] {
                    let gap = cj - ci;
                    // Each unordered pair is seen in both orders; a shared
                    // column is refused in the first
                    if gap < 0 || (gap == 0 && i > j) {
                        continue;
                    }
                    let both = Bool::and(&[xi, xj]);
                    if let Some((node, pitch)) = &stack {
                        // A private node's two devices stand side by side,
                        // their diffusion stretched a little where that helps
                        if gap >= *pitch && gap <= pitch + STRETCH {
                            let between = between(i, j, *ci, *cj);
                            let mut facing = vec![side_is(i, true, node), side_is(j, false, node)];
                            if !between.is_empty() {
                                facing.push(Bool::or(&between).not());
                            }
                            solver.assert(&both.implies(&Bool::and(&facing)));
                            joined[row].push(both);
                        } else {
                            solver.assert(&both.not());
                        }
                        continue;
                    }
                    if gap < least {
                        // Overlapping, or too close for the step between widths
                        solver.assert(&both.not());
                    } else if gap == contact && shared {
                        // A shared contact carries one net
                        let nets: BTreeSet<&str> = [a.drain.as_str(), a.source.as_str()].into_iter().collect();
                        let agree: Vec<Bool> = nets
                            .iter()
                            .filter(|net| !is_private(net))
                            .map(|net| Bool::and(&[side_is(i, true, net), side_is(j, false, net)]))
                            .collect();
                        let agree = if agree.is_empty() { Bool::from_bool(false) } else { Bool::or(&agree) };
                        solver.assert(&both.implies(&agree));
                        joined[row].push(both);
                    } else if gap < reaches + BREAK_COLUMNS {
                        // Too close for a break, so a third device stands between
                        solver.assert(&both.implies(&filled(i, j, *ci, *cj)));
                    }
                }
            }
        }
    }

    // Columns shared by the two rows, and gates one half-column apart
    for i in (0..n).filter(|&i| transistors[i].kind == Kind::Nmos) {
        for j in (0..n).filter(|&j| transistors[j].kind == Kind::Pmos) {
            let (a, b) = (&transistors[i], &transistors[j]);
            let refused: Vec<i64> = options.refused.iter().filter(|r| r.0 == i && r.1 == j).map(|r| r.2).collect();
            for (c, x) in &at[i] {
                for offset in -1..=1 {
                    let Some(y) = var(j, c + offset) else { continue };
                    let allowed = a.gate == b.gate || offset != 0 || split_allowed(a, b);
                    if !allowed || refused.contains(&offset) {
                        solver.assert(&Bool::and(&[x, y]).not());
                    }
                }
                for &offset in refused.iter().filter(|o| o.abs() > 1) {
                    if let Some(y) = var(j, c + offset) {
                        solver.assert(&Bool::and(&[x, y]).not());
                    }
                }
            }
        }
    }

    // Lowered pfets stand at the right end of the pmos row, so that a wider
    // one grows the cell outwards rather than pushing the hvt pfets apart
    for i in (0..n).filter(|&i| transistors[i].lowered) {
        for j in (0..n).filter(|&j| transistors[j].kind == Kind::Pmos && !transistors[j].lowered) {
            for (ci, xi) in &at[i] {
                for (cj, xj) in &at[j] {
                    if cj > ci {
                        solver.assert(&Bool::and(&[xi, xj]).not());
                    }
                }
            }
        }
    }

    // Identical devices stand in the order of their names
    for i in 0..n {
        for j in (i + 1)..n {
            let (a, b) = (&transistors[i], &transistors[j]);
            let same_ends = (a.drain == b.drain && a.source == b.source) || (a.drain == b.source && a.source == b.drain);
            if a.kind == b.kind && a.gate == b.gate && a.width == b.width && a.length == b.length && a.model == b.model && same_ends {
                for (ci, xi) in &at[i] {
                    for (cj, xj) in &at[j] {
                        if cj <= ci {
                            solver.assert(&Bool::and(&[xi, xj]).not());
                        }
                    }
                }
            }
        }
    }

    // A cell shifted right within its width is the same cell: some contact
    // stands on the first column.
    let leftmost: Vec<Bool> = (0..n).filter_map(|i| var(i, first + transistors[i].reach()).cloned()).collect();
    solver.assert(&Bool::or(&leftmost));

    // N and P gates of one net in one column share a stripe and a poly
    // contact, which the channel has few of
    let mut aligned = Vec::new();
    let mut most_aligned = 0i32;
    let gate_nets: BTreeSet<&str> = transistors.iter().map(|t| t.gate.as_str()).collect();
    for net in gate_nets {
        let nmos: Vec<usize> = (0..n).filter(|&i| transistors[i].kind == Kind::Nmos && transistors[i].gate == net).collect();
        let pmos: Vec<usize> = (0..n).filter(|&j| transistors[j].kind == Kind::Pmos && transistors[j].gate == net).collect();
        most_aligned += nmos.len().min(pmos.len()) as i32;
        for &i in &nmos {
            for &j in &pmos {
                let same: Vec<Bool> = at[i].iter().filter_map(|(c, x)| var(j, *c).map(|y| Bool::and(&[x, y]))).collect();
                if !same.is_empty() {
                    aligned.push(Bool::or(&same));
                }
            }
        }
    }

    // A gate too wide for the low or high contact row, with no gate of its
    // net beside it in the other row, has room for its poly contact over
    // the other row where that row's diffusion keeps clear: licon.14 and,
    // over the pmos row, psdm's notch (doc/generator.rst, Placement).
    let wide: Vec<usize> = (0..n).filter(|&i| needs_room(&transistors[i])).collect();
    let room: Vec<Bool> = wide.iter().map(|&i| Bool::new_const(format!("room_{i}"))).collect();
    for (k, &i) in wide.iter().enumerate() {
        let a = &transistors[i];
        for (c, x) in &at[i] {
            let partner: Vec<Bool> = (0..n)
                .filter(|&j| transistors[j].kind != a.kind && transistors[j].gate == a.gate)
                .filter_map(|j| var(j, *c).cloned())
                .collect();
            for j in (0..n).filter(|&j| transistors[j].kind != a.kind) {
                let reach = room_reach(a, &transistors[j]);
                for (cj, y) in &at[j] {
                    if (cj - c).abs() > reach {
                        continue;
                    }
                    let mut clause = vec![room[k].not(), x.not(), y.not()];
                    clause.extend(partner.iter().cloned());
                    solver.assert(&Bool::or(&clause));
                }
            }
        }
    }
    let most_room = wide.len() as i32;

    // Fewest breaks and most shared gate columns first: each row holds at
    // least its device count less one joins less its least breaks, and the
    // bounds are eased a step at a time until answers exist.
    let rows = [Kind::Nmos, Kind::Pmos];
    let count = |kind: Kind| transistors.iter().filter(|t| t.kind == kind).count() as i32;
    let least = [least_breaks(transistors, Kind::Nmos), least_breaks(transistors, Kind::Pmos)];
    let mut found: Vec<Placement> = Vec::new();
    let mut seen = BTreeSet::new();
    let steps: Vec<(i32, i32)> = (0..=EASING).flat_map(|total| (0..=total).map(move |breaks| (breaks, total - breaks))).collect();
    // Placements with room for every wide gate's contact come first, then
    // with one, two and three gates fewer, then any
    let rooms: Vec<Option<i32>> =
        (0..=ROOM_EASING).map(|less| most_room - less).filter(|&r| r > 0).map(Some).chain([None]).collect();
    let wanted = attempts * CANDIDATES;
    let rounds = rooms.iter().flat_map(|r| steps.iter().map(move |s| (*r, *s)));
    for (step, (least_room, (extra, unaligned))) in rounds.enumerate() {
        if found.len() >= wanted {
            break;
        }
        let bound = Bool::new_const(format!("bound_{step}"));
        if let Some(need) = least_room {
            let terms: Vec<(&Bool, i32)> = room.iter().map(|b| (b, 1)).collect();
            solver.assert(&bound.implies(&Bool::pb_ge(&terms, need)));
        }
        for (row, kind) in rows.iter().enumerate() {
            let need = count(*kind) - 1 - least[row] as i32 - extra;
            if need > 0 {
                let terms: Vec<(&Bool, i32)> = joined[row].iter().map(|b| (b, 1)).collect();
                solver.assert(&bound.implies(&Bool::pb_ge(&terms, need)));
            }
        }
        let need = most_aligned - unaligned;
        if need > 0 {
            let terms: Vec<(&Bool, i32)> = aligned.iter().map(|b| (b, 1)).collect();
            solver.assert(&bound.implies(&Bool::pb_ge(&terms, need)));
        }
        while found.len() < wanted {
            match solver.check_assumptions(&[bound.clone()]) {
                SatResult::Sat => {}
                SatResult::Unsat => break,
                SatResult::Unknown => {
                    add_work(work_of(&solver));
                    let reason = solver.get_reason_unknown().unwrap_or_default();
                    return Err(error("limit", format!("solver gave up in {sites} sites: {reason}")));
                }
            }
            let model = solver.get_model().ok_or_else(|| error("model", "no model".to_string()))?;
            let is_true = |b: &Bool| model.eval(b, true).and_then(|v| v.as_bool()).unwrap_or(false);
            let mut placed = Vec::new();
            for i in 0..n {
                let column = at[i].iter().find(|(_, b)| is_true(b)).map(|(c, _)| *c).ok_or_else(|| error("model", "column".into()))?;
                placed.push(Placed { transistor: i, column, flipped: is_true(&flips[i]) });
            }
            // Block these gate columns whatever the orientations
            let same: Vec<Bool> = placed.iter().map(|p| var(p.transistor, p.column).unwrap().clone()).collect();
            solver.assert(&Bool::and(&same).not());
            let key: Vec<i64> = placed.iter().map(|p| p.column).collect();
            if seen.insert(key) {
                found.push(Placement { sites, transistors: transistors.to_vec(), placed, private: private.iter().map(|p| p.0.clone()).collect() });
            }
        }
    }
    add_work(work_of(&solver));
    // The easiest-looking first; the sort is stable, so ties keep the
    // solver's order
    found.sort_by_key(|p| p.score());
    found.truncate(attempts);
    Ok(found)
}
