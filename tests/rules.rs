//! licon.9 and psd.5a on the drawn cells, which signoff's decks leave out,
//! and the check's own cases.

use std::path::{Path, PathBuf};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct};

use pesto::gds::gds_layer;
use pesto::layout::{Layer, Rect};
use pesto::rules::{licon9_psd5a, read_shapes};

fn scratch(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("rules").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Every cell with a committed LEF is drawn, and `make cells` writes its GDS.
fn drawn_cells() -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir("views/lef")
        .expect("views/lef")
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|e| e == "lef"))
        .map(|path| path.file_stem().unwrap().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

#[test]
fn licon9_and_psd5a_hold_on_every_drawn_cell() {
    let cells = drawn_cells();
    assert!(cells.len() >= 4, "{cells:?}");
    for cell in cells {
        let path = format!("build/gds/{cell}.gds");
        let shapes = read_shapes(Path::new(&path)).unwrap_or_else(|error| panic!("{error}; run `make cells` first"));
        let licons = shapes.iter().filter(|s| s.0 == Layer::Licon).count();
        assert!(licons > 0, "{cell}: no licon read");
        let breaks = licon9_psd5a(&shapes);
        assert!(breaks.is_empty(), "{cell}: {breaks:#?}");
    }
}

// The check's own cases, on shapes around a poly licon centred at x = 1000 nm

fn licon_with_psdm(gap: i64) -> Vec<(Layer, Rect)> {
    let licon = Rect::centred(1000, 1530, 170, 170);
    vec![
        (Layer::Poly, Rect::centred(1000, 1530, 270, 330)),
        (Layer::Licon, licon),
        (Layer::Psdm, Rect::new(licon.x1 + gap, 1355, 3000, 2910)),
    ]
}

#[test]
fn licon9_holds_at_its_spacing_and_breaks_just_inside() {
    assert!(licon9_psd5a(&licon_with_psdm(110)).is_empty());
    let breaks = licon9_psd5a(&licon_with_psdm(105));
    assert_eq!(breaks.len(), 1, "{breaks:?}");
    assert!(breaks[0].starts_with("licon.9") && breaks[0].contains("105 nm"), "{breaks:?}");
    // A licon on diffusion, with no poly under it, is no poly licon
    let mut on_diffusion = licon_with_psdm(0);
    on_diffusion.retain(|s| s.0 != Layer::Poly);
    assert!(licon9_psd5a(&on_diffusion).is_empty());
}

#[test]
fn licon9_takes_the_nearest_psdm_in_either_order() {
    let licon = Rect::centred(1000, 1530, 170, 170);
    let far = (Layer::Psdm, Rect::new(licon.x1 + 300, 1355, 3000, 2910));
    let near = (Layer::Psdm, Rect::new(0, 1355, licon.x0 - 60, 2910));
    let base = vec![(Layer::Poly, Rect::centred(1000, 1530, 270, 330)), (Layer::Licon, licon)];
    for pair in [[far, near], [near, far]] {
        let mut shapes = base.clone();
        shapes.extend(pair);
        let breaks = licon9_psd5a(&shapes);
        assert_eq!(breaks.len(), 1, "{breaks:?}");
        assert!(breaks[0].contains("60 nm"), "{breaks:?}");
    }
}

fn pdiff_in_psdm(margin: i64) -> Vec<(Layer, Rect)> {
    let diff = Rect::new(1000, 1485, 1600, 2485);
    vec![
        (Layer::Nwell, Rect::new(0, 1305, 3000, 2910)),
        (Layer::Diff, diff),
        // psdm in two slabs that meet under the diffusion, as the notches leave it
        (Layer::Psdm, Rect::new(diff.x0 - margin, diff.y0 - margin, 1300, diff.y1 + margin)),
        (Layer::Psdm, Rect::new(1300, diff.y0 - 125, diff.x1 + 125, diff.y1 + 125)),
    ]
}

#[test]
fn psd5a_holds_at_its_enclosure_and_breaks_just_inside() {
    assert!(licon9_psd5a(&pdiff_in_psdm(125)).is_empty());
    let breaks = licon9_psd5a(&pdiff_in_psdm(120));
    assert_eq!(breaks.len(), 1, "{breaks:?}");
    assert!(breaks[0].starts_with("psd.5a"), "{breaks:?}");
    // N diffusion outside the well needs no psdm
    let mut outside = pdiff_in_psdm(0);
    outside.retain(|s| s.0 != Layer::Nwell);
    assert!(licon9_psd5a(&outside).is_empty());
}

fn write_library(path: &Path, elements: Vec<GdsElement>, cells: usize) {
    let mut library = GdsLibrary::new("cases");
    for k in 0..cells {
        let mut structure = GdsStruct::new(format!("cell{k}"));
        structure.elems = elements.clone();
        library.structs.push(structure);
    }
    library.save(path).unwrap();
}

fn boundary(layer: Layer, points: &[(i32, i32)]) -> GdsElement {
    let (layer, datatype) = gds_layer(layer);
    GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy: GdsPoint::vec(points), ..Default::default() })
}

#[test]
fn missing_garbled_and_unexpected_gds_are_refused() {
    let folder = scratch("refused");
    assert!(read_shapes(&folder.join("absent.gds")).unwrap_err().contains("absent.gds"));

    let text = folder.join("text.gds");
    std::fs::write(&text, "not a GDS stream\n").unwrap();
    assert!(read_shapes(&text).is_err());

    let square = boundary(Layer::Licon, &[(0, 0), (170, 0), (170, 170), (0, 170), (0, 0)]);
    let two = folder.join("two.gds");
    write_library(&two, vec![square.clone()], 2);
    assert!(read_shapes(&two).unwrap_err().contains("2 cells"));

    let triangle = folder.join("triangle.gds");
    write_library(&triangle, vec![square.clone(), boundary(Layer::Psdm, &[(0, 0), (500, 0), (0, 500), (0, 0)])], 1);
    assert!(read_shapes(&triangle).unwrap_err().contains("not a rectangle"));

    let good = folder.join("good.gds");
    write_library(&good, vec![square], 1);
    assert_eq!(read_shapes(&good).unwrap(), vec![(Layer::Licon, Rect::new(0, 0, 170, 170))]);
}
