//! Our Liberty read back against fresh ngspice runs: what OpenSTA takes from
//! the tables of a driven output, and leakage with and without ngspice's gmin.

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::characterise::arcs::{self, Arc, Kind};
use crate::characterise::ngspice::{Session, Stimulus};
use crate::characterise::{self, tables, Corner};
use crate::function::Model;
use crate::liberty::{self, read};
use crate::sta;

/// ngspice's default gmin, S, which the characteriser and signoff leave in place.
pub const DEFAULT_GMIN: f64 = 1e-12;

/// A gmin small enough that what it carries is lost in the devices' own leakage.
pub const SMALL_GMIN: f64 = 1e-18;

/// Whether `found` lies within the arcs tolerance of `expected`, 5 % or 2 ps, both in ns.
pub fn agrees(found: f64, expected: f64) -> bool {
    let miss = (found - expected).abs();
    miss <= tables::BEND_SHARE * expected.abs() || miss <= tables::BEND_FLOOR
}

/// build/lib/pesto__CORNER.lib, read.
pub fn library(root: &Path, corner: &Corner) -> Result<(PathBuf, read::Group), String> {
    let path = root.join("build/lib").join(format!("{}.lib", liberty::library_name(&corner.name)));
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e} (run make lib first)", path.display()))?;
    let library = read::parse(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok((path, library))
}

/// One output edge of one driving arc, such as A to Z with Z rising.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub input: String,
    pub output: String,
    pub kind: Kind,
    pub input_rises: bool,
    pub output_rises: bool,
}

impl Edge {
    pub fn name(&self) -> String {
        let what = if self.kind == Kind::Enable { "enable" } else { "delay" };
        let edge = if self.output_rises { "rising" } else { "falling" };
        format!("{} to {} {what}, {} {edge}", self.input, self.output, self.output)
    }

    pub fn matches(&self, reading: &sta::Reading) -> bool {
        let edge = match (self.kind, self.output_rises) {
            (Kind::Enable, true) => "Z1",
            (Kind::Enable, false) => "Z0",
            (_, true) => "^",
            (_, false) => "v",
        };
        reading.input == self.input && reading.output == self.output && reading.input_rises == self.input_rises && reading.edge == edge
    }
}

/// Every edge that drives an output to a level, with the states that make it.
fn driving_edges(arcs: &[Arc]) -> Vec<(Edge, &Arc, Vec<usize>)> {
    let mut edges = Vec::new();
    for arc in arcs.iter().filter(|arc| arc.kind != Kind::Disable) {
        for output_rises in [true, false] {
            let edge = Edge {
                input: arc.input.clone(),
                output: arc.output.clone(),
                kind: arc.kind,
                input_rises: arc.input_rises(output_rises),
                output_rises,
            };
            edges.push((edge, arc, arc.states_for(output_rises)));
        }
    }
    edges
}

/// Delay of every driving edge in ngspice with `load` (pF) on the output,
/// the slowest over the edge's states as the tables take it, ns.
fn simulated(session: &mut Session, arcs: &[Arc], slew: f64, load: f64, max_load: f64) -> Result<Vec<(Edge, f64)>, String> {
    let mut stimuli = Vec::new();
    let mut owners = Vec::new();
    let edges = driving_edges(arcs);
    for (k, (edge, arc, states)) in edges.iter().enumerate() {
        for &state in states {
            stimuli.push(Stimulus {
                pin: edge.input.clone(),
                rising: edge.input_rises,
                state: arc.states[state].clone(),
                slew,
                load,
                output: Some((edge.output.clone(), edge.output_rises)),
                kind: edge.kind,
            });
            owners.push(k);
        }
    }
    let measured = session.transients(&stimuli, max_load)?;
    let delays: Vec<f64> = measured.iter().map(|result| result.delay).collect();
    let slowest = slowest(edges.len(), &owners, &delays)?;
    Ok(edges.into_iter().map(|(edge, _, _)| edge).zip(slowest).collect())
}

/// The largest of the `values` that each of `count` owners has.
pub fn slowest(count: usize, owners: &[usize], values: &[f64]) -> Result<Vec<f64>, String> {
    if owners.len() != values.len() {
        return Err(format!("{} values for {} runs", values.len(), owners.len()));
    }
    let mut most = vec![None; count];
    for (&owner, &value) in owners.iter().zip(values) {
        let slot: &mut Option<f64> = most.get_mut(owner).ok_or(format!("run of edge {owner} among {count}"))?;
        *slot = Some(slot.map_or(value, |old| old.max(value)));
    }
    most.into_iter().enumerate().map(|(k, value)| value.ok_or(format!("edge {k} has no run"))).collect()
}

/// The delay of the one reading that matches each edge.
pub fn pick(readings: &[sta::Reading], edges: &[Edge]) -> Result<Vec<f64>, String> {
    edges
        .iter()
        .map(|edge| {
            let mut found = readings.iter().filter(|reading| edge.matches(reading));
            match (found.next(), found.next()) {
                (Some(reading), None) => Ok(reading.delay),
                (None, _) => Err(format!("{}: OpenSTA reports no such arc", edge.name())),
                (Some(_), Some(_)) => Err(format!("{}: OpenSTA reports it twice", edge.name())),
            }
        })
        .collect()
}

/// The capacitance of a three-state output while it is off, and its max_capacitance, pF.
fn output_capacitance(library: &read::Group, cell: &str, output: &str) -> Result<(f64, f64), String> {
    let pin = library.group("cell", cell)?.group("pin", output)?;
    Ok((pin.scalar("capacitance")?, pin.scalar("max_capacitance")?))
}

/// One row of the OpenSTA report.
#[derive(Clone, Debug)]
pub struct StaRow {
    pub edge: Edge,
    /// pF on the net outside the pin
    pub load: f64,
    /// ns
    pub spice: f64,
    pub sta: f64,
    /// OpenSTA with set_load less the pin's own capacitance
    pub sta_less_pin: f64,
}

/// OpenSTA against ngspice for every driving edge of a cell with a
/// three-state output, at `slew` (ns) and each of `loads` (pF) on the net.
pub fn sta_rows(root: &Path, cell: &str, corner: &Corner, folder: &Path, slew: f64, loads: &[f64]) -> Result<Vec<StaRow>, String> {
    let mut probe = Probe::start(root, cell, corner, folder)?;
    let mut rows = Vec::new();
    for (k, &load) in loads.iter().enumerate() {
        if load <= probe.pin {
            return Err(format!("{load} pF on the net is no more than {}'s own {} pF", probe.output, probe.pin));
        }
        let spice = probe.simulated(slew, load)?;
        let edges: Vec<Edge> = spice.iter().map(|(edge, _)| edge.clone()).collect();
        let sta = probe.read_by_sta(&folder.join(format!("sta.{k}.net")), &edges, slew, load)?;
        let less = probe.read_by_sta(&folder.join(format!("sta.{k}.less_pin")), &edges, slew, load - probe.pin)?;
        for (((edge, spice), sta), sta_less_pin) in spice.into_iter().zip(sta).zip(less) {
            rows.push(StaRow { edge, load, spice, sta, sta_less_pin });
        }
    }
    probe.session.finish()?;
    Ok(rows)
}

/// A cell with a three-state output, its Liberty at one corner and an
/// ngspice process with its extracted netlist.
pub struct Probe {
    pub model: Model,
    pub arcs: Vec<Arc>,
    pub liberty: PathBuf,
    pub output: String,
    /// pF, the output's capacitance while off
    pub pin: f64,
    /// pF, the output's max_capacitance
    pub max_load: f64,
    pub session: Session,
}

impl Probe {
    pub fn start(root: &Path, cell: &str, corner: &Corner, folder: &Path) -> Result<Probe, String> {
        let model = characterise::cell_model(root, cell)?;
        let arcs = arcs::arcs(&model)?;
        let (liberty, library) = library(root, corner)?;
        let output = model.enables.keys().next().ok_or(format!("{cell} has no three-state output"))?.clone();
        let (pin, max_load) = output_capacitance(&library, cell, &output)?;
        let session = characterise::extracted_session(root, &model, corner, &folder.join("ngspice"))?;
        Ok(Probe { model, arcs, liberty, output, pin, max_load, session })
    }

    /// Every driving edge in ngspice with `load` (pF) on the output.
    pub fn simulated(&mut self, slew: f64, load: f64) -> Result<Vec<(Edge, f64)>, String> {
        simulated(&mut self.session, &self.arcs, slew, load, self.max_load)
    }

    /// OpenSTA's delay for each edge with `load` (pF) set on the net.
    pub fn read_by_sta(&self, folder: &Path, edges: &[Edge], slew: f64, load: f64) -> Result<Vec<f64>, String> {
        pick(&sta::read(folder, &self.liberty, &self.model, slew, load)?, edges)
    }
}

/// Leakage of one input state, nW.
#[derive(Clone, Debug)]
pub struct LeakageRow {
    pub when: String,
    pub liberty: f64,
    pub default_gmin: f64,
    pub small_gmin: f64,
}

/// Each input state's leakage from the Liberty, and in ngspice at the default
/// gmin and at SMALL_GMIN.
pub fn leakage_rows(root: &Path, cell: &str, corner: &Corner, folder: &Path) -> Result<Vec<LeakageRow>, String> {
    let model = characterise::cell_model(root, cell)?;
    let (path, library) = library(root, corner)?;
    let states = arcs::states(&model.inputs);
    let mut session = characterise::extracted_session(root, &model, corner, &folder.join("ngspice"))?;
    let default_gmin = session.leakage(&states)?;
    session.set_gmin(SMALL_GMIN)?;
    let small_gmin = session.leakage(&states)?;
    session.finish()?;

    let found = library.group("cell", cell).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut rows = Vec::new();
    for (k, state) in states.iter().enumerate() {
        let when = liberty::state_term(state);
        let value = state_leakage(found, &when).map_err(|e| format!("{}: {cell}: {e}", path.display()))?;
        rows.push(LeakageRow { when, liberty: value, default_gmin: default_gmin[k], small_gmin: small_gmin[k] });
    }
    Ok(rows)
}

/// The value of a cell's one leakage_power group for the state `when`, nW.
pub fn state_leakage(cell: &read::Group, when: &str) -> Result<f64, String> {
    let mut groups = cell.groups.iter().filter(|group| group.kind == "leakage_power" && group.text("when") == Some(when));
    match (groups.next(), groups.next()) {
        (Some(group), None) => group.scalar("value"),
        (None, _) => Err(format!("no leakage_power when {when}")),
        (Some(_), Some(_)) => Err(format!("two leakage_power groups when {when}")),
    }
}

/// Power that gmin carries across one junction that holds the full supply, nW.
pub fn gmin_junction_power(gmin: f64, vdd: f64) -> f64 {
    gmin * vdd * vdd * 1e9
}

fn mean(values: impl Iterator<Item = f64>) -> f64 {
    let values: Vec<f64> = values.collect();
    values.iter().sum::<f64>() / values.len().max(1) as f64
}

/// runs/leakage.md: each cell's leakage at every corner.
pub fn leakage_report(root: &Path, cells: &[String], corners: &[Corner], jobs: usize) -> Result<String, String> {
    let results = characterise::each_cell(root, "probe/leakage", cells, corners, jobs, |cell, corner, folder| leakage_rows(root, cell, corner, folder));
    let mut out = String::from("# Leakage with and without gmin\n\n");
    out += "Written by `make leakage` (`pesto leakage`) from build/lib and the extracted netlists in build/extracted.\n";
    out += "Each input state's operating point is solved in ngspice with the kit's combined models, first at ngspice's\n";
    out += &format!("default gmin of {DEFAULT_GMIN:e} S, as the characteriser and signoff solve it, then at {SMALL_GMIN:e} S. Power is drawn\n");
    out += "from VPWR and VPB, in nW. The cell's figure is the mean over its states, as cell_leakage_power is.\n\n";
    for (corner, by_cell) in corners.iter().zip(&results) {
        out += &format!("## {}\n\n", corner.name);
        out += &format!("One junction across the full supply carries {:.5} nW through the default gmin at this corner.\n\n", gmin_junction_power(DEFAULT_GMIN, corner.vdd));
        out += "| Cell | State | Liberty | Default gmin | Small gmin | Share of the Liberty's figure that is gmin |\n";
        out += "|---|---|---|---|---|---|\n";
        for (cell, rows) in cells.iter().zip(by_cell) {
            let rows = rows.as_ref().map_err(|e| format!("{cell} at {}: {e}", corner.name))?;
            let mut lines: Vec<(String, f64, f64, f64)> = rows.iter().map(|row| (row.when.clone(), row.liberty, row.default_gmin, row.small_gmin)).collect();
            lines.push((
                "mean".into(),
                mean(rows.iter().map(|row| row.liberty)),
                mean(rows.iter().map(|row| row.default_gmin)),
                mean(rows.iter().map(|row| row.small_gmin)),
            ));
            for (when, liberty, default_gmin, small_gmin) in lines {
                let share = 100.0 * (default_gmin - small_gmin) / liberty;
                let _ = writeln!(out, "| {cell} | {when} | {liberty:.5} | {default_gmin:.5} | {small_gmin:.5} | {share:.0} % |");
            }
        }
        out += "\n";
    }
    Ok(out)
}

/// runs/opensta.md: OpenSTA's reading of each three-state cell against ngspice.
pub fn sta_report(root: &Path, cells: &[String], corners: &[Corner], slew: f64, loads: &[f64], jobs: usize) -> Result<String, String> {
    let results = characterise::each_cell(root, "probe/opensta", cells, corners, jobs, |cell, corner, folder| sta_rows(root, cell, corner, folder, slew, loads));
    let mut out = String::from("# OpenSTA's reading of the three-state tables\n\n");
    out += "Written by `make opensta` (`pesto opensta`) from build/lib and the extracted netlists in build/extracted.\n";
    out += &format!("Each input is driven by a {:.1} ps ramp (20 % to 80 %), and the net outside the output pin carries the load.\n", slew * 1e3);
    out += "ngspice simulates the extracted cell with that load on its output, measured as the characteriser measures its tables.\n";
    out += "OpenSTA (`sta`) reads the same Liberty with `set_load` of that load, and then of that load less the pin's own\n";
    out += "capacitance, on a one-cell design (`report_dcalc`). Delays in ps; a positive miss is OpenSTA slower than ngspice.\n\n";
    for (corner, by_cell) in corners.iter().zip(&results) {
        out += &format!("## {}\n\n", corner.name);
        out += "| Cell | Arc | Load on the net (fF) | ngspice | OpenSTA | Miss | OpenSTA, load less the pin | Miss |\n";
        out += "|---|---|---|---|---|---|---|---|\n";
        for (cell, rows) in cells.iter().zip(by_cell) {
            let rows = rows.as_ref().map_err(|e| format!("{cell} at {}: {e}", corner.name))?;
            for row in rows {
                let miss = |value: f64| 100.0 * (value - row.spice) / row.spice;
                let _ = writeln!(
                    out,
                    "| {cell} | {} | {:.1} | {:.1} | {:.1} | {:+.1} % | {:.1} | {:+.1} % |",
                    row.edge.name(),
                    row.load * 1e3,
                    row.spice * 1e3,
                    row.sta * 1e3,
                    miss(row.sta),
                    row.sta_less_pin * 1e3,
                    miss(row.sta_less_pin)
                );
            }
        }
        out += "\n";
    }
    Ok(out)
}
