//! OpenSTA's reading of our Liberty: the delay and slew it computes for every arc of one cell.

use std::path::Path;
use std::process::Command;

use crate::function::Model;

/// One arc as `report_dcalc` prints it, such as `A ^ -> Z v` or `TE ^ -> Z Z1`.
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub input: String,
    pub input_rises: bool,
    pub output: String,
    /// OpenSTA's name of the output's transition: ^, v, Z1, Z0, 0Z or 1Z
    pub edge: String,
    /// ns
    pub delay: f64,
    pub slew: f64,
}

/// A one-cell design with every input and output on a port, and the script
/// that reads `liberty`, drives each input with `slew` (ns) and loads each
/// output net with `load` (pF) outside the pin.
pub fn design(liberty: &Path, model: &Model, slew: f64, load: f64) -> (String, String) {
    let outputs: Vec<&str> = model.outputs.iter().map(|(name, _)| name.as_str()).collect();
    let ports: Vec<&str> = model.inputs.iter().map(String::as_str).chain(outputs.iter().copied()).collect();
    let mut verilog = format!("module top ({});\n", ports.join(", "));
    verilog += &format!("  input {};\n", model.inputs.join(", "));
    verilog += &format!("  output {};\n", outputs.join(", "));
    let pins: Vec<String> = ports.iter().map(|port| format!(".{port}({port})")).collect();
    verilog += &format!("  {} dut ({});\nendmodule\n", model.name, pins.join(", "));

    let mut script = format!("read_liberty {{{}}}\n", liberty.display());
    script += "read_verilog top.v\nlink_design top\n";
    script += "set_cmd_units -time ns -capacitance pF\n";
    script += &format!("set_input_transition {slew} [get_ports {{{}}}]\n", model.inputs.join(" "));
    script += &format!("set_load {load} [get_ports {{{}}}]\n", outputs.join(" "));
    for input in &model.inputs {
        for output in &outputs {
            script += &format!("report_dcalc -from dut/{input} -to dut/{output} -digits 6\n");
        }
    }
    (verilog, script)
}

/// Runs OpenSTA on the one-cell design in `folder` and reads every arc it reports.
pub fn read(folder: &Path, liberty: &Path, model: &Model, slew: f64, load: f64) -> Result<Vec<Reading>, String> {
    let liberty = liberty.canonicalize().map_err(|e| format!("{}: {e}", liberty.display()))?;
    let (verilog, script) = design(&liberty, model, slew, load);
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    std::fs::write(folder.join("top.v"), verilog).map_err(|e| format!("{}: {e}", folder.display()))?;
    std::fs::write(folder.join("run.tcl"), script).map_err(|e| format!("{}: {e}", folder.display()))?;

    let run = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "run.tcl"])
        .current_dir(folder)
        .output()
        .map_err(|e| format!("sta: {e}"))?;
    let output = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    std::fs::write(folder.join("sta.log"), &output).map_err(|e| format!("{}: {e}", folder.display()))?;
    if !run.status.success() {
        return Err(format!("sta exited with {} (log in {})", run.status, folder.display()));
    }
    parse(&output).map_err(|e| format!("{e} (log in {})", folder.display()))
}

/// The arcs of `report_dcalc` output, each with exactly one delay and one slew.
/// An error or warning from OpenSTA, a garbled value or an arc without its
/// figures is an error.
pub fn parse(text: &str) -> Result<Vec<Reading>, String> {
    let mut readings: Vec<Reading> = Vec::new();
    let mut figures: Vec<(Option<f64>, Option<f64>)> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.starts_with("Error") || line.starts_with("Warning") {
            return Err(format!("sta: {line}"));
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [input, input_edge @ ("^" | "v"), "->", output, edge @ ("^" | "v" | "Z1" | "Z0" | "0Z" | "1Z")] = words[..] {
            readings.push(Reading {
                input: input.to_string(),
                input_rises: input_edge == "^",
                output: output.to_string(),
                edge: edge.to_string(),
                delay: f64::NAN,
                slew: f64::NAN,
            });
            figures.push((None, None));
            continue;
        }
        let (slot, value) = match line.split_once(" = ") {
            Some(("Delay", value)) => (0, value),
            Some(("Slew", value)) => (1, value),
            _ => continue,
        };
        let Some(found) = figures.last_mut() else { return Err(format!("sta: {line:?} before any arc")) };
        let value = value.trim().parse::<f64>().ok().filter(|v| v.is_finite()).ok_or(format!("sta: unreadable {line:?}"))?;
        let entry = if slot == 0 { &mut found.0 } else { &mut found.1 };
        if entry.replace(value).is_some() {
            return Err(format!("sta: a second {line:?} for one arc"));
        }
    }
    for (reading, (delay, slew)) in readings.iter_mut().zip(figures) {
        let name = format!("{} {} -> {} {}", reading.input, if reading.input_rises { "^" } else { "v" }, reading.output, reading.edge);
        reading.delay = delay.ok_or(format!("sta: no delay for {name}"))?;
        reading.slew = slew.ok_or(format!("sta: no slew for {name}"))?;
    }
    if readings.is_empty() {
        return Err("sta: no arc reported".into());
    }
    Ok(readings)
}
