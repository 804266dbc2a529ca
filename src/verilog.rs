//! Cell models with a `specify` block read off the Liberty tables.

use std::collections::BTreeMap;

use crate::characterise::{CellModel, Corner};
use crate::liberty;

/// Delay, ns, at the middle grid point, as the Liberty file prints it.
fn printed(value: f64) -> f64 {
    liberty::number(value).parse().unwrap_or(value)
}

/// Rise and fall delay of every path, largest over the timing groups of one pin pair.
pub fn path_delays(model: &CellModel) -> BTreeMap<(String, String), (f64, f64)> {
    let (i, j) = model.grid.middle();
    let mut paths: BTreeMap<(String, String), (f64, f64)> = BTreeMap::new();
    for timing in &model.timings {
        let key = (timing.arc.input.clone(), timing.arc.output.clone());
        let (rise, fall) = (printed(timing.cell_rise[i][j]), printed(timing.cell_fall[i][j]));
        let entry = paths.entry(key).or_insert((rise, fall));
        *entry = (entry.0.max(rise), entry.1.max(fall));
    }
    paths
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
    for ((input, output), (rise, fall)) in path_delays(model) {
        block += &format!("        ({input} => {output}) = ({rise:.3}, {fall:.3});\n");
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
