//! Figures of the routed block, and the flow's own counts to hold them against.

use std::collections::BTreeMap;

/// Reads `name = value` lines, as figures.tcl writes them.
pub fn read_figures(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut figures = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() {
            continue;
        }
        let (name, value) = line.split_once(" = ").ok_or_else(|| format!("line {}: not a figure: {line}", number + 1))?;
        if name.is_empty() || name.contains(char::is_whitespace) {
            return Err(format!("line {}: bad name: {line}", number + 1));
        }
        let value: f64 = value.trim().parse().map_err(|_| format!("line {}: not a number: {line}", number + 1))?;
        if !value.is_finite() {
            return Err(format!("line {}: not a finite number: {line}", number + 1));
        }
        if figures.insert(name.to_string(), value).is_some() {
            return Err(format!("line {}: {name} given twice", number + 1));
        }
    }
    if figures.is_empty() {
        return Err("no figures".into());
    }
    Ok(figures)
}

/// The last wire length (um) and via count that the detailed router printed.
pub fn router_totals(log: &str) -> Result<(f64, f64), String> {
    let last = |prefix: &str, unit: &str| -> Result<f64, String> {
        let line = log
            .lines()
            .rev()
            .find(|line| line.starts_with(prefix))
            .ok_or_else(|| format!("the router's log has no line starting {prefix:?}"))?;
        let value = line[prefix.len()..].trim().trim_end_matches('.').trim_end_matches(unit).trim();
        value.parse().map_err(|_| format!("unreadable: {line}"))
    };
    Ok((last("Total wire length =", "um")?, last("Total number of vias =", "")?))
}

/// The flow's worst setup slack in ns, from its finish report.
pub fn flow_setup_slack(report: &str) -> Result<f64, String> {
    let lines: Vec<&str> = report.lines().filter_map(|line| line.trim().strip_prefix("worst slack max ")).collect();
    let [value] = lines.as_slice() else {
        return Err(format!("expected one 'worst slack max' line, found {}", lines.len()));
    };
    value.trim().parse().map_err(|_| format!("unreadable slack: {value}"))
}

/// The flow's utilisation in percent, from `report_design_area`.
pub fn flow_utilisation(log: &str) -> Result<f64, String> {
    let line = log
        .lines()
        .rev()
        .find(|line| line.starts_with("Design area "))
        .ok_or("the log has no 'Design area' line")?;
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["Design", "area", _, "um^2", percent, "utilization."] => {
            percent.trim_end_matches('%').parse().map_err(|_| format!("unreadable: {line}"))
        }
        _ => Err(format!("unreadable: {line}")),
    }
}

/// Whether two measures of one figure agree within `tolerance`, absolute.
pub fn agree(ours: f64, theirs: f64, tolerance: f64) -> Result<(), String> {
    if (ours - theirs).abs() > tolerance {
        return Err(format!("{ours} against {theirs}, more than {tolerance} apart"));
    }
    Ok(())
}

/// The violations that the detailed router lists in its DRC report (5_route_drc.rpt), which is
/// empty when it ends clean.
pub fn drc_report_violations(report: &str) -> Result<usize, String> {
    let mut violations = 0;
    for line in report.lines() {
        if let Some(kind) = line.trim_start().strip_prefix("violation type:") {
            if kind.trim().is_empty() {
                return Err(format!("a violation with no type: {line}"));
            }
            violations += 1;
        }
    }
    if violations == 0 && !report.trim().is_empty() {
        return Err("the DRC report lists no violation and is not empty".into());
    }
    Ok(violations)
}
