use std::path::PathBuf;

use gds21::{GdsElement, GdsLibrary};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefMacroClass, LefPinDirection, LefPinShape, LefPinUse, LefPoint,
    LefShape, LefSymmetry,
};
use pesto::gds::{gds_layer, gds_library, write_gds};
use pesto::layout::{CellLayout, Direction, Layer, Pin, PinLayer, PinUse, Rect};
use pesto::lef::{band_met1, lef_text, read_lef_macro, union_area, write_lef};

// Fresh output folder per test
fn scratch(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("views").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn pin(name: &str, direction: Direction, usage: PinUse, layer: PinLayer, mark: Rect, port: Rect) -> Pin {
    Pin { name: name.into(), direction, usage, layer, marks: vec![mark], port: vec![port] }
}

// Inverter outline and pins after the library inv_1
fn inverter() -> CellLayout {
    let outline = Rect::new(0, 0, 1380, 2720);
    let low_mark = Rect::new(145, -85, 315, 85);
    let high_mark = Rect::new(145, 2635, 315, 2805);
    let nwell = Rect::new(-190, 1305, 1570, 2910);
    CellLayout {
        name: "pesto_inv_1".into(),
        width: 1380,
        height: 2720,
        shapes: vec![
            (Layer::Boundary, outline),
            (Layer::AreaSc, outline),
            (Layer::Nwell, nwell),
            (Layer::Li1, Rect::new(0, -85, 1380, 85)),
            (Layer::Li1, Rect::new(0, 2635, 1380, 2805)),
            (Layer::Met1, Rect::new(0, -240, 1380, 240)),
            (Layer::Met1, Rect::new(0, 2480, 1380, 2960)),
            (Layer::Li1, Rect::new(320, 1075, 650, 1315)),
            (Layer::Li1, Rect::new(720, 255, 1050, 2465)),
            (Layer::Li1, Rect::new(340, 1495, 550, 2635)),
        ],
        pins: vec![
            pin(
                "A",
                Direction::Input,
                PinUse::Signal,
                PinLayer::Li1,
                Rect::new(360, 1105, 530, 1275),
                Rect::new(320, 1075, 650, 1315),
            ),
            pin(
                "Y",
                Direction::Output,
                PinUse::Signal,
                PinLayer::Li1,
                Rect::new(820, 1445, 990, 1615),
                Rect::new(720, 255, 1050, 2465),
            ),
            pin("VPWR", Direction::Inout, PinUse::Power, PinLayer::Met1, high_mark, Rect::new(0, 2480, 1380, 2960)),
            pin("VGND", Direction::Inout, PinUse::Ground, PinLayer::Met1, low_mark, Rect::new(0, -240, 1380, 240)),
            pin("VPB", Direction::Inout, PinUse::Power, PinLayer::Nwell, high_mark, nwell),
            pin("VNB", Direction::Inout, PinUse::Ground, PinLayer::Pwell, low_mark, Rect::new(210, 105, 1140, 1015)),
        ],
        obstructions: vec![(Layer::Li1, Rect::new(340, 1495, 550, 2635))],
    }
}

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn lef_rect(x0: i64, y0: i64, x1: i64, y1: i64) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(x0), um(y0)), LefPoint::new(um(x1), um(y1))))
}

fn layer_names(layers: &[LefLayerGeometries]) -> Vec<&str> {
    layers.iter().map(|layer| layer.layer_name.as_str()).collect()
}

// LEF read back

#[test]
fn lef_macro_reads_back() {
    let path = scratch("lef_macro_reads_back").join("pesto_inv_1.lef");
    write_lef(&inverter(), &path).unwrap();
    let found = read_lef_macro(&path).unwrap();

    assert_eq!(found.name, "pesto_inv_1");
    assert_eq!(found.class, Some(LefMacroClass::Core { tp: None }));
    let foreign = found.foreign.as_ref().unwrap();
    assert_eq!(foreign.cell_name, "pesto_inv_1");
    assert_eq!(foreign.pt, Some(LefPoint::new(um(0), um(0))));
    assert_eq!(found.origin, Some(LefPoint::new(um(0), um(0))));
    assert_eq!(found.size, Some((um(1380), um(2720))));
    assert_eq!(found.symmetry, Some(vec![LefSymmetry::X, LefSymmetry::Y, LefSymmetry::R90]));
    assert_eq!(found.site.as_deref(), Some("unithd"));

    // Pins in name order, as in the library
    let expected = [
        ("A", LefPinDirection::Input, LefPinUse::Signal, None, "li1"),
        ("VGND", LefPinDirection::Inout, LefPinUse::Ground, Some(LefPinShape::Abutment), "met1"),
        ("VNB", LefPinDirection::Inout, LefPinUse::Ground, None, "pwell"),
        ("VPB", LefPinDirection::Inout, LefPinUse::Power, None, "nwell"),
        ("VPWR", LefPinDirection::Inout, LefPinUse::Power, Some(LefPinShape::Abutment), "met1"),
        ("Y", LefPinDirection::Output { tristate: false }, LefPinUse::Signal, None, "li1"),
    ];
    assert_eq!(found.pins.len(), expected.len());
    for (pin, (name, direction, usage, shape, layer)) in found.pins.iter().zip(expected) {
        assert_eq!(pin.name, name);
        assert_eq!(pin.direction, Some(direction), "{name}");
        assert_eq!(pin.use_, Some(usage), "{name}");
        assert_eq!(pin.shape, shape, "{name}");
        assert_eq!(pin.ports.len(), 1, "{name}");
        assert_eq!(layer_names(&pin.ports[0].layers), vec![layer], "{name}");
    }
    assert_eq!(found.pins[0].ports[0].layers[0].geometries, vec![lef_rect(320, 1075, 650, 1315)]);
    assert_eq!(found.pins[1].ports[0].layers[0].geometries, vec![lef_rect(0, -240, 1380, 240)]);

    assert_eq!(layer_names(&found.obs), vec!["li1"]);
    assert_eq!(found.obs[0].geometries, vec![lef_rect(340, 1495, 550, 2635)]);
}

#[test]
fn lef_text_follows_library_form() {
    let text = lef_text(&inverter()).unwrap();
    let lines: Vec<&str> = text.lines().map(str::trim_end).collect();
    assert_eq!(lines[0], "# pesto_inv_1: written by pesto cell from cells/pesto_inv_1.spice; not to be edited");
    assert_eq!(lines[1], "VERSION 5.7 ;");
    for line in [
        "CLASS CORE ;",
        "FOREIGN pesto_inv_1 0.000 0.000 ;",
        "ORIGIN 0.000 0.000 ;",
        "SIZE 1.380 BY 2.720 ;",
        "SYMMETRY X Y R90 ;",
        "SITE unithd ;",
        "RECT 0.000 -0.240 1.380 0.240 ;",
    ] {
        assert!(lines.iter().any(|found| found.trim_start() == line), "{line} missing in\n{text}");
    }
    assert_eq!(lines.last().map(|line| line.trim()), Some("END LIBRARY"));
}

#[test]
fn lef_pin_order_does_not_change_text() {
    let forward = inverter();
    let mut reversed = inverter();
    reversed.pins.reverse();
    assert_eq!(lef_text(&forward).unwrap(), lef_text(&reversed).unwrap());
}

#[test]
fn lef_obstructions_put_li1_before_met1() {
    let met1 = (Layer::Met1, Rect::new(100, 600, 1200, 740));
    let li1 = (Layer::Li1, Rect::new(340, 1495, 550, 2635));
    for obstructions in [vec![met1, li1], vec![li1, met1]] {
        let mut cell = inverter();
        cell.obstructions = obstructions;
        let path = scratch("lef_obstructions_put_li1_before_met1").join("obs.lef");
        write_lef(&cell, &path).unwrap();
        let found = read_lef_macro(&path).unwrap();
        assert_eq!(layer_names(&found.obs), vec!["li1", "met1"]);
        assert_eq!(found.obs[1].geometries, vec![lef_rect(100, 600, 1200, 740)]);
    }
}

#[test]
fn lef_without_obstructions_has_no_obs() {
    let mut cell = inverter();
    cell.obstructions.clear();
    assert!(!lef_text(&cell).unwrap().contains("OBS"));
}

// LEF refusals

#[test]
fn lef_rejects_obstruction_off_li1_and_met1() {
    for layer in [Layer::Poly, Layer::Mcon] {
        let mut cell = inverter();
        cell.obstructions.push((layer, Rect::new(320, 1075, 650, 1315)));
        let error = lef_text(&cell).unwrap_err();
        assert!(error.contains("obstruction"), "{error}");
    }
}

#[test]
fn lef_rejects_pin_without_port() {
    let mut cell = inverter();
    cell.pins[0].port.clear();
    let error = lef_text(&cell).unwrap_err();
    assert!(error.contains("pin A has no port"), "{error}");
}

#[test]
fn lef_rejects_repeated_pin() {
    let mut cell = inverter();
    let copy = cell.pins[0].clone();
    cell.pins.push(copy);
    let error = lef_text(&cell).unwrap_err();
    assert!(error.contains("pin A appears twice"), "{error}");
}

#[test]
fn lef_outline_needs_area() {
    let mut cell = inverter();
    cell.width = 1;
    assert!(lef_text(&cell).is_ok());
    cell.width = 0;
    assert!(lef_text(&cell).is_err());

    let mut cell = inverter();
    cell.height = 1;
    assert!(lef_text(&cell).is_ok());
    cell.height = 0;
    assert!(lef_text(&cell).is_err());
}

#[test]
fn lef_port_rect_needs_area() {
    let mut cell = inverter();
    cell.pins[0].port = vec![Rect::new(320, 1075, 321, 1315)];
    assert!(lef_text(&cell).is_ok());
    cell.pins[0].port = vec![Rect::new(320, 1075, 320, 1315)];
    assert!(lef_text(&cell).is_err());
}

#[test]
fn names_must_be_plain() {
    for name in ["", "pesto inv", "pesto\tinv", "pesto_inv_µ"] {
        let mut cell = inverter();
        cell.name = name.into();
        assert!(lef_text(&cell).is_err(), "{name:?}");
        assert!(gds_library(&cell).is_err(), "{name:?}");
    }
    for name in ["", "A B"] {
        let mut cell = inverter();
        cell.pins[0].name = name.into();
        assert!(lef_text(&cell).is_err(), "{name:?}");
        assert!(gds_library(&cell).is_err(), "{name:?}");
    }
}

// LEF reader

#[test]
fn truncated_lef_fails_to_read() {
    let folder = scratch("truncated_lef_fails_to_read");
    let whole = lef_text(&inverter()).unwrap();
    let body = whole.trim_end();
    let last_line = body.rfind('\n').unwrap();
    let cuts = [
        ("half", &whole[..whole.len() / 2]),
        ("no_end_library", &body[..last_line]),
        ("end_word_only", &body[..body.len() - "LIBRARY".len()]),
        ("empty", ""),
    ];
    for (name, text) in cuts {
        let path = folder.join(format!("{name}.lef"));
        std::fs::write(&path, text).unwrap();
        assert!(read_lef_macro(&path).is_err(), "{name} was accepted");
    }
    let path = folder.join("whole.lef");
    std::fs::write(&path, &whole).unwrap();
    assert!(read_lef_macro(&path).is_ok());
}

#[test]
fn garbled_lef_fails_to_read() {
    let folder = scratch("garbled_lef_fails_to_read");
    let whole = lef_text(&inverter()).unwrap();
    for (name, text) in [
        ("rect_keyword", whole.replacen("RECT", "RECK", 1)),
        ("rect_number", whole.replacen("RECT 0.320", "RECT zero", 1)),
        ("size_by", whole.replacen(" BY ", " ", 1)),
    ] {
        assert_ne!(text, whole, "{name}");
        let path = folder.join(format!("{name}.lef"));
        std::fs::write(&path, text).unwrap();
        assert!(read_lef_macro(&path).is_err(), "{name} was accepted");
    }
}

#[test]
fn lef_reader_wants_one_macro() {
    let folder = scratch("lef_reader_wants_one_macro");
    let whole = lef_text(&inverter()).unwrap();
    let end = whole.rfind("END LIBRARY").unwrap();
    let start = whole.find("MACRO").unwrap();
    let second = whole[start..end].replace("pesto_inv_1", "pesto_inv_2");

    let two = format!("{}{}END LIBRARY\n", &whole[..end], second);
    let none = format!("{}END LIBRARY\n", &whole[..start]);
    for (name, text) in [("two", two), ("none", none)] {
        let path = folder.join(format!("{name}.lef"));
        std::fs::write(&path, text).unwrap();
        let error = read_lef_macro(&path).unwrap_err();
        assert!(error.contains("expected one"), "{name}: {error}");
    }
}

#[test]
fn missing_lef_fails_to_read() {
    let path = scratch("missing_lef_fails_to_read").join("absent.lef");
    assert!(read_lef_macro(&path).is_err());
}

// GDS read back

#[test]
fn gds_reads_back() {
    let cell = inverter();
    let path = scratch("gds_reads_back").join("pesto_inv_1.gds");
    write_gds(&cell, &path).unwrap();
    let library = GdsLibrary::open(&path).unwrap();

    assert_eq!(library.name, "pesto_inv_1");
    assert!((library.units.0 - 1e-3).abs() < 1e-12, "{:?}", library.units);
    assert!((library.units.1 - 1e-9).abs() < 1e-18, "{:?}", library.units);
    assert_eq!(library.structs.len(), 1);
    let structure = &library.structs[0];
    assert_eq!(structure.name, "pesto_inv_1");

    let mut boxes = Vec::new();
    let mut labels = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(shape) => {
                let xs: Vec<i32> = shape.xy.iter().map(|point| point.x).collect();
                let ys: Vec<i32> = shape.xy.iter().map(|point| point.y).collect();
                assert_eq!(shape.xy.len(), 5);
                assert_eq!(shape.xy.first(), shape.xy.last());
                let corners = (
                    *xs.iter().min().unwrap(),
                    *ys.iter().min().unwrap(),
                    *xs.iter().max().unwrap(),
                    *ys.iter().max().unwrap(),
                );
                boxes.push(((shape.layer, shape.datatype), corners));
            }
            GdsElement::GdsTextElem(text) => {
                labels.push(((text.layer, text.texttype), text.string.clone(), (text.xy.x, text.xy.y)))
            }
            other => panic!("unexpected element {other:?}"),
        }
    }
    assert_eq!(boxes.len(), cell.shapes.len() + cell.pins.len());
    assert_eq!(labels.len(), cell.pins.len());

    assert!(boxes.contains(&((236, 0), (0, 0, 1380, 2720))));
    assert!(boxes.contains(&((81, 4), (0, 0, 1380, 2720))));
    assert!(boxes.contains(&((64, 20), (-190, 1305, 1570, 2910))));

    // Pin squares and their labels
    assert!(boxes.contains(&((67, 16), (360, 1105, 530, 1275))));
    assert!(labels.contains(&((67, 5), "A".to_string(), (445, 1190))));
    assert!(boxes.contains(&((67, 16), (820, 1445, 990, 1615))));
    assert!(labels.contains(&((67, 5), "Y".to_string(), (905, 1530))));
    assert!(boxes.contains(&((68, 16), (145, 2635, 315, 2805))));
    assert!(labels.contains(&((68, 5), "VPWR".to_string(), (230, 2720))));
    assert!(labels.contains(&((68, 5), "VGND".to_string(), (230, 0))));
    assert!(boxes.contains(&((64, 16), (145, 2635, 315, 2805))));
    assert!(labels.contains(&((64, 5), "VPB".to_string(), (230, 2720))));
    assert!(boxes.contains(&((122, 16), (145, -85, 315, 85))));
    assert!(labels.contains(&((64, 59), "VNB".to_string(), (230, 0))));
}

#[test]
fn gds_layer_table_matches_library() {
    let table = [
        (Layer::Nwell, (64, 20)),
        (Layer::Diff, (65, 20)),
        (Layer::Poly, (66, 20)),
        (Layer::Licon, (66, 44)),
        (Layer::Li1, (67, 20)),
        (Layer::Mcon, (67, 44)),
        (Layer::Met1, (68, 20)),
        (Layer::Nsdm, (93, 44)),
        (Layer::Psdm, (94, 20)),
        (Layer::Hvtp, (78, 44)),
        (Layer::Npc, (95, 20)),
        (Layer::AreaSc, (81, 4)),
        (Layer::Boundary, (236, 0)),
    ];
    for (layer, numbers) in table {
        assert_eq!(gds_layer(layer), numbers, "{layer:?}");
    }
}

#[test]
fn gds_coordinates_fit_32_bits() {
    let top = i32::MAX as i64;
    let bottom = i32::MIN as i64;

    let mut cell = inverter();
    cell.shapes.push((Layer::Li1, Rect::new(0, 0, top, 10)));
    cell.shapes.push((Layer::Li1, Rect::new(bottom, 0, 0, 10)));
    assert!(gds_library(&cell).is_ok());

    let mut cell = inverter();
    cell.shapes.push((Layer::Li1, Rect::new(0, 0, top + 1, 10)));
    assert!(gds_library(&cell).unwrap_err().contains("32-bit"));

    let mut cell = inverter();
    cell.shapes.push((Layer::Li1, Rect::new(0, bottom - 1, 10, 0)));
    assert!(gds_library(&cell).unwrap_err().contains("32-bit"));

    let mut cell = inverter();
    cell.pins[0].marks = vec![Rect::new(0, 0, 10, top + 1)];
    assert!(gds_library(&cell).unwrap_err().contains("32-bit"));
}

#[test]
fn gds_shapes_need_area() {
    let mut cell = inverter();
    cell.shapes.push((Layer::Poly, Rect::new(600, 105, 601, 2615)));
    assert!(gds_library(&cell).is_ok());
    cell.shapes.push((Layer::Poly, Rect::new(600, 105, 600, 2615)));
    assert!(gds_library(&cell).is_err());

    let mut cell = inverter();
    cell.pins[0].marks = vec![Rect::new(360, 1105, 530, 1105)];
    assert!(gds_library(&cell).is_err());
}

#[test]
fn gds_label_sits_at_mark_centre() {
    // Odd spans and negative corners round down
    let mut cell = inverter();
    cell.pins[0].marks = vec![Rect::new(-5, -5, 0, 0)];
    let library = gds_library(&cell).unwrap();
    let label = library.structs[0].elems.iter().find_map(|element| match element {
        GdsElement::GdsTextElem(text) if text.string == "A" => Some((text.xy.x, text.xy.y)),
        _ => None,
    });
    assert_eq!(label, Some((-3, -3)));
}

// Writes

#[test]
fn writes_are_byte_identical() {
    let folder = scratch("writes_are_byte_identical");
    let cell = inverter();
    let (gds_one, gds_two) = (folder.join("one.gds"), folder.join("two.gds"));
    let (lef_one, lef_two) = (folder.join("one.lef"), folder.join("two.lef"));
    write_gds(&cell, &gds_one).unwrap();
    write_lef(&cell, &lef_one).unwrap();

    // Cross a second boundary, so that a clock reaching the GDS dates would show
    std::thread::sleep(std::time::Duration::from_millis(1100));
    write_gds(&cell, &gds_two).unwrap();
    write_lef(&cell, &lef_two).unwrap();
    assert_eq!(std::fs::read(&gds_one).unwrap(), std::fs::read(&gds_two).unwrap());
    assert_eq!(std::fs::read(&lef_one).unwrap(), std::fs::read(&lef_two).unwrap());
}

#[test]
fn missing_folder_is_an_error() {
    let folder = scratch("missing_folder_is_an_error").join("absent");
    let cell = inverter();
    assert!(write_gds(&cell, &folder.join("cell.gds")).is_err());
    assert!(write_lef(&cell, &folder.join("cell.lef")).is_err());
    assert!(!folder.exists());
}

#[test]
fn failed_write_keeps_old_file() {
    let folder = scratch("failed_write_keeps_old_file");
    let good = inverter();
    let (gds, lef) = (folder.join("cell.gds"), folder.join("cell.lef"));
    write_gds(&good, &gds).unwrap();
    write_lef(&good, &lef).unwrap();
    let (old_gds, old_lef) = (std::fs::read(&gds).unwrap(), std::fs::read(&lef).unwrap());

    let mut bad = inverter();
    bad.pins[0].port.clear();
    bad.shapes.push((Layer::Li1, Rect::new(0, 0, 0, 10)));
    assert!(write_gds(&bad, &gds).is_err());
    assert!(write_lef(&bad, &lef).is_err());
    assert_eq!(std::fs::read(&gds).unwrap(), old_gds);
    assert_eq!(std::fs::read(&lef).unwrap(), old_lef);

    let mut left: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    left.sort();
    assert_eq!(left, vec!["cell.gds", "cell.lef"]);
}

#[test]
fn write_replaces_older_view() {
    let folder = scratch("write_replaces_older_view");
    let path = folder.join("cell.lef");
    std::fs::write(&path, "stale").unwrap();
    write_lef(&inverter(), &path).unwrap();
    assert_eq!(std::fs::read_to_string(&path).unwrap(), lef_text(&inverter()).unwrap());
}

#[test]
fn rename_onto_folder_is_an_error() {
    // The rename fails after the temporary file is written, which must then be removed
    let folder = scratch("rename_onto_folder_is_an_error");
    let (gds, lef) = (folder.join("cell.gds"), folder.join("cell.lef"));
    for path in [&gds, &lef] {
        std::fs::create_dir(path).unwrap();
        std::fs::write(path.join("keep"), "").unwrap();
    }
    assert!(write_gds(&inverter(), &gds).is_err());
    assert!(write_lef(&inverter(), &lef).is_err());

    let mut left: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    left.sort();
    assert_eq!(left, vec!["cell.gds", "cell.lef"]);
    assert!(gds.join("keep").exists());
}

#[test]
fn path_without_file_name_is_an_error() {
    let folder = scratch("path_without_file_name_is_an_error");
    assert!(write_gds(&inverter(), &folder.join("..")).is_err());
    assert!(write_lef(&inverter(), &folder.join("..")).is_err());
}

// Met1 between the rails, as runs/generator.md reports it

fn lef_case(name: &str) -> PathBuf {
    PathBuf::from(format!("tests/cases/lef/{name}.lef"))
}

#[test]
fn band_met1_matches_a_hand_count() {
    // 0.4 x 0.36 clipped at y = 0.24, plus 0.4 x 0.4, less their 0.2 x 0.1 overlap
    assert_eq!(band_met1(&lef_case("band"), "band_cell").unwrap(), (144_000 + 160_000 - 20_000, 2));
    assert_eq!(band_met1(&lef_case("band"), "other_cell").unwrap(), (40_000, 1));
}

#[test]
fn band_met1_starts_at_the_rail_edge() {
    // Touching y = 0.24 from below is outside, 5 nm past it is inside
    assert_eq!(band_met1(&lef_case("edge"), "edge_cell").unwrap(), (200 * 5, 1));
}

#[test]
fn band_met1_refuses_what_it_cannot_read() {
    assert!(band_met1(&lef_case("polygon"), "polygon_cell").unwrap_err().contains("not a rectangle"));
    assert!(band_met1(&lef_case("garbled"), "garbled_cell").unwrap_err().contains("garbled.lef"));
    assert!(band_met1(&lef_case("band"), "missing_cell").unwrap_err().contains("no macro missing_cell"));
    assert!(band_met1(&lef_case("missing"), "band_cell").unwrap_err().contains("missing.lef"));
}

#[test]
fn union_area_counts_an_overlap_once_in_either_order() {
    let small = Rect::new(0, 0, 100, 100);
    let large = Rect::new(50, 50, 250, 150);
    assert_eq!(union_area(&[small, large]), 10_000 + 20_000 - 2_500);
    assert_eq!(union_area(&[large, small]), 10_000 + 20_000 - 2_500);
    assert_eq!(union_area(&[small, small]), 10_000);
    assert_eq!(union_area(&[]), 0);
}
