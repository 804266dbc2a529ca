//! Timing arcs of a combinational or three-state cell and the side states that sensitise them.

use std::collections::BTreeMap;

use super::ngspice::State;
use crate::function::Model;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }

    /// Output edge for an input edge.
    pub fn output_rises(self, input_rises: bool) -> bool {
        match self {
            Sense::Positive => input_rises,
            Sense::Negative => !input_rises,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Combinational,
    /// the input turns a three-state output on
    Enable,
    /// the input turns it off
    Disable,
}

impl Kind {
    pub fn liberty(self) -> &'static str {
        match self {
            Kind::Combinational => "combinational",
            Kind::Enable => "three_state_enable",
            Kind::Disable => "three_state_disable",
        }
    }
}

/// One timing group: `input` to `output` with one sense, and every state of
/// the other inputs in which the output follows the input that way.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub output: String,
    pub input: String,
    pub kind: Kind,
    pub sense: Sense,
    pub states: Vec<State>,
    /// For an enable or disable arc, whether the output edge in each state
    /// counts as a rise: the level an enabled output goes to, or, as Liberty
    /// has it for a disable arc, a low output going to high impedance.
    /// Empty for a combinational arc, whose states make both edges.
    pub rises: Vec<bool>,
}

impl Arc {
    /// Indices of the states that make the output rise, or fall.
    pub fn states_for(&self, output_rises: bool) -> Vec<usize> {
        (0..self.states.len()).filter(|&k| self.rises.get(k).is_none_or(|&rises| rises == output_rises)).collect()
    }

    /// The input edge that makes the output edge. An enable arc's sense is the
    /// edge that turns the output on, and a disable arc's the other one.
    pub fn input_rises(&self, output_rises: bool) -> bool {
        match self.kind {
            Kind::Combinational => self.sense.output_rises(output_rises),
            Kind::Enable | Kind::Disable => self.sense == Sense::Positive,
        }
    }
}

/// A state of the other inputs with `input` low, and with it high.
fn both_levels(state: &State, input: &str) -> (State, State) {
    let mut low = state.clone();
    low.insert(input.to_string(), false);
    let mut high = state.clone();
    high.insert(input.to_string(), true);
    (low, high)
}

/// Every state of the named inputs, the first input being the most significant.
pub fn states(pins: &[String]) -> Vec<State> {
    (0..1usize << pins.len())
        .map(|code| {
            pins.iter().enumerate().map(|(k, pin)| (pin.clone(), code >> (pins.len() - 1 - k) & 1 == 1)).collect()
        })
        .collect()
}

/// The output's level in a state, or None where it is not driven.
fn shown(model: &Model, output: &str, function: &crate::function::Expr, state: &State) -> Result<Option<bool>, String> {
    Ok(if model.driven(output, state)? { Some(function.eval(state)?) } else { None })
}

/// Arcs in the order of the model's outputs and inputs: combinational ones,
/// positive before negative, then enable and disable. An input that no state
/// lets through to an output has no arc to it.
pub fn arcs(model: &Model) -> Result<Vec<Arc>, String> {
    let mut arcs = Vec::new();
    for (output, function) in &model.outputs {
        for input in &model.inputs {
            let others: Vec<String> = model.inputs.iter().filter(|pin| *pin != input).cloned().collect();
            let mut by_sense: BTreeMap<Sense, Vec<State>> = BTreeMap::new();
            let mut switched: BTreeMap<Sense, (Vec<State>, Vec<bool>)> = BTreeMap::new();
            for state in states(&others) {
                let (low, high) = both_levels(&state, input);
                match (shown(model, output, function, &low)?, shown(model, output, function, &high)?) {
                    (Some(false), Some(true)) => by_sense.entry(Sense::Positive).or_default().push(state),
                    (Some(true), Some(false)) => by_sense.entry(Sense::Negative).or_default().push(state),
                    (None, Some(level)) | (Some(level), None) => {
                        let on = if model.driven(output, &high)? { Sense::Positive } else { Sense::Negative };
                        let entry = switched.entry(on).or_default();
                        entry.0.push(state);
                        entry.1.push(level);
                    }
                    _ => {}
                }
            }
            let arc = |kind, sense, states, rises| Arc { output: output.clone(), input: input.clone(), kind, sense, states, rises };
            for (sense, states) in by_sense {
                arcs.push(arc(Kind::Combinational, sense, states, Vec::new()));
            }
            for (sense, (states, levels)) in switched {
                let off = if sense == Sense::Positive { Sense::Negative } else { Sense::Positive };
                let from_low = levels.iter().map(|level| !level).collect();
                arcs.push(arc(Kind::Enable, sense, states.clone(), levels));
                arcs.push(arc(Kind::Disable, off, states, from_low));
            }
        }
    }
    Ok(arcs)
}

/// States of the other inputs in which `input` switches no output, either
/// between levels or into or out of high impedance.
pub fn quiet_states(model: &Model, input: &str) -> Result<Vec<State>, String> {
    let others: Vec<String> = model.inputs.iter().filter(|pin| *pin != input).cloned().collect();
    let mut quiet = Vec::new();
    for state in states(&others) {
        let (low, high) = both_levels(&state, input);
        let mut moves = false;
        for (output, function) in &model.outputs {
            moves |= shown(model, output, function, &low)? != shown(model, output, function, &high)?;
        }
        if !moves {
            quiet.push(state);
        }
    }
    Ok(quiet)
}

/// The states a table is filled from, given each state's values at the search
/// points. One state that is at least as slow as every other at every point
/// is enough. Where the order changes between points, every state that is
/// slowest somewhere is kept and the table takes their largest value at each point.
pub fn slowest(values: &[Vec<f64>]) -> Result<Vec<usize>, String> {
    if values.is_empty() {
        return Err("no side state to choose from".into());
    }
    let points = values[0].len();
    if points == 0 || values.iter().any(|row| row.len() != points) {
        return Err("side states measured at different points".into());
    }
    if let Some(all) = (0..values.len()).find(|&s| (0..points).all(|p| values.iter().all(|row| row[p] <= values[s][p]))) {
        return Ok(vec![all]);
    }
    let mut kept = Vec::new();
    for p in 0..points {
        let top = (0..values.len()).fold(0, |best, s| if values[s][p] > values[best][p] { s } else { best });
        if !kept.contains(&top) {
            kept.push(top);
        }
    }
    kept.sort();
    Ok(kept)
}
