//! `pesto characterise`: extracted netlists to Liberty and timed Verilog.

pub mod arcs;
pub mod ngspice;
pub mod tables;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use crate::function::{self, Expr, Model};
use crate::gds::replace_file;
use crate::{liberty, outline, tech, verilog};
use arcs::{Arc, Kind};
use ngspice::{Deck, Measured, Session, State, Stimulus};
use tables::{Grid, Table};

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    /// Reads a corner named in the kit's way, such as tt_025C_1v80 or ff_n40C_1v95.
    pub fn parse(name: &str) -> Result<Corner, String> {
        let bad = || format!("corner {name:?} is not PROCESS_TEMPC_VOLTS, such as tt_025C_1v80");
        let [process, temp, vdd] = name.split('_').collect::<Vec<_>>()[..] else { return Err(bad()) };
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
            return Err(bad());
        }
        let temp = temp.strip_suffix('C').ok_or_else(bad)?;
        let temp: f64 = match temp.strip_prefix('n') {
            Some(cold) => -cold.parse::<f64>().map_err(|_| bad())?,
            None => temp.parse().map_err(|_| bad())?,
        };
        let (volts, hundredths) = vdd.split_once('v').ok_or_else(bad)?;
        if volts.len() != 1 || hundredths.len() != 2 {
            return Err(bad());
        }
        let vdd = format!("{volts}.{hundredths}").parse::<f64>().map_err(|_| bad())?;
        if !(temp.is_finite() && vdd > 0.0) {
            return Err(bad());
        }
        Ok(Corner { name: name.to_string(), process: process.to_string(), vdd, temp })
    }
}

/// One timing group's tables, each indexed [slew][load]. A disable arc has
/// delays only, from a low output (cell_rise) and from a high one (cell_fall).
#[derive(Clone, Debug)]
pub struct Timing {
    pub arc: Arc,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_power: Option<Table>,
    pub fall_power: Option<Table>,
}

#[derive(Clone, Debug)]
pub struct InputPin {
    pub name: String,
    /// pF
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// pJ, drawn while the pin moves and no output does
    pub quiet_energy: Option<(f64, f64)>,
}

#[derive(Clone, Debug)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    /// Liberty's three_state: the condition under which the output is not driven
    pub three_state: Option<String>,
    /// pF, rise and fall, of a three-state output while it is not driven
    pub off_capacitance: Option<(f64, f64)>,
    /// pF
    pub max_capacitance: f64,
}

#[derive(Clone, Debug)]
pub struct CellModel {
    pub name: String,
    /// um2
    pub area: f64,
    pub grid: Grid,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub timings: Vec<Timing>,
    /// nW in each input state
    pub leakage: Vec<(State, f64)>,
}

/// Output transition, ns, at which a cell's largest load is set.
pub const MAX_TRANSITION: f64 = 1.5;

/// Refinement rounds where a table bends.
const BEND_ROUNDS: usize = 2;

/// Key of one measurement: arc, output edge (true where it rises), side state, slew and load.
type Key = (usize, bool, usize, u64, u64);

/// Load key of the disable runs, whose load is their own resistor.
const DISABLE_LOAD: f64 = 0.0;

struct Work<'a> {
    session: Session,
    model: &'a Model,
    arcs: Vec<Arc>,
    max_load: f64,
    results: BTreeMap<Key, Measured>,
}

impl Work<'_> {
    fn stimulus(&self, arc: usize, rises: bool, state: usize, slew: f64, load: f64) -> Stimulus {
        let arc = &self.arcs[arc];
        Stimulus {
            pin: arc.input.clone(),
            rising: arc.input_rises(rises),
            state: arc.states[state].clone(),
            slew,
            load,
            output: Some((arc.output.clone(), rises)),
            kind: arc.kind,
        }
    }

    /// Runs the keys not measured yet.
    fn measure(&mut self, keys: &[Key]) -> Result<(), String> {
        let mut wanted: Vec<Key> = keys.iter().filter(|key| !self.results.contains_key(key)).copied().collect();
        wanted.sort();
        wanted.dedup();
        let stimuli: Vec<Stimulus> = wanted
            .iter()
            .map(|&(arc, rising, state, slew, load)| {
                self.stimulus(arc, rising, state, f64::from_bits(slew), f64::from_bits(load))
            })
            .collect();
        let measured = self.session.transients(&stimuli, self.max_load)?;
        self.results.extend(wanted.into_iter().zip(measured));
        Ok(())
    }

    fn get(&self, arc: usize, rises: bool, state: usize, slew: f64, load: f64) -> Measured {
        self.results[&(arc, rises, state, slew.to_bits(), load.to_bits())]
    }

    /// Arcs that drive their output to a level, and so have loaded tables.
    fn loaded(&self) -> impl Iterator<Item = (usize, &Arc)> {
        self.arcs.iter().enumerate().filter(|(_, arc)| arc.kind != Kind::Disable)
    }
}

/// The load at which the slowest output edge of the slowest input ramp reaches
/// MAX_TRANSITION, over every arc and state: a straight line through two loads,
/// then one secant step from the load it gives.
fn largest_load(work: &mut Work) -> Result<f64, String> {
    let slew = *tables::SLEWS.last().unwrap();
    let (small, large) = (0.01, 0.1);
    let mut runs = Vec::new();
    for (arc, found) in work.loaded() {
        for rises in [true, false] {
            for state in found.states_for(rises) {
                runs.push((arc, rises, state));
            }
        }
    }
    let keys = |loads: &[f64]| -> Vec<Key> {
        runs.iter().flat_map(|&(arc, rising, state)| loads.iter().map(move |load| (arc, rising, state, slew.to_bits(), load.to_bits()))).collect()
    };
    work.max_load = large;
    work.measure(&keys(&[small, large]))?;

    let secant = |load: f64, transition: f64, other: f64, other_transition: f64| -> Result<f64, String> {
        let slope = (transition - other_transition) / (load - other);
        if !(slope > 0.0) {
            return Err(format!("output transition does not grow with load between {other} and {load} pF"));
        }
        Ok(load + (MAX_TRANSITION - transition) / slope)
    };
    let mut first = Vec::new();
    for &(arc, rising, state) in &runs {
        let near = work.get(arc, rising, state, slew, small).transition;
        let far = work.get(arc, rising, state, slew, large).transition;
        let guess = secant(large, far, small, near)?;
        if !(0.005..=2.0).contains(&guess) {
            return Err(format!("largest load {guess} pF is out of reason"));
        }
        first.push(guess);
    }
    let guesses: Vec<Key> = runs.iter().zip(&first).map(|(&(arc, rising, state), load)| (arc, rising, state, slew.to_bits(), load.to_bits())).collect();
    work.measure(&guesses)?;
    let mut least = f64::INFINITY;
    for (&(arc, rising, state), &guess) in runs.iter().zip(&first) {
        let at_guess = work.get(arc, rising, state, slew, guess).transition;
        let far = work.get(arc, rising, state, slew, large).transition;
        least = least.min(secant(guess, at_guess, large, far)?);
    }
    if !(0.005..=2.0).contains(&least) {
        return Err(format!("largest load {least} pF is out of reason"));
    }
    Ok(tables::round_down(least))
}

/// Chosen states of each loaded arc and output edge, for delay and for transition.
fn choose_states(work: &mut Work, grid: &Grid) -> Result<BTreeMap<(usize, bool), (Vec<usize>, Vec<usize>)>, String> {
    let points = grid.search_points();
    let mut candidates = BTreeMap::new();
    for (arc, found) in work.loaded() {
        for rises in [true, false] {
            let states = found.states_for(rises);
            if states.is_empty() {
                return Err(format!("{} to {}: no state makes the output {}", found.input, found.output, if rises { "rise" } else { "fall" }));
            }
            candidates.insert((arc, rises), states);
        }
    }
    let mut keys = Vec::new();
    for (&(arc, rises), states) in &candidates {
        if states.len() < 2 {
            continue;
        }
        for &state in states {
            for &(i, j) in &points {
                keys.push((arc, rises, state, grid.slews[i].to_bits(), grid.loads[j].to_bits()));
            }
        }
    }
    work.measure(&keys)?;

    let mut chosen = BTreeMap::new();
    for ((arc, rises), states) in candidates {
        if states.len() < 2 {
            chosen.insert((arc, rises), (states.clone(), states));
            continue;
        }
        let values = |pick: fn(&Measured) -> f64| -> Vec<Vec<f64>> {
            states
                .iter()
                .map(|&s| points.iter().map(|&(i, j)| pick(&work.get(arc, rises, s, grid.slews[i], grid.loads[j]))).collect())
                .collect()
        };
        let delay = arcs::slowest(&values(|m| m.delay))?.into_iter().map(|k| states[k]).collect();
        let transition = arcs::slowest(&values(|m| m.transition))?.into_iter().map(|k| states[k]).collect();
        chosen.insert((arc, rises), (delay, transition));
    }
    Ok(chosen)
}

/// Every run of the tables: the chosen states at every grid point, and each
/// disable arc's states at every slew under its own load.
fn fill_keys(work: &Work, grid: &Grid, chosen: &BTreeMap<(usize, bool), (Vec<usize>, Vec<usize>)>) -> Vec<Key> {
    let mut keys = Vec::new();
    for (&(arc, rises), (delay, transition)) in chosen {
        for &state in delay.iter().chain(transition) {
            for &slew in &grid.slews {
                for &load in &grid.loads {
                    keys.push((arc, rises, state, slew.to_bits(), load.to_bits()));
                }
            }
        }
    }
    for (arc, found) in work.arcs.iter().enumerate().filter(|(_, arc)| arc.kind == Kind::Disable) {
        for rises in [true, false] {
            for state in found.states_for(rises) {
                for &slew in &grid.slews {
                    keys.push((arc, rises, state, slew.to_bits(), DISABLE_LOAD.to_bits()));
                }
            }
        }
    }
    keys
}

/// The largest value over `states` at every grid point. A disable arc is
/// measured under its own load, so its value repeats along the load axis.
fn table(work: &Work, grid: &Grid, arc: usize, rises: bool, states: &[usize], pick: fn(&Measured) -> f64) -> Table {
    let own_load = work.arcs[arc].kind == Kind::Disable;
    grid.slews
        .iter()
        .map(|&slew| {
            grid.loads
                .iter()
                .map(|&load| {
                    let load = if own_load { DISABLE_LOAD } else { load };
                    states.iter().map(|&s| pick(&work.get(arc, rises, s, slew, load))).fold(f64::MIN, f64::max)
                })
                .collect()
        })
        .collect()
}

fn timings(work: &Work, grid: &Grid, chosen: &BTreeMap<(usize, bool), (Vec<usize>, Vec<usize>)>) -> Vec<Timing> {
    let mut timings = Vec::new();
    for (arc, found) in work.arcs.iter().enumerate() {
        if found.kind == Kind::Disable {
            timings.push(Timing {
                arc: found.clone(),
                cell_rise: table(work, grid, arc, true, &found.states_for(true), |m| m.delay),
                cell_fall: table(work, grid, arc, false, &found.states_for(false), |m| m.delay),
                rise_transition: None,
                fall_transition: None,
                rise_power: None,
                fall_power: None,
            });
            continue;
        }
        let (rise_states, rise_slew_states) = &chosen[&(arc, true)];
        let (fall_states, fall_slew_states) = &chosen[&(arc, false)];
        timings.push(Timing {
            arc: found.clone(),
            cell_rise: table(work, grid, arc, true, rise_states, |m| m.delay),
            cell_fall: table(work, grid, arc, false, fall_states, |m| m.delay),
            rise_transition: Some(table(work, grid, arc, true, rise_slew_states, |m| m.transition)),
            fall_transition: Some(table(work, grid, arc, false, fall_slew_states, |m| m.transition)),
            rise_power: Some(table(work, grid, arc, true, rise_states, |m| m.energy)),
            fall_power: Some(table(work, grid, arc, false, fall_states, |m| m.energy)),
        });
    }
    timings
}

/// Pin capacitance from the charge each input's source delivers at the middle
/// grid point, largest over every state measured there, and the energy of the
/// pin moving while no output does.
fn input_pins(work: &mut Work, grid: &Grid) -> Result<Vec<InputPin>, String> {
    let (i, j) = grid.middle();
    let (slew, load) = (grid.slews[i], grid.loads[j]);
    let vdd = work.session.corner.vdd;
    let mut pins = Vec::new();
    for input in &work.model.inputs {
        let quiet = arcs::quiet_states(work.model, input)?;
        let stimuli: Vec<Stimulus> = quiet
            .iter()
            .flat_map(|state| {
                [true, false].map(|rising| Stimulus {
                    pin: input.clone(),
                    rising,
                    state: state.clone(),
                    slew,
                    load,
                    output: None,
                    kind: Kind::Combinational,
                })
            })
            .collect();
        let measured = work.session.transients(&stimuli, work.max_load)?;

        let mut charges: BTreeMap<bool, Vec<f64>> = BTreeMap::new();
        for (stimulus, result) in stimuli.iter().zip(&measured) {
            charges.entry(stimulus.rising).or_default().push(result.charge);
        }
        // A disable run's load is its own, and the input hardly sees it
        for (&(arc, rises, _, s, l), result) in &work.results {
            let found = &work.arcs[arc];
            let at_load = l == load.to_bits() || found.kind == Kind::Disable;
            if found.input == *input && s == slew.to_bits() && at_load {
                charges.entry(found.input_rises(rises)).or_default().push(result.charge);
            }
        }
        let capacitance = |rising: bool| -> Result<f64, String> {
            let most = charges.get(&rising).into_iter().flatten().fold(f64::MIN, |a, &b| a.max(b));
            if most <= 0.0 {
                return Err(format!("{}: no charge measured on {input}", work.session.deck.cell));
            }
            Ok(most / vdd)
        };
        let quiet_energy = if quiet.is_empty() {
            None
        } else {
            let most = |rising: bool| {
                stimuli.iter().zip(&measured).filter(|(s, _)| s.rising == rising).map(|(_, m)| m.energy).fold(f64::MIN, f64::max)
            };
            Some((most(true), most(false)))
        };
        pins.push(InputPin {
            name: input.clone(),
            rise_capacitance: capacitance(true)?,
            fall_capacitance: capacitance(false)?,
            quiet_energy,
        });
    }
    Ok(pins)
}

/// Characterises one cell at one corner in its own ngspice process.
pub fn characterise_cell(root: &Path, cell: &str, corner: &Corner, folder: &Path) -> Result<CellModel, String> {
    let model = cell_model(root, cell)?;
    let lef_path = root.join("build/lef").join(format!("{cell}.lef"));
    let area = lef_area(&lef_path)?;
    let session = extracted_session(root, &model, corner, folder)?;
    let arcs = arcs::arcs(&model)?;
    if arcs.is_empty() {
        return Err(format!("{cell}: no input reaches an output"));
    }
    let mut work = Work { session, model: &model, arcs, max_load: 0.0, results: BTreeMap::new() };

    let max_load = largest_load(&mut work)?;
    work.max_load = max_load;
    let mut grid = Grid::new(max_load);
    let chosen = choose_states(&mut work, &grid)?;
    work.measure(&fill_keys(&work, &grid, &chosen))?;
    let mut groups = timings(&work, &grid, &chosen);

    for _ in 0..BEND_ROUNDS {
        let mut checked: Vec<&Table> = Vec::new();
        for timing in &groups {
            checked.extend([&timing.cell_rise, &timing.cell_fall]);
            checked.extend(timing.rise_transition.iter().chain(&timing.fall_transition));
        }
        let Some(finer) = grid.refined(&checked) else { break };
        grid = finer;
        work.measure(&fill_keys(&work, &grid, &chosen))?;
        groups = timings(&work, &grid, &chosen);
    }

    let inputs = input_pins(&mut work, &grid)?;
    let states = arcs::states(&model.inputs);
    let leakage = work.session.leakage(&states)?;
    let mut output_pins = Vec::new();
    for (name, function) in &model.outputs {
        let (three_state, off_capacitance) = match model.enables.get(name) {
            Some(enable) => {
                let mut off = Vec::new();
                for state in &states {
                    if !model.driven(name, state)? {
                        off.push(state.clone());
                    }
                }
                let slew = grid.slews[grid.middle().0];
                let swept = work.session.off_capacitance(name, &off, slew)?;
                (Some(Expr::Not(Box::new(enable.clone())).liberty()), Some(swept))
            }
            None => (None, None),
        };
        output_pins.push(OutputPin {
            name: name.clone(),
            function: function.liberty(),
            three_state,
            off_capacitance,
            max_capacitance: max_load,
        });
    }
    work.session.finish()?;
    Ok(CellModel {
        name: cell.to_string(),
        area,
        grid,
        inputs,
        outputs: output_pins,
        timings: groups,
        leakage: states.into_iter().zip(leakage).collect(),
    })
}

/// The cell's hand-written Verilog model, cells/NAME.v.
pub fn cell_model(root: &Path, cell: &str) -> Result<Model, String> {
    let path = root.join("cells").join(format!("{cell}.v"));
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let model = function::read_model(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    if model.name != cell {
        return Err(format!("{}: the module is named {}", path.display(), model.name));
    }
    Ok(model)
}

/// An ngspice process in `folder` with the cell's extracted netlist,
/// build/extracted/NAME.spice, loaded at `corner`.
pub fn extracted_session(root: &Path, model: &Model, corner: &Corner, folder: &Path) -> Result<Session, String> {
    let outputs: Vec<String> = model.outputs.iter().map(|(name, _)| name.clone()).collect();
    let netlist = root.join("build/extracted").join(format!("{}.spice", model.name));
    let deck = Deck::new(&model.name, &netlist, &model.inputs, &outputs)?;
    Session::start(folder, deck, corner, &tech::kit_models()?)
}

/// Runs `job` on every cell at every corner, up to `jobs` at once, each in its
/// own folder, build/FOLDER/CORNER/NAME. Results come by corner, then by cell.
pub fn each_cell<T: Send>(
    root: &Path,
    folder: &str,
    cells: &[String],
    corners: &[Corner],
    jobs: usize,
    job: impl Fn(&str, &Corner, &Path) -> Result<T, String> + Sync,
) -> Vec<Vec<Result<T, String>>> {
    let work: Vec<(usize, usize)> = (0..corners.len()).flat_map(|c| (0..cells.len()).map(move |k| (c, k))).collect();
    let next = AtomicUsize::new(0);
    let done: Mutex<BTreeMap<(usize, usize), Result<T, String>>> = Mutex::new(BTreeMap::new());
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(work.len()) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, Ordering::SeqCst);
                let Some(&(c, n)) = work.get(k) else { break };
                let (corner, cell) = (&corners[c], &cells[n]);
                let run_folder = root.join("build").join(folder).join(&corner.name).join(cell);
                let start = Instant::now();
                let result = job(cell, corner, &run_folder);
                match &result {
                    Ok(_) => eprintln!("{cell} at {}: {:.1} s", corner.name, start.elapsed().as_secs_f64()),
                    Err(error) => eprintln!("{cell} at {}: failed after {:.1} s: {error}", corner.name, start.elapsed().as_secs_f64()),
                }
                done.lock().unwrap().insert((c, n), result);
            });
        }
    });
    let mut done = done.into_inner().unwrap();
    (0..corners.len()).map(|c| (0..cells.len()).map(|n| done.remove(&(c, n)).unwrap()).collect()).collect()
}

/// Outline area of the cell's one macro, um2.
pub fn lef_area(path: &Path) -> Result<f64, String> {
    let (width, height) = outline::lef_size(path)?;
    Ok((width * height) as f64 / 1e6)
}

/// Characterises every cell at every corner, one worker a job up to `jobs`
/// at once, and writes build/lib/pesto__CORNER.lib for each corner and
/// build/verilog/NAME.v with delays from the first corner's Liberty.
pub fn run(root: &Path, cells: &[String], corners: &[Corner], jobs: usize) -> Result<Vec<PathBuf>, String> {
    let results = each_cell(root, "characterise", cells, corners, jobs, |cell, corner, folder| characterise_cell(root, cell, corner, folder));
    let mut by_corner: Vec<Vec<CellModel>> = Vec::new();
    for models in results {
        by_corner.push(models.into_iter().collect::<Result<_, _>>()?);
    }
    let mut written = Vec::new();
    let folder = root.join("build/lib");
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    for (corner, models) in corners.iter().zip(&by_corner) {
        let path = folder.join(format!("{}.lib", liberty::library_name(&corner.name)));
        replace_file(&path, liberty::library(corner, models).as_bytes())?;
        written.push(path);
    }
    let folder = root.join("build/verilog");
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    for model in &by_corner[0] {
        let source = root.join("cells").join(format!("{}.v", model.name));
        let text = std::fs::read_to_string(&source).map_err(|e| format!("{}: {e}", source.display()))?;
        let path = folder.join(format!("{}.v", model.name));
        replace_file(&path, verilog::timed_model(&text, model, &corners[0])?.as_bytes())?;
        written.push(path);
    }
    Ok(written)
}
