// Liberty of pesto_inv_1 and pesto_einv_1 against separate ngspice testbenches, and
// pesto_einv_1's tri-state figures against hand estimates

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

mod bins;
use bins::Bin;
use pesto::liberty::read::{self as liberty, table, timing_group, Table};

const CELL: &str = "pesto_inv_1";
const LIBERTY: &str = "build/lib/pesto__tt_025C_1v80.lib";

// Corner tt_025C_1v80
const PROCESS: &str = "tt";
const VDD: f64 = 1.8;
const TEMPERATURE: f64 = 25.0;

// Grid point, 0-based into index_1 (input transition) and index_2 (load)
const TRANSITION_INDEX: usize = 3;
const LOAD_INDEX: usize = 3;

/// Tight enough that a factor of 2, or a table filled from the other output edge, fails.
const TOLERANCE: f64 = 0.03;

// Input edge delay and settling time after each edge, ns
const EDGE_DELAY: f64 = 0.2;
const HOLD: f64 = 2.0;

/// The timing tables of one output pin of one cell, by table name, from its
/// first timing group.
fn timing_tables(text: &str, cell: &str, pin: &str) -> Result<BTreeMap<String, Table>, String> {
    let library = liberty::parse(text)?;
    let timing = timing_group(&library, cell, pin, |_| true)?;

    let mut tables = BTreeMap::new();
    for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        let table = table(&library, timing, name).map_err(|e| format!("{cell} pin {pin}: {e}"))?;
        tables.insert(name.to_string(), table);
    }
    Ok(tables)
}

/// The ports of `.subckt cell` in a netlist, in order.
fn ports(text: &str, cell: &str) -> Result<Vec<String>, String> {
    text.lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .find(|words| words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell)
        .map(|words| words[2..].iter().map(|port| port.to_string()).collect())
        .ok_or(format!("no .subckt {cell}"))
}

/// Testbench with a rising then a falling input edge on a PULSE source, each
/// held for `hold` after its ramp. Times in ns, load in pF.
fn testbench(models: &Path, netlist: &Path, transition: f64, load: f64, hold: f64) -> Result<String, String> {
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let ports = ports(&text, CELL).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let nodes = ports
        .iter()
        .map(|port| match port.as_str() {
            "A" => Ok("drive"),
            "Y" => Ok("sense"),
            "VPWR" | "VPB" => Ok("rail"),
            "VGND" | "VNB" => Ok("0"),
            other => Err(format!("{CELL} has an unexpected port {other}")),
        })
        .collect::<Result<Vec<_>, _>>()?;

    // Full swing of a ramp whose 20 % to 80 % time is the table's transition
    let ramp = transition / 0.6;
    let period = 2.0 * (ramp + hold);
    let stop = EDGE_DELAY + period;
    let (low, middle, high) = (0.2 * VDD, 0.5 * VDD, 0.8 * VDD);

    let mut deck = format!("* {CELL} crosscheck, {transition} ns input, {load} pF load\n");
    deck += &format!(".lib \"{}\" {PROCESS}\n", models.display());
    deck += &format!(".include \"{}\"\n", netlist.display());
    deck += &format!(".temp {TEMPERATURE}\n\n");
    deck += &format!("vrail rail 0 {VDD}\n");
    deck += &format!("vdrive drive 0 PULSE(0 {VDD} {EDGE_DELAY}n {ramp}n {ramp}n {hold}n {period}n)\n");
    deck += &format!("cload sense 0 {load}p\n");
    deck += &format!("xdut {} {CELL}\n\n", nodes.join(" "));
    deck += &format!(".tran 1p {stop}n 0 1p\n");
    deck += &format!(".meas tran fall_delay trig v(drive) val={middle} rise=1 targ v(sense) val={middle} fall=1\n");
    deck += &format!(".meas tran rise_delay trig v(drive) val={middle} fall=1 targ v(sense) val={middle} rise=1\n");
    deck += &format!(".meas tran fall_slew trig v(sense) val={high} fall=1 targ v(sense) val={low} fall=1\n");
    deck += &format!(".meas tran rise_slew trig v(sense) val={low} rise=1 targ v(sense) val={high} rise=1\n");
    deck += ".end\n";
    Ok(deck)
}

/// Values of `.meas` lines such as `fall_delay = 8.01e-11 targ= ...`, in seconds.
fn measurements(output: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_ascii_lowercase();
        if !names.contains(&name.as_str()) {
            continue;
        }
        let text = rest.split_whitespace().next().unwrap_or("");
        let value = text
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or(format!("measurement {name} is unreadable: {line:?}"))?;
        if found.insert(name.clone(), value).is_some() {
            return Err(format!("measurement {name} printed twice"));
        }
    }
    for name in names {
        if !found.contains_key(*name) {
            return Err(format!("measurement {name} is missing"));
        }
    }
    Ok(found)
}

/// Runs the testbench in its own folder under build/crosscheck and returns the
/// folder with the measurements in seconds.
fn simulate(root: &Path, transition: f64, load: f64, hold: f64) -> (PathBuf, BTreeMap<String, f64>) {
    let (models, netlist) = model_and_netlist(root, CELL);
    let deck = testbench(&models, &netlist, transition, load, hold).unwrap_or_else(|e| panic!("{e}"));

    let folder = root.join("build/crosscheck").join(format!("{CELL}.{}.{load}", std::process::id()));
    let stdout = ngspice(&folder, &deck);
    let names = ["fall_delay", "rise_delay", "fall_slew", "rise_slew"];
    let measured =
        measurements(&stdout, &names).unwrap_or_else(|e| panic!("{e} (deck and log in {})", folder.display()));
    (folder, measured)
}

/// The kit's combined models and the extracted netlist of `cell`.
fn model_and_netlist(root: &Path, cell: &str) -> (PathBuf, PathBuf) {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
    let models = Path::new(&pdk).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(models.is_file(), "{} does not exist", models.display());
    let netlist = root.join("build/extracted").join(format!("{cell}.spice"));
    assert!(netlist.is_file(), "{} does not exist", netlist.display());
    (models, netlist)
}

/// Runs `deck` in batch mode in `folder` and returns what ngspice printed.
fn ngspice(folder: &Path, deck: &str) -> String {
    std::fs::create_dir_all(folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display()));
    std::fs::write(folder.join("deck.sp"), deck).unwrap();

    // A local start-up file, which ngspice reads in place of one in HOME. It
    // asks for one thread, since ngspice otherwise sets two for its device models.
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();

    // Run
    let run = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|e| panic!("cannot start ngspice: {e}"));
    let stdout = String::from_utf8_lossy(&run.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&run.stderr);
    std::fs::write(folder.join("ngspice.log"), format!("{stdout}\n{stderr}")).unwrap();
    assert!(
        run.status.success(),
        "ngspice exited with {} (deck and log in {}):\n{stderr}",
        run.status,
        folder.display()
    );
    stdout
}

/// The tt Liberty, which pesto characterise must have written.
fn read_liberty(root: &Path) -> (PathBuf, String) {
    let liberty = root.join(LIBERTY);
    let text = std::fs::read_to_string(&liberty)
        .unwrap_or_else(|e| panic!("{}: {e} (run pesto characterise first)", liberty.display()));
    (liberty, text)
}

#[test]
fn inverter_tables_match_a_separate_testbench() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let (liberty, text) = read_liberty(&root);
    let tables = timing_tables(&text, CELL, "Y").unwrap_or_else(|e| panic!("{}: {e}", liberty.display()));

    let cell_rise = &tables["cell_rise"];
    let transition = *cell_rise.index_1.get(TRANSITION_INDEX).expect("index_1 too short for the grid point");
    let load = *cell_rise.index_2.get(LOAD_INDEX).expect("index_2 too short for the grid point");
    let table = |name: &str| {
        let table = &tables[name];
        assert_eq!(
            (table.index_1[TRANSITION_INDEX], table.index_2[LOAD_INDEX]),
            (transition, load),
            "{name} is indexed differently from cell_rise"
        );
        table.values[TRANSITION_INDEX][LOAD_INDEX]
    };

    // The edges must differ by well over the tolerance, or a swapped table could pass
    let delay_ratio = table("cell_rise") / table("cell_fall");
    let slew_ratio = table("rise_transition") / table("fall_transition");
    for (what, ratio) in [("cell_rise / cell_fall", delay_ratio), ("rise_transition / fall_transition", slew_ratio)] {
        assert!(
            (ratio - 1.0).abs() > 2.0 * TOLERANCE,
            "{what} is {ratio:.3} at this point, too close to 1 to tell the edges apart"
        );
    }

    let (folder, measured) = simulate(&root, transition, load, HOLD);

    // Compare
    let pairs = [
        ("cell_fall", "fall_delay"),
        ("cell_rise", "rise_delay"),
        ("fall_transition", "fall_slew"),
        ("rise_transition", "rise_slew"),
    ];
    let mut misses = Vec::new();
    println!("{CELL} at {transition} ns input transition and {load} pF load");
    for (name, measurement) in pairs {
        let expected = table(name);
        let found = measured[measurement] * 1e9;
        let error = (found - expected) / expected;
        println!("{name:16} table {expected:.6} ns, testbench {found:.6} ns, {:+.2} %", 100.0 * error);
        if error.abs() > TOLERANCE {
            misses.push(format!("{name}: table {expected} ns, testbench {found:.6} ns ({:+.1} %)", 100.0 * error));
        }
    }
    assert!(misses.is_empty(), "outside {} %:\n{}", 100.0 * TOLERANCE, misses.join("\n"));

    // Keep the run folder only when something failed
    let _ = std::fs::remove_dir_all(&folder);
}

/// The slower output edge at max_capacitance, driven by the slowest input
/// ramp, must take the largest transition of 1.5 ns, less what rounding the load
/// down to four figures gives away.
#[test]
fn largest_load_gives_the_largest_transition() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let (liberty, text) = read_liberty(&root);
    let library = liberty::parse(&text).unwrap_or_else(|e| panic!("{}: {e}", liberty.display()));
    let pin = library.group("cell", CELL).and_then(|cell| cell.group("pin", "Y")).unwrap();
    let load = match pin.attribute("max_capacitance") {
        Some([value]) => value.parse::<f64>().unwrap_or_else(|_| panic!("max_capacitance {value:?} is not a number")),
        other => panic!("pin Y has max_capacitance {other:?}"),
    };

    // The output edges take about 3 ns at this load, so each input level is held for 6 ns
    let (folder, measured) = simulate(&root, 1.5, load, 6.0);
    let slowest = measured["rise_slew"].max(measured["fall_slew"]) * 1e9;
    println!("{CELL} at max_capacitance {load} pF: slower output transition {slowest:.4} ns");
    assert!((1.5 * (1.0 - TOLERANCE)..=1.5 * 1.005).contains(&slowest), "slower output transition {slowest} ns at {load} pF");
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn table_reader_reads_a_snippet_and_rejects_garbage() {
    let snippet = r#"
library ("demo") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("demo_timing") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("demo_inv") {
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                /* delays, ns */
                cell_rise ("demo_timing") {
                    values ("1, 2, 3", \
                    "4, 5, 6");
                }
                cell_fall ("demo_timing") {
                    index_2 ("0.002, 0.02, 0.2");
                    values ("0.1, 0.2, 0.3", "0.4, 0.5, -0.6e-1");
                }
                rise_transition ("demo_timing") {
                    values ("7, 8, 9", "10, 11, 12");
                }
                fall_transition ("demo_timing") {
                    values ("13, 14, 15", "16, 17, 18");
                }
            }
        }
    }
}
"#;
    let tables = timing_tables(snippet, "demo_inv", "Y").unwrap();
    assert_eq!(tables["cell_rise"].index_1, vec![0.01, 0.1]);
    assert_eq!(tables["cell_rise"].index_2, vec![0.001, 0.01, 0.1]);
    assert_eq!(tables["cell_rise"].values, vec![vec![1.0, 2.0, 3.0], vec![4.0, 5.0, 6.0]]);
    assert_eq!(tables["cell_fall"].index_2, vec![0.002, 0.02, 0.2]);
    assert_eq!(tables["cell_fall"].values[1][2], -0.06);
    assert_eq!(tables["fall_transition"].values[1][0], 16.0);
    assert!(timing_tables(snippet, "demo_nand", "Y").is_err());

    // A file cut off inside a table
    let cut = &snippet[..snippet.find("\"4, 5").unwrap() + 4];
    let error = timing_tables(cut, "demo_inv", "Y").unwrap_err();
    assert!(error.contains("unterminated"), "{error}");
}

// Tri-state pesto_einv_1

const TRISTATE: &str = "pesto_einv_1";

/// The hand sum leaves out terms of about 1 % of Z's capacitance, so a factor of 2
/// or a device missing from the sum fails.
const CAPACITANCE_TOLERANCE: f64 = 0.1;

/// The RC estimate treats the stack as a switch that opens at the threshold.
const DISABLE_TOLERANCE: f64 = 0.3;

/// Pull-up of Z in the 0 to Z disable, ohms
const DISABLE_LOAD: f64 = 100e3;

/// A junction of a model card: zero-bias capacitance, built-in potential (V) and grading.
#[derive(Clone, Copy, Debug)]
struct Junction {
    capacitance: f64,
    potential: f64,
    grading: f64,
}

impl Junction {
    /// Mean capacitance over a reverse bias from 0 to `swing`, that is the charge over the swing.
    fn mean(&self, swing: f64) -> f64 {
        let Junction { capacitance, potential, grading } = *self;
        let charge = capacitance * potential / (1.0 - grading) * ((1.0 + swing / potential).powf(1.0 - grading) - 1.0);
        charge / swing
    }
}

/// What a drain or source sees of one bin of a model: junctions per m² (area) and
/// per m (sidewall, gate edge), and gate overlap per m of width (cgdo plus cf).
#[derive(Debug)]
struct Card {
    bin: Bin,
    area: Junction,
    sidewall: Junction,
    gate_edge: Junction,
    overlap: f64,
}

// sw_func_psd_nw_cj at tt. The nfet's sw_func_nsd_pw_cj and both devices'
// sw_func_tox_lv_ratio are exactly 1 there.
const PSD_NW_CJ: f64 = 7.408e-4 / 7.3802e-4;

// From library section tt of the kit's combined models, one card for each bin that
// pesto_einv_1's Z devices fall in. A device of another size must get its own card.
const CARDS: [Card; 2] = [
    Card {
        bin: Bin { model: "sky130_fd_pr__nfet_01v8", name: "nshort_model.38", length: (0.25, 0.5), width: (0.55, 1.0) },
        area: Junction { capacitance: 1.35e-3, potential: 0.729, grading: 0.44 },
        sidewall: Junction { capacitance: 3.67354204e-11, potential: 0.2, grading: 9e-4 },
        gate_edge: Junction { capacitance: 2.38232788e-10, potential: 0.95578, grading: 0.8 },
        overlap: 2.449068e-10 + 1.4067e-12,
    },
    Card {
        bin: Bin { model: "sky130_fd_pr__pfet_01v8_hvt", name: "phighvt_model.32", length: (0.15, 0.18), width: (1.0, 3.0) },
        area: Junction { capacitance: 7.433e-4 * PSD_NW_CJ, potential: 0.6587, grading: 0.34629 },
        sidewall: Junction { capacitance: 9.2435e-11 * PSD_NW_CJ, potential: 0.7418, grading: 0.26859 },
        gate_edge: Junction { capacitance: 2.4701e-10 * PSD_NW_CJ, potential: 1.3925, grading: 0.70393 },
        overlap: 5.93202e-11 + 1.2e-11,
    },
];

/// The card of `model` whose bin holds a drawn length and width in um.
fn card(model: &str, length: f64, width: f64) -> Result<&'static Card, String> {
    bins::find(&CARDS, |card| &card.bin, model, length, width)
}

#[derive(Debug)]
struct Device {
    name: String,
    drain: String,
    gate: String,
    source: String,
    model: String,
    parameters: BTreeMap<String, f64>,
}

impl Device {
    fn parameter(&self, name: &str) -> Result<f64, String> {
        self.parameters.get(name).copied().ok_or(format!("{} has no {name}", self.name))
    }
}

/// Transistors and wire capacitors of one cell in an extracted netlist.
#[derive(Debug, Default)]
struct Extracted {
    devices: Vec<Device>,
    wires: Vec<(String, String, f64)>,
}

fn extracted(text: &str, cell: &str) -> Result<Extracted, String> {
    // Statements with continuation lines joined
    let mut statements: Vec<String> = Vec::new();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('*')) {
        match (line.strip_prefix('+'), statements.last_mut()) {
            (Some(rest), Some(last)) => *last += &format!(" {rest}"),
            (Some(_), None) => return Err("continuation before any statement".into()),
            (None, _) => statements.push(line.to_string()),
        }
    }

    let start = statements
        .iter()
        .position(|statement| {
            let words: Vec<&str> = statement.split_whitespace().collect();
            words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell
        })
        .ok_or(format!("no .subckt {cell}"))?;

    let mut netlist = Extracted::default();
    for statement in &statements[start + 1..] {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let name = words[0];
        if name.eq_ignore_ascii_case(".ends") {
            return Ok(netlist);
        }
        match name.chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('X') if words.len() >= 6 => {
                let mut parameters = BTreeMap::new();
                for word in &words[6..] {
                    let (key, value) = word.split_once('=').ok_or(format!("{name}: {word:?} is not key=value"))?;
                    let value = value
                        .parse::<f64>()
                        .ok()
                        .filter(|v| v.is_finite())
                        .ok_or(format!("{name}: {key} is not a number: {value:?}"))?;
                    parameters.insert(key.to_ascii_lowercase(), value);
                }
                netlist.devices.push(Device {
                    name: name.to_string(),
                    drain: words[1].to_string(),
                    gate: words[2].to_string(),
                    source: words[3].to_string(),
                    model: words[5].to_string(),
                    parameters,
                });
            }
            Some('C') if words.len() == 4 => {
                let value = words[3]
                    .parse::<f64>()
                    .ok()
                    .filter(|v| v.is_finite() && *v >= 0.0)
                    .ok_or(format!("{name}: not a capacitance: {:?}", words[3]))?;
                netlist.wires.push((words[1].to_string(), words[2].to_string(), value));
            }
            _ => return Err(format!("unexpected statement in {cell}: {statement:?}")),
        }
    }
    Err(format!(".subckt {cell} has no .ends"))
}

/// Hand figure of an output's capacitance with the cell disabled, F, split into the
/// transistors on it and the extracted wires.
#[derive(Debug)]
struct OffCapacitance {
    transistors: f64,
    wires: f64,
}

impl OffCapacitance {
    fn total(&self) -> f64 {
        self.transistors + self.wires
    }
}

/// Every drain or source on `output` adds its area, sidewall and gate-edge junctions,
/// each averaged over a swing of 0 to `supply`, and its gate overlap. Every wire
/// capacitor that touches `output` adds its value.
///
/// Left out are the intrinsic gate capacitances of the off channels, the inner
/// stack nodes seen through them, the pfet's bias-dependent overlap (cgdl) and the
/// 5 C between the cards' tnom and 25 C. Each of these is under 1 % of the total.
fn off_capacitance(netlist: &Extracted, output: &str, supply: f64) -> Result<OffCapacitance, String> {
    let mut transistors = 0.0;
    let mut terminals = 0;
    for device in &netlist.devices {
        for (terminal, area, perimeter) in [(&device.drain, "ad", "pd"), (&device.source, "as", "ps")] {
            if !terminal.eq_ignore_ascii_case(output) {
                continue;
            }
            let (length, width) = (device.parameter("l")?, device.parameter("w")?);
            let card = card(&device.model, length, width).map_err(|e| format!("{}: {e}", device.name))?;

            // The perimeter includes the gate edge (permod 1), which has its own junction
            let sidewall = device.parameter(perimeter)? - width;
            if sidewall < 0.0 {
                return Err(format!("{}: {perimeter} is shorter than the width", device.name));
            }
            transistors += card.area.mean(supply) * device.parameter(area)? * 1e-12
                + card.sidewall.mean(supply) * sidewall * 1e-6
                + card.gate_edge.mean(supply) * width * 1e-6
                + card.overlap * width * 1e-6;
            terminals += 1;
        }
    }
    if terminals == 0 {
        return Err(format!("no transistor has a drain or source on {output}"));
    }

    let wires = netlist
        .wires
        .iter()
        .filter(|(one, other, _)| one.eq_ignore_ascii_case(output) || other.eq_ignore_ascii_case(output))
        .map(|(_, _, value)| value)
        .sum();
    Ok(OffCapacitance { transistors, wires })
}

/// Relative miss of a hand figure against the Liberty's, refused beyond `tolerance`.
fn compare(what: &str, liberty: f64, hand: f64, tolerance: f64) -> Result<f64, String> {
    let error = (hand - liberty) / liberty;
    if error.abs() > tolerance {
        return Err(format!("{what}: Liberty {liberty}, hand {hand:.6} ({:+.1} %)", 100.0 * error));
    }
    Ok(error)
}

/// Liberty's capacitance, rise_capacitance and fall_capacitance of a pin, pF.
fn pin_capacitances(text: &str, cell: &str, pin: &str) -> Result<[(&'static str, f64); 3], String> {
    let library = liberty::parse(text)?;
    let pin = library.group("cell", cell)?.group("pin", pin)?;
    Ok([
        ("capacitance", pin.scalar("capacitance")?),
        ("rise_capacitance", pin.scalar("rise_capacitance")?),
        ("fall_capacitance", pin.scalar("fall_capacitance")?),
    ])
}

/// cell_rise (0 to Z) and cell_fall (1 to Z) of the three_state_disable group of
/// `pin` towards `enable`.
fn disable_tables(text: &str, cell: &str, pin: &str, enable: &str) -> Result<(Table, Table), String> {
    let library = liberty::parse(text)?;
    let timing = timing_group(&library, cell, pin, |group| {
        matches!(group.attribute("related_pin"), Some([name]) if name == enable)
            && matches!(group.attribute("timing_type"), Some([kind]) if kind == "three_state_disable")
    })
    .map_err(|e| format!("{e}: no three_state_disable group for {enable}"))?;
    let table = |name| table(&library, timing, name).map_err(|e| format!("{cell} pin {pin} disable: {e}"));
    Ok((table("cell_rise")?, table("cell_fall")?))
}

/// 0 to Z disable delay in ns. TE falls from 50 % to the inner nfet's threshold,
/// which opens the stack, and then the load charges Z from its enabled level
/// `level` until it has moved by 10 % of VDD. Transition in ns, capacitance in F.
fn disable_estimate(transition: f64, level: f64, threshold: f64, capacitance: f64) -> (f64, f64) {
    let ramp = transition / 0.6;
    let off = (0.5 * VDD - threshold) / VDD * ramp;
    let charge = DISABLE_LOAD * capacitance * ((VDD - level) / (0.9 * VDD - level)).ln() * 1e9;
    (off, off + charge)
}

/// The 1 to Z edge waits for TE_B to rise through the TE inverter, so it must lie
/// above the 0 to Z estimate by more than the tolerance. Otherwise a table filled
/// from the wrong edge could pass.
fn slower_edge(estimate: f64, other: f64, tolerance: f64) -> Result<(), String> {
    if other <= estimate * (1.0 + tolerance) {
        return Err(format!(
            "1 to Z {other} ns is not above the 0 to Z estimate {estimate:.6} ns by {} %",
            100.0 * tolerance
        ));
    }
    Ok(())
}

/// The extracted pesto_einv_1, as text and as read, and the hand figure of Z's off capacitance.
fn tristate_off_capacitance(root: &Path) -> (String, Extracted, OffCapacitance) {
    let (_, path) = model_and_netlist(root, TRISTATE);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let netlist = extracted(&text, TRISTATE).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let capacitance = off_capacitance(&netlist, "Z", VDD).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    (text, netlist, capacitance)
}

#[test]
fn off_capacitance_matches_the_drawn_junctions() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let (liberty, text) = read_liberty(&root);
    let figures = pin_capacitances(&text, TRISTATE, "Z").unwrap_or_else(|e| panic!("{}: {e}", liberty.display()));
    let (_, _, hand) = tristate_off_capacitance(&root);

    let hand_pf = hand.total() * 1e12;
    println!(
        "{TRISTATE} Z off: transistors {:.4} fF, wires {:.4} fF, hand {:.4} fF",
        hand.transistors * 1e15,
        hand.wires * 1e15,
        hand_pf * 1e3
    );
    let mut misses = Vec::new();
    for (name, value) in figures {
        match compare(name, value, hand_pf, CAPACITANCE_TOLERANCE) {
            Ok(error) => println!("{name:16} Liberty {:.4} fF, {:+.2} %", value * 1e3, 100.0 * error),
            Err(miss) => misses.push(miss),
        }
    }
    assert!(
        misses.is_empty(),
        "outside {} % of the hand figure ({:.4} fF transistors + {:.4} fF wires), pF:\n{}",
        100.0 * CAPACITANCE_TOLERANCE,
        hand.transistors * 1e15,
        hand.wires * 1e15,
        misses.join("\n")
    );
}

#[test]
#[ignore = "the estimate leaves out the channel and overlap charge that TE's 0.01 ns fall pushes from the inner nfet onto Z, which first pulls Z about 0.59 V below its enabled level, so it gives 21 ps against 68 ps (tests/misses.md)"]
fn disable_delay_matches_an_rc_estimate() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let (liberty, text) = read_liberty(&root);
    let (rise, fall) =
        disable_tables(&text, TRISTATE, "Z", "TE").unwrap_or_else(|e| panic!("{}: {e}", liberty.display()));
    let transition = *rise.index_1.first().expect("cell_rise has an empty index_1");
    assert_eq!(fall.index_1.first(), Some(&transition), "cell_fall is indexed differently from cell_rise");

    // The disable runs under a fixed load, so every load column must hold one value
    for (name, table) in [("cell_rise", &rise), ("cell_fall", &fall)] {
        let row = &table.values[0];
        assert!(row.iter().all(|value| value == &row[0]), "{name} changes with the load: {row:?}");
    }
    let (liberty_rise, liberty_fall) = (rise.values[0][0], fall.values[0][0]);

    // Enabled level under the load, from an operating point with TE and A high
    let (models, netlist_path) = model_and_netlist(&root, TRISTATE);
    let (text, netlist, capacitance) = tristate_off_capacitance(&root);
    let inner = netlist
        .devices
        .iter()
        .find(|device| {
            let on_z = device.drain.eq_ignore_ascii_case("Z") || device.source.eq_ignore_ascii_case("Z");
            device.model.contains("nfet") && device.gate.eq_ignore_ascii_case("TE") && on_z
        })
        .unwrap_or_else(|| panic!("{}: no nfet with gate TE on Z", netlist_path.display()));
    let nodes = ports(&text, TRISTATE)
        .and_then(|ports| {
            ports
                .iter()
                .map(|port| match port.as_str() {
                    "A" | "TE" | "VPWR" | "VPB" => Ok("rail"),
                    "Z" => Ok("sense"),
                    "VGND" | "VNB" => Ok("0"),
                    other => Err(format!("{TRISTATE} has an unexpected port {other}")),
                })
                .collect::<Result<Vec<_>, _>>()
        })
        .unwrap_or_else(|e| panic!("{}: {e}", netlist_path.display()));

    // The kit wraps each transistor in a subcircuit whose device is M and the model name
    let threshold = format!("@m.xdut.{}.m{}[vth]", inner.name, inner.model).to_ascii_lowercase();
    let mut deck = format!("* {TRISTATE} enabled level under the disable load\n");
    deck += &format!(".lib \"{}\" {PROCESS}\n", models.display());
    deck += &format!(".include \"{}\"\n", netlist_path.display());
    deck += &format!(".temp {TEMPERATURE}\n\n");
    deck += &format!("vrail rail 0 {VDD}\n");
    deck += &format!("rload sense rail {DISABLE_LOAD}\n");
    deck += &format!("xdut {} {TRISTATE}\n\n", nodes.join(" "));
    deck += ".control\nop\nlet level = v(sense)\n";
    deck += &format!("let threshold = {threshold}\nprint level threshold\n.endc\n.end\n");

    let folder = root.join("build/crosscheck").join(format!("{TRISTATE}.{}.op", std::process::id()));
    let stdout = ngspice(&folder, &deck);
    let measured = measurements(&stdout, &["level", "threshold"])
        .unwrap_or_else(|e| panic!("{e} (deck and log in {})", folder.display()));
    let (level, threshold) = (measured["level"], measured["threshold"]);

    // Estimate
    let on_resistance = DISABLE_LOAD * level / (VDD - level);
    let (off, estimate) = disable_estimate(transition, level, threshold, capacitance.total());
    let figures = format!(
        "{transition} ns TE fall, enabled level {level:.4} V (stack {:.0} ohm), threshold {threshold:.4} V, \
         t_off {:.2} ps, C_Z {:.4} fF: estimate {:.2} ps, Liberty 0 to Z {:.2} ps, 1 to Z {:.2} ps",
        on_resistance,
        off * 1e3,
        capacitance.total() * 1e15,
        estimate * 1e3,
        liberty_rise * 1e3,
        liberty_fall * 1e3
    );
    println!("{TRISTATE} disable: {figures}");

    // Compare
    let misses: Vec<String> = [
        compare("0 to Z", liberty_rise, estimate, DISABLE_TOLERANCE).err(),
        slower_edge(estimate, liberty_fall, DISABLE_TOLERANCE).err(),
    ]
    .into_iter()
    .flatten()
    .collect();
    assert!(misses.is_empty(), "{figures}\n{}", misses.join("\n"));
    let _ = std::fs::remove_dir_all(&folder);
}

/// Both disable edges of pesto_einv_1 at the fastest TE fall and at the grid
/// point's, in one deck with an instance for each edge and slew.
#[test]
fn disable_delay_matches_a_separate_testbench() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let (liberty, text) = read_liberty(&root);
    let (rise, fall) =
        disable_tables(&text, TRISTATE, "Z", "TE").unwrap_or_else(|e| panic!("{}: {e}", liberty.display()));
    assert_eq!(rise.index_1, fall.index_1, "cell_fall is indexed differently from cell_rise");
    let slews = [0, TRANSITION_INDEX].map(|row| (row, *rise.index_1.get(row).expect("index_1 too short")));

    // The edges must differ by well over the tolerance, or a swapped table could pass
    for (row, slew) in slews {
        let ratio = rise.values[row][0] / fall.values[row][0];
        assert!(
            (ratio - 1.0).abs() > 2.0 * TOLERANCE,
            "0 to Z / 1 to Z is {ratio:.3} at {slew} ns, too close to 1 to tell the edges apart"
        );
    }

    // Deck
    let (models, netlist) = model_and_netlist(&root, TRISTATE);
    let ports = std::fs::read_to_string(&netlist)
        .map_err(|e| e.to_string())
        .and_then(|text| ports(&text, TRISTATE))
        .unwrap_or_else(|e| panic!("{}: {e}", netlist.display()));
    let mut deck = format!("* {TRISTATE} disable crosscheck, {DISABLE_LOAD} ohm load\n");
    deck += &format!(".lib \"{}\" {PROCESS}\n", models.display());
    deck += &format!(".include \"{}\"\n", netlist.display());
    deck += &format!(".temp {TEMPERATURE}\n\n");
    deck += &format!("vrail rail 0 {VDD}\n");
    let mut measures = String::new();
    let mut stop: f64 = 0.0;
    for (row, slew) in slews {
        let ramp = slew / 0.6;
        stop = stop.max(EDGE_DELAY + ramp + HOLD);
        let enable = format!("te{row}");
        deck += &format!("v{enable} {enable} 0 PWL(0 {VDD} {EDGE_DELAY}n {VDD} {}n 0)\n", EDGE_DELAY + ramp);

        // 0 to Z holds A high and pulls Z up, 1 to Z holds A low and pulls Z down
        for (edge, rail, sign) in [("rise", "rail", "+"), ("fall", "0", "-")] {
            let output = format!("z{edge}{row}");
            let nodes = ports
                .iter()
                .map(|port| match port.as_str() {
                    "A" => Ok(rail),
                    "TE" => Ok(enable.as_str()),
                    "Z" => Ok(output.as_str()),
                    "VPWR" | "VPB" => Ok("rail"),
                    "VGND" | "VNB" => Ok("0"),
                    other => Err(format!("{TRISTATE} has an unexpected port {other}")),
                })
                .collect::<Result<Vec<_>, _>>()
                .unwrap_or_else(|e| panic!("{}: {e}", netlist.display()));
            deck += &format!("x{output} {} {TRISTATE}\n", nodes.join(" "));
            deck += &format!("r{output} {output} {rail} {DISABLE_LOAD}\n");

            // Z's level under the load just before TE moves, then 10 % of the supply on,
            // crossed for the last time
            measures += &format!("meas tran level{edge}{row} find v({output}) at={EDGE_DELAY}n\n");
            measures += &format!("meas tran low{edge}{row} min v({output}) from={EDGE_DELAY}n to={stop}n\n");
            measures += &format!("let target{edge}{row} = level{edge}{row} {sign} {:.4}\n", 0.1 * VDD);
            measures += &format!(
                "meas tran {edge}{row} trig v({enable}) val={} fall=1 targ v({output}) val=$&target{edge}{row} {edge}=last\n",
                0.5 * VDD
            );
        }
    }
    deck += &format!("\n.control\ntran 1p {stop}n 0 1p\n{measures}.endc\n.end\n");

    let folder = root.join("build/crosscheck").join(format!("{TRISTATE}.{}.disable", std::process::id()));
    let stdout = ngspice(&folder, &deck);
    let names: Vec<String> =
        slews.iter().flat_map(|(row, _)| [format!("rise{row}"), format!("fall{row}"), format!("levelrise{row}"), format!("lowrise{row}")]).collect();
    let measured = measurements(&stdout, &names.iter().map(String::as_str).collect::<Vec<_>>())
        .unwrap_or_else(|e| panic!("{e} (deck and log in {})", folder.display()));

    // Compare edge by edge
    let mut misses = Vec::new();
    println!("{TRISTATE} three_state_disable under {DISABLE_LOAD} ohm");
    for (row, slew) in slews {
        let (level, low) = (measured[&format!("levelrise{row}")], measured[&format!("lowrise{row}")]);
        println!("0 to Z at {slew} ns: Z kicked from {level:.3} V down to {low:.3} V");
        for (edge, what, table) in [("rise", "0 to Z", &rise), ("fall", "1 to Z", &fall)] {
            let expected = table.values[row][0];
            let found = measured[&format!("{edge}{row}")] * 1e9;
            let error = (found - expected) / expected;
            println!("{what} at {slew} ns: table {expected:.6} ns, testbench {found:.6} ns, {:+.2} %", 100.0 * error);
            if error.abs() > TOLERANCE {
                misses.push(format!(
                    "{what} at {slew} ns: table {expected} ns, testbench {found:.6} ns ({:+.1} %)",
                    100.0 * error
                ));
            }
        }
    }
    assert!(misses.is_empty(), "outside {} %:\n{}", 100.0 * TOLERANCE, misses.join("\n"));
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn hand_comparisons_hold_their_limits() {
    // Just inside and just past the tolerance, on both sides
    assert!(compare("x", 1.0, 1.0999, 0.1).is_ok());
    assert!(compare("x", 1.0, 1.1001, 0.1).is_err());
    assert!(compare("x", 1.0, 0.9001, 0.1).is_ok());
    assert!(compare("x", 1.0, 0.8999, 0.1).is_err());

    assert!(slower_edge(1.0, 1.3001, 0.3).is_ok());
    assert!(slower_edge(1.0, 1.2999, 0.3).is_err());
    assert!(slower_edge(1.3001, 1.0, 0.3).is_err());

    // Bins hold their lower limits and refuse their upper ones
    let nfet = "sky130_fd_pr__nfet_01v8";
    assert_eq!(card(nfet, 0.25, 0.55).unwrap().bin.name, "nshort_model.38");
    assert!(card(nfet, 0.4, 1.0).is_err());
    assert!(card(nfet, 0.5, 0.65).is_err());
    assert!(card(nfet, 0.24, 0.65).is_err());
    let pfet = "sky130_fd_pr__pfet_01v8_hvt";
    assert_eq!(card(pfet, 0.15, 1.0).unwrap().bin.name, "phighvt_model.32");
    assert!(card(pfet, 0.15, 0.99).is_err());
    assert!(card("sky130_fd_pr__pfet_01v8", 0.15, 1.0).is_err());

    // A junction without grading keeps its zero-bias capacitance
    let flat = Junction { capacitance: 2.0, potential: 0.7, grading: 0.0 };
    assert!((flat.mean(1.8) - 2.0).abs() < 1e-12);

    // The delay estimate of a threshold at 50 % is the RC term alone
    let (off, estimate) = disable_estimate(0.06, 0.0, 0.5 * VDD, 1e-15);
    assert!(off.abs() < 1e-12);
    assert!((estimate - 1e-1 * (1.0f64 / 0.9).ln()).abs() < 1e-9, "{estimate}");
}

const EXTRACTED_SNIPPET: &str = "\
* demo, extracted
.subckt demo A TE VGND VNB VPB VPWR Z
X0 Z TE n1 VNB sky130_fd_pr__nfet_01v8 ad=0.26325 pd=2.11 as=0.09425 ps=0.94 w=0.65 l=0.4
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.09425 pd=0.94
+ as=0.11705 ps=1.065 w=0.65 l=0.4
Cw0 A Z 1e-16
Cw1 VGND Z 2e-16
Cw2 A TE 4e-16
.ends demo
";

#[test]
fn off_capacitance_reads_a_snippet_and_rejects_garbage() {
    let netlist = extracted(EXTRACTED_SNIPPET, "demo").unwrap();
    assert_eq!(netlist.devices.len(), 2);
    assert_eq!(netlist.devices[1].parameter("l").unwrap(), 0.4);
    let capacitance = off_capacitance(&netlist, "Z", VDD).unwrap();
    assert!((capacitance.wires - 3e-16).abs() < 1e-22, "{capacitance:?}");
    assert!((0.5e-15..1.0e-15).contains(&capacitance.transistors), "{capacitance:?}");

    // The same cell with its drain on the other side of the stack
    let source =
        EXTRACTED_SNIPPET.replace("X0 Z TE n1", "X0 n1 TE Z").replace("as=0.09425 ps=0.94 w", "as=0.26325 ps=2.11 w");
    let swapped = off_capacitance(&extracted(&source, "demo").unwrap(), "Z", VDD).unwrap();
    assert!((swapped.total() - capacitance.total()).abs() < 1e-24, "{swapped:?} against {capacitance:?}");

    // No transistor on Z
    let without = EXTRACTED_SNIPPET.replace("X0 Z TE n1", "X0 n2 TE n1");
    let error = off_capacitance(&extracted(&without, "demo").unwrap(), "Z", VDD).unwrap_err();
    assert!(error.contains("no transistor"), "{error}");

    // Garbled values, a missing area, a size without a card and a cut-off file
    for (from, to) in [("ad=0.26325", "ad=0.26x"), ("Cw0 A Z 1e-16", "Cw0 A Z"), ("pd=2.11 as", "pd=0.11 as")] {
        let garbled = EXTRACTED_SNIPPET.replace(from, to);
        let result = extracted(&garbled, "demo").and_then(|netlist| off_capacitance(&netlist, "Z", VDD));
        assert!(result.is_err(), "{to:?} gave {result:?}");
    }
    let missing = EXTRACTED_SNIPPET.replace(" ad=0.26325", "");
    assert!(off_capacitance(&extracted(&missing, "demo").unwrap(), "Z", VDD).is_err());
    let wide = EXTRACTED_SNIPPET.replace("w=0.65 l=0.4\nX1", "w=1.3 l=0.4\nX1");
    assert!(off_capacitance(&extracted(&wide, "demo").unwrap(), "Z", VDD).is_err());
    assert!(extracted(&EXTRACTED_SNIPPET.replace(".ends demo\n", ""), "demo").is_err());
    assert!(extracted(EXTRACTED_SNIPPET, "pesto_einv_1").is_err());
}

#[test]
fn disable_reader_finds_the_group_and_fails_without_it() {
    let snippet = r#"
library ("demo") {
    lu_table_template ("demo_timing") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("demo_einv") {
        pin ("Z") {
            direction : "output";
            three_state : "!TE";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            timing () {
                related_pin : "TE";
                timing_type : "three_state_enable";
                cell_rise ("demo_timing") {
                    values ("9, 9", "9, 9");
                }
                cell_fall ("demo_timing") {
                    values ("9, 9", "9, 9");
                }
            }
            timing () {
                related_pin : "TE";
                timing_type : "three_state_disable";
                cell_rise ("demo_timing") {
                    values ("1, 1", "2, 2");
                }
                cell_fall ("demo_timing") {
                    values ("3, 3", "4, 4");
                }
            }
        }
    }
}
"#;
    let (rise, fall) = disable_tables(snippet, "demo_einv", "Z", "TE").unwrap();
    assert_eq!((rise.values[0][0], fall.values[1][1]), (1.0, 4.0));
    assert_eq!(rise.index_1, vec![0.01, 0.1]);
    let capacitances = pin_capacitances(snippet, "demo_einv", "Z").unwrap();
    assert_eq!(capacitances.map(|(_, value)| value), [0.002, 0.0021, 0.0019]);

    // Only the enable group, the wrong enable pin, no cell_fall and no capacitance
    let only_enable = &snippet[..snippet.rfind("timing ()").unwrap()];
    let only_enable = format!("{only_enable}}}\n}}\n}}\n");
    let error = disable_tables(&only_enable, "demo_einv", "Z", "TE").unwrap_err();
    assert!(error.contains("three_state_disable"), "{error}");
    assert!(disable_tables(snippet, "demo_einv", "Z", "A").is_err());
    let at = snippet.rfind("cell_fall").unwrap();
    let no_fall = format!("{}fall_power{}", &snippet[..at], &snippet[at + "cell_fall".len()..]);
    assert!(disable_tables(&no_fall, "demo_einv", "Z", "TE").is_err());
    assert!(pin_capacitances(&snippet.replace("rise_capacitance : 0.0021;", ""), "demo_einv", "Z").is_err());
    assert!(pin_capacitances(&snippet.replace("0.0021", "0.00x1"), "demo_einv", "Z").is_err());
}
