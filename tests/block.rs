use std::path::{Path, PathBuf};
use std::process::Command;

use pesto::block::{agree, flow_setup_slack, flow_utilisation, read_figures, router_totals};

const FIGURES: &str = "build/block/figures.txt";
const FLOW: &str = "build/block/work";

fn read(path: &str) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{path}: {error}; run `make block` first"))
}

fn flow_file(folder: &str, name: &str) -> String {
    read(&format!("{FLOW}/{folder}/sky130hd/pesto_block/base/{name}"))
}

// The block's figures against the flow's own reports

#[test]
fn wiring_agrees_with_the_router() {
    let figures = read_figures(&read(FIGURES)).unwrap();
    let (length, vias) = router_totals(&flow_file("logs", "5_2_route.log")).unwrap();
    agree(figures["wire_length_um"], length, 0.01 * length).unwrap();
    agree(figures["signal_vias"], vias, 0.01 * vias).unwrap();
}

#[test]
fn typical_slack_and_utilisation_agree_with_the_flow() {
    let figures = read_figures(&read(FIGURES)).unwrap();
    let slack = flow_setup_slack(&flow_file("reports", "6_finish.rpt")).unwrap();
    agree(figures["setup_slack_ns.tt_025C_1v80"], slack, 0.006).unwrap();
    let utilisation = flow_utilisation(&flow_file("logs", "6_report.log")).unwrap();
    agree(figures["utilisation_pct"], utilisation, 0.6).unwrap();
}

#[test]
fn every_figure_of_the_report_is_there() {
    let figures = read_figures(&read(FIGURES)).unwrap();
    for name in ["core_area_um2", "cell_area_um2", "utilisation_pct", "signal_vias", "wire_length_um", "instances"] {
        assert!(figures.contains_key(name), "{name}");
    }
    for corner in ["tt_025C_1v80", "ss_100C_1v60"] {
        for check in ["setup", "hold"] {
            assert!(figures.contains_key(&format!("{check}_slack_ns.{corner}")), "{check} at {corner}");
            assert!(figures.contains_key(&format!("{check}_slack_ns.{corner}.through_pesto")), "{check} at {corner}");
        }
    }
    assert!(Path::new("build/block/6_final.odb").exists() && Path::new("build/block/6_final.gds").exists());
}

// The block in logic simulation, its source and its routed netlist

fn simulate(test: &str, netlist: &str) -> String {
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("sky130A/libs.ref/sky130_fd_sc_hd/verilog");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("block").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let compiled = folder.join("tb.vvp");
    let mut models: Vec<PathBuf> = std::fs::read_dir("views/verilog").unwrap().map(|entry| entry.unwrap().path()).collect();
    // Cells without a timed model yet simulate from their functional one
    for entry in std::fs::read_dir("cells").unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_owned();
        if path.extension().is_some_and(|e| e == "v") && !Path::new("views/verilog").join(&name).exists() {
            models.push(path);
        }
    }
    models.sort();
    let status = Command::new("iverilog")
        .args(["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "pesto_block_tb", "-o"])
        .arg(&compiled)
        .args(["tests/cases/block/pesto_block_tb.v", netlist])
        .args(&models)
        .arg(kit.join("primitives.v"))
        .arg(kit.join("sky130_fd_sc_hd.v"))
        .status()
        .expect("iverilog");
    assert!(status.success(), "iverilog failed on {netlist}");
    let output = Command::new("vvp").arg("-n").arg(&compiled).output().expect("vvp");
    assert!(output.status.success(), "vvp failed on {netlist}");
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn assert_no_errors(text: &str) {
    let summary = text.lines().find(|line| line.starts_with("pesto_block: ")).unwrap_or_else(|| panic!("no summary in:\n{text}"));
    assert_eq!(summary, "pesto_block: 198 vectors checked, 0 errors", "{text}");
}

#[test]
fn block_source_rotates_the_selected_operand() {
    assert_no_errors(&simulate("source", "flow/block/pesto_block.v"));
}

#[test]
fn routed_netlist_rotates_the_selected_operand() {
    let netlist = format!("{FLOW}/results/sky130hd/pesto_block/base/6_final.v");
    assert!(Path::new(&netlist).exists(), "{netlist} is missing; run `make block` first");
    assert_no_errors(&simulate("routed", &netlist));
}

// Readers

#[test]
fn figures_are_read_by_name() {
    let figures = read_figures("cells.pesto_inv_1 = 16\n\nsetup_slack_ns.tt_025C_1v80 = -0.125\n").unwrap();
    assert_eq!(figures["cells.pesto_inv_1"], 16.0);
    assert_eq!(figures["setup_slack_ns.tt_025C_1v80"], -0.125);
}

#[test]
fn garbled_or_missing_figures_fail() {
    for text in ["", "\n\n", "instances 265", "instances = many", "instances = inf", "two words = 1", " = 1", "a = 1\na = 2"] {
        assert!(read_figures(text).is_err(), "{text:?}");
    }
}

#[test]
fn router_totals_take_the_last_iteration_in_either_order() {
    let log = |first: (u32, u32), last: (u32, u32)| {
        format!(
            "Total wire length = {} um.\nTotal number of vias = {}.\n[INFO DRT-0195] Start 2nd optimization iteration.\nTotal wire length = {} um.\nTotal number of vias = {}.\n",
            first.0, first.1, last.0, last.1
        )
    };
    assert_eq!(router_totals(&log((869, 448), (867, 447))).unwrap(), (867.0, 447.0));
    assert_eq!(router_totals(&log((867, 447), (869, 448))).unwrap(), (869.0, 448.0));
}

#[test]
fn router_log_without_totals_fails() {
    assert!(router_totals("").is_err());
    assert!(router_totals("Total wire length = 867 um.\n").is_err());
    assert!(router_totals("Total number of vias = 447.\n").is_err());
    assert!(router_totals("Total wire length = lots um.\nTotal number of vias = 447.\n").is_err());
}

#[test]
fn flow_reports_are_read_and_garbage_fails() {
    assert_eq!(flow_setup_slack("finish report_worst_slack\n-----\nworst slack max 2.75\n").unwrap(), 2.75);
    assert_eq!(flow_setup_slack("worst slack max -0.31\n").unwrap(), -0.31);
    assert!(flow_setup_slack("").is_err());
    assert!(flow_setup_slack("worst slack max 2.75\nworst slack max 2.70\n").is_err());
    assert!(flow_setup_slack("worst slack max none\n").is_err());
    assert_eq!(flow_utilisation("Design area 1069 um^2 62% utilization.\n").unwrap(), 62.0);
    assert!(flow_utilisation("Design area 1069 um^2 utilization.\n").is_err());
    assert!(flow_utilisation("").is_err());
}

#[test]
fn agreement_holds_inside_the_tolerance_only() {
    assert!(agree(2.747, 2.75, 0.006).is_ok());
    assert!(agree(2.75, 2.747, 0.006).is_ok());
    assert!(agree(2.743, 2.75, 0.006).is_err());
    assert!(agree(2.75, 2.743, 0.006).is_err());
    assert!(agree(2.0 * 867.0, 867.0, 8.67).is_err());
}
