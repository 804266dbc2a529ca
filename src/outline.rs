//! Area rows held against the LEF outline.
//!
//! signoff's spec check measures a cell's drawn bounding box, which for a row
//! cell includes the nwell, implants and rails that overhang the outline, so
//! we hold the outline in the committed LEF to the locked limit ourselves.

/// Outline of the one macro in a LEF, in nanometres.
pub fn lef_size(text: &str) -> Result<(i64, i64), String> {
    let sizes: Vec<&str> = text.lines().map(str::trim).filter(|line| line.starts_with("SIZE ")).collect();
    let [line] = sizes.as_slice() else {
        return Err(format!("expected one SIZE line, found {}", sizes.len()));
    };
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["SIZE", width, "BY", height, ";"] => Ok((nanometres(width)?, nanometres(height)?)),
        _ => Err(format!("unreadable line: {line}")),
    }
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
    let mut blocks = limits.split("[[").skip(1).filter(|block| block.starts_with("spec]]"));
    let block = blocks
        .find(|block| block.lines().any(|line| line.replace(' ', "") == format!("name=\"{row}\"")))
        .ok_or_else(|| format!("no spec row {row}"))?;
    let maxima: Vec<&str> = block
        .lines()
        .filter_map(|line| line.split_once('='))
        .filter(|(key, _)| key.trim() == "max")
        .map(|(_, value)| value.trim())
        .collect();
    let [value] = maxima.as_slice() else {
        return Err(format!("spec row {row} has {} max values", maxima.len()));
    };
    let limit: f64 = value.parse().map_err(|_| format!("spec row {row}: max is not a number: {value}"))?;
    if !limit.is_finite() || limit <= 0.0 {
        return Err(format!("spec row {row}: max is not an area: {value}"));
    }
    Ok(limit)
}

/// The outline's area in square micrometres, or why it misses the row.
pub fn check(lef: &str, limits: &str, row: &str) -> Result<f64, String> {
    let (width, height) = lef_size(lef)?;
    let limit = area_limit(limits, row)?;
    let area = width * height;
    let allowed = (limit * 1e6).round() as i64;
    if area > allowed {
        return Err(format!("outline {} um2 exceeds {row} ({limit} um2)", area as f64 / 1e6));
    }
    Ok(area as f64 / 1e6)
}
