//! One ngspice process per cell and corner, driven through its pipe mode.

use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdout, Command, Stdio};

use super::arcs::Kind;
use super::{Corner, MAX_TRANSITION};

/// Input levels of one simulation, by pin.
pub type State = BTreeMap<String, bool>;

/// One transient run: `pin` ramps while every other input holds its level.
#[derive(Clone, Debug, PartialEq)]
pub struct Stimulus {
    pub pin: String,
    pub rising: bool,
    pub state: State,
    /// 20 % to 80 % time of the input ramp, ns
    pub slew: f64,
    /// load on every output, pF
    pub load: f64,
    /// output that must switch, and whether it rises; None for a quiet run
    pub output: Option<(String, bool)>,
    /// how the output switches: between levels, out of high impedance or into it
    pub kind: Kind,
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Measured {
    /// 50 % input to 50 % output, ns
    pub delay: f64,
    /// 20 % to 80 % of the output edge, ns
    pub transition: f64,
    /// drawn from the supplies, less leakage and the load's C V^2 on a rising output, pJ
    pub energy: f64,
    /// charge the input source delivers over its swing, pC
    pub charge: f64,
}

/// Settling windows tried in turn before a run counts as failed.
const WINDOWS: [f64; 3] = [1.0, 4.0, 16.0];

/// Ramp start; the operating point is solved at time zero.
const START: f64 = 0.05;

/// A run counts as settled once its switching output is this close to its rail.
const SETTLED: f64 = 0.02;

/// Conductance, S, that holds a three-state output at the rail opposite its
/// new level before an enable run, released before the input ramp starts.
const PRECHARGE: f64 = 1e-3;

/// The disable load: a resistor to the rail opposite the enabled level, ohms.
/// The disable delay ends once the output has moved this share of the supply.
pub const DISABLE_OHMS: f64 = 100e3;
pub const DISABLE_MOVE: f64 = 0.1;

/// Time after the input ramp for a disabled output to move, ns; several times
/// the disable resistor with any output's own capacitance.
const DISABLE_WINDOW: f64 = 2.0;

/// PWL of an output's conductance while no run holds it.
const GAIN_OFF: &str = "0 0 1 0";

/// Conductance, S, of the source that sweeps a disabled output to measure its capacitance.
const SWEEP: f64 = 0.1;

pub struct Deck {
    pub cell: String,
    pub netlist: PathBuf,
    /// subcircuit port order of the netlist
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
}

impl Deck {
    /// Reads the port order from the netlist's `.subckt` line.
    pub fn new(cell: &str, netlist: &Path, inputs: &[String], outputs: &[String]) -> Result<Deck, String> {
        let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let header = text
            .lines()
            .map(|line| line.split_whitespace().collect::<Vec<_>>())
            .find(|words| words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell)
            .ok_or_else(|| format!("{}: no .subckt {cell}", netlist.display()))?;
        let ports: Vec<String> = header[2..].iter().map(|s| s.to_string()).collect();
        for pin in inputs.iter().chain(outputs).map(String::as_str).chain(["VPWR", "VGND", "VPB", "VNB"]) {
            if !ports.iter().any(|port| port == pin) {
                return Err(format!("{}: {cell} has no port {pin}", netlist.display()));
            }
        }
        if let Some(extra) = ports.iter().find(|port| {
            !inputs.contains(port) && !outputs.contains(port) && !["VPWR", "VGND", "VPB", "VNB"].contains(&port.as_str())
        }) {
            return Err(format!("{}: port {extra} is neither in the model nor a supply", netlist.display()));
        }
        // ngspice runs in the run folder, so the netlist is named from the root
        let netlist = netlist.canonicalize().map_err(|e| format!("{}: {e}", netlist.display()))?;
        Ok(Deck {
            cell: cell.to_string(),
            netlist,
            ports,
            inputs: inputs.to_vec(),
            outputs: outputs.to_vec(),
        })
    }

    pub fn text(&self, corner: &Corner, models: &Path) -> String {
        let mut deck = format!("* {} at {}\n", self.cell, corner.name);
        deck += &format!(".lib \"{}\" {}\n", models.display(), corner.process);
        deck += &format!(".include \"{}\"\n", self.netlist.display());
        deck += &format!(".temp {}\n\n", corner.temp);
        for (supply, level) in [("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)] {
            deck += &format!("v_{supply} {} 0 {level}\n", node(supply));
        }
        for pin in &self.inputs {
            deck += &format!("v_{pin} {} 0 pwl(0 0)\n", node(pin));
        }
        // Every output can be held or swept through a conductance to a target,
        // which is off unless a run sets it.
        for pin in &self.outputs {
            let out = node(pin);
            deck += &format!("c_{pin} {out} 0 1f\n");
            deck += &format!("v_sense_{pin} {out} {out}_drive 0\n");
            deck += &format!("b_drive_{pin} {out}_drive 0 i=v({out}_gain)*(v({out}_drive)-v({out}_target))\n");
            deck += &format!("v_gain_{pin} {out}_gain 0 pwl(0 0)\n");
            deck += &format!("v_target_{pin} {out}_target 0 pwl(0 0)\n");
        }
        let nodes: Vec<String> = self.ports.iter().map(|port| node(port)).collect();
        deck += &format!("xdut {} {}\n.end\n", nodes.join(" "), self.cell);
        deck
    }
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn level(corner: &Corner, high: bool) -> f64 {
    if high { corner.vdd } else { 0.0 }
}

/// A number for a command line, in six significant figures.
fn num(value: f64) -> String {
    format!("{}", format!("{value:.5e}").parse::<f64>().unwrap_or(value))
}

/// Maximum time step, ns: a twentieth of the faster of the input ramp and the
/// expected output edge, which grows with the load.
fn time_step(stimulus: &Stimulus, max_load: f64) -> f64 {
    let output = (MAX_TRANSITION * stimulus.load / max_load).max(0.02);
    (stimulus.slew.min(output) / 20.0).clamp(0.001, 0.02)
}

/// Commands of one transient run, numbered `id`, with its settling window in
/// ns, and the names of the values it prints.
pub fn transient_commands(
    id: usize,
    stimulus: &Stimulus,
    deck: &Deck,
    corner: &Corner,
    window: f64,
    max_load: f64,
) -> (String, Vec<&'static str>) {
    let vdd = corner.vdd;
    let ramp = stimulus.slew / 0.6;
    let stop = START + ramp + window;
    let mut lines = Vec::new();

    for pin in &deck.outputs {
        lines.push(format!("alter c_{pin} {}p", num(stimulus.load)));
        let switching = stimulus.output.as_ref().filter(|(output, _)| output == pin);
        let (gain, target) = match (switching, stimulus.kind) {
            (Some((_, rises)), Kind::Enable) => {
                let g = num(PRECHARGE);
                (format!("0 {g} {}n {g} {}n 0", num(0.6 * START), num(0.8 * START)), level(corner, !rises))
            }
            (Some((_, rises)), Kind::Disable) => {
                let g = num(1.0 / DISABLE_OHMS);
                (format!("0 {g} 1 {g}"), level(corner, *rises))
            }
            _ => (GAIN_OFF.to_string(), 0.0),
        };
        lines.push(format!("alter @v_gain_{pin}[pwl] = [ {gain} ]"));
        lines.push(format!("alter @v_target_{pin}[pwl] = [ 0 {target} 1 {target} ]"));
    }
    for pin in &deck.inputs {
        if *pin == stimulus.pin {
            let (from, to) = (level(corner, !stimulus.rising), level(corner, stimulus.rising));
            lines.push(format!("alter @v_{pin}[pwl] = [ 0 {from} {START}n {from} {}n {to} ]", num(START + ramp)));
        } else {
            let held = level(corner, *stimulus.state.get(pin).unwrap_or(&false));
            lines.push(format!("alter @v_{pin}[pwl] = [ 0 {held} 1 {held} ]"));
        }
    }

    // The run goes a step past the window, so a value found at its end is inside it
    let step = num(time_step(stimulus, max_load));
    lines.push(format!("tran {step}n {}n 0 {step}n", num(stop + 0.001)));

    let input = node(&stimulus.pin);
    let input_edge = if stimulus.rising { "rise" } else { "fall" };
    let stop = num(stop);
    let mut names = vec!["qvpwr", "qvpb", "qin", "ivpwr", "ivpb"];
    lines.push(format!("meas tran qvpwr integ i(v_VPWR) from={START}n to={stop}n"));
    lines.push(format!("meas tran qvpb integ i(v_VPB) from={START}n to={stop}n"));
    lines.push(format!("meas tran qin integ i(v_{}) from={START}n to={stop}n", stimulus.pin));
    lines.push(format!("meas tran ivpwr find i(v_VPWR) at={START}n"));
    lines.push(format!("meas tran ivpb find i(v_VPB) at={START}n"));
    match &stimulus.output {
        Some((output, rises)) if stimulus.kind == Kind::Disable => {
            // From a low output the disable load pulls it up, and from a high one
            // down. TE's own edge can kick Z across the level and back, so the
            // delay ends at the last crossing.
            let out = node(output);
            let (edge, sign) = if *rises { ("rise", "+") } else { ("fall", "-") };
            let middle = num(vdd / 2.0);
            lines.push(format!("meas tran vstart find v({out}) at={START}n"));
            lines.push(format!("let moved = vstart {sign} {}", num(DISABLE_MOVE * vdd)));
            lines.push(format!("meas tran delay trig v({input}) val={middle} {input_edge}=1 targ v({out}) val=$&moved {edge}=last"));
            lines.push(format!("meas tran vend find v({out}) at={stop}n"));
            names.extend(["vstart", "delay", "vend"]);
        }
        Some((output, rises)) => {
            let out = node(output);
            let edge = if *rises { "rise" } else { "fall" };
            let (first, second) = if *rises { (0.2 * vdd, 0.8 * vdd) } else { (0.8 * vdd, 0.2 * vdd) };
            let (first, second, middle) = (num(first), num(second), num(vdd / 2.0));
            lines.push(format!("meas tran delay trig v({input}) val={middle} {input_edge}=1 targ v({out}) val={middle} {edge}=last"));
            lines.push(format!("meas tran slew trig v({out}) val={first} {edge}=last targ v({out}) val={second} {edge}=last"));
            lines.push(format!("meas tran vend find v({out}) at={stop}n"));
            names.extend(["delay", "slew", "vend"]);
        }
        None => {}
    }
    for name in &names {
        lines.push(format!("echo \"pesto {id} {name} $&{name}\""));
    }
    lines.push("destroy all".into());
    (lines.join("\n") + "\n", names)
}

/// Commands that solve the operating point of one input state and print the supply currents.
pub fn leakage_commands(id: usize, state: &State, deck: &Deck, corner: &Corner) -> String {
    let mut lines = Vec::new();
    for pin in &deck.inputs {
        let held = *state.get(pin).unwrap_or(&false);
        lines.push(format!("alter @v_{pin}[pwl] = [ 0 {} 1 {} ]", level(corner, held), level(corner, held)));
    }
    for pin in &deck.outputs {
        lines.push(format!("alter @v_gain_{pin}[pwl] = [ {GAIN_OFF} ]"));
    }
    lines.push("op".into());
    lines.push("let ivpwr = v_vpwr#branch".into());
    lines.push("let ivpb = v_vpb#branch".into());
    lines.push(format!("echo \"pesto {id} ivpwr $&ivpwr\""));
    lines.push(format!("echo \"pesto {id} ivpb $&ivpb\""));
    lines.push("destroy all".into());
    lines.join("\n") + "\n"
}

/// Commands of one run that sweeps `output`, undriven in `state`, from one
/// rail to the other through a stiff source and prints the charge it takes.
pub fn sweep_commands(id: usize, output: &str, state: &State, rising: bool, slew: f64, deck: &Deck, corner: &Corner) -> String {
    let mut lines = Vec::new();
    for pin in &deck.inputs {
        let held = level(corner, *state.get(pin).unwrap_or(&false));
        lines.push(format!("alter @v_{pin}[pwl] = [ 0 {held} 1 {held} ]"));
    }
    for pin in &deck.outputs {
        let gain = if pin == output { num(SWEEP) } else { "0".into() };
        lines.push(format!("alter c_{pin} 0"));
        lines.push(format!("alter @v_gain_{pin}[pwl] = [ 0 {gain} 1 {gain} ]"));
    }
    let ramp = slew / 0.6;
    let stop = num(START + ramp + 0.3);
    let (from, to) = (level(corner, !rising), level(corner, rising));
    lines.push(format!("alter @v_target_{output}[pwl] = [ 0 {from} {START}n {from} {}n {to} ]", num(START + ramp)));
    let step = num((slew / 20.0).clamp(0.001, 0.02));
    lines.push(format!("tran {step}n {stop}n 0 {step}n"));
    lines.push(format!("meas tran qsweep integ i(v_sense_{output}) from={START}n to={stop}n"));
    lines.push(format!("echo \"pesto {id} qsweep $&qsweep\""));
    lines.push("destroy all".into());
    lines.join("\n") + "\n"
}

/// Values printed as `pesto ID NAME VALUE`, for the runs and names expected.
/// A garbled line, a repeated value or a missing one is an error.
pub fn parse(text: &str, expected: &BTreeMap<usize, Vec<&str>>) -> Result<BTreeMap<(usize, String), f64>, String> {
    let mut values = BTreeMap::new();
    for line in text.lines() {
        let Some(rest) = line.strip_prefix("pesto ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let (id, name) = match words.as_slice() {
            [id, name, ..] => (id, name),
            _ => return Err(format!("unreadable result line: {line}")),
        };
        let id: usize = id.parse().map_err(|_| format!("unreadable run number: {line}"))?;
        if !expected.get(&id).is_some_and(|names| names.contains(name)) {
            return Err(format!("unexpected result: {line}"));
        }
        let value = match words.as_slice() {
            [_, _] => return Err(format!("run {id}: measurement {name} failed")),
            [_, _, value] => value.parse::<f64>().ok().filter(|v| v.is_finite()),
            _ => None,
        }
        .ok_or_else(|| format!("run {id}: unreadable measurement: {line}"))?;
        if values.insert((id, name.to_string()), value).is_some() {
            return Err(format!("run {id}: measurement {name} printed twice"));
        }
    }
    for (id, names) in expected {
        for name in names {
            if !values.contains_key(&(*id, name.to_string())) {
                return Err(format!("run {id}: measurement {name} is missing"));
            }
        }
    }
    Ok(values)
}

/// Turns one run's raw values (seconds, coulombs, amperes, volts) into a measurement,
/// or None when its output had not reached the rail by the end of the window.
pub fn measured(
    raw: &BTreeMap<(usize, String), f64>,
    id: usize,
    stimulus: &Stimulus,
    corner: &Corner,
    window: f64,
) -> Result<Option<Measured>, String> {
    let get = |name: &str| raw.get(&(id, name.to_string())).copied().ok_or_else(|| format!("run {id}: no {name}"));
    let vdd = corner.vdd;
    let span = stimulus.slew / 0.6 + window;

    // Supply currents are negative while a source delivers, and leakage is
    // taken from the operating point before the ramp
    let drawn = -(get("qvpwr")? + get("qvpb")?);
    let leakage = -(get("ivpwr")? + get("ivpb")?) * span * 1e-9;
    let energy = vdd * (drawn - leakage) * 1e12;
    let charge = get("qin")?.abs() * 1e12;

    let mut result = Measured { energy, charge, ..Measured::default() };
    if stimulus.kind == Kind::Disable {
        let moved = (get("vend")? - get("vstart")?).abs();
        if moved < DISABLE_MOVE * vdd {
            return Err(format!("run {id}: the disabled output moved only {moved} V"));
        }
        result.delay = get("delay")? * 1e9;
        return Ok(Some(result));
    }
    if let Some((_, rises)) = &stimulus.output {
        let end = get("vend")?;
        if (end - level(corner, *rises)).abs() > SETTLED * vdd {
            return Ok(None);
        }
        if *rises {
            result.energy -= stimulus.load * vdd * vdd;
        }
        result.delay = get("delay")? * 1e9;
        result.transition = get("slew")? * 1e9;
    }
    Ok(Some(result))
}

/// Settling time after the input ramp, ns, from the output's expected edge.
fn window(stimulus: &Stimulus, max_load: f64) -> f64 {
    let settle = if stimulus.kind == Kind::Disable { DISABLE_WINDOW } else { 4.0 * MAX_TRANSITION * stimulus.load / max_load };
    0.3 + 0.5 * stimulus.slew + settle
}

/// A live ngspice process with the deck loaded.
pub struct Session {
    child: Child,
    stdout: BufReader<ChildStdout>,
    log: std::fs::File,
    commands: std::fs::File,
    batches: usize,
    runs: usize,
    pub deck: Deck,
    pub corner: Corner,
}

impl Session {
    /// Starts ngspice in `folder` on the deck, with the settings of the kit's
    /// spinit, since its own start-up file is skipped. ngspice sets two OpenMP
    /// threads for its device models whatever OMP_NUM_THREADS says, and their
    /// spinning slowed two processes on two cores many times over, so the
    /// session asks for one before its first analysis.
    pub fn start(folder: &Path, deck: Deck, corner: &Corner, models: &Path) -> Result<Session, String> {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        let deck_path = folder.join("deck.sp");
        std::fs::write(&deck_path, deck.text(corner, models)).map_err(|e| format!("{}: {e}", deck_path.display()))?;
        let log_path = folder.join("ngspice.log");
        let log = std::fs::File::create(&log_path).map_err(|e| format!("{}: {e}", log_path.display()))?;
        let commands_path = folder.join("commands.txt");
        let commands =
            std::fs::File::create(&commands_path).map_err(|e| format!("{}: {e}", commands_path.display()))?;
        let stderr = log.try_clone().map_err(|e| e.to_string())?;
        let mut child = Command::new("ngspice")
            .args(["-n", "-p", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck", "deck.sp"])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(stderr)
            .spawn()
            .map_err(|e| format!("ngspice: {e}"))?;
        let stdout = BufReader::new(child.stdout.take().unwrap());
        let mut session = Session { child, stdout, log, commands, batches: 0, runs: 0, deck, corner: corner.clone() };
        session.batch("set noaskquit\nset num_threads=1\n")?;
        Ok(session)
    }

    /// Sends commands and returns what ngspice printed up to the batch's end mark.
    /// The commands go in from a thread of their own, so a full output pipe cannot stall them.
    fn batch(&mut self, commands: &str) -> Result<String, String> {
        self.batches += 1;
        let mark = format!("pesto-end {}", self.batches);
        let text = format!("{commands}echo \"{mark}\"\n");
        self.commands.write_all(text.as_bytes()).map_err(|e| e.to_string())?;
        let mut stdin = self.child.stdin.take().ok_or("ngspice: input already closed")?;
        let writer = std::thread::spawn(move || {
            let result = stdin.write_all(text.as_bytes()).and_then(|_| stdin.flush());
            (stdin, result)
        });

        let mut output = String::new();
        let mut line = String::new();
        let finished = loop {
            line.clear();
            match self.stdout.read_line(&mut line) {
                Ok(0) | Err(_) => break false,
                Ok(_) => {
                    self.log.write_all(line.as_bytes()).map_err(|e| e.to_string())?;
                    if line.trim_end() == mark {
                        break true;
                    }
                    output.push_str(&line);
                }
            }
        };
        let (stdin, written) = writer.join().map_err(|_| "ngspice: input thread panicked".to_string())?;
        self.child.stdin = Some(stdin);
        if !finished {
            return Err(format!("ngspice stopped before the end of batch {}; see its log", self.batches));
        }
        written.map_err(|e| format!("ngspice: {e}"))?;
        Ok(output)
    }

    /// Runs every stimulus, lengthening the window of a run that has not settled.
    pub fn transients(&mut self, stimuli: &[Stimulus], max_load: f64) -> Result<Vec<Measured>, String> {
        let window = |stimulus: &Stimulus| window(stimulus, max_load);
        let mut results: Vec<Option<Measured>> = vec![None; stimuli.len()];
        for scale in WINDOWS {
            let pending: Vec<usize> = (0..stimuli.len()).filter(|&k| results[k].is_none()).collect();
            if pending.is_empty() {
                break;
            }
            let mut commands = String::new();
            let mut expected = BTreeMap::new();
            let mut ids = Vec::new();
            for &k in &pending {
                let id = self.runs;
                self.runs += 1;
                let stimulus = &stimuli[k];
                let (text, names) =
                    transient_commands(id, stimulus, &self.deck, &self.corner, window(stimulus) * scale, max_load);
                commands += &text;
                expected.insert(id, names);
                ids.push((k, id));
            }
            let output = self.batch(&commands)?;
            let raw = parse(&output, &expected)?;
            for (k, id) in ids {
                results[k] = measured(&raw, id, &stimuli[k], &self.corner, window(&stimuli[k]) * scale)?;
            }
        }
        stimuli
            .iter()
            .zip(results)
            .map(|(stimulus, result)| {
                result.ok_or_else(|| {
                    format!(
                        "{} at {}: {} {} did not settle (load {} pF, slew {} ns, state {:?})",
                        self.deck.cell,
                        self.corner.name,
                        stimulus.pin,
                        if stimulus.rising { "rising" } else { "falling" },
                        stimulus.load,
                        stimulus.slew,
                        stimulus.state
                    )
                })
            })
            .collect()
    }

    /// Sets ngspice's gmin, the conductance it puts across every junction, for
    /// the runs that follow.
    pub fn set_gmin(&mut self, siemens: f64) -> Result<(), String> {
        if !(siemens > 0.0 && siemens.is_finite()) {
            return Err(format!("gmin {siemens} S is not a conductance"));
        }
        self.batch(&format!("option gmin={}\n", num(siemens)))?;
        Ok(())
    }

    /// Static power drawn from VPWR and VPB in each state, nW.
    pub fn leakage(&mut self, states: &[State]) -> Result<Vec<f64>, String> {
        let mut commands = String::new();
        let mut expected = BTreeMap::new();
        let first = self.runs;
        for state in states {
            commands += &leakage_commands(self.runs, state, &self.deck, &self.corner);
            expected.insert(self.runs, vec!["ivpwr", "ivpb"]);
            self.runs += 1;
        }
        let output = self.batch(&commands)?;
        let raw = parse(&output, &expected)?;
        Ok((0..states.len())
            .map(|k| -(raw[&(first + k, "ivpwr".to_string())] + raw[&(first + k, "ivpb".to_string())]) * self.corner.vdd * 1e9)
            .collect())
    }

    /// Capacitance, pF, of a three-state output while it is not driven, for a
    /// rising and a falling sweep, largest over `states`.
    pub fn off_capacitance(&mut self, output: &str, states: &[State], slew: f64) -> Result<(f64, f64), String> {
        let mut commands = String::new();
        let mut expected = BTreeMap::new();
        let mut runs = Vec::new();
        for state in states {
            for rising in [true, false] {
                commands += &sweep_commands(self.runs, output, state, rising, slew, &self.deck, &self.corner);
                expected.insert(self.runs, vec!["qsweep"]);
                runs.push((self.runs, rising));
                self.runs += 1;
            }
        }
        if runs.is_empty() {
            return Err(format!("{}: {output} is driven in every state", self.deck.cell));
        }
        let output_text = self.batch(&commands)?;
        let raw = parse(&output_text, &expected)?;
        let mut most = (0.0f64, 0.0f64);
        for (id, rising) in runs {
            let farads = raw[&(id, "qsweep".to_string())].abs() / self.corner.vdd;
            let found = if rising { &mut most.0 } else { &mut most.1 };
            *found = found.max(farads * 1e12);
        }
        Ok(most)
    }

    pub fn finish(mut self) -> Result<(), String> {
        if let Some(mut stdin) = self.child.stdin.take() {
            let _ = stdin.write_all(b"quit\n");
        }
        let status = self.child.wait().map_err(|e| format!("ngspice: {e}"))?;
        if !status.success() {
            return Err(format!("ngspice exited with {status}"));
        }
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Ok(None) = self.child.try_wait() {
            let _ = self.child.kill();
            let _ = self.child.wait();
        }
    }
}
