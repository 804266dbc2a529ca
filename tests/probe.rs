// OpenSTA's reading of pesto_einv_1's tables against ngspice, and leakage less gmin against a junction count

use std::path::PathBuf;

use pesto::characterise::arcs::Kind;
use pesto::characterise::Corner;
use pesto::probe::{self, Edge, Probe};
use pesto::sta::{self, Reading};

const CELL: &str = "pesto_einv_1";

/// A point off the grid of both axes at tt: the slew lies between 0.0531 and
/// 0.122 ns and the load between 2.569 and 5.823 fF.
const SLEW: f64 = 0.08;
const LOAD: f64 = 0.004;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn tt() -> Corner {
    Corner::parse("tt_025C_1v80").unwrap()
}

/// Every driving edge of pesto_einv_1 with `spice_load` on Z in ngspice,
/// beside OpenSTA with set_load LOAD on the net, as (edge, ngspice, OpenSTA) in ns.
fn sta_against_spice(spice_load: impl Fn(f64) -> f64, folder: &str) -> Vec<(Edge, f64, f64)> {
    let run = root().join("build/probe").join(format!("{folder}.{}", std::process::id()));
    let mut probe = Probe::start(&root(), CELL, &tt(), &run).unwrap();
    let load = spice_load(probe.pin);
    let simulated = probe.simulated(SLEW, load).unwrap();
    let edges: Vec<Edge> = simulated.iter().map(|(edge, _)| edge.clone()).collect();
    let read = probe.read_by_sta(&run.join("sta"), &edges, SLEW, LOAD).unwrap();
    println!("{CELL} at {} ns, set_load {} fF, ngspice with {:.4} fF on Z (Z's own {:.4} fF)", SLEW, LOAD * 1e3, load * 1e3, probe.pin * 1e3);
    probe.session.finish().unwrap();

    let kinds: Vec<Kind> = edges.iter().map(|edge| edge.kind).collect();
    assert!(kinds.contains(&Kind::Combinational) && kinds.contains(&Kind::Enable), "{kinds:?}");
    let _ = std::fs::remove_dir_all(&run);
    simulated.into_iter().zip(read).map(|((edge, spice), sta)| (edge, spice, sta)).collect()
}

fn misses(compared: &[(Edge, f64, f64)]) -> Vec<String> {
    let mut misses = Vec::new();
    for (edge, spice, sta) in compared {
        let line = format!("{}: ngspice {:.2} ps, OpenSTA {:.2} ps ({:+.1} %)", edge.name(), spice * 1e3, sta * 1e3, 100.0 * (sta - spice) / spice);
        println!("{line}");
        if !probe::agrees(*sta, *spice) {
            misses.push(line);
        }
    }
    misses
}

#[test]
#[ignore = "OpenSTA adds Z's own 1.7 fF to the net before it reads a table indexed by the load outside the pin, so it reads 12 to 18 % slow here (tests/misses.md)"]
fn opensta_reads_the_tri_state_tables_as_ngspice_simulates_the_net() {
    let compared = sta_against_spice(|_| LOAD, "net");
    let misses = misses(&compared);
    assert!(misses.is_empty(), "outside 5 % or 2 ps:\n{}", misses.join("\n"));
}

#[test]
fn opensta_reads_the_net_with_the_pin_capacitance_added() {
    let compared = sta_against_spice(|pin| LOAD + pin, "net_and_pin");
    let misses = misses(&compared);
    assert!(misses.is_empty(), "outside 5 % or 2 ps:\n{}", misses.join("\n"));
}

#[test]
fn agreement_holds_five_percent_or_two_picoseconds() {
    // 5 % of 100 ps, on both sides
    assert!(probe::agrees(0.10499, 0.1));
    assert!(!probe::agrees(0.10501, 0.1));
    assert!(probe::agrees(0.09501, 0.1));
    assert!(!probe::agrees(0.09499, 0.1));

    // 2 ps where 5 % is less
    assert!(probe::agrees(0.02199, 0.02));
    assert!(!probe::agrees(0.02201, 0.02));
    assert!(probe::agrees(0.01801, 0.02));
    assert!(!probe::agrees(0.01799, 0.02));
}

#[test]
fn the_slowest_state_is_taken_in_either_order() {
    assert_eq!(probe::slowest(2, &[0, 0, 1], &[0.1, 0.3, 0.2]).unwrap(), vec![0.3, 0.2]);
    assert_eq!(probe::slowest(2, &[0, 0, 1], &[0.3, 0.1, 0.2]).unwrap(), vec![0.3, 0.2]);
    assert_eq!(probe::slowest(1, &[0, 0], &[-0.2, -0.1]).unwrap(), vec![-0.1]);
    assert!(probe::slowest(2, &[0, 0], &[0.1, 0.2]).is_err());
    assert!(probe::slowest(1, &[0, 1], &[0.1, 0.2]).is_err());
    assert!(probe::slowest(1, &[0], &[0.1, 0.2]).is_err());
}

const DCALC: &str = "\
Library: pesto__tt_025C_1v80
Cell: pesto_einv_1
Arc sense: negative_unate
Arc type: combinational
A ^ -> Z v
P = 1.00000 V = 1.80000 T = 25.00000
------- input_net_transition = 0.08000
|       total_output_net_capacitance = 0.00670
Table value = 0.16086
PVT scale factor = 1.00000
Delay = 0.16086

Table value = 0.13859
PVT scale factor = 1.00000
Slew = 0.13859
Driver waveform slew = 0.13859

.............................................

Arc type: tristate enable
TE ^ -> Z Z1
Delay = 0.18353

Slew = 0.21
Driver waveform slew = 0.21

.............................................

TE v -> Z 1Z
Delay = 0.13887

Table value constant = 0.00000
Slew = 0.00000
";

fn edge(input: &str, kind: Kind, input_rises: bool, output_rises: bool) -> Edge {
    Edge { input: input.into(), output: "Z".into(), kind, input_rises, output_rises }
}

#[test]
fn opensta_arcs_are_read_and_matched_to_edges() {
    let readings = sta::parse(DCALC).unwrap();
    assert_eq!(readings.len(), 3);
    assert_eq!((readings[0].input.as_str(), readings[0].input_rises, readings[0].edge.as_str()), ("A", true, "v"));
    assert_eq!((readings[0].delay, readings[0].slew), (0.16086, 0.13859));
    assert_eq!((readings[2].edge.as_str(), readings[2].delay, readings[2].slew), ("1Z", 0.13887, 0.0));

    let wanted = [edge("A", Kind::Combinational, true, false), edge("TE", Kind::Enable, true, true)];
    assert_eq!(probe::pick(&readings, &wanted).unwrap(), vec![0.16086, 0.18353]);

    // An edge OpenSTA does not report, and one it reports twice
    assert!(probe::pick(&readings, &[edge("A", Kind::Combinational, false, true)]).is_err());
    let twice: Vec<Reading> = readings.iter().chain(&readings[..1]).cloned().collect();
    assert!(probe::pick(&twice, &wanted[..1]).is_err());
}

#[test]
fn garbled_or_incomplete_opensta_output_fails() {
    for (from, to) in [
        ("Delay = 0.16086", "Delay = 0.16o86"),
        ("Slew = 0.13859", "Slew = 0.1\nSlew = 0.2"),
        ("Slew = 0.21\n", ""),
        ("Delay = 0.13887\n", ""),
        ("Library:", "Error: cannot read file.\nLibrary:"),
        ("Cell:", "Warning: pin Z not found.\nCell:"),
    ] {
        assert!(DCALC.contains(from), "{from:?}");
        let garbled = DCALC.replacen(from, to, 1);
        assert!(sta::parse(&garbled).is_err(), "{to:?} was read");
    }
    assert!(sta::parse("").is_err());
    assert!(sta::parse("Delay = 0.1\nA ^ -> Z v\nDelay = 0.1\nSlew = 0.1\n").is_err());
}

/// Less gmin, pesto_inv_1 leaks little, and in either state one junction holds
/// the full supply: the off nfet's drain at VPWR with A low, and the off pfet's
/// drain at VGND against VPB with A high. So the default gmin adds gmin VDD² to
/// each state's power, and a factor of 2 or a junction too many fails.
#[test]
fn gmin_adds_one_junction_of_the_inverter() {
    let root = root();
    let corner = tt();
    let folder = root.join("build/probe").join(format!("leakage.{}", std::process::id()));
    let rows = probe::leakage_rows(&root, "pesto_inv_1", &corner, &folder).unwrap();
    let junction = probe::gmin_junction_power(probe::DEFAULT_GMIN, corner.vdd);
    assert_eq!(rows.len(), 2);
    for row in &rows {
        let gmin = row.default_gmin - row.small_gmin;
        println!("pesto_inv_1 when {}: Liberty {:.5} nW, default gmin {:.5} nW, small gmin {:.5} nW, hand {junction:.5} nW", row.when, row.liberty, row.default_gmin, row.small_gmin);
        assert!((gmin - junction).abs() < 0.05 * junction, "{}: gmin carries {gmin} nW against {junction} nW", row.when);
        assert!((row.default_gmin - row.liberty).abs() < 0.01 * row.liberty, "{}: {} nW against the Liberty's {}", row.when, row.default_gmin, row.liberty);
    }
    let _ = std::fs::remove_dir_all(&folder);
}

const LEAKAGE: &str = r#"
library ("demo") {
    cell ("demo_inv") {
        cell_leakage_power : 0.5;
        leakage_power () {
            value : 0.25;
            when : "!A";
        }
        leakage_power () {
            value : 0.75;
            when : "A";
        }
    }
}
"#;

#[test]
fn leakage_groups_are_found_by_state() {
    let read = |text: &str| pesto::liberty::read::parse(text).unwrap().group("cell", "demo_inv").unwrap().clone();
    let cell = read(LEAKAGE);
    assert_eq!(probe::state_leakage(&cell, "!A").unwrap(), 0.25);
    assert_eq!(probe::state_leakage(&cell, "A").unwrap(), 0.75);

    // No such state, one state twice, and a garbled value
    assert!(probe::state_leakage(&cell, "!B").is_err());
    assert!(probe::state_leakage(&read(&LEAKAGE.replace("\"!A\"", "\"A\"")), "A").is_err());
    assert!(probe::state_leakage(&read(&LEAKAGE.replace("0.75", "0.7x5")), "A").is_err());
    assert!(pesto::liberty::read::parse(&LEAKAGE.replace("value : 0.25;", "value : 0.25")).is_err());
}
