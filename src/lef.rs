//! LEF abstract of a cell, in the form of the sky130_fd_sc_hd library LEF.

use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinShape, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::gds::{check_name, replace_file};
use crate::layout::{CellLayout, Direction, Layer, PinLayer, PinUse, Rect};
use crate::tech;

pub const LEF_VERSION: &str = "5.7";
pub const SITE: &str = "unithd";

pub fn lef_library(cell: &CellLayout) -> Result<LefLibrary, String> {
    check_name("cell", &cell.name)?;
    if cell.width <= 0 || cell.height <= 0 {
        return Err(format!("{}: outline {} x {} nm has no area", cell.name, cell.width, cell.height));
    }

    let mut pins = Vec::new();
    for pin in &cell.pins {
        check_name("pin", &pin.name)?;
        if pins.iter().any(|other: &LefPin| other.name == pin.name) {
            return Err(format!("{}: pin {} appears twice", cell.name, pin.name));
        }
        if pin.port.is_empty() {
            return Err(format!("{}: pin {} has no port shapes", cell.name, pin.name));
        }
        let layer_name = match pin.layer {
            PinLayer::Li1 => "li1",
            PinLayer::Met1 => "met1",
            PinLayer::Nwell => "nwell",
            PinLayer::Pwell => "pwell",
        };
        let geometries = rects(&pin.port).map_err(|error| format!("{}: pin {} port {error}", cell.name, pin.name))?;

        // Only the rails abut, as in the library, and the well pins carry no SHAPE
        let rail = pin.layer == PinLayer::Met1 && pin.usage != PinUse::Signal;
        pins.push(LefPin {
            name: pin.name.clone(),
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.usage {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            shape: rail.then_some(LefPinShape::Abutment),
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries { layer_name: layer_name.into(), geometries, ..Default::default() }],
            }],
            ..Default::default()
        });
    }
    pins.sort_by(|left, right| left.name.cmp(&right.name));

    // Obstructions grouped by layer
    if let Some((layer, rect)) = cell.obstructions.iter().find(|(layer, _)| !matches!(layer, Layer::Li1 | Layer::Met1))
    {
        return Err(format!("{}: obstruction {rect:?} on {layer:?}, only li1 and met1 are written to LEF", cell.name));
    }
    let mut obs = Vec::new();
    for (layer, layer_name) in [(Layer::Li1, "li1"), (Layer::Met1, "met1")] {
        let shapes: Vec<Rect> =
            cell.obstructions.iter().filter(|(on, _)| *on == layer).map(|(_, rect)| *rect).collect();
        if shapes.is_empty() {
            continue;
        }
        let geometries = rects(&shapes).map_err(|error| format!("{}: obstruction {error}", cell.name))?;
        obs.push(LefLayerGeometries { layer_name: layer_name.into(), geometries, ..Default::default() });
    }

    let mut cell_macro = LefMacro::new(cell.name.clone());
    cell_macro.class = Some(LefMacroClass::Core { tp: None });
    cell_macro.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(origin()), orient: None });
    cell_macro.origin = Some(origin());
    cell_macro.size = Some((microns(cell.width), microns(cell.height)));
    cell_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y, LefSymmetry::R90]);
    cell_macro.site = Some(SITE.into());
    cell_macro.pins = pins;
    cell_macro.obs = obs;

    let mut library = LefLibrary::new();
    library.version = Some(LEF_VERSION.parse().map_err(|error| format!("LEF version: {error}"))?);
    library.divider_char = Some('/');
    library.bus_bit_chars = Some(('[', ']'));
    library.macros.push(cell_macro);
    Ok(library)
}

pub fn lef_text(cell: &CellLayout) -> Result<String, String> {
    let library = lef_library(cell)?;
    let written = library.to_string().map_err(|error| format!("{}: {error}", cell.name))?;

    // lef21 writes "MACRO name ;", which neither its own reader nor the LEF
    // grammar accepts, so that line loses its semicolon. Runs of blanks and
    // empty lines from the writer are dropped on the way.
    let macro_line = format!("MACRO {} ;", cell.name);
    let mut text = format!("# {}: written by pesto cell from cells/{}.spice; not to be edited\n", cell.name, cell.name);
    for line in written.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        let indent = &line[..line.len() - line.trim_start().len()];
        let mut tidy = words.join(" ");
        if tidy == macro_line {
            tidy.truncate(tidy.len() - 2);
        }
        text.push_str(indent);
        text.push_str(&tidy);
        text.push('\n');
    }
    Ok(text)
}

pub fn write_lef(cell: &CellLayout, path: &Path) -> Result<(), String> {
    let text = lef_text(cell)?;
    replace_file(path, text.as_bytes())
}

/// Reads a LEF file that must hold exactly one macro.
pub fn read_lef_macro(path: &Path) -> Result<LefMacro, String> {
    let library = LefLibrary::open(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let count = library.macros.len();
    let mut macros = library.macros.into_iter();
    match (macros.next(), count) {
        (Some(found), 1) => Ok(found),
        _ => Err(format!("{}: {count} macros, expected one", path.display())),
    }
}

// Microns to nanometres, rounded
fn nanometres(value: &LefDecimal) -> Result<i64, String> {
    let microns: f64 = value.to_string().parse().map_err(|_| format!("not a number: {value}"))?;
    Ok((microns * 1000.0).round() as i64)
}

// Nanometres to microns, printed with three decimals
fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn origin() -> LefPoint {
    LefPoint::new(microns(0), microns(0))
}

fn rects(shapes: &[Rect]) -> Result<Vec<LefGeometry>, String> {
    let mut geometries = Vec::new();
    for rect in shapes {
        if rect.width() <= 0 || rect.height() <= 0 {
            return Err(format!("{rect:?} has no area"));
        }
        let lower = LefPoint::new(microns(rect.x0), microns(rect.y0));
        let upper = LefPoint::new(microns(rect.x1), microns(rect.y1));
        geometries.push(LefGeometry::Shape(LefShape::Rect(lower, upper)));
    }
    Ok(geometries)
}

/// Met1 of the macro `name` in a LEF file between its rails: the area of the
/// union of its met1 rectangles clipped to y = 0.24 to 2.48 um, in nm2, and
/// the number of rectangles that reach into that band. Pins and
/// obstructions count alike, and a met1 shape other than a rectangle is
/// refused.
pub fn band_met1(path: &Path, name: &str) -> Result<(i64, usize), String> {
    let library = LefLibrary::open(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let found = library.macros.iter().find(|m| m.name == name).ok_or_else(|| format!("{}: no macro {name}", path.display()))?;
    let band = (tech::RAIL_MET1_HALF, tech::ROW_HEIGHT - tech::RAIL_MET1_HALF);
    let ports = found.pins.iter().flat_map(|pin| pin.ports.iter()).flat_map(|port| port.layers.iter());
    let mut clipped = Vec::new();
    for layer in ports.chain(found.obs.iter()).filter(|layer| layer.layer_name == "met1") {
        for geometry in &layer.geometries {
            let LefGeometry::Shape(LefShape::Rect(lower, upper)) = geometry else {
                return Err(format!("{}: {name}: a met1 shape that is not a rectangle", path.display()));
            };
            let (x0, y0, x1, y1) = (nanometres(&lower.x)?, nanometres(&lower.y)?, nanometres(&upper.x)?, nanometres(&upper.y)?);
            let (y0, y1) = (y0.max(band.0), y1.min(band.1));
            if y1 > y0 {
                clipped.push(Rect::new(x0, y0, x1, y1));
            }
        }
    }
    Ok((union_area(&clipped), clipped.len()))
}

/// Area covered by a set of rectangles, each point counted once.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for pair in xs.windows(2) {
        let (left, right) = (pair[0], pair[1]);
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|r| r.x0 <= left && r.x1 >= right).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut covered = 0;
        let mut reach = i64::MIN;
        for (y0, y1) in spans {
            let start = y0.max(reach);
            if y1 > start {
                covered += y1 - start;
            }
            reach = reach.max(y1);
        }
        area += covered * (right - left);
    }
    area
}
