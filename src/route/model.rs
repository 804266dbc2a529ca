//! The routing model: one variable per atom and net, and the constraints that
//! hold in every answer (one net per atom, spacing, pads, pins and degrees).

use std::collections::{BTreeMap, BTreeSet, HashMap};

use z3::ast::Bool;
use z3::{Params, Solver};

use crate::layout::{Layer, Rect};
use crate::tech::{self, column_x, ROWS};

use super::atoms::{atoms, Atom, AtomKind, PadStyle, JOG_REACH};
use super::{contact_rows, rail_rows, Level, Options, PadRow, Part, Problem, Refusal, RouteError, MET1_WIRE, PIN_ACCESS};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Vertex {
    Li1(i64, usize),
    Met1(i64, usize),
    Gate(usize),
    Pin(usize),
    Rail(usize),
}

pub struct Link {
    pub from: Vertex,
    pub to: Vertex,
    /// Layer of a wire link; None for contacts, pads, bridges and pins
    pub layer: Option<Layer>,
    /// Variable per net that says the link is in use
    pub uses: Vec<Option<Bool>>,
}

/// One way to reach a gate terminal's poly contact.
pub struct PadChoice {
    pub terminal: usize,
    pub column: i64,
    pub row: PadRow,
    pub style: PadStyle,
    pub level: Level,
    pub net: usize,
    pub choice: Bool,
}

pub struct Model {
    pub solver: Solver,
    pub atoms: Vec<Atom>,
    /// Variable of each atom for each net it may carry
    pub vars: Vec<Vec<Option<Bool>>>,
    pub links: Vec<Link>,
    /// Terminals of each net; the first is the root
    pub terminals: Vec<Vec<Vertex>>,
    pub costs: Vec<(Bool, i32)>,
    pub pad_choices: Vec<PadChoice>,
    pub pin_choices: Vec<(usize, i64, usize, Bool)>,
    /// Assumed first: no met1 or mcon
    pub li1_only: Bool,
    /// The li1 nodes of each net's diffusion licons
    pub contact_nodes: Vec<BTreeSet<(i64, usize)>>,
}

/// Most signal pins whose met1 tracks keep a via's height clear of every
/// other pin's via: two on each of rows 0, 2 and 4, or the like, since pins
/// on neighbouring rows block each other's tracks.
pub const SPACIOUS_PINS: usize = 6;

/// Half-columns a net may stray beyond its outermost terminals.
const WINDOW: i64 = 2;

/// Builds the model, or refuses a placement in which some gate has no way to
/// a poly contact.
pub fn build(problem: &Problem, options: &Options) -> Result<Result<Model, Refusal>, RouteError> {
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

    let contact_nodes = contact_nodes(problem);
    let vars = variables(problem, &atoms, &contact_nodes);
    let used: Vec<Bool> = vars
        .iter()
        .map(|per_net| {
            let list: Vec<&Bool> = per_net.iter().flatten().collect();
            if list.is_empty() { Bool::from_bool(false) } else { Bool::or(&list) }
        })
        .collect();
    let var = |kind: &AtomKind, net: usize| -> Option<Bool> { index.get(kind).and_then(|&i| vars[i][net].clone()) };
    let mut costs: Vec<(Bool, i32)> = Vec::new();

    // One net per atom
    for per_net in &vars {
        let list: Vec<(&Bool, i32)> = per_net.iter().flatten().map(|b| (b, 1)).collect();
        if list.len() > 1 {
            solver.assert(&Bool::pb_le(&list, 1));
        }
    }

    // Atoms that need others of their net
    for (i, atom) in atoms.iter().enumerate() {
        for net in 0..nets {
            let Some(v) = &vars[i][net] else { continue };
            let needs: Vec<AtomKind> = match atom.kind {
                AtomKind::Li1Edge(a, r, b, s) => vec![AtomKind::Li1Node(a, r), AtomKind::Li1Node(b, s)],
                AtomKind::Met1Edge(a, r, b, s) => vec![AtomKind::Met1Node(a, r), AtomKind::Met1Node(b, s)],
                AtomKind::Mcon(h, r) => vec![AtomKind::Li1Node(h, r), AtomKind::Met1Node(h, r), AtomKind::Met1Pad(h, r)],
                AtomKind::Met1Pad(h, r) => vec![AtomKind::Mcon(h, r)],
                AtomKind::RailEdge(h, top) => vec![AtomKind::Li1Node(h, if top { ROWS.len() - 1 } else { 0 })],
                AtomKind::PadPoly(h, row) => vec![AtomKind::PadLicon(h, row)],
                AtomKind::PadLicon(h, row) => vec![AtomKind::PadPoly(h, row)],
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

    // Contacts own their first node; further licons cost less than a detour
    let mut first_nodes = BTreeSet::new();
    for contact in &problem.contacts {
        let rows = contact_rows(contact);
        let first = AtomKind::Li1Node(contact.column, rows[0]);
        match var(&first, contact.net) {
            Some(v) => solver.assert(&v),
            None => return Err(error("contacts", format!("column {} has no node", contact.column))),
        }
        first_nodes.insert(first);
        for pair in rows.windows(2) {
            let (a, b) = (pair[0].min(pair[1]), pair[0].max(pair[1]));
            if let Some(edge) = var(&AtomKind::Li1Edge(contact.column, a, contact.column, b), contact.net) {
                costs.push((edge.not(), 2));
            }
        }
    }

    // Poly contacts of the gates
    let pad_choices = match pad_choices(problem, &solver, &var, &mut costs) {
        Ok(list) => list,
        Err(refusal) => return Ok(Err(refusal)),
    };
    explain_poly(problem, &solver, &atoms, &vars, &pad_choices, &var);
    spacing(&solver, &atoms, &vars, &used, nets);
    psdm_fills(problem, &solver, &atoms, &used);
    stray_nodes(&solver, &atoms, &vars, &var, &first_nodes, nets);

    // Graph of links for connectivity
    let mut links = wire_links(problem, &atoms, &var, nets);
    for c in &pad_choices {
        let mut uses = vec![None; nets];
        uses[c.net] = Some(c.choice.clone());
        links.push(Link { from: Vertex::Gate(c.terminal), to: Vertex::Li1(c.column, c.row.home()), layer: None, uses });
    }
    let pin_choices = pins(problem, &solver, &atoms, &used, &var, &mut links, &mut costs);

    let terminals = terminals(problem, nets);
    degrees(&solver, &links, &terminals, &contact_nodes, &var, nets);
    column_cuts(problem, &solver, &links, &terminals);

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
            AtomKind::Bridge(..) => 2,
            _ => 0,
        };
        if weight > 0 {
            costs.push((used[i].clone(), weight));
        }
    }

    // Metal 1 only where li1 and poly cannot close the cell: first no mcon
    let mcons: Vec<(&Bool, i32)> =
        atoms.iter().enumerate().filter(|(_, a)| matches!(a.kind, AtomKind::Mcon(..))).map(|(i, _)| (&used[i], 1)).collect();
    let li1_only = Bool::new_const("li1_only");
    solver.assert(&li1_only.implies(&Bool::pb_le(&mcons, 0)));

    Ok(Ok(Model { solver, atoms, vars, links, terminals, costs, pad_choices, pin_choices, li1_only, contact_nodes }))
}

/// A variable for each atom and each net it may carry. Each net stays within
/// a few columns of its own terminals, the supplies take only their own
/// contacts and rail edges, and poly takes only gate nets.
fn variables(problem: &Problem, atoms: &[Atom], contact_nodes: &[BTreeSet<(i64, usize)>]) -> Vec<Vec<Option<Bool>>> {
    let nets = problem.nets.len();
    let window: Vec<(i64, i64)> = (0..nets)
        .map(|net| {
            let columns: Vec<i64> = problem
                .contacts
                .iter()
                .filter(|c| c.net == net)
                .map(|c| c.column)
                .chain(problem.terminals.iter().filter(|g| g.net == net).map(|g| g.column))
                .collect();
            let low = columns.iter().min().copied().unwrap_or(0);
            let high = columns.iter().max().copied().unwrap_or(problem.columns);
            (low - WINDOW, high + WINDOW)
        })
        .collect();
    let supply = |net: usize| Some(net) == problem.supply_low || Some(net) == problem.supply_high;
    let gate_net = |net: usize| problem.terminals.iter().any(|g| g.net == net);
    let of_terminal = |t: usize, net: usize| problem.terminals[t].net == net;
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
            AtomKind::Rise(t, _) | AtomKind::Jog(t, _, _) | AtomKind::Bridge(t, _, _) => of_terminal(t, net),
            AtomKind::PadPoly(..) | AtomKind::PadLicon(..) | AtomKind::PadLi1(..) => gate_net(net),
            AtomKind::Li1Node(h, r) if supply(net) => contact_nodes[net].contains(&(h, r)),
            AtomKind::Li1Edge(a, r, b, t) if supply(net) => {
                a == b && contact_nodes[net].contains(&(a, r)) && contact_nodes[net].contains(&(b, t))
            }
            _ => !supply(net),
        }
    };
    atoms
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
        .collect()
}

/// Each gate terminal takes at most one poly contact: a pad on its own
/// column reached by a rise, or a pad up to four half-columns away reached
/// along a level. A terminal with no way at all refuses the placement.
fn pad_choices(
    problem: &Problem,
    solver: &Solver,
    var: &dyn Fn(&AtomKind, usize) -> Option<Bool>,
    costs: &mut Vec<(Bool, i32)>,
) -> Result<Vec<PadChoice>, Refusal> {
    let mut list = Vec::new();
    for (t, terminal) in problem.terminals.iter().enumerate() {
        let net = terminal.net;
        let mut choices = Vec::new();
        for offset in -JOG_REACH..=JOG_REACH {
            let column = terminal.column + offset;
            for &level in &terminal.levels {
                let row = level.pad_row();
                if offset == 0 && level != row.level() {
                    continue;
                }
                let Some(poly) = var(&AtomKind::PadPoly(column, row), net) else { continue };
                let mut parts = vec![poly];
                if terminal.part != Part::Through {
                    let Some(rise) = var(&AtomKind::Rise(t, level), net) else { continue };
                    parts.push(rise);
                }
                if offset != 0 {
                    let Some(jog) = var(&AtomKind::Jog(t, level, column), net) else { continue };
                    parts.push(jog);
                }
                let Some(node) = var(&AtomKind::Li1Node(column, row.home()), net) else { continue };
                parts.push(node);
                for style in [PadStyle::Wide, PadStyle::Tall] {
                    let Some(li1) = var(&AtomKind::PadLi1(column, row, style), net) else { continue };
                    // z3's answers follow its variable names, so an over level goes by its row's name
                    let level_name = match level {
                        Level::Over(over) => format!("{over:?}"),
                        other => format!("{other:?}"),
                    };
                    let choice = Bool::new_const(format!("pad_t{t}_c{column}_{row:?}_{level_name}_{style:?}"));
                    let mut all = parts.clone();
                    all.push(li1);
                    solver.assert(&choice.implies(&Bool::and(&all)));
                    if offset != 0 {
                        costs.push((choice.clone(), 4));
                    }
                    if row != PadRow::Mid {
                        costs.push((choice.clone(), 1));
                    }
                    choices.push(choice.clone());
                    list.push(PadChoice { terminal: t, column, row, style, level, net, choice });
                }
            }
        }
        let bridged = problem
            .terminals
            .iter()
            .enumerate()
            .any(|(u, other)| u != t && other.net == net && terminal.levels.iter().any(|&l| var(&AtomKind::Bridge(t.min(u), t.max(u), l), net).is_some()));
        if choices.is_empty() && !bridged {
            return Err(crowded(problem, t));
        }
        if !choices.is_empty() {
            let terms: Vec<(&Bool, i32)> = choices.iter().map(|b| (b, 1)).collect();
            solver.assert(&Bool::pb_le(&terms, 1));
        }
    }
    Ok(list)
}

/// The nmos and pmos nearest a gate that has no way to a poly contact, for
/// the placement to keep apart next time.
fn crowded(problem: &Problem, t: usize) -> Refusal {
    let terminal = &problem.terminals[t];
    let mut best: Option<(i64, usize, usize, i64)> = None;
    for other in &problem.terminals {
        if other.net == terminal.net {
            continue;
        }
        let gap = (other.column - terminal.column).abs();
        let pair = match (terminal.part, other.part) {
            (Part::Nmos, Part::Pmos) | (Part::Nmos, Part::Through) => Some((terminal.devices[0], *other.devices.last().unwrap(), other.column - terminal.column)),
            (Part::Pmos, Part::Nmos) | (Part::Pmos, Part::Through) => Some((other.devices[0], terminal.devices[0], terminal.column - other.column)),
            (Part::Through, Part::Nmos) => Some((other.devices[0], terminal.devices[1], terminal.column - other.column)),
            (Part::Through, Part::Pmos) => Some((terminal.devices[0], other.devices[0], other.column - terminal.column)),
            _ => None,
        };
        if let Some((n, p, offset)) = pair {
            if gap <= 2 && best.map_or(true, |b| gap < b.0) {
                best = Some((gap, n, p, offset));
            }
        }
    }
    match best {
        Some((_, n, p, offset)) => Refusal::Crowded(n, p, offset),
        None => Refusal::Proved,
    }
}

/// Every free poly and pad atom in use is explained: pads, licons and their
/// li1 by a pad choice, rises by a pad choice or a bridge, jogs by a pad
/// choice, and a bridge brings the rises of both its terminals.
fn explain_poly(
    problem: &Problem,
    solver: &Solver,
    atoms: &[Atom],
    vars: &[Vec<Option<Bool>>],
    choices: &[PadChoice],
    var: &dyn Fn(&AtomKind, usize) -> Option<Bool>,
) {
    for (i, atom) in atoms.iter().enumerate() {
        for (net, v) in vars[i].iter().enumerate() {
            let Some(v) = v else { continue };
            let mut why: Vec<Bool> = match atom.kind {
                AtomKind::PadPoly(c, r) | AtomKind::PadLicon(c, r) => choices.iter().filter(|p| p.column == c && p.row == r && p.net == net).map(|p| p.choice.clone()).collect(),
                AtomKind::PadLi1(c, r, s) => choices.iter().filter(|p| p.column == c && p.row == r && p.style == s && p.net == net).map(|p| p.choice.clone()).collect(),
                AtomKind::Jog(t, l, c) => choices.iter().filter(|p| p.terminal == t && p.level == l && p.column == c).map(|p| p.choice.clone()).collect(),
                AtomKind::Rise(t, l) => choices.iter().filter(|p| p.terminal == t && p.level == l).map(|p| p.choice.clone()).collect(),
                AtomKind::Bridge(t, u, l) => {
                    for end in [t, u] {
                        if problem.terminals[end].part != Part::Through {
                            match var(&AtomKind::Rise(end, l), net) {
                                Some(rise) => solver.assert(&v.implies(&rise)),
                                None => solver.assert(&v.not()),
                            }
                        }
                    }
                    continue;
                }
                _ => continue,
            };
            if let AtomKind::Rise(t, l) = atom.kind {
                for (k, other) in atoms.iter().enumerate() {
                    if let AtomKind::Bridge(a, b, level) = other.kind {
                        if level == l && (a == t || b == t) {
                            if let Some(bridge) = &vars[k][net] {
                                why.push(bridge.clone());
                            }
                        }
                    }
                }
            }
            if why.is_empty() {
                solver.assert(&v.not());
            } else {
                solver.assert(&v.implies(&Bool::or(&why)));
            }
        }
    }
}

/// For two atoms of one layer closer than its spacing: touching atoms carry
/// one net, and others may both be used only if a third atom of their net
/// covers the gap.
fn spacing(solver: &Solver, atoms: &[Atom], vars: &[Vec<Option<Bool>>], used: &[Bool], nets: usize) {
    let falsity = Bool::from_bool(false);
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
}

/// Two poly licons whose psdm notches stand closer than psdm's spacing have
/// the psdm between them cut away as well, so both may be used only where
/// that cut keeps psdm's enclosure of every P diffusion.
fn psdm_fills(problem: &Problem, solver: &Solver, atoms: &[Atom], used: &[Bool]) {
    let notches: Vec<(usize, Rect)> = atoms
        .iter()
        .enumerate()
        .filter(|(_, a)| matches!(a.kind, AtomKind::PadLicon(..)))
        .filter_map(|(i, a)| super::psdm_notch(&a.rect).map(|n| (i, n)))
        .collect();
    for (k, (a, first)) in notches.iter().enumerate() {
        for (b, second) in &notches[k + 1..] {
            if let Some(fill) = super::psdm_fill(first, second) {
                if !super::atoms::clear_of_pdiff(problem, &fill) {
                    solver.assert(&Bool::and(&[&used[*a], &used[*b]]).not());
                }
            }
        }
    }
}

/// A free li1 node needs a wire or a pad's li1, a met1 node a met1 wire.
fn stray_nodes(
    solver: &Solver,
    atoms: &[Atom],
    vars: &[Vec<Option<Bool>>],
    var: &dyn Fn(&AtomKind, usize) -> Option<Bool>,
    first_nodes: &BTreeSet<AtomKind>,
    nets: usize,
) {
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
            for other in atoms {
                let touches_node = match (other.kind, layer) {
                    (AtomKind::Li1Edge(a, r, b, s), Layer::Li1) | (AtomKind::Met1Edge(a, r, b, s), Layer::Met1) => {
                        (a, r) == (column, row) || (b, s) == (column, row)
                    }
                    (AtomKind::RailEdge(h, top), Layer::Li1) => h == column && row == if top { ROWS.len() - 1 } else { 0 },
                    (AtomKind::PadLi1(p, pad_row, _), Layer::Li1) => p == column && row == pad_row.home(),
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
}

/// Links of the wires, mcons, rail edges and bridges.
fn wire_links(problem: &Problem, atoms: &[Atom], var: &dyn Fn(&AtomKind, usize) -> Option<Bool>, nets: usize) -> Vec<Link> {
    let mut links = Vec::new();
    for atom in atoms {
        let (from, to, layer) = match atom.kind {
            AtomKind::Li1Edge(a, r, b, s) => (Vertex::Li1(a, r), Vertex::Li1(b, s), Some(Layer::Li1)),
            AtomKind::Met1Edge(a, r, b, s) => (Vertex::Met1(a, r), Vertex::Met1(b, s), Some(Layer::Met1)),
            AtomKind::Mcon(h, r) => (Vertex::Li1(h, r), Vertex::Met1(h, r), None),
            AtomKind::RailEdge(h, top) => {
                let net = if top { problem.supply_high } else { problem.supply_low };
                (Vertex::Rail(net.unwrap()), Vertex::Li1(h, if top { ROWS.len() - 1 } else { 0 }), None)
            }
            AtomKind::Bridge(t, u, _) => (Vertex::Gate(t), Vertex::Gate(u), None),
            _ => continue,
        };
        let uses = (0..nets).map(|net| var(&atom.kind, net)).collect();
        links.push(Link { from, to, layer, uses });
    }
    links
}

/// Each signal port takes one li1 node on an odd half-column as its pin,
/// with room around it for a block router's met1 over an mcon and a clear
/// met1 track from there to one side of the cell, along which the block
/// router leaves. Met1 of the pin's own net is kept away too, since the LEF
/// lists it as OBS.
fn pins(
    problem: &Problem,
    solver: &Solver,
    atoms: &[Atom],
    used: &[Bool],
    var: &dyn Fn(&AtomKind, usize) -> Option<Bool>,
    links: &mut Vec<Link>,
    costs: &mut Vec<(Bool, i32)>,
) -> Vec<(usize, i64, usize, Bool)> {
    let nets = problem.nets.len();
    let near = |a: &Rect, b: &Rect| {
        let (dx, dy) = a.gaps(b);
        dx * dx + dy * dy < tech::M1_2_SPACE * tech::M1_2_SPACE
    };

    // Every place a pin may take, with the via's met1 over it
    let mut pin_choices = Vec::new();
    let mut boxes = Vec::new();
    for &port in &problem.ports {
        for h in (1..problem.columns).filter(|h| h % 2 == 1) {
            for row in 0..ROWS.len() {
                let Some(node) = var(&AtomKind::Li1Node(h, row), port) else { continue };
                let choice = Bool::new_const(format!("pin_n{port}_h{h}_r{row}"));
                solver.assert(&choice.implies(&node));
                boxes.push(Rect::centred(column_x(h), ROWS[row], PIN_ACCESS.0, PIN_ACCESS.1));
                pin_choices.push((port, h, row, choice));
            }
        }
    }

    // The via's met1 and a met1 track out of the cell on one side stay clear
    // of the cell's met1 and of the other pins' vias, which the block router
    // must be able to reach at once. The track is as tall as the via. Since
    // the via's met1 is taller than one row's pitch less met1's spacing, two
    // pins on neighbouring rows then block each other's track, and no more
    // than SPACIOUS_PINS pins can be placed. A cell with more pins keeps the
    // other pins' vias clear of a met1 wire of its own width along the
    // track, which keeps met1's spacing from a via on the next row.
    let spacious = problem.ports.len() <= SPACIOUS_PINS;
    for (k, (port, h, row, choice)) in pin_choices.iter().enumerate() {
        let access = boxes[k];
        let west = Rect::new(0, access.y0, access.x1, access.y1);
        let east = Rect::new(access.x0, access.y0, problem.width, access.y1);
        let half = MET1_WIRE / 2;
        let wire = |track: &Rect| if spacious { *track } else { Rect::new(track.x0, ROWS[*row] - half, track.x1, ROWS[*row] + half) };
        let crowding = |area: &Rect, wire: &Rect| -> Vec<Bool> {
            let metal = atoms
                .iter()
                .enumerate()
                .filter(|(_, atom)| atom.layer == Layer::Met1 && atom.fixed.is_none() && near(&atom.rect, area))
                .map(|(i, _)| used[i].clone());
            let vias = pin_choices
                .iter()
                .zip(&boxes)
                .filter(|((other, ..), via)| other != port && near(via, wire))
                .map(|((.., other_choice), _)| other_choice.clone());
            metal.chain(vias).collect()
        };
        for blocker in crowding(&access, &access) {
            solver.assert(&choice.implies(&blocker.not()));
        }
        let open = |area: &Rect| -> Bool {
            let blockers = crowding(area, &wire(area));
            if blockers.is_empty() { Bool::from_bool(true) } else { Bool::or(&blockers).not() }
        };
        solver.assert(&choice.implies(&Bool::or(&[open(&west), open(&east)])));
        if *row != tech::CHANNEL_ROW {
            costs.push((choice.clone(), 1));
        }
        let mut uses = vec![None; nets];
        uses[*port] = Some(choice.clone());
        links.push(Link { from: Vertex::Pin(*port), to: Vertex::Li1(*h, *row), layer: None, uses });
    }
    for &port in &problem.ports {
        let list: Vec<(&Bool, i32)> = pin_choices.iter().filter(|c| c.0 == port).map(|c| (&c.3, 1)).collect();
        solver.assert(&Bool::pb_eq(&list, 1));
    }
    pin_choices
}

/// Terminals of each net: its rail, its pin, its gates and its contacts.
fn terminals(problem: &Problem, nets: usize) -> Vec<Vec<Vertex>> {
    let mut terminals: Vec<Vec<Vertex>> = vec![Vec::new(); nets];
    for (net, list) in terminals.iter_mut().enumerate() {
        if Some(net) == problem.supply_low || Some(net) == problem.supply_high {
            list.push(Vertex::Rail(net));
        }
        if problem.ports.contains(&net) {
            list.push(Vertex::Pin(net));
        }
        for (t, _) in problem.terminals.iter().enumerate().filter(|(_, g)| g.net == net) {
            list.push(Vertex::Gate(t));
        }
        for contact in problem.contacts.iter().filter(|c| c.net == net) {
            list.push(Vertex::Li1(contact.column, contact_rows(contact)[0]));
        }
    }
    terminals
}

/// A net whose terminals stand in different columns crosses every line
/// between its outermost ones: between half-columns h and h + 1, some link
/// of the net runs from h or left of it to h + 1 or right of it. These hold
/// in every connected answer, and asking for them from the start spares the
/// search most of the cuts it would otherwise add one answer at a time. A
/// pin is left out, since its column is chosen with the routing, and the
/// supplies, which meet along their rails.
fn column_cuts(problem: &Problem, solver: &Solver, links: &[Link], terminals: &[Vec<Vertex>]) {
    let column = |vertex: &Vertex| match vertex {
        Vertex::Li1(h, _) | Vertex::Met1(h, _) => Some(*h),
        Vertex::Gate(t) => Some(problem.terminals[*t].column),
        Vertex::Pin(_) | Vertex::Rail(_) => None,
    };
    for (net, list) in terminals.iter().enumerate() {
        if Some(net) == problem.supply_low || Some(net) == problem.supply_high {
            continue;
        }
        let columns: Vec<i64> = list.iter().filter_map(column).collect();
        let (Some(&low), Some(&high)) = (columns.iter().min(), columns.iter().max()) else { continue };
        for h in low..high {
            let crossing: Vec<Bool> = links
                .iter()
                .filter_map(|link| {
                    let (a, b) = (column(&link.from)?, column(&link.to)?);
                    (a.min(b) <= h && a.max(b) > h).then(|| link.uses[net].clone()).flatten()
                })
                .collect();
            solver.assert(&Bool::or(&crossing));
        }
    }
}

/// Degree: a used vertex that is not a terminal has two links of its net,
/// so that a leaf of a net's tree is always one of its terminals.
fn degrees(
    solver: &Solver,
    links: &[Link],
    terminals: &[Vec<Vertex>],
    contact_nodes: &[BTreeSet<(i64, usize)>],
    var: &dyn Fn(&AtomKind, usize) -> Option<Bool>,
    nets: usize,
) {
    let vertex_used = |vertex: &Vertex, net: usize| -> Option<Bool> {
        match vertex {
            Vertex::Li1(h, r) => var(&AtomKind::Li1Node(*h, *r), net),
            Vertex::Met1(h, r) => var(&AtomKind::Met1Node(*h, *r), net),
            _ => terminals[net].contains(vertex).then(|| Bool::from_bool(true)),
        }
    };
    let mut neighbours: BTreeMap<Vertex, Vec<usize>> = BTreeMap::new();
    for (i, link) in links.iter().enumerate() {
        neighbours.entry(link.from).or_default().push(i);
        neighbours.entry(link.to).or_default().push(i);
    }
    for (vertex, around) in &neighbours {
        for net in 0..nets {
            let Some(here) = vertex_used(vertex, net) else { continue };
            let leaf = terminals[net].contains(vertex) || matches!(vertex, Vertex::Li1(h, r) if contact_nodes[net].contains(&(*h, *r)));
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
}

/// The li1 nodes of each net's diffusion contacts, one per licon, and for a
/// supply also those between a lowered contact and its rail.
fn contact_nodes(problem: &Problem) -> Vec<BTreeSet<(i64, usize)>> {
    let supply = |net: usize| Some(net) == problem.supply_low || Some(net) == problem.supply_high;
    (0..problem.nets.len())
        .map(|net| {
            problem
                .contacts
                .iter()
                .filter(|c| c.net == net)
                .flat_map(|c| {
                    let mut rows = contact_rows(c);
                    if supply(net) {
                        rows.extend(rail_rows(c));
                    }
                    rows.into_iter().map(move |r| (c.column, r))
                })
                .collect()
        })
        .collect()
}

/// The space between two rectangles that a filling wire must cover.
pub fn gap_region(a: &Rect, b: &Rect) -> Rect {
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
