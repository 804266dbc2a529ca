//! Area rows held against the LEF outline.
//!
//! signoff's spec check measures a cell's drawn bounding box, which for a row
//! cell includes the nwell, implants and rails that overhang the outline, so
//! we hold the outline in the committed LEF to the locked limit ourselves.

use std::path::Path;

use crate::lef::read_lef_macro;

/// Outline of the one macro in a LEF file, in nanometres.
pub fn lef_size(path: &Path) -> Result<(i64, i64), String> {
    let found = read_lef_macro(path)?;
    let (width, height) = found.size.ok_or_else(|| format!("{}: the macro has no SIZE", path.display()))?;
    Ok((nanometres(&width.to_string())?, nanometres(&height.to_string())?))
}

fn nanometres(word: &str) -> Result<i64, String> {
    let value: f64 = word.parse().map_err(|_| format!("not a number: {word}"))?;
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("not a length: {word}"));
    }
    Ok((value * 1000.0).round() as i64)
}

/// The `max` of the `[[spec]]` row called `row`, in square micrometres.
pub fn area_limit(limits: &str, row: &str) -> Result<f64, String> {
    let table: toml::Value = limits.parse().map_err(|error| format!("limits: {error}"))?;
    let specs = table.get("spec").and_then(toml::Value::as_array).ok_or("limits: no [[spec]] rows")?;
    let named: Vec<&toml::Value> = specs.iter().filter(|spec| spec.get("name").and_then(toml::Value::as_str) == Some(row)).collect();
    let [spec] = named.as_slice() else {
        return Err(format!("{} spec rows called {row}", named.len()));
    };
    let limit = match spec.get("max") {
        Some(toml::Value::Float(value)) => *value,
        Some(toml::Value::Integer(value)) => *value as f64,
        Some(other) => return Err(format!("spec row {row}: max is not a number: {other}")),
        None => return Err(format!("spec row {row} has no max")),
    };
    if !limit.is_finite() || limit <= 0.0 {
        return Err(format!("spec row {row}: max is not an area: {limit}"));
    }
    Ok(limit)
}

/// The outline's area in square micrometres, or why it misses the row.
pub fn check(lef: &Path, limits: &str, row: &str) -> Result<f64, String> {
    let (width, height) = lef_size(lef)?;
    let limit = area_limit(limits, row)?;
    let area = width * height;
    let allowed = (limit * 1e6).round() as i64;
    if area > allowed {
        return Err(format!("outline {} um2 exceeds {row} ({limit} um2)", area as f64 / 1e6));
    }
    Ok(area as f64 / 1e6)
}
