//! The search: connectivity cuts until every net is one tree, then a few
//! steps that ask for a cheaper answer.

use std::collections::{BTreeMap, BTreeSet};

use z3::ast::Bool;
use z3::{Model as Answered, Params, SatResult};

use crate::layout::Layer;

use super::model::{Link, Model, Vertex};
use super::AtomKind;
use super::Options;

/// Solver calls spent on one placement before the cost steps.
const ROUND_LIMIT: usize = 200;

/// Cheaper answers sought after the first.
const COST_STEPS: usize = 3;

/// Each cost step's share of the routing budget.
const STEP_SHARE: u32 = 40;

/// Solver calls allowed for each cost step.
const STEP_ROUNDS: usize = 12;

/// Steps that each ask for less met1, each step's share of the routing
/// budget and the solver calls it may take.
const MET1_STEPS: usize = 20;
const MET1_SHARE: u32 = 6;
const MET1_ROUNDS: usize = 60;

pub enum Answer {
    Found(Answered),
    None,
    GaveUp(String),
}

/// First an answer in li1 and poly alone, then with met1 if that fails,
/// lowered step by step to the least met1 that z3 can find; then up to three
/// steps each a twentieth cheaper, on a fortieth of the budget, ending at the
/// first that fails. The cuts hold under every bound and assumption, so they
/// stay throughout.
pub fn solve(model: &Model, options: &Options) -> Answer {
    let mut held = vec![model.li1_only.clone()];
    let mut best = match connected_answer(model, &held, ROUND_LIMIT / 4) {
        Answer::Found(answer) => answer,
        Answer::None | Answer::GaveUp(_) => {
            held.clear();
            match connected_answer(model, &held, ROUND_LIMIT) {
                Answer::Found(answer) => answer,
                other => return other,
            }
        }
    };
    if held.is_empty() {
        let (answer, bound) = least_met1(model, options, best);
        best = answer;
        held.push(bound);
    }
    let cost_terms: Vec<(&Bool, i32)> = model.costs.iter().map(|(b, w)| (b, *w)).collect();
    let cost_of = |answer: &Answered| -> i32 {
        model.costs.iter().filter(|(b, _)| answer.eval(b, true).and_then(|v| v.as_bool()).unwrap_or(false)).map(|(_, w)| *w).sum()
    };
    let mut step_params = Params::new();
    step_params.set_u32("rlimit", options.rlimit / STEP_SHARE);
    step_params.set_u32("random_seed", options.seed);
    model.solver.set_params(&step_params);
    for step in 0..COST_STEPS {
        let cost = cost_of(&best);
        let under = Bool::new_const(format!("under_{step}"));
        model.solver.assert(&under.implies(&Bool::pb_le(&cost_terms, cost - 1 - cost / 20)));
        let assumptions: Vec<Bool> = held.iter().cloned().chain([under]).collect();
        match connected_answer(model, &assumptions, STEP_ROUNDS) {
            Answer::Found(answer) => best = answer,
            Answer::None | Answer::GaveUp(_) => break,
        }
    }
    Answer::Found(best)
}

/// Met1 of an answer once its loops are pruned, in hundredths of a square
/// micrometre: a node's square, an edge's length beyond its nodes and a pad
/// beyond its node.
fn pruned_met1(model: &Model, answer: &Answered) -> i32 {
    super::kept(model, answer).iter().map(|&(i, _)| met1_weight(model.atoms[i].kind)).sum()
}

fn met1_weight(kind: AtomKind) -> i32 {
    match kind {
        AtomKind::Met1Node(..) => 2,
        AtomKind::Met1Edge(..) => 3,
        AtomKind::Met1Pad(..) => 5,
        _ => 0,
    }
}

/// Asks for less met1 than the best answer holds once pruned, step by step,
/// until z3 proves that none uses less or a step runs out of its budget.
/// Returns the best answer and an assumption that holds its met1 from then on.
fn least_met1(model: &Model, options: &Options, mut best: Answered) -> (Answered, Bool) {
    let terms: Vec<(Bool, i32)> = model
        .atoms
        .iter()
        .enumerate()
        .filter(|(_, atom)| atom.fixed.is_none() && met1_weight(atom.kind) > 0)
        .filter_map(|(i, atom)| {
            let list: Vec<&Bool> = model.vars[i].iter().flatten().collect();
            (!list.is_empty()).then(|| (Bool::or(&list), met1_weight(atom.kind)))
        })
        .collect();
    let terms: Vec<(&Bool, i32)> = terms.iter().map(|(b, w)| (b, *w)).collect();
    let mut params = Params::new();
    params.set_u32("rlimit", options.rlimit / MET1_SHARE);
    params.set_u32("random_seed", options.seed);
    model.solver.set_params(&params);
    for step in 0..MET1_STEPS {
        let used = pruned_met1(model, &best);
        if used == 0 {
            break;
        }
        let less = Bool::new_const(format!("less_met1_{step}"));
        model.solver.assert(&less.implies(&Bool::pb_le(&terms, used - 1)));
        match connected_answer(model, &[less], MET1_ROUNDS) {
            Answer::Found(answer) => best = answer,
            Answer::None | Answer::GaveUp(_) => break,
        }
    }
    let at_most = Bool::new_const("at_most_met1");
    model.solver.assert(&at_most.implies(&Bool::pb_le(&terms, pruned_met1(model, &best))));
    (best, at_most)
}

/// Solves until every net is one tree. A piece of a net that holds a
/// terminal but not all of them must reach out across its boundary; once all
/// nets are connected, each loop within one layer is forbidden.
fn connected_answer(model: &Model, assumptions: &[Bool], limit: usize) -> Answer {
    let nets = model.terminals.len();
    for _ in 0..limit {
        match model.solver.check_assumptions(assumptions) {
            SatResult::Sat => {}
            SatResult::Unsat => return Answer::None,
            SatResult::Unknown => return Answer::GaveUp(model.solver.get_reason_unknown().unwrap_or_default()),
        }
        let Some(answer) = model.solver.get_model() else { return Answer::GaveUp("no model".into()) };
        let is_true = |b: &Bool| answer.eval(b, true).and_then(|v| v.as_bool()).unwrap_or(false);
        let mut cuts = 0;
        for net in 0..nets {
            let used: Vec<&Link> = model.links.iter().filter(|l| l.uses[net].as_ref().map(is_true).unwrap_or(false)).collect();
            match piece_cuts(model, net, &used) {
                Some(list) => {
                    for cut in list {
                        model.solver.assert(&Bool::or(&cut));
                        cuts += 1;
                    }
                }
                None => return Answer::None,
            }
        }
        if cuts > 0 {
            continue;
        }

        // A loop in one layer is never needed, and a small one leaves a hole
        // under met1's minimum hole area.
        for net in 0..nets {
            for layer in [Layer::Li1, Layer::Met1] {
                let edges: Vec<&Link> = model
                    .links
                    .iter()
                    .filter(|l| l.layer == Some(layer))
                    .filter(|l| l.uses[net].as_ref().map(is_true).unwrap_or(false))
                    .collect();
                if let Some(cycle) = find_cycle(&edges) {
                    let broken: Vec<Bool> = cycle.iter().map(|l| l.uses[net].clone().unwrap().not()).collect();
                    model.solver.assert(&Bool::or(&broken));
                    cuts += 1;
                }
            }
        }
        if cuts == 0 {
            return Answer::Found(answer);
        }
    }
    Answer::GaveUp(format!("{limit} solver calls"))
}

/// For each piece of a net that holds some but not all of its terminals, the
/// links that leave it; None when such a piece has no way out.
fn piece_cuts(model: &Model, net: usize, used: &[&Link]) -> Option<Vec<Vec<Bool>>> {
    let terminals = &model.terminals[net];
    let mut piece: BTreeMap<Vertex, usize> = BTreeMap::new();
    let mut vertices: BTreeSet<Vertex> = terminals.iter().copied().collect();
    vertices.extend(used.iter().flat_map(|l| [l.from, l.to]));
    for (count, start) in vertices.iter().enumerate() {
        if !piece.contains_key(start) {
            piece.extend(reached(used, *start).into_iter().map(|v| (v, count)));
        }
    }
    let labels: BTreeSet<usize> = piece.values().copied().collect();
    let mut cuts = Vec::new();
    if labels.len() <= 1 {
        return Some(cuts);
    }
    for label in labels {
        let inside: BTreeSet<Vertex> = piece.iter().filter(|(_, &p)| p == label).map(|(v, _)| *v).collect();
        let held = terminals.iter().filter(|t| inside.contains(t)).count();
        if held > 0 && held < terminals.len() {
            let crossing: Vec<Bool> = model
                .links
                .iter()
                .filter(|link| inside.contains(&link.from) != inside.contains(&link.to))
                .filter_map(|link| link.uses[net].clone())
                .collect();
            if crossing.is_empty() {
                return None;
            }
            cuts.push(crossing);
        }
    }
    Some(cuts)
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
pub fn reached(used: &[&Link], start: Vertex) -> BTreeSet<Vertex> {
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
