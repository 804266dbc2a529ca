//! Timing arcs of a combinational cell and the side states that sensitise them.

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

/// One timing group: `input` to `output` with one sense, and every state of
/// the other inputs in which the output follows the input that way.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub output: String,
    pub input: String,
    pub sense: Sense,
    pub states: Vec<State>,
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

/// Arcs in the order of the model's outputs and inputs, positive before negative.
/// An input that no state lets through to an output has no arc to it.
pub fn arcs(model: &Model) -> Result<Vec<Arc>, String> {
    let mut arcs = Vec::new();
    for (output, function) in &model.outputs {
        for input in &model.inputs {
            let others: Vec<String> = model.inputs.iter().filter(|pin| *pin != input).cloned().collect();
            let mut by_sense: BTreeMap<Sense, Vec<State>> = BTreeMap::new();
            for state in states(&others) {
                let (low, high) = both_levels(&state, input);
                let sense = match (function.eval(&low)?, function.eval(&high)?) {
                    (false, true) => Sense::Positive,
                    (true, false) => Sense::Negative,
                    _ => continue,
                };
                by_sense.entry(sense).or_default().push(state);
            }
            for (sense, states) in by_sense {
                arcs.push(Arc { output: output.clone(), input: input.clone(), sense, states });
            }
        }
    }
    Ok(arcs)
}

/// States of the other inputs in which `input` switches no output.
pub fn quiet_states(model: &Model, input: &str) -> Result<Vec<State>, String> {
    let others: Vec<String> = model.inputs.iter().filter(|pin| *pin != input).cloned().collect();
    let mut quiet = Vec::new();
    for state in states(&others) {
        let (low, high) = both_levels(&state, input);
        let mut moves = false;
        for (_, function) in &model.outputs {
            moves |= function.eval(&low)? != function.eval(&high)?;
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
