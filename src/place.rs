//! Transistor placement in two diffusion rows, solved with z3.
//!
//! Every transistor takes one gate slot. Slot k puts its gate on half-column
//! 2k + 1 and its source and drain contacts on half-columns 2k and 2k + 2, so
//! neighbouring slots share a contact and must agree on its net.

use std::collections::BTreeSet;

use z3::ast::{Bool, Int};
use z3::{Optimize, Params, SatResult};

use crate::schematic::{Kind, Schematic};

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
}

/// A transistor in its slot, with the nets on its left and right contacts.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Placed {
    pub transistor: usize,
    pub slot: i64,
    pub flipped: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub sites: i64,
    pub transistors: Vec<Transistor>,
    pub placed: Vec<Placed>,
}

#[derive(Clone, Copy, Debug)]
pub struct Options {
    pub rlimit: u32,
    pub seed: u32,
    pub max_sites: i64,
}

impl Default for Options {
    fn default() -> Options {
        Options { rlimit: 20_000_000, seed: 7, max_sites: 24 }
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
            });
        }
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
}

impl Placement {
    pub fn width(&self) -> i64 {
        self.sites * crate::tech::SITE_WIDTH
    }

    pub fn in_row(&self, kind: Kind) -> Vec<&Placed> {
        let mut row: Vec<&Placed> = self.placed.iter().filter(|p| self.transistors[p.transistor].kind == kind).collect();
        row.sort_by_key(|p| p.slot);
        row
    }

    /// Diffusion breaks in both rows.
    pub fn breaks(&self) -> usize {
        [Kind::Nmos, Kind::Pmos]
            .iter()
            .map(|&kind| {
                let row = self.in_row(kind);
                row.windows(2).filter(|pair| pair[1].slot != pair[0].slot + 1).count()
            })
            .sum()
    }
}

/// Fewest slots a row could need, ignoring breaks.
pub fn least_sites(transistors: &[Transistor]) -> i64 {
    let nmos = transistors.iter().filter(|t| t.kind == Kind::Nmos).count() as i64;
    let pmos = transistors.len() as i64 - nmos;
    nmos.max(pmos).max(1) + 2
}

/// Placements in the fewest sites from `sites` up. Up to `attempts` are
/// returned for that width, best first, so that the router can try the next
/// when one fails.
pub fn place_from(
    cell: &str,
    transistors: &[Transistor],
    mut sites: i64,
    attempts: usize,
    options: &Options,
) -> Result<Vec<Placement>, PlaceError> {
    while sites <= options.max_sites {
        let found = place(cell, transistors, sites, attempts, options)?;
        if !found.is_empty() {
            return Ok(found);
        }
        sites += 1;
    }
    Err(PlaceError {
        cell: cell.to_string(),
        group: "width".to_string(),
        message: format!("no placement in {} sites or fewer", options.max_sites),
    })
}

/// Placements in exactly `sites` sites; empty when the width is too small.
/// Each call gets a fresh z3 context, so that an answer never depends on
/// what the process solved before.
pub fn place(
    cell: &str,
    transistors: &[Transistor],
    sites: i64,
    attempts: usize,
    options: &Options,
) -> Result<Vec<Placement>, PlaceError> {
    z3::with_z3_config(&z3::Config::new(), || place_in_context(cell, transistors, sites, attempts, options))
}

fn place_in_context(
    cell: &str,
    transistors: &[Transistor],
    sites: i64,
    attempts: usize,
    options: &Options,
) -> Result<Vec<Placement>, PlaceError> {
    let error = |group: &str, message: String| PlaceError { cell: cell.to_string(), group: group.to_string(), message };
    if transistors.is_empty() {
        return Err(error("devices", "no transistors".to_string()));
    }
    let last_slot = sites - 2;
    if last_slot < 1 {
        return Ok(Vec::new());
    }

    let optimize = Optimize::new();
    let mut params = Params::new();
    params.set_u32("rlimit", options.rlimit);
    params.set_u32("random_seed", options.seed);
    optimize.set_params(&params);

    let slots: Vec<Int> = (0..transistors.len()).map(|i| Int::new_const(format!("slot_{i}"))).collect();
    let flips: Vec<Bool> = (0..transistors.len()).map(|i| Bool::new_const(format!("flip_{i}"))).collect();

    // Slots inside the cell
    for slot in &slots {
        optimize.assert(&slot.ge(Int::from_i64(1)));
        optimize.assert(&slot.le(Int::from_i64(last_slot)));
    }

    // Diffusion sharing and spacing
    let mut adjacent = Vec::new();
    for i in 0..transistors.len() {
        for j in (i + 1)..transistors.len() {
            let (a, b) = (&transistors[i], &transistors[j]);
            let distance = slots[j].clone() - slots[i].clone();
            if a.kind != b.kind {
                if a.gate != b.gate {
                    optimize.assert(&distance.eq(Int::from_i64(0)).not());
                }
                continue;
            }
            optimize.assert(&distance.eq(Int::from_i64(0)).not());

            // One empty slot between two diffusions leaves them too close
            // for difftap.3, so a gap of two is allowed only when filled.
            for (gap, lower) in [(2, &slots[i]), (-2, &slots[j])] {
                let between: Vec<Bool> = (0..transistors.len())
                    .filter(|&m| m != i && m != j && transistors[m].kind == a.kind)
                    .map(|m| slots[m].eq(lower.clone() + Int::from_i64(1)))
                    .collect();
                let filled = if between.is_empty() { Bool::from_bool(false) } else { Bool::or(&between) };
                optimize.assert(&distance.eq(Int::from_i64(gap)).implies(&filled));
            }
            for flip_a in [false, true] {
                for flip_b in [false, true] {
                    let orientation = Bool::and(&[flips[i].eq(Bool::from_bool(flip_a)), flips[j].eq(Bool::from_bool(flip_b))]);
                    if a.right(flip_a) != b.left(flip_b) {
                        optimize.assert(&Bool::and(&[orientation.clone(), distance.eq(Int::from_i64(1))]).not());
                    }
                    if b.right(flip_b) != a.left(flip_a) {
                        optimize.assert(&Bool::and(&[orientation, distance.eq(Int::from_i64(-1))]).not());
                    }
                }
            }
            adjacent.push(Bool::or(&[distance.eq(Int::from_i64(1)), distance.eq(Int::from_i64(-1))]));
        }
    }

    // Fewest breaks, then the leftmost packing
    for shared in &adjacent {
        optimize.assert_soft(shared, 10u32, None);
    }
    for slot in &slots {
        for k in 2..=last_slot {
            optimize.assert_soft(&slot.lt(Int::from_i64(k)), 1u32, None);
        }
    }

    let mut found = Vec::new();
    let mut seen = BTreeSet::new();
    while found.len() < attempts {
        match optimize.check(&[]) {
            SatResult::Sat => {}
            SatResult::Unsat => break,
            SatResult::Unknown => {
                let reason = optimize.get_reason_unknown().unwrap_or_default();
                return Err(error("limit", format!("solver gave up in {sites} sites: {reason}")));
            }
        }
        let model = optimize.get_model().ok_or_else(|| error("model", "no model".to_string()))?;
        let mut placed = Vec::new();
        for i in 0..transistors.len() {
            let slot = model.eval(&slots[i], true).and_then(|v| v.as_i64()).ok_or_else(|| error("model", "slot".into()))?;
            let flipped = model.eval(&flips[i], true).and_then(|v| v.as_bool()).ok_or_else(|| error("model", "flip".into()))?;
            placed.push(Placed { transistor: i, slot, flipped });
        }
        let key = placed.clone();
        if seen.insert(key) {
            found.push(Placement { sites, transistors: transistors.to_vec(), placed: placed.clone() });
        }

        // Block this exact answer
        let same: Vec<Bool> = placed
            .iter()
            .flat_map(|p| {
                [slots[p.transistor].eq(Int::from_i64(p.slot)), flips[p.transistor].eq(Bool::from_bool(p.flipped))]
            })
            .collect();
        optimize.assert(&Bool::and(&same).not());
    }
    Ok(found)
}
