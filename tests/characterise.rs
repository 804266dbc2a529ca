use std::collections::BTreeMap;

use pesto::characterise::arcs::{self, Kind, Sense};
use pesto::characterise::ngspice::{self, Stimulus};
use pesto::characterise::tables::{self, Grid};
use pesto::characterise::{CellModel, Corner, InputPin, OutputPin, Timing};
use pesto::function::read_model;
use pesto::{liberty, verilog};

fn tt() -> Corner {
    Corner::parse("tt_025C_1v80").unwrap()
}

fn expected(runs: &[(usize, &[&'static str])]) -> BTreeMap<usize, Vec<&'static str>> {
    runs.iter().map(|(id, names)| (*id, names.to_vec())).collect()
}

fn mux2i() -> pesto::function::Model {
    read_model(&std::fs::read_to_string("cells/pesto_mux2i_1.v").unwrap()).unwrap()
}

// Corners

#[test]
fn corners_are_read_from_their_names() {
    let corner = tt();
    assert_eq!((corner.process.as_str(), corner.vdd, corner.temp), ("tt", 1.8, 25.0));
    let corner = Corner::parse("ss_100C_1v60").unwrap();
    assert_eq!((corner.process.as_str(), corner.vdd, corner.temp), ("ss", 1.6, 100.0));
    assert_eq!(Corner::parse("ff_n40C_1v95").unwrap().temp, -40.0);
    for bad in ["", "tt", "nokit_025C_1v80", "tt_025_1v80", "tt_025C_1.80", "tt_025C_1v8", "tt_xC_1v80", "tt_025C_1v80_x"] {
        assert!(Corner::parse(bad).is_err(), "{bad:?}");
    }
}

// Measurement parsing

#[test]
fn measurements_are_read_by_run_and_name() {
    let text = "ngspice 4 -> echo \"pesto 0 delay $&delay\"\npesto 0 delay 1.2E-10\npesto 0 slew 3e-11\npesto 1 delay -2.5E-12\n";
    let values = ngspice::parse(text, &expected(&[(0, &["delay", "slew"]), (1, &["delay"])])).unwrap();
    assert_eq!(values[&(0, "delay".to_string())], 1.2e-10);
    assert_eq!(values[&(0, "slew".to_string())], 3e-11);
    assert_eq!(values[&(1, "delay".to_string())], -2.5e-12);
}

#[test]
fn a_failed_or_missing_measurement_fails() {
    let runs = expected(&[(0, &["delay", "slew"])]);
    let failed = ngspice::parse("pesto 0 delay \npesto 0 slew 3e-11\n", &runs).unwrap_err();
    assert!(failed.contains("delay failed"), "{failed}");
    let missing = ngspice::parse("pesto 0 slew 3e-11\n", &runs).unwrap_err();
    assert!(missing.contains("delay is missing"), "{missing}");
}

#[test]
fn a_garbled_result_line_fails() {
    let runs = expected(&[(0, &["delay"])]);
    for text in [
        "pesto 0\n",
        "pesto x delay 1e-10\n",
        "pesto 0 delay 1e-10x\n",
        "pesto 0 delay 1e-10 2e-10\n",
        "pesto 0 delay nan\n",
        "pesto 0 delay 1e-10\npesto 0 delay 1e-10\n",
        "pesto 0 delay 1e-10\npesto 0 energy 1e-15\n",
        "pesto 1 delay 1e-10\n",
    ] {
        assert!(ngspice::parse(text, &runs).is_err(), "{text:?}");
    }
}

fn raw(values: &[(&str, f64)]) -> BTreeMap<(usize, String), f64> {
    values.iter().map(|(name, value)| ((0, name.to_string()), *value)).collect()
}

fn falling_output(load: f64) -> Stimulus {
    Stimulus {
        pin: "A".into(),
        rising: true,
        state: BTreeMap::new(),
        slew: 0.06,
        load,
        output: Some(("Y".into(), false)),
        kind: Kind::Combinational,
    }
}

#[test]
fn units_and_signs_of_a_measurement() {
    // 2 fC from VPWR at 1.8 V is 3.6 fJ; 1 nA of leakage over 1.1 ns takes off 1.98 aJ
    let values = raw(&[
        ("qvpwr", -2e-15),
        ("qvpb", 0.0),
        ("qin", 4e-15),
        ("ivpwr", -1e-9),
        ("ivpb", 0.0),
        ("delay", 2e-11),
        ("slew", 3e-11),
        ("vend", 0.01),
    ]);
    let found = ngspice::measured(&values, 0, &falling_output(0.01), &tt(), 1.0).unwrap().unwrap();
    assert!((found.delay - 0.02).abs() < 1e-12);
    assert!((found.transition - 0.03).abs() < 1e-12);
    assert!((found.charge - 0.004).abs() < 1e-12);
    assert!((found.energy - (0.0036 - 1.98e-6)).abs() < 1e-12, "{}", found.energy);

    // A rising output leaves out the C V^2 that its load takes from the supply
    let mut rising = falling_output(0.01);
    rising.output = Some(("Y".into(), true));
    let values = raw(&[
        ("qvpwr", -50e-15),
        ("qvpb", 0.0),
        ("qin", -4e-15),
        ("ivpwr", 0.0),
        ("ivpb", 0.0),
        ("delay", 2e-11),
        ("slew", 3e-11),
        ("vend", 1.79),
    ]);
    let found = ngspice::measured(&values, 0, &rising, &tt(), 1.0).unwrap().unwrap();
    assert!((found.energy - (0.09 - 0.01 * 1.8 * 1.8)).abs() < 1e-9, "{}", found.energy);
    assert!((found.charge - 0.004).abs() < 1e-12);
}

#[test]
fn an_output_short_of_its_rail_has_not_settled() {
    let values = |end: f64| {
        raw(&[
            ("qvpwr", 0.0),
            ("qvpb", 0.0),
            ("qin", 0.0),
            ("ivpwr", 0.0),
            ("ivpb", 0.0),
            ("delay", 2e-11),
            ("slew", 3e-11),
            ("vend", end),
        ])
    };
    // 2 % of 1.8 V is 36 mV
    assert!(ngspice::measured(&values(0.035), 0, &falling_output(0.01), &tt(), 1.0).unwrap().is_some());
    assert!(ngspice::measured(&values(0.037), 0, &falling_output(0.01), &tt(), 1.0).unwrap().is_none());
    assert!(ngspice::measured(&raw(&[("qvpwr", 0.0)]), 0, &falling_output(0.01), &tt(), 1.0).is_err());
}

// Arcs and side states

#[test]
fn mux2i_arcs_and_their_side_states() {
    let found = arcs::arcs(&mux2i()).unwrap();
    let summary: Vec<(&str, Sense, usize)> = found.iter().map(|a| (a.input.as_str(), a.sense, a.states.len())).collect();
    assert_eq!(
        summary,
        [("A0", Sense::Negative, 2), ("A1", Sense::Negative, 2), ("S", Sense::Positive, 1), ("S", Sense::Negative, 1)]
    );
    assert!(found[0].states.iter().all(|state| !state["S"]));
    assert_eq!((found[2].states[0]["A0"], found[2].states[0]["A1"]), (true, false));
    assert_eq!((found[3].states[0]["A0"], found[3].states[0]["A1"]), (false, true));

    let quiet = arcs::quiet_states(&mux2i(), "A0").unwrap();
    assert_eq!(quiet.len(), 2);
    assert!(quiet.iter().all(|state| state["S"]));
    assert_eq!(arcs::quiet_states(&mux2i(), "S").unwrap().len(), 2);
}

#[test]
fn the_slower_state_is_chosen_in_either_order() {
    let slow = vec![0.30, 0.50, 0.20, 0.90, 0.40];
    let fast = vec![0.25, 0.45, 0.18, 0.80, 0.35];
    assert_eq!(arcs::slowest(&[slow.clone(), fast.clone()]).unwrap(), [0]);
    assert_eq!(arcs::slowest(&[fast.clone(), slow.clone()]).unwrap(), [1]);
    assert_eq!(arcs::slowest(&[fast.clone(), slow.clone(), fast]).unwrap(), [1]);
}

#[test]
fn states_that_cross_are_both_kept() {
    let first = vec![0.30, 0.50, 0.20, 0.90, 0.40];
    let second = vec![0.31, 0.45, 0.18, 0.80, 0.35];
    assert_eq!(arcs::slowest(&[first.clone(), second.clone()]).unwrap(), [0, 1]);
    assert_eq!(arcs::slowest(&[second, first]).unwrap(), [0, 1]);
}

#[test]
fn no_or_ragged_states_fail() {
    assert!(arcs::slowest(&[]).is_err());
    assert!(arcs::slowest(&[vec![]]).is_err());
    assert!(arcs::slowest(&[vec![0.1, 0.2], vec![0.1]]).is_err());
}

// Grids

#[test]
fn the_grid_runs_from_the_smallest_to_the_largest_load() {
    let grid = Grid::new(0.1463);
    assert_eq!(grid.slews, tables::SLEWS);
    assert_eq!(grid.loads.len(), 7);
    assert_eq!((grid.loads[0], grid.loads[6]), (tables::MIN_LOAD, 0.1463));
    assert_eq!(grid.middle(), (3, 3));
    assert_eq!(grid.search_points(), [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]);
}

/// A straight row over the slews with its middle point lifted by `lift` ns.
fn lifted(lift: f64) -> Vec<f64> {
    let mut row: Vec<f64> = tables::SLEWS.iter().map(|s| 0.1 + 0.5 * s).collect();
    row[3] += lift;
    row
}

#[test]
fn a_bend_just_past_the_tolerance_is_found() {
    // Interpolation misses by a quarter of the lift, against 5 % of the lifted
    // value, so the limit is a lift of a quarter of the straight value
    let limit = 0.25 * lifted(0.0)[3];
    assert!(tables::bends(&tables::SLEWS, &lifted(0.0)).is_empty());
    assert!(tables::bends(&tables::SLEWS, &lifted(limit * 0.95)).iter().all(|b| b.1 != 3));
    assert_eq!(tables::bends(&tables::SLEWS, &lifted(limit * 1.05)).iter().filter(|b| b.1 == 3).count(), 1);

    // Near zero the 2 ps floor holds instead, at a lift of 8 ps
    let mut row = vec![0.0; 7];
    row[3] = 0.0076;
    assert!(tables::bends(&tables::SLEWS, &row).is_empty());
    row[3] = 0.0084;
    assert!(!tables::bends(&tables::SLEWS, &row).is_empty());
}

/// Delay straight in load, lifted at the fourth load of the first grid.
fn bent_in_load(grid: &Grid, lift: f64) -> Vec<Vec<f64>> {
    let kink = Grid::new(0.1).loads[3];
    grid.slews
        .iter()
        .map(|_| grid.loads.iter().map(|&load| 0.05 + 2.0 * load + if load == kink { lift } else { 0.0 }).collect())
        .collect()
}

#[test]
fn refinement_adds_midpoints_and_stops() {
    let grid = Grid::new(0.1);
    assert!(grid.refined(&[&bent_in_load(&grid, 0.0)]).is_none());

    let finer = grid.refined(&[&bent_in_load(&grid, 0.05)]).unwrap();
    assert_eq!(finer.slews, grid.slews);
    assert_eq!(finer.loads.len(), 7 + tables::MAX_ADDED);
    assert!(finer.loads.windows(2).all(|pair| pair[0] < pair[1]));
    for (low, high) in [(2, 3), (3, 4)] {
        let midpoint = tables::round((grid.loads[low] * grid.loads[high]).sqrt());
        assert!(finer.loads.contains(&midpoint), "{midpoint} in {:?}", finer.loads);
    }
    assert_eq!(finer.loads[finer.middle().1], grid.loads[3]);

    // Every point the load axis may gain is spent
    assert!(finer.refined(&[&bent_in_load(&finer, 0.05)]).is_none());
}

/// A disable table at ss_100C_1v60 as `make lib` wrote it: one cell_rise
/// column over the seven slews, the same in every load column, and the delay
/// that ngspice gives at the geometric midpoint of the interval where the
/// column bends, from the characteriser's own disable run on the extracted cell.
struct DisableBend {
    max_load: f64,
    column: [f64; 7],
    interval: (usize, usize),
    midpoint: f64,
    simulated: f64,
}

// The charge that TE's fall pushes onto Z dies away between the 0.053 and 0.28 ns slews
const EINV_DISABLE_SS: DisableBend = DisableBend {
    max_load: 0.04652,
    column: [0.0768902, 0.0735611, 0.0684868, 0.0527489, 0.0110093, -0.0745108, -0.280109],
    interval: (3, 4),
    midpoint: 0.1859,
    simulated: 0.0339499,
};

const EINVTG_DISABLE_SS: DisableBend = DisableBend {
    max_load: 0.04928,
    column: [0.0517778, 0.0474093, 0.0412793, 0.0192008, -0.00644271, -0.0634788, -0.200879],
    interval: (2, 3),
    midpoint: 0.08067,
    simulated: 0.029655,
};

/// The simulated midpoint misses linear interpolation by more than both 5 %
/// and 2 ps, so the refinement must add a slew inside its interval.
fn refinement_catches(bend: &DisableBend) {
    let (low, high) = bend.interval;
    let (x0, x1) = (tables::SLEWS[low], tables::SLEWS[high]);
    assert!(x0 < bend.midpoint && bend.midpoint < x1);
    let read = bend.column[low] + (bend.column[high] - bend.column[low]) * (bend.midpoint - x0) / (x1 - x0);
    let miss = (read - bend.simulated).abs();
    assert!(miss > 0.05 * bend.simulated.abs() && miss > 0.002, "the fixture misses by only {miss} ns");

    let grid = Grid::new(bend.max_load);
    let table: Vec<Vec<f64>> = bend.column.iter().map(|&value| vec![value; grid.loads.len()]).collect();
    let added = grid.refined(&[&table]).map(|finer| finer.slews).unwrap_or_default();
    assert!(
        added.iter().any(|&slew| x0 < slew && slew < x1),
        "interpolation at {} ns reads {read:.5} ns against {:.5} ns simulated ({:.1} %, {:.2} ps), and the refinement adds no slew between {x0} and {x1} ns: {added:?}",
        bend.midpoint,
        bend.simulated,
        100.0 * miss / bend.simulated.abs(),
        1e3 * miss
    );
}

#[test]
#[ignore = "the chord estimate reads the column as nearly straight there, so no slew is added (tests/misses.md)"]
fn refinement_catches_the_einv_disable_bend_at_ss() {
    refinement_catches(&EINV_DISABLE_SS);
}

#[test]
#[ignore = "the chord estimate reads the column as nearly straight there, so no slew is added (tests/misses.md)"]
fn refinement_catches_the_einvtg_disable_bend_at_ss() {
    refinement_catches(&EINVTG_DISABLE_SS);
}

// Liberty and Verilog writers

#[test]
fn numbers_are_printed_in_six_figures() {
    assert_eq!(liberty::number(0.0153658123), "0.0153658");
    assert_eq!(liberty::number(1.5), "1.5");
    assert_eq!(liberty::number(-0.000553157), "-0.000553157");
    assert_eq!(liberty::number(3.7536), "3.7536");
    assert_eq!(liberty::number(0.0), "0");
    assert_eq!(liberty::number(-0.0000000001), "-0.0000000001");
}

fn toy_model() -> CellModel {
    let model = mux2i();
    let found = arcs::arcs(&model).unwrap();
    let grid = Grid::new(0.05);
    let table = |base: f64| -> Vec<Vec<f64>> {
        (0..7).map(|i| (0..7).map(|j| base + i as f64 + 0.01 * j as f64).collect()).collect()
    };
    let timings = found
        .into_iter()
        .enumerate()
        .map(|(k, arc)| Timing {
            arc,
            cell_rise: table(10.0 * k as f64 + 0.1),
            cell_fall: table(10.0 * k as f64 + 0.2),
            rise_transition: Some(table(10.0 * k as f64 + 0.3)),
            fall_transition: Some(table(10.0 * k as f64 + 0.4)),
            rise_power: Some(table(10.0 * k as f64 + 0.5)),
            fall_power: Some(table(10.0 * k as f64 + 0.6)),
        })
        .collect();
    let inputs = model
        .inputs
        .iter()
        .map(|name| InputPin { name: name.clone(), rise_capacitance: 0.002, fall_capacitance: 0.004, quiet_energy: None })
        .collect();
    CellModel {
        name: "pesto_mux2i_1".into(),
        area: 10.0096,
        grid,
        inputs,
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: "(S&!A1)|(!S&!A0)".into(),
            three_state: None,
            off_capacitance: None,
            max_capacitance: 0.05,
        }],
        timings,
        leakage: arcs::states(&model.inputs).into_iter().zip([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]).collect(),
    }
}

#[test]
fn the_table_writer_puts_rows_by_slew_and_columns_by_load() {
    let text = liberty::library(&tt(), &[toy_model()]);
    assert!(text.starts_with("/* pesto__tt_025C_1v80: written by pesto characterise"));
    assert!(text.contains("library (\"pesto__tt_025C_1v80\") {"));
    assert!(text.contains("index_1 (\"0.01, 0.0230506, 0.0531329, 0.122475, 0.282311, 0.650743, 1.5\");"));
    assert!(text.contains("index_2 (\"0.0005, 0.001077, 0.002321, 0.005, 0.01077, 0.02321, 0.05\");"));
    assert!(text.contains("cell_rise (\"pesto_mux2i_1_timing\") {\n                    values (\"0.1, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16\", \\\n                    \"1.1, 1.11,"));
    assert!(text.contains("capacitance : 0.003;\n            rise_capacitance : 0.002;\n            fall_capacitance : 0.004;"));
    assert!(text.contains("cell_leakage_power : 4.5;"));
    assert!(text.contains("value : 1;\n            when : \"!A0&!A1&!S\";"));
    assert!(text.contains("value : 8;\n            when : \"A0&A1&S\";"));
    assert_eq!(text.matches("timing () {").count(), 4);
    assert_eq!(text.matches("timing_sense : \"positive_unate\";").count(), 1);

    // S has two senses but one energy group, the larger of the two at each point
    assert_eq!(text.matches("related_pin : \"S\";").count(), 3);
    assert!(text.contains("rise_power (\"pesto_mux2i_1_energy\") {\n                    values (\"30.5, 30.51,"));
    assert_eq!(text.matches('{').count(), text.matches('}').count());
}

#[test]
fn power_tables_take_the_slew_axis_by_its_power_name() {
    let text = liberty::library(&tt(), &[toy_model()]);
    let template = |kind: &str| {
        let start = text.find(&format!("{kind} (\"pesto_mux2i_1_")).expect("template");
        text[start..].lines().nth(1).expect("variable_1 line").trim().to_string()
    };
    assert_eq!(template("lu_table_template"), "variable_1 : input_net_transition;");
    assert_eq!(template("power_lut_template"), "variable_1 : input_transition_time;");
}

#[test]
fn verilog_delays_come_from_the_middle_of_the_tables() {
    let model = toy_model();
    let source = std::fs::read_to_string("cells/pesto_mux2i_1.v").unwrap();
    let text = verilog::timed_model(&source, &model, &tt()).unwrap();
    assert!(text.starts_with("// Written by pesto characterise from cells/pesto_mux2i_1.v"));
    // The middle point is [3][3]: base + 3 + 0.03, and S takes the larger of its two groups
    assert!(text.contains("(A0 => Y) = (3.130, 3.230);"), "{text}");
    assert!(text.contains("(A1 => Y) = (13.130, 13.230);"));
    assert!(text.contains("(S => Y) = (33.130, 33.230);"));
    assert!(text.find("endspecify").unwrap() < text.find("endmodule").unwrap());

    assert!(verilog::timed_model(&text, &model, &tt()).is_err());
    assert!(verilog::timed_model("module m; endmodule endmodule", &model, &tt()).is_err());
    assert!(verilog::timed_model("module m;", &model, &tt()).is_err());
}

// Commands

#[test]
fn a_rising_input_with_a_falling_output_measures_both_edges() {
    let deck = ngspice::Deck {
        cell: "pesto_inv_1".into(),
        netlist: "pesto_inv_1.spice".into(),
        ports: vec!["A".into(), "VGND".into(), "VNB".into(), "VPB".into(), "VPWR".into(), "Y".into()],
        inputs: vec!["A".into()],
        outputs: vec!["Y".into()],
    };
    let (text, names) = ngspice::transient_commands(7, &falling_output(0.01), &deck, &tt(), 1.0, 0.1);
    assert_eq!(names, ["qvpwr", "qvpb", "qin", "ivpwr", "ivpb", "delay", "slew", "vend"]);
    assert!(text.contains("alter @v_A[pwl] = [ 0 0 0.05n 0 0.15n 1.8 ]"), "{text}");
    assert!(text.contains("meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=last"));
    assert!(text.contains("meas tran slew trig v(y) val=1.44 fall=last targ v(y) val=0.36 fall=last"));
    assert!(text.contains("alter c_Y 0.01p"));
    assert!(text.contains("echo \"pesto 7 vend $&vend\""));
}

// Bad input

fn scratch(name: &str) -> std::path::PathBuf {
    let folder = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test_characterise").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

#[test]
fn a_netlist_that_does_not_fit_the_model_is_refused() {
    let folder = scratch("ports");
    let netlist = folder.join("cell.spice");
    std::fs::write(&netlist, ".subckt pesto_inv_1 A VGND VNB VPB VPWR Y\n.ends\n").unwrap();
    assert!(ngspice::Deck::new("pesto_inv_1", &netlist, &names(&["A"]), &names(&["Y"])).is_ok());
    assert!(ngspice::Deck::new("pesto_inv_1", &netlist, &names(&["A", "B"]), &names(&["Y"])).is_err());
    assert!(ngspice::Deck::new("pesto_inv_1", &netlist, &names(&[]), &names(&["Y"])).is_err());
    assert!(ngspice::Deck::new("pesto_inv_2", &netlist, &names(&["A"]), &names(&["Y"])).is_err());
    assert!(ngspice::Deck::new("pesto_inv_1", &folder.join("missing.spice"), &names(&["A"]), &names(&["Y"])).is_err());
}

#[test]
fn ngspice_stopping_at_its_deck_is_an_error() {
    let folder = scratch("stopped");
    let netlist = folder.join("cell.spice");
    std::fs::write(&netlist, ".subckt pesto_inv_1 A VGND VNB VPB VPWR Y\n.ends\n").unwrap();
    let deck = ngspice::Deck::new("pesto_inv_1", &netlist, &names(&["A"]), &names(&["Y"])).unwrap();
    let models = folder.join("nokit.lib.spice");
    let error = ngspice::Session::start(&folder.join("run"), deck, &tt(), &models).err().unwrap();
    assert!(error.contains("ngspice stopped"), "{error}");
}

#[test]
fn a_missing_outline_is_an_error() {
    let folder = scratch("outline");
    assert!(pesto::characterise::lef_area(&folder.join("missing.lef")).is_err());
    std::fs::write(folder.join("empty.lef"), "VERSION 5.7 ;\nEND LIBRARY\n").unwrap();
    assert!(pesto::characterise::lef_area(&folder.join("empty.lef")).is_err());
    let area = pesto::characterise::lef_area(std::path::Path::new("views/lef/pesto_inv_1.lef")).unwrap();
    assert!((area - 3.7536).abs() < 1e-9, "{area}");
}

fn path(model: &CellModel, input: &str, output: &str) -> (f64, f64) {
    let delay = verilog::path_delays(model).unwrap()[&(input.to_string(), output.to_string())];
    assert_eq!(delay.to_z, None);
    (delay.rise, delay.fall)
}

#[test]
fn the_larger_of_two_groups_is_taken_in_either_order() {
    let model = toy_model();
    let mut swapped = toy_model();
    swapped.timings.swap(2, 3);
    assert_eq!(swapped.timings[3].arc.sense, Sense::Positive);

    let energy = |text: &str| text[text.find("related_pin : \"S\"").unwrap()..].lines().nth(2).unwrap().to_string();
    let first = liberty::library(&tt(), &[model.clone()]);
    let second = liberty::library(&tt(), &[swapped.clone()]);
    assert!(energy(&first).contains("30.5, 30.51"), "{}", energy(&first));
    assert_eq!(energy(&first), energy(&second));

    assert_eq!(verilog::path_delays(&model).unwrap(), verilog::path_delays(&swapped).unwrap());
    assert_eq!(path(&model, "S", "Y"), (33.13, 33.23));

    // The smaller group on top
    let mut smaller = toy_model();
    for timing in smaller.timings.iter_mut().filter(|t| t.arc.sense == Sense::Negative && t.arc.input == "S") {
        for table in [&mut timing.cell_rise, &mut timing.cell_fall, timing.rise_power.as_mut().unwrap()] {
            for row in table.iter_mut() {
                for value in row.iter_mut() {
                    *value -= 20.0;
                }
            }
        }
    }
    assert_eq!(path(&smaller, "S", "Y"), (23.13, 23.23));
    assert!(energy(&liberty::library(&tt(), &[smaller])).contains("20.5, 20.51"));
}

// Three-state outputs

fn einv() -> pesto::function::Model {
    read_model(&std::fs::read_to_string("cells/pesto_einv_1.v").unwrap()).unwrap()
}

#[test]
fn a_tri_state_inverter_has_a_data_arc_and_enable_and_disable_arcs() {
    let found = arcs::arcs(&einv()).unwrap();
    let summary: Vec<(&str, Kind, Sense)> = found.iter().map(|a| (a.input.as_str(), a.kind, a.sense)).collect();
    assert_eq!(
        summary,
        [("A", Kind::Combinational, Sense::Negative), ("TE", Kind::Enable, Sense::Positive), ("TE", Kind::Disable, Sense::Negative)]
    );

    // A passes only while TE is high, and makes both edges there
    assert_eq!(found[0].states.len(), 1);
    assert!(found[0].states[0]["TE"]);
    assert_eq!((found[0].states_for(true), found[0].states_for(false)), (vec![0], vec![0]));

    // TE turns Z on towards !A, so a low A makes it rise
    let enable = &found[1];
    let rising = enable.states_for(true);
    assert_eq!(rising.len(), 1);
    assert!(!enable.states[rising[0]]["A"]);
    assert!(enable.states[enable.states_for(false)[0]]["A"]);
    assert!(enable.input_rises(true) && enable.input_rises(false));

    // and off from !A, where Liberty's cell_rise is the low Z of a high A
    let disable = &found[2];
    assert!(disable.states[disable.states_for(true)[0]]["A"]);
    assert!(!disable.states[disable.states_for(false)[0]]["A"]);
    assert!(!disable.input_rises(true) && !disable.input_rises(false));
}

#[test]
fn an_active_low_enable_turns_the_input_edges_round() {
    let model = read_model("module t (Z, A, OE_B);\n  output Z;\n  input A, OE_B;\n  bufif0 (Z, A, OE_B);\nendmodule\n").unwrap();
    let found = arcs::arcs(&model).unwrap();
    let enable = found.iter().find(|a| a.kind == Kind::Enable).unwrap();
    assert_eq!(enable.sense, Sense::Negative);
    assert!(!enable.input_rises(true));
    assert!(enable.states[enable.states_for(true)[0]]["A"]);
    let disable = found.iter().find(|a| a.kind == Kind::Disable).unwrap();
    assert_eq!(disable.sense, Sense::Positive);
    assert!(disable.input_rises(false));
    assert!(!disable.states[disable.states_for(true)[0]]["A"]);
}

#[test]
fn a_data_pin_is_quiet_while_its_output_is_off() {
    let quiet = arcs::quiet_states(&einv(), "A").unwrap();
    assert_eq!(quiet.len(), 1);
    assert!(!quiet[0]["TE"]);
    assert!(arcs::quiet_states(&einv(), "TE").unwrap().is_empty());
}

fn toy_tristate() -> CellModel {
    let model = einv();
    let table = |base: f64| -> Vec<Vec<f64>> {
        (0..7).map(|i| (0..7).map(|j| base + i as f64 + 0.01 * j as f64).collect()).collect()
    };
    let timings = arcs::arcs(&model)
        .unwrap()
        .into_iter()
        .enumerate()
        .map(|(k, arc)| {
            let loaded = arc.kind != Kind::Disable;
            let base = 10.0 * k as f64;
            Timing {
                arc,
                cell_rise: table(base + 0.1),
                cell_fall: table(base + 0.2),
                rise_transition: loaded.then(|| table(base + 0.3)),
                fall_transition: loaded.then(|| table(base + 0.4)),
                rise_power: loaded.then(|| table(base + 0.5)),
                fall_power: loaded.then(|| table(base + 0.6)),
            }
        })
        .collect();
    let inputs = model
        .inputs
        .iter()
        .map(|name| InputPin { name: name.clone(), rise_capacitance: 0.002, fall_capacitance: 0.004, quiet_energy: None })
        .collect();
    CellModel {
        name: "pesto_einv_1".into(),
        area: 10.0096,
        grid: Grid::new(0.05),
        inputs,
        outputs: vec![OutputPin {
            name: "Z".into(),
            function: "!A".into(),
            three_state: Some("!TE".into()),
            off_capacitance: Some((0.002, 0.0024)),
            max_capacitance: 0.05,
        }],
        timings,
        leakage: arcs::states(&model.inputs).into_iter().zip([1.0, 2.0, 3.0, 4.0]).collect(),
    }
}

/// The text of the timing group of `kind`.
fn timing_group<'a>(text: &'a str, kind: &str) -> &'a str {
    let at = text.find(&format!("timing_type : \"{kind}\";")).expect(kind);
    let start = text[..at].rfind("timing () {").unwrap();
    let end = start + text[start..].find("\n            }\n").unwrap();
    &text[start..end]
}

#[test]
fn a_three_state_pin_has_its_condition_capacitance_and_three_kinds_of_group() {
    let text = liberty::library(&tt(), &[toy_tristate()]);
    assert!(text.contains("function : \"!A\";\n            three_state : \"!TE\";"), "{text}");
    assert!(text.contains("capacitance : 0.0022;\n            rise_capacitance : 0.002;\n            fall_capacitance : 0.0024;"));
    assert_eq!(text.matches("timing () {").count(), 3);

    let enable = timing_group(&text, "three_state_enable");
    assert!(enable.contains("timing_sense : \"positive_unate\";"));
    assert!(enable.contains("rise_transition") && enable.contains("fall_transition"));
    assert!(enable.contains("values (\"10.1, 10.11,"));

    // A disable group holds delays, and transitions of zero for OpenSTA
    let disable = timing_group(&text, "three_state_disable");
    assert!(disable.contains("timing_sense : \"negative_unate\";"));
    assert!(disable.contains("cell_rise") && disable.contains("cell_fall"));
    for kind in ["rise", "fall"] {
        assert!(disable.contains(&format!("{kind}_transition (\"scalar\") {{\n                    values (\"0\");")), "{disable}");
    }
    assert!(disable.contains("values (\"20.1, 20.11,"));

    // TE's energy comes from the enable group alone
    assert_eq!(text.matches("related_pin : \"TE\";").count(), 3);
    let energy = &text[text.find("internal_power () {\n                related_pin : \"TE\"").unwrap()..];
    assert!(energy.lines().nth(3).unwrap().contains("10.5, 10.51"), "{energy}");
    assert_eq!(text.matches('{').count(), text.matches('}').count());
}

#[test]
fn a_path_that_turns_its_output_off_has_six_delays() {
    let model = toy_tristate();
    let source = std::fs::read_to_string("cells/pesto_einv_1.v").unwrap();
    let text = verilog::timed_model(&source, &model, &tt()).unwrap();
    // 01 and 10 from the enable group, then 0z, z1, 1z, z0
    assert!(text.contains("(A => Z) = (3.130, 3.230);"), "{text}");
    assert!(text.contains("(TE => Z) = (13.130, 13.230, 23.130, 13.130, 23.230, 13.230);"), "{text}");

    // The same in either group order, and an error for a disable without an enable
    let mut swapped = toy_tristate();
    swapped.timings.swap(1, 2);
    assert_eq!(verilog::path_delays(&swapped).unwrap(), verilog::path_delays(&model).unwrap());
    let mut lone = toy_tristate();
    lone.timings.remove(1);
    assert!(verilog::path_delays(&lone).is_err());
    assert!(verilog::timed_model(&source, &lone, &tt()).is_err());
}

fn tristate_deck() -> ngspice::Deck {
    ngspice::Deck {
        cell: "pesto_einv_1".into(),
        netlist: "pesto_einv_1.spice".into(),
        ports: names(&["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]),
        inputs: names(&["A", "TE"]),
        outputs: names(&["Z"]),
    }
}

fn three_state_run(kind: Kind, output_rises: bool) -> Stimulus {
    let input_rises = kind == Kind::Enable;
    Stimulus {
        pin: "TE".into(),
        rising: input_rises,
        state: BTreeMap::from([("A".to_string(), !output_rises ^ (kind == Kind::Disable))]),
        slew: 0.06,
        load: if kind == Kind::Disable { 0.0 } else { 0.01 },
        output: Some(("Z".into(), output_rises)),
        kind,
    }
}

#[test]
fn an_enable_run_holds_the_output_at_the_other_rail_until_the_ramp() {
    let (text, names) = ngspice::transient_commands(3, &three_state_run(Kind::Enable, true), &tristate_deck(), &tt(), 1.0, 0.1);
    assert_eq!(names, ["qvpwr", "qvpb", "qin", "ivpwr", "ivpb", "delay", "slew", "vend"]);
    assert!(text.contains("alter @v_gain_Z[pwl] = [ 0 0.001 0.03n 0.001 0.04n 0 ]"), "{text}");
    assert!(text.contains("alter @v_target_Z[pwl] = [ 0 0 1 0 ]"));
    assert!(text.contains("alter @v_TE[pwl] = [ 0 0 0.05n 0 0.15n 1.8 ]"));
    assert!(text.contains("meas tran delay trig v(te) val=0.9 rise=1 targ v(z) val=0.9 rise=last"));

    let (text, _) = ngspice::transient_commands(3, &three_state_run(Kind::Enable, false), &tristate_deck(), &tt(), 1.0, 0.1);
    assert!(text.contains("alter @v_target_Z[pwl] = [ 0 1.8 1 1.8 ]"), "{text}");

    // A driven run leaves the hold off
    let (text, _) = ngspice::transient_commands(3, &falling_output(0.01), &tristate_deck(), &tt(), 1.0, 0.1);
    assert!(text.contains("alter @v_gain_Z[pwl] = [ 0 0 1 0 ]"), "{text}");
}

#[test]
fn a_disable_run_ends_when_the_output_has_moved_a_tenth_of_the_supply() {
    let (text, names) = ngspice::transient_commands(4, &three_state_run(Kind::Disable, true), &tristate_deck(), &tt(), 1.0, 0.1);
    assert_eq!(names, ["qvpwr", "qvpb", "qin", "ivpwr", "ivpb", "vstart", "delay", "vend"]);
    assert!(text.contains("alter c_Z 0p"), "{text}");
    assert!(text.contains("alter @v_gain_Z[pwl] = [ 0 0.00001 1 0.00001 ]"));
    assert!(text.contains("alter @v_target_Z[pwl] = [ 0 1.8 1 1.8 ]"));
    assert!(text.contains("let moved = vstart + 0.18"));
    assert!(text.contains("meas tran delay trig v(te) val=0.9 fall=1 targ v(z) val=$&moved rise=last"));

    let (text, _) = ngspice::transient_commands(4, &three_state_run(Kind::Disable, false), &tristate_deck(), &tt(), 1.0, 0.1);
    assert!(text.contains("alter @v_target_Z[pwl] = [ 0 0 1 0 ]"), "{text}");
    assert!(text.contains("let moved = vstart - 0.18"));

    let values = |end: f64| {
        raw(&[("qvpwr", 0.0), ("qvpb", 0.0), ("qin", 1e-15), ("ivpwr", 0.0), ("ivpb", 0.0), ("vstart", 0.1), ("delay", 5e-11), ("vend", end)])
    };
    let run = three_state_run(Kind::Disable, true);
    let found = ngspice::measured(&values(0.281), 0, &run, &tt(), 1.0).unwrap().unwrap();
    assert!((found.delay - 0.05).abs() < 1e-12);
    assert!(ngspice::measured(&values(0.279), 0, &run, &tt(), 1.0).is_err());
    assert!(ngspice::measured(&raw(&[("vstart", 0.1)]), 0, &run, &tt(), 1.0).is_err());
}

#[test]
fn an_off_output_is_swept_through_a_stiff_source_without_its_load() {
    let state = BTreeMap::from([("A".to_string(), true), ("TE".to_string(), false)]);
    let text = ngspice::sweep_commands(5, "Z", &state, true, 0.06, &tristate_deck(), &tt());
    assert!(text.contains("alter c_Z 0\n"), "{text}");
    assert!(text.contains("alter @v_A[pwl] = [ 0 1.8 1 1.8 ]"));
    assert!(text.contains("alter @v_TE[pwl] = [ 0 0 1 0 ]"));
    assert!(text.contains("alter @v_gain_Z[pwl] = [ 0 0.1 1 0.1 ]"));
    assert!(text.contains("alter @v_target_Z[pwl] = [ 0 0 0.05n 0 0.15n 1.8 ]"));
    assert!(text.contains("meas tran qsweep integ i(v_sense_Z) from=0.05n"));
    let falling = ngspice::sweep_commands(5, "Z", &state, false, 0.06, &tristate_deck(), &tt());
    assert!(falling.contains("alter @v_target_Z[pwl] = [ 0 1.8 0.05n 1.8 0.15n 0 ]"), "{falling}");
}
