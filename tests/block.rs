use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use pesto::block::{agree, drc_report_violations, flow_setup_slack, flow_utilisation, read_figures, router_totals};

/// A routed block: its design name and the folder that `make block` writes it to.
struct Block {
    design: &'static str,
    folder: &'static str,
}

const OURS: Block = Block { design: "pesto_block", folder: "build/block" };
const KIT: Block = Block { design: "pesto_block_kit", folder: "build/block_kit" };
const BLOCKS: [Block; 2] = [OURS, KIT];

// Our cell, then the kit's cell that stands in its place in pesto_block_kit
const SWAPS: [(&str, &str); 4] = [
    ("pesto_mux2i_1", "sky130_fd_sc_hd__mux2i_1"),
    ("pesto_inv_1", "sky130_fd_sc_hd__inv_1"),
    ("pesto_einv_1", "sky130_fd_sc_hd__einvp_1"),
    ("pesto_einvtg_1", "sky130_fd_sc_hd__einvp_1"),
];

fn read(path: &str) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{path}: {error}; run `make block` first"))
}

impl Block {
    fn figures(&self) -> BTreeMap<String, f64> {
        read_figures(&read(&format!("{}/figures.txt", self.folder))).unwrap_or_else(|error| panic!("{}: {error}", self.design))
    }

    fn flow_file(&self, folder: &str, name: &str) -> String {
        read(&format!("{}/work/{folder}/sky130hd/{}/base/{name}", self.folder, self.design))
    }
}

fn scratch(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("block").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// Each block's figures against the flow's own reports

#[test]
fn wiring_agrees_with_the_router() {
    for block in BLOCKS {
        let figures = block.figures();
        let (length, vias) = router_totals(&block.flow_file("logs", "5_2_route.log")).unwrap();
        agree(figures["wire_length_um"], length, 0.01 * length).unwrap_or_else(|error| panic!("{}: {error}", block.design));
        agree(figures["signal_vias"], vias, 0.01 * vias).unwrap_or_else(|error| panic!("{}: {error}", block.design));
    }
}

#[test]
fn typical_slack_and_utilisation_agree_with_the_flow() {
    for block in BLOCKS {
        let figures = block.figures();
        let slack = flow_setup_slack(&block.flow_file("reports", "6_finish.rpt")).unwrap();
        agree(figures["setup_slack_ns.tt_025C_1v80"], slack, 0.006).unwrap_or_else(|error| panic!("{}: {error}", block.design));
        let utilisation = flow_utilisation(&block.flow_file("logs", "6_report.log")).unwrap();
        agree(figures["utilisation_pct"], utilisation, 0.6).unwrap_or_else(|error| panic!("{}: {error}", block.design));
    }
}

#[test]
fn final_violations_agree_with_the_drc_report() {
    for block in BLOCKS {
        let figures = block.figures();
        let listed = drc_report_violations(&block.flow_file("reports", "5_route_drc.rpt")).unwrap();
        assert_eq!(figures["detailed_route.final_violations"], listed as f64, "{}", block.design);
        assert!(figures["detailed_route.iterations"] >= figures["detailed_route.passes"], "{}", block.design);
    }
}

#[test]
fn every_figure_of_the_report_is_there() {
    for block in BLOCKS {
        let figures = block.figures();
        for name in [
            "core_area_um2",
            "cell_area_um2",
            "utilisation_pct",
            "signal_vias",
            "wire_length_um",
            "wire_length_um.met1",
            "instances",
            "kept_cells",
            "kept_pin_wire_um.S",
            "kept_pin_half_perimeter_um.S",
            "detailed_route.passes",
            "detailed_route.iterations",
            "detailed_route.first_violations",
            "detailed_route.final_violations",
            "flow_time_s",
        ] {
            assert!(figures.contains_key(name), "{}: {name}", block.design);
        }
        for corner in ["tt_025C_1v80", "ss_100C_1v60"] {
            for check in ["setup", "hold"] {
                assert!(figures.contains_key(&format!("{check}_slack_ns.{corner}")), "{}: {check} at {corner}", block.design);
                assert!(
                    figures.contains_key(&format!("{check}_slack_ns.{corner}.through_kept")),
                    "{}: {check} at {corner}",
                    block.design
                );
            }
        }
        for name in ["6_final.odb", "6_final.gds"] {
            assert!(Path::new(block.folder).join(name).exists(), "{}: {name}", block.design);
        }
    }
}

// The two blocks hold one netlist

#[test]
fn both_blocks_keep_the_same_row_cells() {
    let ours = OURS.figures();
    let kit = KIT.figures();
    let count = |figures: &BTreeMap<String, f64>, cell: &str| figures.get(&format!("cells.{cell}")).copied().unwrap_or(0.0);
    assert_eq!(ours["kept_cells"], 32.0);
    assert_eq!(kit["kept_cells"], ours["kept_cells"]);
    let kit_cells: Vec<&str> = SWAPS.iter().map(|&(_, kit)| kit).collect();
    for kit_cell in kit_cells {
        let ours_total: f64 = SWAPS.iter().filter(|&&(_, other)| other == kit_cell).map(|&(cell, _)| count(&ours, cell)).sum();
        assert_eq!(count(&kit, kit_cell), ours_total, "{kit_cell}");
    }
    for cell in ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__conb_1"] {
        assert_eq!(count(&kit, cell), count(&ours, cell), "{cell}");
    }
}

/// Yosys's netlist without its source attributes, which name the file and line
fn synthesised(block: &Block) -> String {
    let text = block.flow_file("results", "1_2_yosys.v");
    text.lines().filter(|line| !line.trim_start().starts_with("(* src = ")).collect::<Vec<_>>().join("\n")
}

#[test]
fn synthesised_netlists_match_after_the_swap() {
    let mut ours = synthesised(&OURS).replace("pesto_block", "pesto_block_kit");
    for (cell, kit) in SWAPS {
        ours = ours.replace(&format!("{cell} "), &format!("{kit} "));
    }
    assert_eq!(ours, synthesised(&KIT));
}

#[test]
fn kit_block_is_generated_from_ours() {
    let folder = scratch("generated");
    let status = Command::new("flow/block_kit/generate").arg(&folder).status().expect("flow/block_kit/generate");
    assert!(status.success());
    for name in ["pesto_block_kit.v", "constraint.sdc"] {
        let fresh = std::fs::read_to_string(folder.join(name)).unwrap();
        assert_eq!(
            fresh,
            read(&format!("flow/block_kit/{name}")),
            "flow/block_kit/{name} is stale; rerun flow/block_kit/generate"
        );
    }
}

// Each block in logic simulation, its source and its routed netlist

fn simulate(test: &str, netlist: &str, design: &str) -> String {
    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT")).join("sky130A/libs.ref/sky130_fd_sc_hd/verilog");
    let folder = scratch(test);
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
    // The testbench instantiates pesto_block, which wraps any other design
    if design != "pesto_block" {
        let wrapper = folder.join("pesto_block.v");
        std::fs::write(
            &wrapper,
            format!(
                "module pesto_block (input clk, input [7:0] a, input [7:0] b, input sel, input sh, output [7:0] y);\n    \
                 {design} block (.clk(clk), .a(a), .b(b), .sel(sel), .sh(sh), .y(y));\nendmodule\n"
            ),
        )
        .unwrap();
        models.push(wrapper);
    }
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
    assert_no_errors(&simulate("source", "flow/block/pesto_block.v", "pesto_block"));
}

#[test]
fn routed_netlist_rotates_the_selected_operand() {
    let netlist = format!("{}/work/results/sky130hd/pesto_block/base/6_final.v", OURS.folder);
    assert!(Path::new(&netlist).exists(), "{netlist} is missing; run `make block` first");
    assert_no_errors(&simulate("routed", &netlist, "pesto_block"));
}

#[test]
fn kit_block_source_rotates_the_selected_operand() {
    assert_no_errors(&simulate("kit_source", "flow/block_kit/pesto_block_kit.v", "pesto_block_kit"));
}

#[test]
fn kit_routed_netlist_rotates_the_selected_operand() {
    let netlist = format!("{}/work/results/sky130hd/pesto_block_kit/base/6_final.v", KIT.folder);
    assert!(Path::new(&netlist).exists(), "{netlist} is missing; run `make block` first");
    assert_no_errors(&simulate("kit_routed", &netlist, "pesto_block_kit"));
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

#[test]
fn drc_report_violations_are_counted() {
    assert_eq!(drc_report_violations("").unwrap(), 0);
    assert_eq!(drc_report_violations("\n").unwrap(), 0);
    let two = "violation type: Short\n\tsrcs: net:_01_ net:_02_\n\tbbox = ( 1.1, 2.2 ) - ( 1.3, 2.4 ) on Layer met1\n\
               violation type: Metal Spacing\n\tsrcs: net:_03_ \n\tbbox = ( 4.1, 2.2 ) - ( 4.3, 2.4 ) on Layer met2\n";
    assert_eq!(drc_report_violations(two).unwrap(), 2);
}

#[test]
fn garbled_drc_report_fails() {
    assert!(drc_report_violations("srcs: net:_01_\n").is_err());
    assert!(drc_report_violations("violation type:\n\tsrcs: net:_01_\n").is_err());
    assert!(drc_report_violations("violation type:   \n").is_err());
}

// Readers in Tcl, which the flow runs: each case is a Tcl script run by tclsh from the project's root

fn tcl(test: &str, script: &str, input: &str) -> Result<String, String> {
    let folder = scratch(test);
    let input_path = folder.join("input.txt");
    std::fs::write(&input_path, input).unwrap();
    let script_path = folder.join("case.tcl");
    std::fs::write(&script_path, script).unwrap();
    let output = Command::new("tclsh").arg(&script_path).arg(&input_path).output().expect("tclsh");
    if output.status.success() {
        Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
    } else {
        Err(String::from_utf8_lossy(&output.stderr).into_owned())
    }
}

fn router_iterations(test: &str, log: &str) -> Result<String, String> {
    let script = "source flow/block/router_log.tcl\n\
                  set file [open [lindex $argv 0]]\n\
                  set router [router_iterations [read $file]]\n\
                  puts [join [lmap name {passes iterations first_violations final_violations} { dict get $router $name }]]\n";
    tcl(test, script, log)
}

/// A router's log of one pass with a violation count after each iteration
fn router_log(counts: &[u32]) -> String {
    let mut log = String::from("[INFO DRT-0194] Start detail routing.\n");
    for (ordinal, count) in counts.iter().enumerate() {
        let (suffix, kind) = match ordinal {
            1 => ("st", "optimization"),
            2 => ("nd", "optimization"),
            3 => ("rd", "guides tiles"),
            4.. => ("th", "stubborn tiles"),
            _ => ("th", "optimization"),
        };
        log += &format!(
            "[INFO DRT-0195] Start {ordinal}{suffix} {kind} iteration.\n    Completing 100% with {count} violations.\n\
             [INFO DRT-0199]   Number of violations = {count}.\nTotal wire length = 894 um.\n"
        );
    }
    log + "[INFO DRT-0198] Complete detail routing.\n"
}

#[test]
fn router_iterations_take_the_first_and_the_last_count_in_either_order() {
    assert_eq!(router_iterations("router_falling", &router_log(&[8, 0])).unwrap(), "1 2 8 0");
    assert_eq!(router_iterations("router_rising", &router_log(&[0, 8])).unwrap(), "1 2 0 8");
    assert_eq!(router_iterations("router_kinds", &router_log(&[3, 1, 1, 1, 0])).unwrap(), "1 5 3 0");
    assert_eq!(router_iterations("router_single", &router_log(&[12])).unwrap(), "1 1 12 12");
}

#[test]
fn router_iterations_count_every_pass() {
    let log = router_log(&[8, 2, 0]) + "[INFO ANT-0002] Found 1 net violations.\n" + &router_log(&[1, 0]);
    assert_eq!(router_iterations("router_passes", &log).unwrap(), "2 5 8 0");
}

#[test]
fn garbled_or_missing_router_iterations_fail() {
    let good = router_log(&[8, 1, 0]);
    let cases = [
        ("router_empty", String::new()),
        ("router_no_pass", good.replace("[INFO DRT-0194] Start detail routing.\n", "")),
        ("router_no_count", good.replace("[INFO DRT-0199]   Number of violations = 1.\n", "")),
        ("router_last_count", good.replace("[INFO DRT-0199]   Number of violations = 0.\n", "")),
        ("router_word", good.replace("Number of violations = 1.", "Number of violations = many.")),
        ("router_negative", good.replace("Number of violations = 1.", "Number of violations = -1.")),
        ("router_no_stop", good.replace("Number of violations = 1.", "Number of violations = 1")),
        ("router_skipped", good.replace("Start 1st optimization", "Start 2nd optimization")),
        ("router_ordinal", good.replace("Start 1st optimization", "Start first optimization")),
        ("router_second_count", good.replace("= 1.\n", "= 1.\n[INFO DRT-0199]   Number of violations = 1.\n")),
        ("router_pass_line", good.replace("Start detail routing.", "Start detail routing again.")),
    ];
    for (test, log) in cases {
        let error = router_iterations(test, &log).expect_err(test);
        assert!(error.contains("router log"), "{test}: {error}");
    }
}

fn median(test: &str, values: &str) -> Result<String, String> {
    tcl(test, &format!("source flow/block_table.tcl\nputs [median {{{values}}}]\n"), "")
}

#[test]
fn median_takes_the_middle_in_any_order() {
    assert_eq!(median("median_odd", "1049.3 894.0 1102.6").unwrap(), "1049.3");
    assert_eq!(median("median_odd_reversed", "1102.6 1049.3 894.0").unwrap(), "1049.3");
    assert_eq!(median("median_even", "4 1").unwrap(), "2.5");
    assert_eq!(median("median_even_reversed", "1 4").unwrap(), "2.5");
    assert_eq!(median("median_one", "962.6").unwrap(), "962.6");
    assert!(median("median_none", "").unwrap_err().contains("median of no value"));
}

/// A figures file as route_block writes it, with its wire length given
fn figures_file(length: f64) -> String {
    format!(
        "core_area_um2 = 1745.4\nutilisation_pct = 62.2\nwire_length_um = {length}\nwire_length_um.met1 = 403.75\nsignal_vias = 485\n\
         kept_pin_wire_um.S = 170.5\nkept_pin_half_perimeter_um.S = 91.3\n\
         detailed_route.first_violations = 8\ndetailed_route.iterations = 2\ndetailed_route.final_violations = 0\n\
         setup_slack_ns.tt_025C_1v80 = 2.733\nflow_time_s = 69\n"
    )
}

fn table(test: &str, files: &[(&str, &str, String)], medians: bool) -> Result<String, String> {
    let folder = scratch(test);
    let mut arguments: Vec<String> = if medians { vec!["-medians".into()] } else { Vec::new() };
    for (number, (design, size, text)) in files.iter().enumerate() {
        let path = folder.join(format!("figures_{number}.txt"));
        std::fs::write(&path, text).unwrap();
        arguments.extend([design.to_string(), size.to_string(), path.display().to_string()]);
    }
    let output = Command::new("tclsh").arg("flow/block_table.tcl").args(&arguments).output().expect("tclsh");
    if output.status.success() {
        Ok(String::from_utf8_lossy(&output.stdout).into_owned())
    } else {
        Err(String::from_utf8_lossy(&output.stderr).into_owned())
    }
}

#[test]
fn block_table_has_a_row_a_run_and_the_medians() {
    let runs = [
        ("pesto_block", "40", figures_file(1049.3)),
        ("pesto_block", "48", figures_file(962.6)),
        ("pesto_block", "57", figures_file(1102.6)),
        ("pesto_block_kit", "40", figures_file(894.0)),
    ];
    let text = table("table_medians", &runs, true).unwrap();
    assert!(
        text.contains("| pesto_block | 40 | 1745.4 | 62.2 | 1049.3 | 403.8 | 170.5 | 91.3 | 485 | 8 | 2 | 0 | 2.733 | 69 |"),
        "{text}"
    );
    assert!(text.contains("| pesto_block | 3 | 1049.3 |"), "{text}");
    assert!(text.contains("| pesto_block_kit | 1 | 894.0 |"), "{text}");
    let plain = table("table_plain", &runs[..1], false).unwrap();
    assert!(!plain.contains("Median"), "{plain}");
}

#[test]
fn block_table_refuses_a_missing_or_garbled_figure() {
    let good = figures_file(1049.3);
    let cases = [
        ("table_no_length", good.replace("wire_length_um = 1049.3\n", "")),
        ("table_word", good.replace("= 1049.3", "= long")),
        ("table_infinite", good.replace("= 1049.3", "= inf")),
        ("table_twice", good.clone() + "signal_vias = 486\n"),
        ("table_no_equals", good.replace("signal_vias = 485", "signal_vias 485")),
    ];
    for (test, text) in cases {
        let error = table(test, &[("pesto_block", "40", text)], true).expect_err(test);
        assert!(error.starts_with("block_table.tcl: "), "{test}: {error}");
    }
    assert!(table("table_no_runs", &[], true).unwrap_err().contains("usage"));
    let missing =
        Command::new("tclsh").args(["flow/block_table.tcl", "pesto_block", "40", "build/nowhere/figures.txt"]).output().unwrap();
    assert!(!missing.status.success());
}
