//! Cell models with a `specify` block read off the Liberty tables.

use std::collections::BTreeMap;

use crate::characterise::arcs::Kind;
use crate::characterise::{CellModel, Corner};
use crate::liberty;

/// Delay, ns, at the middle grid point, as the Liberty file prints it.
fn printed(value: f64) -> f64 {
    liberty::number(value).parse().unwrap_or(value)
}

/// Rise and fall delay of a path, largest over the timing groups of one pin
/// pair, and the delays into high impedance from low and from high where the
/// pair has a disable group.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PathDelay {
    pub rise: f64,
    pub fall: f64,
    pub to_z: Option<(f64, f64)>,
}

impl PathDelay {
    /// The delays of a specify path: rise and fall, or all six transitions
    /// (01, 10, 0z, z1, 1z, z0) of a path that also turns its output off.
    fn specify(&self) -> String {
        match self.to_z {
            None => format!("({:.3}, {:.3})", self.rise, self.fall),
            Some((from_low, from_high)) => format!(
                "({:.3}, {:.3}, {:.3}, {:.3}, {:.3}, {:.3})",
                self.rise, self.fall, from_low, self.rise, from_high, self.fall
            ),
        }
    }
}

pub fn path_delays(model: &CellModel) -> Result<BTreeMap<(String, String), PathDelay>, String> {
    let (i, j) = model.grid.middle();
    let mut levels: BTreeMap<(String, String), (f64, f64)> = BTreeMap::new();
    let mut off: BTreeMap<(String, String), (f64, f64)> = BTreeMap::new();
    for timing in &model.timings {
        let key = (timing.arc.input.clone(), timing.arc.output.clone());
        let (rise, fall) = (printed(timing.cell_rise[i][j]), printed(timing.cell_fall[i][j]));
        let paths = if timing.arc.kind == Kind::Disable { &mut off } else { &mut levels };
        let entry = paths.entry(key).or_insert((rise, fall));
        *entry = (entry.0.max(rise), entry.1.max(fall));
    }
    if let Some((input, output)) = off.keys().find(|key| !levels.contains_key(key)) {
        return Err(format!("{}: {input} turns {output} off but never on", model.name));
    }
    Ok(levels
        .into_iter()
        .map(|(key, (rise, fall))| {
            let to_z = off.get(&key).copied();
            (key, PathDelay { rise, fall, to_z })
        })
        .collect())
}

/// The hand-written model `source` with a specify block before `endmodule`.
pub fn timed_model(source: &str, model: &CellModel, corner: &Corner) -> Result<String, String> {
    if source.contains("specify") {
        return Err(format!("{}: the model already has a specify block", model.name));
    }
    let ends: Vec<usize> = source.match_indices("endmodule").map(|(at, _)| at).collect();
    let [end] = ends.as_slice() else {
        return Err(format!("{}: expected one endmodule, found {}", model.name, ends.len()));
    };
    let (i, j) = model.grid.middle();
    let mut block = String::from("    specify\n");
    for ((input, output), delay) in path_delays(model)? {
        block += &format!("        ({input} => {output}) = {};\n", delay.specify());
    }
    block += "    endspecify\n\n";
    let header = format!(
        "// Written by pesto characterise from cells/{}.v, with path delays from the {} Liberty at {} ns and {} pF; not to be edited\n",
        model.name,
        corner.name,
        liberty::number(model.grid.slews[i]),
        liberty::number(model.grid.loads[j]),
    );
    Ok(format!("{header}{}{block}{}", &source[..*end], &source[*end..]))
}
