//! Cell routing on a grid of li1 and met1 nodes, solved with z3.
//!
//! Every piece of wire the router may draw is an atom with a fixed rectangle.
//! z3 gives each atom at most one net. Spacing is kept by forbidding pairs of
//! atoms that would sit too close, unless a third atom of the same net fills
//! the gap between them, so a routed cell is clean in li1, poly, mcon and met1
//! by construction. Connectivity is added lazily: z3's SAT engine answers,
//! and every piece of a net that holds some of its terminals but not all of
//! them is told to reach across its own boundary in the next answer.

use std::collections::{BTreeMap, BTreeSet, HashMap};

use z3::ast::Bool;
use z3::{Model, Params, SatResult, Solver};

use crate::layout::{Layer, Rect};
use crate::place::Placement;
use crate::schematic::Kind;
use crate::tech::{self, column_x, ROWS};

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
    PadLi1(i64, PadStyle),
    Met1Node(i64, usize),
    Met1Pad(i64, usize),
    Met1Edge(i64, usize, i64, usize),
    Mcon(i64, usize),
    PadPoly(i64),
    Jog(i64, i64),
    Bridge(i64, i64),
    Stripe(i64),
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

/// A diffusion contact column and the licon rows its net has taken.
#[derive(Clone, Debug, PartialEq)]
pub struct Contact {
    pub column: i64,
    pub kind: Kind,
    pub net: usize,
    /// Licon centres that fit the diffusion, from the rail inwards
    pub licon_y: Vec<i64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pad {
    pub gate_column: i64,
    pub pad_column: i64,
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

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
enum Vertex {
    Li1(i64, usize),
    Met1(i64, usize),
    Gate(i64),
    Pin(usize),
    Rail(usize),
}

struct Link {
    from: Vertex,
    to: Vertex,
    /// Layer of a wire link; None for contacts, pads and pins
    layer: Option<Layer>,
    /// Variable per net that says the link is in use
    uses: Vec<Option<Bool>>,
}

const MET1_WIRE: i64 = 140;
const MET1_PAD: (i64, i64) = (290, 230);
const WIDE_PAD: (i64, i64) = (330, 170);
const TALL_PAD: (i64, i64) = (170, 330);
const POLY_PAD: (i64, i64) = (270, 330);
const JOG_HEIGHT: i64 = 150;

/// Geometry of one gate column in the channel.
struct GateColumn {
    column: i64,
    net: usize,
    length: i64,
    nmos: Option<i64>,
    pmos: Option<i64>,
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
    gates: Vec<GateColumn>,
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

/// Contact columns and gate columns of a placement.
pub fn problem(cell: &str, placement: &Placement, ports: &[String]) -> Result<Problem, RouteError> {
    let error = |group: &str, message: String| RouteError { cell: cell.to_string(), group: group.into(), message };
    let mut nets = Vec::new();
    for port in ports {
        if port != "VPB" && port != "VNB" {
            net_index(&mut nets, port);
        }
    }

    // Contacts, with the licons that fit the narrower neighbour
    let mut contacts: BTreeMap<(i64, bool), (usize, i64)> = BTreeMap::new();
    for kind in [Kind::Nmos, Kind::Pmos] {
        for placed in placement.in_row(kind) {
            let transistor = &placement.transistors[placed.transistor];
            let ends = [
                (2 * placed.slot, transistor.left(placed.flipped)),
                (2 * placed.slot + 2, transistor.right(placed.flipped)),
            ];
            for (column, net_name) in ends {
                let net = net_index(&mut nets, net_name);
                let key = (column, kind == Kind::Pmos);
                let entry = contacts.entry(key).or_insert((net, transistor.width));
                if entry.0 != net {
                    return Err(error("contacts", format!("nets {} and {} share column {column}", nets[entry.0], net_name)));
                }
                entry.1 = entry.1.min(transistor.width);
            }
        }
    }
    let contacts: Vec<Contact> = contacts
        .into_iter()
        .map(|((column, pmos), (net, width))| {
            let licon_y: Vec<i64> = if pmos {
                let bottom = tech::PDIFF_Y.1 - width;
                tech::PMOS_LICON_Y
                    .iter()
                    .copied()
                    .filter(|y| y - tech::LICON_1_SIZE / 2 - tech::LICON_5A_DIFF_ENCLOSURE >= bottom)
                    .collect()
            } else {
                let top = tech::NDIFF_Y.0 + width;
                tech::NMOS_LICON_Y
                    .iter()
                    .copied()
                    .filter(|y| y + tech::LICON_1_SIZE / 2 + tech::LICON_5A_DIFF_ENCLOSURE <= top)
                    .collect()
            };
            Contact { column, kind: if pmos { Kind::Pmos } else { Kind::Nmos }, net, licon_y }
        })
        .collect();
    if let Some(contact) = contacts.iter().find(|c| c.licon_y.is_empty()) {
        return Err(error("contacts", format!("no licon fits the diffusion at column {}", contact.column)));
    }

    // Gate columns
    let mut gates: BTreeMap<i64, GateColumn> = BTreeMap::new();
    for placed in &placement.placed {
        let transistor = &placement.transistors[placed.transistor];
        let column = 2 * placed.slot + 1;
        let net = net_index(&mut nets, &transistor.gate);
        let gate = gates.entry(column).or_insert(GateColumn { column, net, length: 0, nmos: None, pmos: None });
        if gate.net != net {
            return Err(error("gates", format!("column {column} carries two gate nets")));
        }
        gate.length = gate.length.max(transistor.length);
        match transistor.kind {
            Kind::Nmos => gate.nmos = Some(transistor.width),
            Kind::Pmos => gate.pmos = Some(transistor.width),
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
        gates: gates.into_values().collect(),
    })
}

fn node_rect(layer: Layer, column: i64, row: usize) -> Rect {
    let (w, h) = if layer == Layer::Met1 { (MET1_WIRE, MET1_WIRE) } else { (tech::LI_1_WIDTH, tech::LI_1_WIDTH) };
    Rect::centred(column_x(column), ROWS[row], w, h)
}

fn pad_li1_rect(column: i64, style: PadStyle) -> Rect {
    let (w, h) = if style == PadStyle::Wide { WIDE_PAD } else { TALL_PAD };
    Rect::centred(column_x(column), tech::POLY_LICON_Y, w, h)
}

pub fn poly_pad_rect(column: i64) -> Rect {
    Rect::centred(column_x(column), tech::POLY_LICON_Y, POLY_PAD.0, POLY_PAD.1)
}

pub fn jog_rect(gate: i64, pad: i64) -> Rect {
    let (a, b) = (column_x(gate.min(pad)), column_x(gate.max(pad)));
    Rect::new(a - tech::POLY_1A_WIDTH / 2, tech::POLY_LICON_Y - JOG_HEIGHT / 2, b + tech::POLY_1A_WIDTH / 2, tech::POLY_LICON_Y + JOG_HEIGHT / 2)
}

/// The li1 that carries a contact's licons beyond its node: down towards the
/// ground rail for nmos, up towards the supply rail for pmos.
fn contact_tail(contact: &Contact) -> Rect {
    let x = column_x(contact.column);
    let half = tech::LI_1_WIDTH / 2;
    match contact.kind {
        Kind::Nmos => {
            let bottom = contact.licon_y[0] - tech::LICON_1_SIZE / 2 - tech::LI_5_ENCLOSURE;
            Rect::new(x - half, bottom, x + half, ROWS[tech::NMOS_ROWS[0]])
        }
        Kind::Pmos => {
            let top = contact.licon_y[0] + tech::LICON_1_SIZE / 2 + tech::LI_5_ENCLOSURE;
            Rect::new(x - half, ROWS[tech::PMOS_ROWS[0]], x + half, top)
        }
    }
}

/// Row of the node that holds each licon of a contact.
fn contact_rows(contact: &Contact) -> Vec<usize> {
    let rows: &[usize] = if contact.kind == Kind::Nmos { &tech::NMOS_ROWS } else { &tech::PMOS_ROWS };
    rows[..contact.licon_y.len()].to_vec()
}

pub fn stripe_rect(gate_column: i64, length: i64, nmos: Option<i64>, pmos: Option<i64>) -> Rect {
    let x = column_x(gate_column);
    let bottom = match nmos {
        Some(_) => tech::NDIFF_Y.0 - tech::POLY_8_ENDCAP,
        None => poly_pad_rect(gate_column).y0,
    };
    let top = match pmos {
        Some(_) => tech::PDIFF_Y.1 + tech::POLY_8_ENDCAP,
        None => poly_pad_rect(gate_column).y1,
    };
    Rect::new(x - length / 2, bottom, x + length / 2, top)
}

fn inside(problem: &Problem, layer: Layer, rect: &Rect) -> bool {
    let clearance = tech::side_clearance(layer);
    rect.x0 >= clearance && rect.x1 <= problem.width - clearance
}

/// Builds the atom list.
fn atoms(problem: &Problem) -> Vec<Atom> {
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
    for gate in &problem.gates {
        push(&mut list, AtomKind::Stripe(gate.column), Layer::Poly, stripe_rect(gate.column, gate.length, gate.nmos, gate.pmos), Some(gate.net));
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
        if h % 2 == 0 {
            let x = column_x(h);
            let half = tech::LI_1_WIDTH / 2;
            if low.is_some() {
                push(&mut list, AtomKind::RailEdge(h, false), Layer::Li1, Rect::new(x - half, 0, x + half, ROWS[0]), None);
            }
            if high.is_some() {
                push(&mut list, AtomKind::RailEdge(h, true), Layer::Li1, Rect::new(x - half, ROWS[ROWS.len() - 1], x + half, tech::ROW_HEIGHT), None);
            }
        }
    }

    // Poly pads and jogs
    for h in columns.clone() {
        push(&mut list, AtomKind::PadPoly(h), Layer::Poly, poly_pad_rect(h), None);
        for style in [PadStyle::Wide, PadStyle::Tall] {
            push(&mut list, AtomKind::PadLi1(h, style), Layer::Li1, pad_li1_rect(h, style), None);
        }
    }
    for gate in &problem.gates {
        for offset in [-4, -3, -2, -1, 1, 2, 3, 4] {
            let pad = gate.column + offset;
            if pad >= 1 && pad < problem.columns {
                push(&mut list, AtomKind::Jog(gate.column, pad), Layer::Poly, jog_rect(gate.column, pad), None);
            }
        }
        for other in problem.gates.iter().filter(|g| g.column > gate.column && g.net == gate.net) {
            push(&mut list, AtomKind::Bridge(gate.column, other.column), Layer::Poly, jog_rect(gate.column, other.column), None);
        }
    }
    list
}

/// Routes a placement; None when z3 proves it cannot be routed. Each call
/// gets a fresh z3 context, like a placement.
pub fn route(problem: &Problem, options: &Options) -> Result<Option<Routing>, RouteError> {
    z3::with_z3_config(&z3::Config::new(), || route_in_context(problem, options))
}

fn route_in_context(problem: &Problem, options: &Options) -> Result<Option<Routing>, RouteError> {
    let error = |group: &str, message: String| RouteError { cell: problem.cell.clone(), group: group.into(), message };
    let nets = problem.nets.len();
    let atoms = atoms(problem);
    let index: HashMap<AtomKind, usize> = atoms.iter().enumerate().map(|(i, a)| (a.kind, i)).collect();

    // Pure booleans and cardinalities, so z3's SAT engine takes the problem
    let solver = Solver::new_for_logic("QF_FD").ok_or_else(|| error("solver", "no QF_FD solver".into()))?;
    let mut params = Params::new();
    params.set_u32("rlimit", options.rlimit);
    params.set_u32("random_seed", options.seed);
    solver.set_params(&params);
    let mut costs: Vec<(Bool, i32)> = Vec::new();

    // Each net stays within a few columns of its own terminals, and the rails
    // take only their rail edges and their own contacts.
    let window: Vec<(i64, i64)> = (0..nets)
        .map(|net| {
            let columns: Vec<i64> = problem
                .contacts
                .iter()
                .filter(|c| c.net == net)
                .map(|c| c.column)
                .chain(problem.gates.iter().filter(|g| g.net == net).map(|g| g.column))
                .collect();
            let low = columns.iter().min().copied().unwrap_or(0);
            let high = columns.iter().max().copied().unwrap_or(problem.columns);
            (low - WINDOW, high + WINDOW)
        })
        .collect();
    let contact_nodes_of: Vec<BTreeSet<(i64, usize)>> = (0..nets).map(|net| contact_nodes(problem, net)).collect();
    let supply = |net: usize| Some(net) == problem.supply_low || Some(net) == problem.supply_high;
    let allowed = |atom: &Atom, net: usize| -> bool {
        if let Some(owner) = atom.fixed {
            return owner == net;
        }
        let centre = (atom.rect.x0 + atom.rect.x1) / 2;
        let (low, high) = window[net];
        if centre < column_x(low) || centre > column_x(high) {
            return false;
        }
        match atom.kind {
            AtomKind::RailEdge(_, top) => Some(net) == if top { problem.supply_high } else { problem.supply_low },
            AtomKind::Jog(gate, _) | AtomKind::Bridge(gate, _) => problem.gates.iter().any(|g| g.column == gate && g.net == net),
            AtomKind::PadPoly(_) | AtomKind::PadLi1(..) => problem.gates.iter().any(|g| g.net == net),
            AtomKind::Li1Node(h, r) if supply(net) => contact_nodes_of[net].contains(&(h, r)),
            AtomKind::Li1Edge(a, r, b, t) if supply(net) => {
                a == b && contact_nodes_of[net].contains(&(a, r)) && contact_nodes_of[net].contains(&(b, t))
            }
            _ => !supply(net),
        }
    };
    let vars: Vec<Vec<Option<Bool>>> = atoms
        .iter()
        .enumerate()
        .map(|(i, atom)| {
            (0..nets)
                .map(|net| {
                    if !allowed(atom, net) {
                        None
                    } else if atom.fixed.is_some() {
                        Some(Bool::from_bool(true))
                    } else {
                        Some(Bool::new_const(format!("a{i}_n{net}")))
                    }
                })
                .collect()
        })
        .collect();
    let used: Vec<Bool> = vars
        .iter()
        .map(|per_net| {
            let list: Vec<&Bool> = per_net.iter().flatten().collect();
            if list.is_empty() { Bool::from_bool(false) } else { Bool::or(&list) }
        })
        .collect();
    let var = |kind: &AtomKind, net: usize| -> Option<Bool> { index.get(kind).and_then(|&i| vars[i][net].clone()) };
    let falsity = Bool::from_bool(false);

    // One net per atom
    for per_net in &vars {
        let list: Vec<(&Bool, i32)> = per_net.iter().flatten().map(|b| (b, 1)).collect();
        if list.len() > 1 {
            solver.assert(&Bool::pb_le(&list, 1));
        }
    }

    // Edges, mcons and rail edges need their nodes
    for (i, atom) in atoms.iter().enumerate() {
        for net in 0..nets {
            let Some(v) = &vars[i][net] else { continue };
            let needs: Vec<AtomKind> = match atom.kind {
                AtomKind::Li1Edge(a, r, b, s) => vec![AtomKind::Li1Node(a, r), AtomKind::Li1Node(b, s)],
                AtomKind::Met1Edge(a, r, b, s) => vec![AtomKind::Met1Node(a, r), AtomKind::Met1Node(b, s)],
                AtomKind::Mcon(h, r) => vec![AtomKind::Li1Node(h, r), AtomKind::Met1Node(h, r), AtomKind::Met1Pad(h, r)],
                AtomKind::Met1Pad(h, r) => vec![AtomKind::Mcon(h, r)],
                AtomKind::RailEdge(h, top) => vec![AtomKind::Li1Node(h, if top { ROWS.len() - 1 } else { 0 })],
                _ => vec![],
            };
            for need in needs {
                match var(&need, net) {
                    Some(n) => solver.assert(&v.implies(&n)),
                    None => solver.assert(&v.not()),
                }
            }
        }
    }

    // Contacts own their first node
    let mut first_nodes = BTreeSet::new();
    for contact in &problem.contacts {
        let rows = contact_rows(contact);
        let first = AtomKind::Li1Node(contact.column, rows[0]);
        match var(&first, contact.net) {
            Some(v) => solver.assert(&v),
            None => return Err(error("contacts", format!("column {} has no node", contact.column))),
        }
        first_nodes.insert(first);

        // Further licons when the net takes the node above and the edge to it
        for pair in rows.windows(2) {
            let (a, b) = (pair[0].min(pair[1]), pair[0].max(pair[1]));
            if let Some(edge) = var(&AtomKind::Li1Edge(contact.column, a, contact.column, b), contact.net) {
                costs.push((edge.not(), 2));
            }
        }
    }

    // Pads: one per gate column, each pad and jog explained by a choice
    let mut pad_choices: Vec<(i64, i64, PadStyle, usize, Bool)> = Vec::new();
    for gate in &problem.gates {
        let mut choices = Vec::new();
        for offset in [-4i64, -3, -2, -1, 0, 1, 2, 3, 4] {
            let pad = gate.column + offset;
            if !index.contains_key(&AtomKind::PadPoly(pad)) {
                continue;
            }
            if offset != 0 && !index.contains_key(&AtomKind::Jog(gate.column, pad)) {
                continue;
            }
            for style in [PadStyle::Wide, PadStyle::Tall] {
                let Some(li1) = var(&AtomKind::PadLi1(pad, style), gate.net) else { continue };
                let Some(node) = var(&AtomKind::Li1Node(pad, tech::CHANNEL_ROW), gate.net) else { continue };
                let poly = var(&AtomKind::PadPoly(pad), gate.net).unwrap();
                let choice = Bool::new_const(format!("pad_g{}_p{}_{:?}", gate.column, pad, style));
                let mut parts = vec![li1, node, poly];
                if offset != 0 {
                    parts.push(var(&AtomKind::Jog(gate.column, pad), gate.net).unwrap());
                    costs.push((choice.clone(), 4));
                }
                solver.assert(&choice.implies(&Bool::and(&parts)));
                choices.push(choice.clone());
                pad_choices.push((gate.column, pad, style, gate.net, choice));
            }
        }
        if !choices.is_empty() {
            let list: Vec<(&Bool, i32)> = choices.iter().map(|b| (b, 1)).collect();
            solver.assert(&Bool::pb_le(&list, 1));
        }
    }
    for (i, atom) in atoms.iter().enumerate() {
        for net in 0..nets {
            let Some(v) = &vars[i][net] else { continue };
            let explained: Vec<&Bool> = match atom.kind {
                AtomKind::PadPoly(p) => pad_choices.iter().filter(|c| c.1 == p && c.3 == net).map(|c| &c.4).collect(),
                AtomKind::PadLi1(p, s) => pad_choices.iter().filter(|c| c.1 == p && c.2 == s && c.3 == net).map(|c| &c.4).collect(),
                AtomKind::Jog(g, p) => pad_choices.iter().filter(|c| c.0 == g && c.1 == p && c.3 == net).map(|c| &c.4).collect(),
                _ => continue,
            };
            if explained.is_empty() {
                solver.assert(&v.not());
            } else {
                solver.assert(&v.implies(&Bool::or(&explained)));
            }
        }
    }

    // Spacing between atoms of one layer
    let by_layer: BTreeMap<Layer, Vec<usize>> = atoms.iter().enumerate().fold(BTreeMap::new(), |mut map, (i, a)| {
        map.entry(a.layer).or_default().push(i);
        map
    });
    for (layer, members) in &by_layer {
        let space = tech::min_space(*layer);
        for (k, &a) in members.iter().enumerate() {
            for &b in &members[k + 1..] {
                let (ra, rb) = (atoms[a].rect, atoms[b].rect);
                let (dx, dy) = ra.gaps(&rb);
                if dx * dx + dy * dy >= space * space {
                    continue;
                }
                if atoms[a].fixed.is_some() && atoms[b].fixed.is_some() {
                    continue;
                }
                let touching = ra.touches(&rb);
                let region = gap_region(&ra, &rb);
                for net in 0..nets {
                    for (x, y) in [(a, b), (b, a)] {
                        let Some(vx) = &vars[x][net] else { continue };
                        let same = vars[y][net].clone().unwrap_or(falsity.clone());
                        if touching {
                            // Touching atoms belong to one net
                            solver.assert(&Bool::and(&[vx, &used[y]]).implies(&same));
                        } else {
                            let covers: Vec<Bool> = members
                                .iter()
                                .filter(|&&c| c != a && c != b && atoms[c].rect.contains(&region))
                                .filter_map(|&c| vars[c][net].clone())
                                .collect();
                            let cover = if covers.is_empty() { falsity.clone() } else { Bool::or(&covers) };
                            solver.assert(&Bool::and(&[vx, &used[y]]).implies(&Bool::and(&[&same, &cover])));
                        }
                    }
                }
            }
        }
    }

    // Stray nodes: a free li1 node needs a wire, a met1 node needs a met1 wire
    for (i, atom) in atoms.iter().enumerate() {
        let (column, row, layer) = match atom.kind {
            AtomKind::Li1Node(h, r) => (h, r, Layer::Li1),
            AtomKind::Met1Node(h, r) => (h, r, Layer::Met1),
            _ => continue,
        };
        if first_nodes.contains(&atom.kind) {
            continue;
        }
        for net in 0..nets {
            let Some(v) = &vars[i][net] else { continue };
            let mut support: Vec<Bool> = Vec::new();
            for other in &atoms {
                let touches_node = match (other.kind, layer) {
                    (AtomKind::Li1Edge(a, r, b, s), Layer::Li1) | (AtomKind::Met1Edge(a, r, b, s), Layer::Met1) => {
                        (a, r) == (column, row) || (b, s) == (column, row)
                    }
                    (AtomKind::RailEdge(h, top), Layer::Li1) => h == column && row == if top { ROWS.len() - 1 } else { 0 },
                    (AtomKind::PadLi1(p, _), Layer::Li1) => p == column && row == tech::CHANNEL_ROW,
                    _ => false,
                };
                if touches_node {
                    if let Some(s) = var(&other.kind, net) {
                        support.push(s);
                    }
                }
            }
            if support.is_empty() {
                solver.assert(&v.not());
            } else {
                solver.assert(&v.implies(&Bool::or(&support)));
            }
        }
    }

    // Graph of links for connectivity
    let mut links: Vec<Link> = Vec::new();
    for atom in &atoms {
        let (from, to, wire_layer) = match atom.kind {
            AtomKind::Li1Edge(a, r, b, s) => (Vertex::Li1(a, r), Vertex::Li1(b, s), Some(Layer::Li1)),
            AtomKind::Met1Edge(a, r, b, s) => (Vertex::Met1(a, r), Vertex::Met1(b, s), Some(Layer::Met1)),
            AtomKind::Mcon(h, r) => (Vertex::Li1(h, r), Vertex::Met1(h, r), None),
            AtomKind::RailEdge(h, top) => {
                let net = if top { problem.supply_high } else { problem.supply_low };
                (Vertex::Rail(net.unwrap()), Vertex::Li1(h, if top { ROWS.len() - 1 } else { 0 }), None)
            }
            _ => continue,
        };
        let uses = (0..nets).map(|net| var(&atom.kind, net)).collect();
        links.push(Link { from, to, layer: wire_layer, uses });
    }
    for atom in &atoms {
        if let AtomKind::Bridge(a, b) = atom.kind {
            let uses = (0..nets).map(|net| var(&atom.kind, net)).collect();
            links.push(Link { from: Vertex::Gate(a), to: Vertex::Gate(b), layer: None, uses });
        }
    }
    for (gate, pad, _, net, choice) in &pad_choices {
        let mut uses = vec![None; nets];
        uses[*net] = Some(choice.clone());
        links.push(Link { from: Vertex::Gate(*gate), to: Vertex::Li1(*pad, tech::CHANNEL_ROW), layer: None, uses });
    }
    let mut pin_choices: Vec<(usize, i64, usize, Bool)> = Vec::new();
    for &port in &problem.ports {
        let mut choices = Vec::new();
        for h in (1..problem.columns).filter(|h| h % 2 == 1) {
            for row in 0..ROWS.len() {
                let Some(node) = var(&AtomKind::Li1Node(h, row), port) else { continue };
                let choice = Bool::new_const(format!("pin_n{port}_h{h}_r{row}"));
                solver.assert(&choice.implies(&node));

                // Room for a router's mcon and met1 pad over the pin. Met1 of the
                // pin's own net is kept away too, since the LEF lists it as OBS.
                let access = Rect::centred(column_x(h), ROWS[row], MET1_PAD.0, MET1_PAD.1);
                for (i, atom) in atoms.iter().enumerate() {
                    if atom.layer != Layer::Met1 || atom.fixed.is_some() {
                        continue;
                    }
                    let (dx, dy) = atom.rect.gaps(&access);
                    if dx * dx + dy * dy < tech::M1_2_SPACE * tech::M1_2_SPACE {
                        solver.assert(&choice.implies(&used[i].not()));
                    }
                }
                if row != tech::CHANNEL_ROW {
                    costs.push((choice.clone(), 1));
                }
                let mut uses = vec![None; nets];
                uses[port] = Some(choice.clone());
                links.push(Link { from: Vertex::Pin(port), to: Vertex::Li1(h, row), layer: None, uses });
                choices.push(choice.clone());
                pin_choices.push((port, h, row, choice));
            }
        }
        let list: Vec<(&Bool, i32)> = choices.iter().map(|b| (b, 1)).collect();
        solver.assert(&Bool::pb_eq(&list, 1));
    }

    // Terminals of each net; the first is the root
    let mut terminals: Vec<Vec<Vertex>> = vec![Vec::new(); nets];
    for (net, list) in terminals.iter_mut().enumerate() {
        if Some(net) == problem.supply_low || Some(net) == problem.supply_high {
            list.push(Vertex::Rail(net));
        }
        if problem.ports.contains(&net) {
            list.push(Vertex::Pin(net));
        }
        for gate in problem.gates.iter().filter(|g| g.net == net) {
            list.push(Vertex::Gate(gate.column));
        }
        for contact in problem.contacts.iter().filter(|c| c.net == net) {
            list.push(Vertex::Li1(contact.column, contact_rows(contact)[0]));
        }
    }

    let vertex_used = |vertex: &Vertex, net: usize| -> Option<Bool> {
        match vertex {
            Vertex::Li1(h, r) => var(&AtomKind::Li1Node(*h, *r), net),
            Vertex::Met1(h, r) => var(&AtomKind::Met1Node(*h, *r), net),
            _ => terminals[net].contains(vertex).then(|| Bool::from_bool(true)),
        }
    };

    // Degree: a leaf of a net's tree is one of its terminals
    let mut neighbours: BTreeMap<Vertex, Vec<usize>> = BTreeMap::new();
    for (i, link) in links.iter().enumerate() {
        neighbours.entry(link.from).or_default().push(i);
        neighbours.entry(link.to).or_default().push(i);
    }
    for (vertex, around) in &neighbours {
        for net in 0..nets {
            let Some(here) = vertex_used(vertex, net) else { continue };
            let leaf = terminals[net].contains(vertex)
                || matches!(vertex, Vertex::Li1(h, r) if contact_nodes_of[net].contains(&(*h, *r)));
            let needed = if leaf { 1 } else { 2 };
            if terminals[net].len() < 2 && leaf {
                continue;
            }
            let mut terms: Vec<(&Bool, i32)> = around.iter().filter_map(|&l| links[l].uses[net].as_ref()).map(|u| (u, 1)).collect();
            let absent = here.not();
            terms.push((&absent, needed));
            solver.assert(&Bool::pb_ge(&terms, needed));
        }
    }

    // Wire costs
    for (i, atom) in atoms.iter().enumerate() {
        if atom.fixed.is_some() {
            continue;
        }
        let weight: i32 = match atom.kind {
            AtomKind::Li1Node(..) => 1,
            AtomKind::Li1Edge(..) => 3,
            AtomKind::RailEdge(..) => 1,
            AtomKind::Met1Node(..) => 4,
            AtomKind::Met1Edge(..) => 12,
            AtomKind::Mcon(..) => 10,
            _ => 0,
        };
        if weight > 0 {
            costs.push((used[i].clone(), weight));
        }
    }
    // First a connected answer at any cost, then cheaper ones while the
    // budget lasts. Connectivity cuts hold under every bound and assumption,
    // so they are kept throughout.
    let cost_terms: Vec<(&Bool, i32)> = costs.iter().map(|(b, w)| (b, *w)).collect();
    let cost_of = |model: &Model| -> i32 {
        costs.iter().filter(|(b, _)| model.eval(b, true).and_then(|v| v.as_bool()).unwrap_or(false)).map(|(_, w)| *w).sum()
    };
    // Metal 1 only where li1 and poly cannot close the cell
    let li1_only = Bool::new_const("li1_only");
    for (i, atom) in atoms.iter().enumerate() {
        if atom.fixed.is_none() && matches!(atom.layer, Layer::Met1 | Layer::Mcon) {
            solver.assert(&li1_only.implies(&used[i].not()));
        }
    }
    let mut held = vec![li1_only];
    let mut best = match connected_answer(&solver, &held, &links, &terminals, nets, ROUND_LIMIT / 2) {
        Answer::Found(model) => model,
        Answer::None | Answer::GaveUp(_) => {
            held.clear();
            match connected_answer(&solver, &held, &links, &terminals, nets, ROUND_LIMIT) {
                Answer::Found(model) => model,
                Answer::None => return Ok(None),
                Answer::GaveUp(reason) => return Err(error("limit", format!("solver gave up: {reason}"))),
            }
        }
    };
    // Each step asks for a twentieth less, on a smaller budget, since z3
    // proves a tight bound slowly and a looser answer is still a clean one.
    let mut step_params = Params::new();
    step_params.set_u32("rlimit", options.rlimit / 12);
    step_params.set_u32("random_seed", options.seed);
    solver.set_params(&step_params);
    for step in 0..COST_STEPS {
        let cost = cost_of(&best);
        let under = Bool::new_const(format!("under_{step}"));
        solver.assert(&under.implies(&Bool::pb_le(&cost_terms, cost - 1 - cost / 20)));
        let assumptions: Vec<Bool> = held.iter().cloned().chain([under]).collect();
        match connected_answer(&solver, &assumptions, &links, &terminals, nets, STEP_ROUNDS) {
            Answer::Found(model) => best = model,
            Answer::None | Answer::GaveUp(_) => break,
        }
    }
    let model = best;
    let is_true = |b: &Bool| model.eval(b, true).and_then(|v| v.as_bool()).unwrap_or(false);

    // Loops that reach no terminal are left out; removing a whole piece of a
    // net cannot bring two shapes closer.
    let mut kept: Vec<BTreeSet<Vertex>> = vec![BTreeSet::new(); nets];
    for net in 0..nets {
        let Some(&root) = terminals[net].first() else { continue };
        let used: Vec<&Link> = links.iter().filter(|l| l.uses[net].as_ref().map(|b| is_true(b)).unwrap_or(false)).collect();
        kept[net] = reached(&used, root);
    }
    let mut wires = Vec::new();
    for (i, atom) in atoms.iter().enumerate() {
        for net in 0..nets {
            let Some(v) = &vars[i][net] else { continue };
            if !is_true(v) {
                continue;
            }
            let on_tree = |vertex: Vertex| kept[net].contains(&vertex);
            let keep = match atom.kind {
                AtomKind::Li1Node(h, r) => on_tree(Vertex::Li1(h, r)),
                AtomKind::Met1Node(h, r) | AtomKind::Met1Pad(h, r) | AtomKind::Mcon(h, r) => on_tree(Vertex::Met1(h, r)),
                AtomKind::Li1Edge(a, r, ..) => on_tree(Vertex::Li1(a, r)),
                AtomKind::Met1Edge(a, r, ..) => on_tree(Vertex::Met1(a, r)),
                _ => true,
            };
            if keep {
                wires.push((atom.clone(), net));
            }
        }
    }
    let pads = pad_choices
        .iter()
        .filter(|c| is_true(&c.4))
        .map(|c| Pad { gate_column: c.0, pad_column: c.1 })
        .collect();
    let pins = pin_choices.iter().filter(|c| is_true(&c.3)).map(|c| (c.0, c.1, c.2)).collect();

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

    Ok(Some(Routing { nets: problem.nets.clone(), wires, pads, pins, diffusion_licons }))
}

/// Solver calls spent on one placement, over every cost bound.
const ROUND_LIMIT: usize = 200;


enum Answer {
    Found(Model),
    None,
    GaveUp(String),
}

/// Solves until every net is one tree. A piece of a net that holds a terminal
/// but not all of them must reach out across its boundary, and a piece with no
/// terminal is forbidden as it stands.
fn connected_answer(
    solver: &Solver,
    assumptions: &[Bool],
    links: &[Link],
    terminals: &[Vec<Vertex>],
    nets: usize,
    limit: usize,
) -> Answer {
    for _ in 0..limit {
        match solver.check_assumptions(assumptions) {
            SatResult::Sat => {}
            SatResult::Unsat => return Answer::None,
            SatResult::Unknown => return Answer::GaveUp(solver.get_reason_unknown().unwrap_or_default()),
        }
        let Some(model) = solver.get_model() else { return Answer::GaveUp("no model".into()) };
        let is_true = |b: &Bool| model.eval(b, true).and_then(|v| v.as_bool()).unwrap_or(false);

        let mut cuts = 0;
        for net in 0..nets {
            // Pieces of this net
            let used: Vec<&Link> = links.iter().filter(|l| l.uses[net].as_ref().map(is_true).unwrap_or(false)).collect();
            let mut piece: BTreeMap<Vertex, usize> = BTreeMap::new();
            let mut vertices: BTreeSet<Vertex> = terminals[net].iter().copied().collect();
            vertices.extend(used.iter().flat_map(|l| [l.from, l.to]));
            for (count, start) in vertices.iter().enumerate() {
                if !piece.contains_key(start) {
                    piece.extend(reached(&used, *start).into_iter().map(|v| (v, count)));
                }
            }
            let labels: BTreeSet<usize> = piece.values().copied().collect();
            if labels.len() <= 1 {
                continue;
            }
            for label in labels {
                let inside: BTreeSet<Vertex> = piece.iter().filter(|(_, &p)| p == label).map(|(v, _)| *v).collect();
                let held = terminals[net].iter().filter(|t| inside.contains(t)).count();
                if held > 0 && held < terminals[net].len() {
                    let crossing: Vec<Bool> = links
                        .iter()
                        .filter(|link| inside.contains(&link.from) != inside.contains(&link.to))
                        .filter_map(|link| link.uses[net].clone())
                        .collect();
                    if crossing.is_empty() {
                        return Answer::None;
                    }
                    solver.assert(&Bool::or(&crossing));
                    cuts += 1;
                }
            }
        }
        if cuts > 0 {
            continue;
        }

        // A loop in one layer is never needed, and a small one leaves a hole
        // under met1's minimum hole area, so each loop found is forbidden.
        for net in 0..nets {
            for layer in [Layer::Li1, Layer::Met1] {
                let edges: Vec<&Link> = links
                    .iter()
                    .filter(|l| l.layer == Some(layer))
                    .filter(|l| l.uses[net].as_ref().map(is_true).unwrap_or(false))
                    .collect();
                if let Some(cycle) = find_cycle(&edges) {
                    let broken: Vec<Bool> = cycle.iter().map(|l| l.uses[net].clone().unwrap().not()).collect();
                    solver.assert(&Bool::or(&broken));
                    cuts += 1;
                }
            }
        }
        if cuts == 0 {
            return Answer::Found(model);
        }
    }
    Answer::GaveUp(format!("{limit} solver calls"))
}

/// Cheaper answers sought after the first.
const COST_STEPS: usize = 3;

/// Solver calls allowed for each cost step.
const STEP_ROUNDS: usize = 12;

/// Half-columns a net may stray beyond its outermost terminals.
const WINDOW: i64 = 3;

/// Contact nodes of a net: column and row.
fn contact_nodes(problem: &Problem, net: usize) -> BTreeSet<(i64, usize)> {
    problem
        .contacts
        .iter()
        .filter(|c| c.net == net)
        .flat_map(|c| contact_rows(c).into_iter().map(move |r| (c.column, r)))
        .collect()
}

impl Link {
    fn other_end(&self, vertex: Vertex) -> Option<Vertex> {
        if self.from == vertex {
            Some(self.to)
        } else if self.to == vertex {
            Some(self.from)
        } else {
            None
        }
    }
}

/// Vertices joined to `start` through the given links.
fn reached(used: &[&Link], start: Vertex) -> BTreeSet<Vertex> {
    let mut seen = BTreeSet::from([start]);
    let mut stack = vec![start];
    while let Some(vertex) = stack.pop() {
        for other in used.iter().filter_map(|link| link.other_end(vertex)) {
            if seen.insert(other) {
                stack.push(other);
            }
        }
    }
    seen
}

/// One loop among the given links, if any.
fn find_cycle<'a>(edges: &[&'a Link]) -> Option<Vec<&'a Link>> {
    let mut parent: BTreeMap<Vertex, Option<(Vertex, usize)>> = BTreeMap::new();
    for start in edges.iter().map(|e| e.from) {
        if parent.contains_key(&start) {
            continue;
        }
        parent.insert(start, None);
        let mut stack = vec![start];
        while let Some(vertex) = stack.pop() {
            for (i, edge) in edges.iter().enumerate() {
                let Some(other) = edge.other_end(vertex) else { continue };
                if parent[&vertex].map(|(_, via)| via) == Some(i) {
                    continue;
                }
                if parent.contains_key(&other) {
                    // Walk both ends up to their common ancestor
                    let trail = |mut v: Vertex| {
                        let mut path = vec![v];
                        while let Some((up, _)) = parent[&v] {
                            path.push(up);
                            v = up;
                        }
                        path
                    };
                    let (a, b) = (trail(vertex), trail(other));
                    let meet = *a.iter().find(|v| b.contains(v))?;
                    let mut cycle = vec![*edges.get(i)?];
                    for path in [a, b] {
                        for v in path.iter().take_while(|v| **v != meet) {
                            let (_, via) = parent[v]?;
                            cycle.push(edges[via]);
                        }
                    }
                    return Some(cycle);
                }
                parent.insert(other, Some((vertex, i)));
                stack.push(other);
            }
        }
    }
    None
}

/// The space between two rectangles that a filling wire must cover.
fn gap_region(a: &Rect, b: &Rect) -> Rect {
    let (x0, x1) = if a.x1 < b.x0 {
        (a.x1, b.x0)
    } else if b.x1 < a.x0 {
        (b.x1, a.x0)
    } else {
        (a.x0.max(b.x0), a.x1.min(b.x1))
    };
    let (y0, y1) = if a.y1 < b.y0 {
        (a.y1, b.y0)
    } else if b.y1 < a.y0 {
        (b.y1, a.y0)
    } else {
        (a.y0.max(b.y0), a.y1.min(b.y1))
    };
    Rect::new(x0, y0, x1, y1)
}
