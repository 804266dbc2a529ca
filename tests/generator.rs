use std::collections::BTreeMap;

use pesto::cell::{self, Options};
use pesto::layout::{Direction, Layer, Rect};
use pesto::draw;
use pesto::lef::lef_text;
use pesto::place::{self, Transistor};
use pesto::route;
use pesto::schematic::{self, Kind, Limits};
use pesto::tech;

fn read(path: &str) -> schematic::Schematic {
    schematic::read(path, &Limits::default()).unwrap()
}

fn model(path: &str) -> BTreeMap<String, Direction> {
    cell::verilog_directions(&std::fs::read_to_string(path).unwrap()).unwrap()
}

fn inputs(names: &[&str], output: &str) -> BTreeMap<String, Direction> {
    let mut map: BTreeMap<String, Direction> = names.iter().map(|n| (n.to_string(), Direction::Input)).collect();
    map.insert(output.to_string(), Direction::Output);
    map
}

fn nmos(name: &str, drain: &str, gate: &str, source: &str) -> Transistor {
    Transistor {
        name: name.into(),
        kind: Kind::Nmos,
        model: "sky130_fd_pr__nfet_01v8".into(),
        gate: gate.into(),
        drain: drain.into(),
        source: source.into(),
        width: 650,
        length: 150,
        lowered: false,
    }
}

// Placement

#[test]
fn placement_beyond_the_widest_cell_is_an_error() {
    // Two nmos with no shared net need a break of three half-columns between
    // their facing contacts, so six sites.
    let transistors = [nmos("XN0", "A", "B", "C"), nmos("XN1", "D", "E", "F")];
    let options = place::Options { max_sites: 5, ..place::Options::default() };
    let error = place::place_from("apart", &transistors, &[], 1, 4, &options).unwrap_err();
    assert_eq!(error.cell, "apart");
    assert_eq!(error.group, "width");

    let options = place::Options { max_sites: 6, ..place::Options::default() };
    let found = place::place_from("apart", &transistors, &[], 1, 4, &options).unwrap();
    assert_eq!(found[0].sites, 6);
    assert_eq!(found[0].breaks(), 1);
}

#[test]
fn placement_of_no_transistor_is_an_error() {
    let error = place::place("empty", &[], &[], 4, 1, &place::Options::default()).unwrap_err();
    assert_eq!(error.group, "devices");
}

fn pmos(name: &str, drain: &str, gate: &str, source: &str) -> Transistor {
    Transistor { kind: Kind::Pmos, model: "sky130_fd_pr__pfet_01v8_hvt".into(), width: 1000, ..nmos(name, drain, gate, source) }
}

#[test]
fn three_devices_chain_at_gate_pitch() {
    // An inverter driving a two-finger inverter shares VGND and AB along one diffusion.
    let transistors = [
        nmos("XN0", "AB", "A", "VGND"),
        nmos("XN1.0", "X", "AB", "VGND"),
        nmos("XN1.1", "X", "AB", "VGND"),
        pmos("XP0", "AB", "A", "VPWR"),
        pmos("XP1.0", "X", "AB", "VPWR"),
        pmos("XP1.1", "X", "AB", "VPWR"),
    ];
    let found = place::place_from("buffer", &transistors, &[], 1, 4, &place::Options::default()).unwrap();
    assert_eq!(found[0].sites, 5);
    assert_eq!(found[0].breaks(), 0);
}

#[test]
fn shared_contacts_carry_one_net() {
    // The middle net of a series pair is a port here, so it needs a contact,
    // which the two devices share at the usual pitch.
    let transistors = [nmos("XN0", "Y", "A", "N1"), nmos("XN1", "N1", "B", "VGND")];
    let ports = ["N1".to_string()];
    let found = place::place_from("stack", &transistors, &ports, 1, 4, &place::Options::default()).unwrap();
    for placement in &found {
        let row = placement.in_row(Kind::Nmos);
        assert_eq!(row[1].column, row[0].column + 2);
        assert_eq!(placement.joint(row[0], row[1]), place::Joint::Contact);
        let left = &placement.transistors[row[0].transistor];
        let right = &placement.transistors[row[1].transistor];
        assert_eq!(left.right(row[0].flipped), right.left(row[1].flipped));
    }
}

#[test]
fn a_private_stack_node_has_no_contact() {
    // N1 joins the two diffusions and nothing else: no licon between them.
    let transistors = [nmos("XN0", "Y", "A", "N1"), nmos("XN1", "N1", "B", "VGND")];
    let ports: Vec<String> = ["A", "B", "Y", "VGND"].iter().map(|p| p.to_string()).collect();
    let found = place::place_from("stack", &transistors, &ports, 1, 4, &place::Options::default()).unwrap();
    let placement = &found[0];
    let row = placement.in_row(Kind::Nmos);
    assert_eq!(placement.joint(row[0], row[1]), place::Joint::Stack);
    let problem = route::problem("stack", placement, &ports).unwrap();
    assert!(problem.contacts.iter().all(|c| problem.nets[c.net] != "N1"));
    // The diffusion runs on between the gates
    let diffusions = placement.diffusions();
    assert_eq!(diffusions[0].union(&diffusions[1]).width(), diffusions[0].width() + diffusions[1].width());

    // One step past: N1 also drives a gate, so it needs its contact
    let transistors = [nmos("XN0", "Y", "A", "N1"), nmos("XN1", "N1", "B", "VGND"), nmos("XN2", "Y", "N1", "VGND")];
    assert!(place::private_nodes(&transistors, &ports).is_empty());
    let found = place::place_from("stack", &transistors, &ports, 1, 4, &place::Options::default()).unwrap();
    let problem = route::problem("stack", &found[0], &ports).unwrap();
    let n1 = problem.nets.iter().position(|n| n == "N1").unwrap();
    assert!(problem.contacts.iter().any(|c| c.net == n1));
}

#[test]
fn a_long_gate_takes_a_wider_pitch() {
    // Half the gate, licon.11 and half a licon fit one half-column up to
    // 0.18 um; one grid step longer needs two.
    assert_eq!(place::contact_reach(180), 1);
    assert_eq!(place::contact_reach(185), 2);
    assert_eq!(place::contact_reach(500), 2);
    // Two stacked gates share diffusion at poly.7's length between them
    assert_eq!(place::stack_pitch(150, 150), 2);
    assert_eq!(place::stack_pitch(400, 400), 3);
    let sites = |length: i64| {
        let device = Transistor { length, ..nmos("XN0", "Y", "A", "VGND") };
        place::place_from("long", &[device], &[], 1, 1, &place::Options::default()).unwrap()[0].sites
    };
    assert_eq!(sites(180), 3);
    assert_eq!(sites(185), 4);
}

#[test]
fn a_split_column_carries_two_gate_nets_only_beside_narrow_devices() {
    // An nmos and a pmos with different gates: one column when both are
    // narrow enough for their own poly contact rows, else apart.
    let pair = |n: i64, p: i64| [Transistor { width: n, ..nmos("XN0", "Y", "A", "VGND") }, Transistor { width: p, ..pmos("XP0", "Y", "B", "VPWR") }];
    assert_eq!(place::SPLIT_PMOS_WIDTH, 745);
    assert!(place::split_allowed(&pair(420, 745)[0], &pair(420, 745)[1]));
    assert!(!place::split_allowed(&pair(425, 745)[0], &pair(425, 745)[1]));
    assert!(!place::split_allowed(&pair(420, 750)[0], &pair(420, 750)[1]));
    let placed = |n: i64, p: i64| place::place_from("split", &pair(n, p), &[], 1, 1, &place::Options::default()).unwrap().remove(0);
    let split = placed(420, 745);
    assert_eq!(split.sites, 3);
    assert_eq!(split.placed[0].column, split.placed[1].column);
    for (n, p) in [(425, 745), (420, 750)] {
        let apart = placed(n, p);
        assert_eq!(apart.sites, 4, "{n} {p}");
        assert_ne!(apart.placed[0].column, apart.placed[1].column, "{n} {p}");
    }

    // The narrow split routes, each stripe part to its own poly contact
    let ports: Vec<String> = ["A", "B", "Y", "VGND", "VPWR"].iter().map(|p| p.to_string()).collect();
    let problem = route::problem("split", &split, &ports).unwrap();
    assert_eq!(problem.terminals.len(), 2);
    let routing = route::route(&problem, &route::Options::default()).unwrap().unwrap();
    assert_eq!(routing.pads.len(), 2);
    assert!(routing.pads.iter().any(|p| p.row == route::PadRow::Low) && routing.pads.iter().any(|p| p.row == route::PadRow::High));
}

#[test]
fn wide_gates_of_different_nets_turn_away_one_half_column_apart() {
    // A 0.65 um nfet and a 1.0 um pfet one half-column apart, each leaving
    // its stripe along its side level away from the other
    let terminal = |column: i64, part: route::Part| route::Terminal {
        column,
        net: 0,
        part,
        n_top: Some(tech::NDIFF_Y.1 + tech::POLY_8_ENDCAP),
        p_bottom: Some(tech::PDIFF_Y.0 - tech::POLY_8_ENDCAP),
        stripes: Vec::new(),
        devices: Vec::new(),
        rise: tech::POLY_1A_WIDTH,
        levels: Vec::new(),
    };
    let (n, p) = (terminal(4, route::Part::Nmos), terminal(5, route::Part::Pmos));
    let n_level = route::level_rect(4, 2, route::Level::SideN, false);
    let p_level = route::level_rect(5, 7, route::Level::SideP, false);
    let n_poly = [route::rise_rect(&n, route::Level::SideN).unwrap(), n_level];
    let p_poly = [route::rise_rect(&p, route::Level::SideP).unwrap(), p_level];
    let distance = |a: &Rect, b: &Rect| {
        let (dx, dy) = a.gaps(b);
        ((dx * dx + dy * dy) as f64).sqrt()
    };
    let least = n_poly.iter().flat_map(|a| p_poly.iter().map(move |b| distance(a, b))).fold(f64::MAX, f64::min);
    assert!(least >= tech::POLY_2_SPACE as f64 && least < 213.0, "{least}");
    // Both levels keep poly.4 from their own row's diffusion
    assert_eq!(n_level.y0 - tech::NDIFF_Y.1, tech::POLY_4_DIFF_SPACE);
    assert_eq!(tech::PDIFF_Y.0 - p_level.y1, tech::POLY_4_DIFF_SPACE);

    // A level 5 nm longer towards the other gate, or the nmos stripe up to its
    // level's top, is too close
    let longer = Rect { x1: n_level.x1 + 5, ..n_level };
    assert!(distance(&longer, &p_level) < tech::POLY_2_SPACE as f64);
    let taller = Rect { y1: n_level.y1, ..n_poly[0] };
    assert!(distance(&taller, &p_level) < tech::POLY_2_SPACE as f64);

    // Such a pair routes, each gate to its own contact
    let placement = by_hand(&[(nmos("XN0", "Y", "A", "VGND"), 4), (pmos("XP0", "Y", "B", "VPWR"), 5)], 4);
    let ports: Vec<String> = ["A", "B", "Y", "VGND", "VPWR"].iter().map(|p| p.to_string()).collect();
    let problem = route::problem("turned", &placement, &ports).unwrap();
    let routing = route::route(&problem, &route::Options::default()).unwrap().unwrap();
    assert_eq!(routing.pads.len(), 2);
}

#[test]
fn the_router_refuses_a_split_column_without_room_for_its_contacts() {
    // Wide devices in one column leave no poly contact for either part: the
    // router refuses the placement.
    let split = |n: i64, p: i64| {
        by_hand(&[(Transistor { width: n, ..nmos("XN0", "Y", "A", "VGND") }, 3), (Transistor { width: p, ..pmos("XP0", "Y", "B", "VPWR") }, 3)], 3)
    };
    let ports: Vec<String> = ["A", "B", "Y", "VGND", "VPWR"].iter().map(|p| p.to_string()).collect();
    let wide = route::problem("split", &split(650, 1000), &ports).unwrap();
    assert!(route::route(&wide, &route::Options::default()).unwrap().is_err());
    // One step inside the limits routes
    let narrow = route::problem("split", &split(420, 745), &ports).unwrap();
    assert!(route::route(&narrow, &route::Options::default()).unwrap().is_ok());
    // One step past the pmos limit has no high pad row beside it: its psdm
    // notch would come within psd.5a's enclosure of the pmos
    let past = route::problem("split", &split(420, 750), &ports).unwrap();
    assert!(route::route(&past, &route::Options::default()).unwrap().is_err());
}

#[test]
#[ignore = "listed miss: the router proves the wide split unroutable instead of naming the pair"]
fn a_wide_split_is_named_for_the_placement_to_keep_apart() {
    // Neither stripe part of a wide split column has a way to any poly
    // contact that the other leaves free, but each has some way alone, so
    // the router's check for a gate without any contact does not fire.
    let placement = by_hand(&[(nmos("XN0", "Y", "A", "VGND"), 3), (pmos("XP0", "Y", "B", "VPWR"), 3)], 3);
    let ports: Vec<String> = ["A", "B", "Y", "VGND", "VPWR"].iter().map(|p| p.to_string()).collect();
    let problem = route::problem("split", &placement, &ports).unwrap();
    assert_eq!(route::route(&problem, &route::Options::default()).unwrap().unwrap_err(), route::Refusal::Crowded(0, 1, 0));
}

#[test]
fn the_width_search_starts_where_the_poly_contacts_fit() {
    // Three sites hold one middle-row pad (half-columns 2 to 4) and four
    // sites two (half-columns 2 and 5). An nmos and a pmos with different
    // gates fit three sites by their rows, but their two poly contacts need
    // four, unless both are narrow enough for the low and high rows.
    let pair = |n: i64, p: i64| [Transistor { width: n, ..nmos("XN0", "Y", "A", "VGND") }, Transistor { width: p, ..pmos("XP0", "Y", "B", "VPWR") }];
    assert_eq!(place::pad_capacity(&pair(650, 1000), 3), 1);
    assert_eq!(place::pad_capacity(&pair(650, 1000), 4), 2);
    assert_eq!(place::pad_capacity(&pair(420, 745), 3), 3);
    assert_eq!(place::pad_capacity(&pair(425, 750), 3), 1);
    let ports = ["Y".to_string()];
    assert_eq!(place::least_sites(&pair(650, 1000), &ports), 4);
    assert_eq!(place::least_sites(&pair(420, 745), &ports), 3);
    assert_eq!(place::least_sites(&pair(650, 1000)[..1], &ports), 3);
}

#[test]
fn unequal_widths_step_clear_of_both_gates() {
    // Where neighbours differ in width, the wider diffusion runs poly.7's
    // 0.25 um past its gate and stops poly.4's 0.075 um short of the other.
    let chain = [Transistor { width: 420, ..nmos("XN0", "AB", "A", "VGND") }, nmos("XN1", "X", "AB", "VGND")];
    let ports = ["VGND".to_string()];
    let found = place::place_from("step", &chain, &ports, 1, 1, &place::Options::default()).unwrap();
    let placement = &found[0];
    let row = placement.in_row(Kind::Nmos);
    assert_eq!(placement.joint(row[0], row[1]), place::Joint::Contact);
    assert_eq!(row[1].column - row[0].column, 3);
    let diffusions = placement.diffusions();
    let (narrow, wide) = if placement.transistors[row[0].transistor].width < 650 { (row[0], row[1]) } else { (row[1], row[0]) };
    let wide_rect = diffusions[placement.placed.iter().position(|p| p == wide).unwrap()];
    let wide_gate = tech::column_x(wide.column);
    let narrow_gate = tech::column_x(narrow.column);
    let facing = if narrow.column < wide.column { wide_rect.x0 } else { wide_rect.x1 };
    assert!((wide_gate - facing).abs() - 75 >= 250);
    assert!((facing - narrow_gate).abs() - 75 >= 75);
    // Equal widths keep the usual pitch
    assert_eq!(place::contact_gap(&chain[1], &chain[1]), 2);
    assert_eq!(place::contact_gap(&chain[0], &chain[1]), 3);
}

#[test]
fn unequal_widths_give_one_width_in_either_order() {
    let options = Options::default();
    let (first, narrow) = cell::generate(&read("tests/cases/generator/series_narrow_first.spice"), &inputs(&["A", "B"], "Y"), &options).unwrap();
    let (second, wide) = cell::generate(&read("tests/cases/generator/series_wide_first.spice"), &inputs(&["A", "B"], "Y"), &options).unwrap();
    assert_eq!(first.sites, second.sites);
    assert_eq!(narrow.width, wide.width);
    assert_eq!(narrow.width, first.sites * tech::SITE_WIDTH);
}

// Drawing

#[test]
fn undrawable_devices_are_refused_before_placement() {
    for (case, phrase) in [("mixed_threshold", "at most 675 nm"), ("lvt_pass", "lvtn")] {
        let schematic = read(&format!("tests/cases/generator/{case}.spice"));
        let message = cell::generate(&schematic, &inputs(&["A"], "Y"), &Options::default()).unwrap_err();
        assert!(message.contains(phrase), "{case}: {message}");
    }
}

#[test]
fn inverter_fits_three_sites_with_pins_on_the_grid() {
    let (placement, layout) = cell::generate(&read("cells/pesto_inv_1.spice"), &model("cells/pesto_inv_1.v"), &Options::default()).unwrap();
    assert_eq!(placement.sites, 3);
    assert_eq!((layout.width, layout.height), (1380, 2720));
    assert!(draw::hvt_band(&placement));
    for pin in layout.pins.iter().filter(|p| p.name == "A" || p.name == "Y") {
        let mark = pin.marks[0];
        let (x, y) = ((mark.x0 + mark.x1) / 2, (mark.y0 + mark.y1) / 2);
        assert_eq!((x - 230) % 460, 0, "{} at x {x}", pin.name);
        assert_eq!((y - 170) % 340, 0, "{} at y {y}", pin.name);
        assert!(pin.port.iter().any(|rect| rect.contains(&mark)), "{} mark off its metal", pin.name);
    }
}

#[test]
fn two_builds_give_identical_lef() {
    let schematic = read("cells/pesto_inv_1.spice");
    let directions = model("cells/pesto_inv_1.v");
    let (_, first) = cell::generate(&schematic, &directions, &Options::default()).unwrap();
    let (_, second) = cell::generate(&schematic, &directions, &Options::default()).unwrap();
    assert_eq!(lef_text(&first).unwrap(), lef_text(&second).unwrap());
}

#[test]
fn pins_leave_room_for_a_met1_access() {
    let (_, layout) = cell::generate(&read("cells/pesto_mux2i_1.spice"), &model("cells/pesto_mux2i_1.v"), &Options::default()).unwrap();
    let rails = |rect: &pesto::layout::Rect| rect.x0 == 0 && rect.x1 == layout.width;
    for pin in layout.pins.iter().filter(|p| p.layer == pesto::layout::PinLayer::Li1) {
        let mark = pin.marks[0];
        let access = pesto::layout::Rect::centred((mark.x0 + mark.x1) / 2, (mark.y0 + mark.y1) / 2, 370, 260);
        for (layer, rect) in &layout.shapes {
            if *layer == pesto::layout::Layer::Met1 && !rails(rect) {
                let (dx, dy) = rect.gaps(&access);
                assert!(dx * dx + dy * dy >= 140 * 140, "met1 {rect:?} crowds pin {}", pin.name);
            }
        }
    }

    // A block router must reach every pin at once, so no two vias crowd each other
    let vias: Vec<(String, pesto::layout::Rect)> = layout
        .pins
        .iter()
        .filter(|p| p.layer == pesto::layout::PinLayer::Li1)
        .map(|p| (p.name.clone(), pesto::layout::Rect::centred((p.marks[0].x0 + p.marks[0].x1) / 2, (p.marks[0].y0 + p.marks[0].y1) / 2, 370, 260)))
        .collect();
    assert_eq!(vias.len(), 4);
    for (k, (name, via)) in vias.iter().enumerate() {
        for (other, second) in &vias[k + 1..] {
            let (dx, dy) = via.gaps(second);
            assert!(dx * dx + dy * dy >= 140 * 140, "the vias of {name} and {other} crowd each other");
        }
    }
}

#[test]
fn two_pins_one_pitch_apart_on_a_row_crowd_their_vias() {
    // Two half-columns leave 0.09 um between 0.37 um vias, four leave 0.55 um
    let via = |column: i64| pesto::layout::Rect::centred(tech::column_x(column), tech::ROWS[0], 370, 260);
    let gap = |a: i64, b: i64| via(a).gaps(&via(b)).0;
    assert_eq!(gap(13, 15), 90);
    assert!(gap(13, 15) < tech::M1_2_SPACE && gap(11, 15) >= tech::M1_2_SPACE);
    // One row apart, 0.08 um between 0.26 um vias, two rows apart 0.42 um
    let stacked = |a: usize, b: usize| {
        let at = |row: usize| pesto::layout::Rect::centred(tech::column_x(15), tech::ROWS[row], 370, 260);
        at(a).gaps(&at(b)).1
    };
    assert_eq!((stacked(0, 1), stacked(0, 2)), (80, 420));
}

// Pin directions

#[test]
fn committed_lef_directions_follow_the_verilog_models() {
    for cell in ["pesto_inv_1", "pesto_mux2i_1", "pesto_einv_1", "pesto_einvtg_1"] {
        let expected = model(&format!("cells/{cell}.v"));
        let lef = std::fs::read_to_string(format!("views/lef/{cell}.lef")).unwrap();
        for (pin, direction) in &expected {
            let block = lef.split(&format!("PIN {pin}\n")).nth(1).unwrap_or_else(|| panic!("{cell}: no pin {pin}"));
            let word = match direction {
                Direction::Input => "DIRECTION INPUT ;",
                Direction::Output => "DIRECTION OUTPUT ;",
                Direction::Inout => "DIRECTION INOUT ;",
            };
            assert!(block.lines().next().unwrap().trim() == word, "{cell}: pin {pin} is not {word}");
        }
    }
}

#[test]
fn verilog_declarations_are_read_and_bad_ones_refused() {
    let text = "// input of the comment is not a port\nmodule m (Y, A, B);\n  output Y;\n  input A, B;\n  assign Y = A & B;\nendmodule\n";
    let found = cell::verilog_directions(text).unwrap();
    assert_eq!(found, inputs(&["A", "B"], "Y"));
    assert!(cell::verilog_directions("module m (Y);\n output Y;\n input Y;\nendmodule").is_err());
    assert!(cell::verilog_directions("module m (Y);\n output Y-1;\nendmodule").is_err());
    assert!(cell::verilog_directions("module m (Y);\n output ;\nendmodule").is_err());
    assert!(cell::verilog_directions("module m (Y, A);\n output Y;\n input A;\nendmodule").is_err());
}

#[test]
fn ports_missing_from_either_view_are_refused() {
    let schematic = read("cells/pesto_inv_1.spice");
    let mut short = model("cells/pesto_inv_1.v");
    short.remove("A");
    assert!(cell::ports(&schematic, &short).unwrap_err().contains("port A"));
    let mut long = model("cells/pesto_inv_1.v");
    long.insert("B".into(), Direction::Input);
    assert!(cell::ports(&schematic, &long).unwrap_err().contains("port B"));
}

// Standard-threshold pfets among hvt ones

fn restorer(name: &str, drain: &str, gate: &str, source: &str) -> Transistor {
    Transistor { model: "sky130_fd_pr__pfet_01v8".into(), width: 420, length: 500, lowered: true, ..pmos(name, drain, gate, source) }
}

fn hvtp_of(layout: &pesto::layout::CellLayout) -> Vec<pesto::layout::Rect> {
    layout.shapes.iter().filter(|s| s.0 == pesto::layout::Layer::Hvtp).map(|s| s.1).collect()
}

#[test]
fn a_restorer_stands_in_a_cut_below_the_hvtp_strip() {
    let schematic = read("tests/cases/generator/keeper.spice");
    let (placement, layout) = cell::generate(&schematic, &inputs(&["A"], "Y"), &Options::default()).unwrap();
    let hvtp = hvtp_of(&layout);
    assert_eq!(hvtp.len(), 3);

    // The strip spans the cell for hvtp.1's width below the top edge
    let strip_bottom = tech::ROW_HEIGHT - tech::HVTP_1_WIDTH;
    let mut spans: Vec<(i64, i64)> = hvtp.iter().filter(|r| r.y0 <= strip_bottom && r.y1 >= tech::ROW_HEIGHT).map(|r| (r.x0, r.x1)).collect();
    spans.sort();
    assert_eq!(spans.first().unwrap().0, 0);
    assert_eq!(spans.last().unwrap().1, layout.width);
    assert!(spans.windows(2).all(|pair| pair[1].0 <= pair[0].1));

    // The cut keeps hvtp.1 from both sides and is hvtp.2 wide
    let full: Vec<&pesto::layout::Rect> = hvtp.iter().filter(|r| r.y0 == tech::HVTP_Y.0).collect();
    assert_eq!(full.len(), 2);
    let (x0, x1) = (full[0].x1.min(full[1].x1), full[0].x0.max(full[1].x0));
    assert!(x0 >= tech::HVTP_1_WIDTH && x1 <= layout.width - tech::HVTP_1_WIDTH, "cut {x0} to {x1}");
    assert!(x1 - x0 >= tech::HVTP_2_SPACE);

    // The restorer's gate sits inside with hvtp.4 to spare, the hvt gate outside with hvtp.3
    for placed in &placement.placed {
        let t = &placement.transistors[placed.transistor];
        if t.kind != Kind::Pmos {
            continue;
        }
        let (left, right) = (tech::column_x(placed.column) - t.length / 2, tech::column_x(placed.column) + t.length / 2);
        if t.lowered {
            assert!(left - x0 >= 180 && x1 - right >= 180, "{}", t.name);
            assert!(t.diffusion_y().1 <= strip_bottom - 180);
        } else {
            assert!(right + 180 <= x0 || left >= x1 + 180, "{}", t.name);
        }
    }
    // Never on shared diffusion with the hvt pfet
    let row = placement.in_row(Kind::Pmos);
    assert!(row.windows(2).all(|pair| placement.joint(pair[0], pair[1]) == place::Joint::Break));
}

#[test]
fn the_wide_restorer_copy_splits_into_fingers_that_fit_the_cut() {
    // The restorer_wide fault's MUX4: ten times the restorer's width in 7 fingers
    let schematic = read("tests/cases/generator/mux4_restorer_wide.spice");
    let transistors = place::transistors(&schematic);
    let fingers: Vec<&Transistor> = transistors.iter().filter(|t| t.lowered).collect();
    assert_eq!(fingers.len(), 7);
    assert!(fingers.iter().all(|t| t.width == 600 && t.length == 500 && t.gate == "Y"));
    assert!(draw::drawable(&transistors).is_ok());
    let drawn = read("cells/pesto_mux4i_1.spice");
    let restorer: Vec<Transistor> = place::transistors(&drawn).into_iter().filter(|t| t.lowered).collect();
    assert_eq!(fingers.iter().map(|t| t.width).sum::<i64>(), 10 * restorer[0].width);
}

#[test]
fn a_lowered_pfet_fits_below_the_strip_up_to_its_limit() {
    let fits = Transistor { width: 675, ..restorer("XR0", "A", "Y", "VPWR") };
    assert!(draw::drawable(&[fits.clone()]).is_ok());
    let wide = Transistor { width: 680, ..fits };
    assert!(draw::drawable(&[wide]).unwrap_err().contains("at most 675 nm"));
}

#[test]
fn threshold_classes_keep_their_gates_apart() {
    // hvtp.3 and hvtp.4 together: 0.36 um between the gates' edges
    let hvt = |length: i64| Transistor { length, ..pmos("XP0", "Y", "A", "VPWR") };
    assert_eq!(place::threshold_pitch(&restorer("XR0", "X", "Y", "VPWR"), &hvt(160)), 3);
    assert_eq!(place::threshold_pitch(&restorer("XR0", "X", "Y", "VPWR"), &hvt(170)), 4);
    // The cut keeps hvtp.1 beside it and the gate hvtp.4 inside
    assert_eq!(place::lowered_clearance(260), 3);
    assert_eq!(place::lowered_clearance(270), 4);

    // A restorer and an hvt pfet on VPWR never share its contact
    let transistors = [pmos("XP0", "Y", "A", "VPWR"), restorer("XR0", "A", "Y", "VPWR"), nmos("XN0", "Y", "A", "VGND")];
    let found = place::place_from("keeper", &transistors, &[], 1, 4, &place::Options::default()).unwrap();
    for placement in &found {
        let row = placement.in_row(Kind::Pmos);
        assert_eq!(placement.joint(row[0], row[1]), place::Joint::Break);
        assert!(row[1].column - row[0].column >= 3);
        // The restorer stands at the right end, so that a wider one grows the cell outwards
        assert!(placement.transistors[row[1].transistor].lowered);
    }
}

/// A placement with each device at the column given, none flipped.
fn by_hand(devices: &[(Transistor, i64)], sites: i64) -> place::Placement {
    place::Placement {
        sites,
        transistors: devices.iter().map(|d| d.0.clone()).collect(),
        placed: devices.iter().enumerate().map(|(i, d)| place::Placed { transistor: i, column: d.1, flipped: false }).collect(),
        private: Vec::new(),
    }
}

#[test]
fn the_hvtp_cut_refuses_gates_just_past_its_limits() {
    // A lowered gate whose left edge is 0.56 um from the side leaves hvtp.1
    // beside the cut and hvtp.4 inside it; 5 nm closer does not.
    let lowered = |length: i64| Transistor { length, ..restorer("XR0", "X", "Y", "VPWR") };
    let hvt = pmos("XP0", "Y", "A", "VPWR");
    assert!(draw::hvtp(&by_hand(&[(lowered(260), 3), (hvt.clone(), 12)], 8)).is_ok());
    let error = draw::hvtp(&by_hand(&[(lowered(270), 3), (hvt.clone(), 12)], 8)).unwrap_err();
    assert!(error.contains("XR0"), "{error}");

    // The lowered diffusion starts at 1.005 um; an hvt gate keeps hvtp.3 from it
    let near = |length: i64| Transistor { length, ..pmos("XP0", "Y", "A", "VPWR") };
    let lowered = Transistor { length: 150, ..restorer("XR0", "X", "Y", "VPWR") };
    assert!(draw::hvtp(&by_hand(&[(near(270), 3), (lowered.clone(), 6)], 8)).is_ok());
    let error = draw::hvtp(&by_hand(&[(near(280), 3), (lowered, 6)], 8)).unwrap_err();
    assert!(error.contains("XP0"), "{error}");

    // A cell without a lowered pfet keeps the whole band
    let band = draw::hvtp(&by_hand(&[(hvt, 3)], 3)).unwrap();
    assert_eq!(band, vec![pesto::layout::Rect::new(0, tech::HVTP_Y.0, 1380, tech::HVTP_Y.1)]);
}

#[test]
#[ignore = "listed miss: the router does not close the placements that the placement offers for the MUX4 within its limits"]
fn the_mux4_routes_in_nineteen_sites() {
    // mux4_1 takes 21 sites; 19 leaves the room of a break or two
    let schematic = read("cells/pesto_mux4i_1.spice");
    let directions = model("cells/pesto_mux4i_1.v");
    let transistors = place::transistors(&schematic);
    let ports = cell::ports(&schematic, &directions).unwrap();
    let names: Vec<String> = ports.iter().map(|p| p.0.clone()).collect();
    let found = place::place("pesto_mux4i_1", &transistors, &names, 19, 1, &place::Options::default()).unwrap();
    assert!(!found.is_empty(), "no placement in 19 sites");
    let problem = route::problem("pesto_mux4i_1", &found[0], &names).unwrap();
    let routed = route::route(&problem, &route::Options::default()).unwrap();
    assert!(routed.is_ok(), "{:?}", routed.err());
}

// Contacts over the other row, and licon.9

/// A routing problem with nothing but the diffusions given.
fn bare(width: i64, diffusions: Vec<Rect>) -> route::Problem {
    route::Problem {
        cell: "bare".into(),
        width,
        columns: width / tech::HALF_SITE,
        nets: Vec::new(),
        ports: Vec::new(),
        supply_low: None,
        supply_high: None,
        contacts: Vec::new(),
        terminals: Vec::new(),
        diffusions,
    }
}

#[test]
fn a_contact_over_the_pmos_row_keeps_psd5a_from_its_notch() {
    // The licon's notch reaches licon.9's 110 nm past it, and the pmos keeps
    // psd.5a's 125 nm beyond: 320 nm from the licon's centre to the side
    // and, above a licon at y = 1530, from y = 1850 up
    let x = tech::column_x(4);
    let beside = |gap: i64| vec![Rect::new(x + gap, 1485, x + gap + 600, 2485)];
    assert!(route::pad_fits(&bare(2300, beside(320)), 4, route::PadRow::OverP1));
    assert!(!route::pad_fits(&bare(2300, beside(315)), 4, route::PadRow::OverP1));
    let above = |bottom: i64| vec![Rect::new(x - 300, bottom, x + 300, 2485)];
    assert!(route::pad_fits(&bare(2300, above(1850)), 4, route::PadRow::OverP1));
    assert!(!route::pad_fits(&bare(2300, above(1845)), 4, route::PadRow::OverP1));

    // Over the nmos row only licon.14 applies: 85 + 190 nm to the side
    let nmos_beside = |gap: i64| vec![Rect::new(x + gap, 235, x + gap + 600, 885)];
    assert!(route::pad_fits(&bare(2300, nmos_beside(275)), 4, route::PadRow::OverN1));
    assert!(!route::pad_fits(&bare(2300, nmos_beside(270)), 4, route::PadRow::OverN1));

    // The notch keeps psdm's width, 380 nm, from the side
    let side = x + 195 + 380;
    assert!(route::pad_fits(&bare(side, Vec::new()), 4, route::PadRow::OverP2));
    assert!(!route::pad_fits(&bare(side - 5, Vec::new()), 4, route::PadRow::OverP2));
    assert!(route::pad_fits(&bare(side - 5, Vec::new()), 4, route::PadRow::Mid));
}

#[test]
fn psdm_is_notched_above_the_middle_row_and_filled_between_close_notches() {
    // The middle row's licon tops out at y = 1245, exactly licon.9 below psdm
    let mid = route::pad_licon_rect(4, route::PadRow::Mid);
    assert_eq!(mid.y1 + tech::LICON_9_PSDM_SPACE, tech::PSDM_Y.0);
    assert_eq!(route::psdm_notch(&mid), None);
    let higher = Rect { y0: mid.y0 + 5, y1: mid.y1 + 5, ..mid };
    assert_eq!(route::psdm_notch(&higher), Some(Rect::new(mid.x0 - 110, tech::PSDM_Y.0, mid.x1 + 110, mid.y1 + 115)));

    // Two notches 375 nm apart are joined up to the lower top, 380 nm apart not
    let notch = |x0: i64, top: i64| Rect::new(x0, tech::PSDM_Y.0, x0 + 390, top);
    let (low, high) = (notch(0, 1725), notch(765, 2405));
    for (a, b) in [(low, high), (high, low)] {
        assert_eq!(route::psdm_fill(&a, &b), Some(Rect::new(390, tech::PSDM_Y.0, 765, 1725)));
    }
    assert_eq!(route::psdm_fill(&low, &notch(770, 2405)), None);
    assert_eq!(route::psdm_fill(&low, &notch(300, 2405)), None);

    // Drawn psdm keeps licon.9 from both licons and is whole elsewhere
    let licons = [route::pad_licon_rect(4, route::PadRow::OverP1), route::pad_licon_rect(6, route::PadRow::OverP2)];
    let psdm = draw::psdm(2760, &licons);
    let mut shapes: Vec<(Layer, Rect)> = psdm.iter().map(|r| (Layer::Psdm, *r)).collect();
    for (column, row) in [(4, route::PadRow::OverP1), (6, route::PadRow::OverP2)] {
        shapes.push((Layer::Poly, route::poly_pad_rect(column, row)));
        shapes.push((Layer::Licon, route::pad_licon_rect(column, row)));
    }
    assert!(pesto::rules::licon9_psd5a(&shapes).is_empty(), "{psdm:?}");
    assert_eq!(psdm.first().unwrap(), &Rect::new(0, tech::PSDM_Y.0, tech::column_x(4) - 195, tech::PSDM_Y.1));
    assert_eq!(psdm.last().unwrap(), &Rect::new(tech::column_x(6) + 195, tech::PSDM_Y.0, 2760, tech::PSDM_Y.1));
    assert!(psdm.iter().all(|r| r.y1 == tech::PSDM_Y.1 && r.width() > 0));
}

#[test]
fn a_gate_takes_a_contact_over_the_other_row_only_where_that_row_is_clear() {
    // The nmos's contact over the pmos row needs every pmos contact three
    // half-columns away, the pmos's over the nmos row two; the placement's
    // reach agrees with the pad rule on either side of its limit
    let gate = nmos("XN0", "Z", "S", "A");
    let other = pmos("XP0", "Y", "B", "VPWR");
    assert_eq!(place::room_reach(&gate, &other), 3);
    assert_eq!(place::room_reach(&other, &gate), 2);
    assert_eq!(place::room_reach(&gate, &restorer("XR0", "X", "Y", "VPWR")), 4);
    let ports: Vec<String> = ["A", "B", "S", "Y", "Z", "VPWR"].iter().map(|p| p.to_string()).collect();
    // The 1.0 um pmos needs room too, and has it over the nmos row from two half-columns on
    for (offset, clear, without) in [(4, true, 0), (3, false, 1), (1, false, 2)] {
        let placement = by_hand(&[(gate.clone(), 4), (other.clone(), 4 + offset)], 6);
        let problem = route::problem("room", &placement, &ports).unwrap();
        assert_eq!(route::pad_fits(&problem, 4, route::PadRow::OverP1), clear, "pmos {offset} half-columns over");
        assert_eq!(placement.without_room(), without, "{offset}");
    }

    // A gate whose column has a device of the other row beside it keeps its
    // contact in the channel
    let placement = by_hand(&[(gate.clone(), 4), (other.clone(), 5)], 6);
    let problem = route::problem("beside", &placement, &ports).unwrap();
    let routing = route::route(&problem, &route::Options::default()).unwrap().unwrap();
    assert_eq!(routing.pads.len(), 2);
    assert!(routing.pads.iter().all(|p| matches!(p.row, route::PadRow::Low | route::PadRow::Mid | route::PadRow::High)), "{:?}", routing.pads);
}

#[test]
fn a_gate_walled_off_in_the_channel_routes_to_a_contact_over_the_other_row() {
    // One nmos gate whose channel is taken on both sides by stand-in
    // diffusion, which leaves no middle, low or side pad and no level to
    // jog along, but room for its stripe to run on across the channel.
    // The stand-ins stop where psdm's notch above would need them clear.
    let column = 4;
    let x = tech::column_x(column);
    let n_top = tech::NDIFF_Y.0 + 650 + tech::POLY_8_ENDCAP;
    let terminal = route::Terminal {
        column,
        net: 0,
        part: route::Part::Nmos,
        n_top: Some(n_top),
        p_bottom: None,
        stripes: vec![Rect::new(x - 75, tech::NDIFF_Y.0 - tech::POLY_8_ENDCAP, x + 75, n_top)],
        devices: vec![0],
        rise: tech::POLY_1A_WIDTH,
        levels: vec![route::Level::Low, route::Level::StrapN, route::Level::Mid, route::Level::SideN, route::Level::Over(route::PadRow::OverP1), route::Level::Over(route::PadRow::OverP2)],
    };
    let walls = vec![
        Rect::new(x - 375, tech::NDIFF_Y.0, x + 375, tech::NDIFF_Y.0 + 650),
        Rect::new(0, 960, x - 180, 1230),
        Rect::new(x + 180, 960, 2300, 1230),
    ];
    let problem = route::Problem {
        terminals: vec![terminal],
        nets: vec!["S".into()],
        ports: vec![0],
        ..bare(2300, walls.clone())
    };
    for row in [route::PadRow::Low, route::PadRow::Mid] {
        assert!((column - 4..=column + 4).all(|c| !route::pad_fits(&problem, c, row)), "{row:?}");
    }
    let routing = route::route(&problem, &route::Options::default()).unwrap().unwrap();
    assert_eq!(routing.pads.len(), 1);
    let pad = &routing.pads[0];
    assert!(matches!(pad.row, route::PadRow::OverP1 | route::PadRow::OverP2) && pad.column == column, "{pad:?}");
    let rise = routing.wires.iter().find(|(atom, _)| matches!(atom.kind, route::AtomKind::Rise(0, _))).expect("a rise");
    assert!(rise.0.rect.y0 < n_top && rise.0.rect.y1 == pad.row.y(), "{:?}", rise.0.rect);

    // Drawn with its notch, the contact keeps licon.9, and a pmos 0.32 um
    // from the licon's centre keeps psd.5a where one 5 nm nearer does not
    let licon = route::pad_licon_rect(pad.column, pad.row);
    let mut shapes: Vec<(Layer, Rect)> = draw::psdm(2300, &[licon]).into_iter().map(|r| (Layer::Psdm, r)).collect();
    shapes.extend([(Layer::Poly, route::poly_pad_rect(pad.column, pad.row)), (Layer::Licon, licon), (Layer::Nwell, Rect::new(0, tech::NWELL_Y.0, 2300, tech::NWELL_Y.1))]);
    let pmos = |gap: i64| (Layer::Diff, Rect::new(x + gap, 1485, 1800, 2485));
    let with = |gap: i64| shapes.iter().copied().chain([pmos(gap)]).collect::<Vec<_>>();
    assert!(pesto::rules::licon9_psd5a(&with(320)).is_empty(), "{shapes:?}");
    assert_eq!(pesto::rules::licon9_psd5a(&with(315)).len(), 1);
}

// Split columns at full width

#[test]
fn a_full_width_split_needs_more_channel_than_the_row_has() {
    // An N and a P level of poly stacked in one column, each poly.4 from its diffusion and
    // poly.2 apart: 0.66 um against the 0.6 um between a 0.65 um nfet and a 1.0 um pfet
    let needed = 2 * tech::POLY_4_DIFF_SPACE + 2 * tech::POLY_1A_WIDTH + tech::POLY_2_SPACE;
    let channel = tech::PDIFF_Y.0 - tech::NDIFF_Y.1;
    assert_eq!((needed, channel), (660, 600));
    // So a split stays beside devices narrow enough for the low and high contact rows
    let pair = |n: i64, p: i64| [Transistor { width: n, ..nmos("XN0", "Y", "A", "VGND") }, Transistor { width: p, ..pmos("XP0", "Y", "B", "VPWR") }];
    let full = pair(650, 1000);
    assert!(!place::split_allowed(&full[0], &full[1]));
}

#[test]
#[ignore = "listed miss: a split column at full width does not fit the channel, and the kit's 5 sites rest on contacts and a gate pitch off the half-column grid"]
fn the_kit_widths_c2mos_stack_draws_in_five_sites() {
    let schematic = read("tests/cases/generator/c2mos_kit.spice");
    let (placement, _) = cell::generate(&schematic, &inputs(&["A", "TE"], "Z"), &Options::default()).unwrap();
    assert_eq!(placement.sites, 5);
}

// Pruning met1 keeps every gap filled

#[test]
fn a_gap_below_spacing_needs_a_shape_across_it() {
    let node = |x: i64| (Layer::Met1, Rect::centred(x, 500, 140, 140));
    // Two met1 nodes one half-column apart leave 0.09 um, which a wire must fill
    assert!(!route::filled(&[node(230), node(460)]));
    assert!(route::filled(&[node(230), node(460), (Layer::Met1, Rect::new(160, 430, 530, 570))]));
    // At met1's 0.14 um spacing they may stand apart, 5 nm less and they may not
    assert!(route::filled(&[node(230), node(230 + 280)]));
    assert!(!route::filled(&[node(230), node(230 + 275)]));
    assert!(!route::filled(&[node(230 + 275), node(230)]));
    // Touching shapes and shapes of other layers need nothing
    assert!(route::filled(&[node(230), node(370)]));
    assert!(route::filled(&[node(230), (Layer::Li1, Rect::centred(460, 500, 170, 170))]));
}

#[test]
fn routed_wires_end_only_at_contacts_pads_pins_and_rails() {
    let schematic = read("cells/pesto_einv_1.spice");
    let directions = model("cells/pesto_einv_1.v");
    let (placement, _) = cell::generate(&schematic, &directions, &Options::default()).unwrap();
    let ports = cell::ports(&schematic, &directions).unwrap();
    let names: Vec<String> = ports.iter().map(|p| p.0.clone()).collect();
    let problem = route::problem("pesto_einv_1", &placement, &names).unwrap();
    let routing = route::route(&problem, &route::Options::default()).unwrap().unwrap();
    assert!(dead_ends(&problem, &routing).is_empty(), "{:?}", dead_ends(&problem, &routing));
}

/// Li1 and met1 nodes of a routing with a single link that are no contact,
/// pad or pin node of their net.
fn dead_ends(problem: &route::Problem, routing: &route::Routing) -> Vec<(String, bool, i64, usize)> {
    use route::AtomKind::*;
    let mut degree: BTreeMap<(usize, bool, i64, usize), usize> = BTreeMap::new();
    let mut link = |net: usize, metal: bool, h: i64, r: usize| *degree.entry((net, metal, h, r)).or_default() += 1;
    for (atom, net) in &routing.wires {
        match atom.kind {
            Li1Edge(a, r, b, s) => {
                link(*net, false, a, r);
                link(*net, false, b, s);
            }
            Met1Edge(a, r, b, s) => {
                link(*net, true, a, r);
                link(*net, true, b, s);
            }
            Mcon(h, r) => {
                link(*net, false, h, r);
                link(*net, true, h, r);
            }
            RailEdge(h, top) => link(*net, false, h, if top { tech::ROWS.len() - 1 } else { 0 }),
            _ => {}
        }
    }
    let mut ends = std::collections::BTreeSet::new();
    for contact in &problem.contacts {
        for row in route::contact_rows(contact) {
            ends.insert((contact.net, false, contact.column, row));
        }
    }
    for pad in &routing.pads {
        ends.insert((problem.terminals[pad.terminal].net, false, pad.column, pad.row.home()));
    }
    for &(net, column, row) in &routing.pins {
        ends.insert((net, false, column, row));
    }
    degree
        .into_iter()
        .filter(|(key, count)| *count < 2 && !ends.contains(key))
        .map(|((net, metal, h, r), _)| (routing.nets[net].clone(), metal, h, r))
        .collect()
}

#[test]
fn a_wire_to_nowhere_is_a_dead_end() {
    // A stub of li1 off a contact node, and the same stub ending at a pin
    let contact = route::Contact { column: 2, kind: Kind::Nmos, net: 0, licon_y: vec![tech::NMOS_LICON_Y[0]] };
    let problem = route::Problem {
        cell: "stub".into(),
        width: 1380,
        columns: 6,
        nets: vec!["Y".into()],
        ports: vec![0],
        supply_low: None,
        supply_high: None,
        contacts: vec![contact],
        terminals: Vec::new(),
        diffusions: Vec::new(),
    };
    let edge = route::Atom { kind: route::AtomKind::Li1Edge(2, 0, 3, 0), layer: Layer::Li1, rect: Rect::new(0, 0, 1, 1), fixed: None };
    let mut routing = route::Routing { nets: vec!["Y".into()], wires: vec![(edge, 0)], pads: Vec::new(), pins: Vec::new(), diffusion_licons: Vec::new() };
    assert_eq!(dead_ends(&problem, &routing), vec![("Y".to_string(), false, 3, 0)]);
    routing.pins.push((0, 3, 0));
    assert!(dead_ends(&problem, &routing).is_empty());
}

#[test]
fn an_a21oi_draws_without_met1_between_its_rails() {
    let schematic = read("tests/cases/generator/a21oi.spice");
    let (placement, layout) = cell::generate(&schematic, &inputs(&["A1", "A2", "B1"], "Y"), &Options::default()).unwrap();
    assert_eq!(placement.sites, 7);
    let band = |r: &Rect| r.y1 > tech::RAIL_MET1_HALF && r.y0 < tech::ROW_HEIGHT - tech::RAIL_MET1_HALF;
    let metal: Vec<&Rect> = layout.shapes.iter().filter(|(layer, rect)| *layer == Layer::Met1 && band(rect)).map(|(_, rect)| rect).collect();
    assert!(metal.is_empty(), "{} met1 shapes between the rails", metal.len());
}
