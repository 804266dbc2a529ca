//! GDS view of a cell.

use std::ffi::OsString;
use std::path::Path;
use std::sync::atomic::{AtomicU64, Ordering};

use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsPresentation, GdsStruct, GdsTextElem, GdsUnits,
};

use crate::layout::{CellLayout, Layer, PinLayer, Rect};

/// Layer and datatype of every drawing layer, as in the sky130_fd_sc_hd GDS.
pub fn gds_layer(layer: Layer) -> (i16, i16) {
    match layer {
        Layer::Nwell => (64, 20),
        Layer::Diff => (65, 20),
        Layer::Poly => (66, 20),
        Layer::Licon => (66, 44),
        Layer::Li1 => (67, 20),
        Layer::Mcon => (67, 44),
        Layer::Met1 => (68, 20),
        Layer::Nsdm => (93, 44),
        Layer::Psdm => (94, 20),
        Layer::Hvtp => (78, 44),
        Layer::Npc => (95, 20),
        Layer::AreaSc => (81, 4),
        Layer::Boundary => (236, 0),
    }
}

/// Layer and datatype of the pin squares.
pub fn gds_pin_layer(layer: PinLayer) -> (i16, i16) {
    match layer {
        PinLayer::Li1 => (67, 16),
        PinLayer::Met1 => (68, 16),
        PinLayer::Nwell => (64, 16),
        PinLayer::Pwell => (122, 16),
    }
}

/// Layer and texttype of the pin labels. The pwell label sits on 64/59, as in
/// the standard cells, not on the pwell layer itself.
pub fn gds_label_layer(layer: PinLayer) -> (i16, i16) {
    match layer {
        PinLayer::Li1 => (67, 5),
        PinLayer::Met1 => (68, 5),
        PinLayer::Nwell => (64, 5),
        PinLayer::Pwell => (64, 59),
    }
}

// Dates are pinned to 1 January 1970 so that two runs give the same bytes
const STAMP: GdsDateTime = GdsDateTime { year: 70, month: 1, day: 1, hour: 0, minute: 0, second: 0 };

// Centred text, font 0
const CENTRED: GdsPresentation = GdsPresentation(0, 5);

pub fn gds_library(cell: &CellLayout) -> Result<GdsLibrary, String> {
    check_name("cell", &cell.name)?;

    let mut structure = GdsStruct::new(cell.name.clone());
    for (layer, rect) in &cell.shapes {
        structure.elems.push(
            boundary(gds_layer(*layer), rect).map_err(|error| format!("{}: {layer:?} shape {error}", cell.name))?,
        );
    }

    for pin in &cell.pins {
        check_name("pin", &pin.name)?;
        let (label_layer, label_type) = gds_label_layer(pin.layer);
        for mark in &pin.marks {
            let square = boundary(gds_pin_layer(pin.layer), mark)
                .map_err(|error| format!("{}: pin {} mark {error}", cell.name, pin.name))?;
            structure.elems.push(square);

            let text = GdsTextElem {
                string: pin.name.clone(),
                layer: label_layer,
                texttype: label_type,
                xy: GdsPoint::new(centre(mark.x0, mark.x1), centre(mark.y0, mark.y1)),
                presentation: Some(CENTRED),
                ..Default::default()
            };
            structure.elems.push(GdsElement::GdsTextElem(text));
        }
    }

    let mut library = GdsLibrary::new(cell.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library.set_all_dates(STAMP);
    Ok(library)
}

pub fn write_gds(cell: &CellLayout, path: &Path) -> Result<(), String> {
    let library = gds_library(cell)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| format!("{}: {error}", path.display()))?;
    replace_file(path, &bytes)
}

fn boundary((layer, datatype): (i16, i16), rect: &Rect) -> Result<GdsElement, String> {
    if rect.width() <= 0 || rect.height() <= 0 {
        return Err(format!("{rect:?} has no area"));
    }
    let coordinate =
        |value: i64| i32::try_from(value).map_err(|_| format!("{rect:?} does not fit in 32-bit GDS coordinates"));
    let (x0, y0, x1, y1) = (coordinate(rect.x0)?, coordinate(rect.y0)?, coordinate(rect.x1)?, coordinate(rect.y1)?);
    let xy = GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]);
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

// Both ends already fit in i32, so their midpoint does too
fn centre(low: i64, high: i64) -> i32 {
    (low + high).div_euclid(2) as i32
}

/// Cell and pin names are written unquoted, so they must be printable ASCII
/// without spaces.
pub(crate) fn check_name(what: &str, name: &str) -> Result<(), String> {
    if name.is_empty() {
        return Err(format!("{what} name is empty"));
    }
    if !name.chars().all(|character| character.is_ascii_graphic()) {
        return Err(format!("{what} name {name:?} must be printable ASCII without spaces"));
    }
    Ok(())
}

static TEMP_COUNT: AtomicU64 = AtomicU64::new(0);

/// Writes a sibling temporary file and renames it over `path`. A failed write
/// leaves any earlier file in place, and readers never see half a view.
pub(crate) fn replace_file(path: &Path, bytes: &[u8]) -> Result<(), String> {
    let Some(name) = path.file_name() else {
        return Err(format!("{}: not a file path", path.display()));
    };
    let mut temp_name = OsString::from(".");
    temp_name.push(name);
    temp_name.push(format!(".{}.{}.tmp", std::process::id(), TEMP_COUNT.fetch_add(1, Ordering::Relaxed)));
    let temp = path.with_file_name(temp_name);

    if let Err(error) = std::fs::write(&temp, bytes) {
        let _ = std::fs::remove_file(&temp);
        return Err(format!("{}: {error}", path.display()));
    }
    if let Err(error) = std::fs::rename(&temp, path) {
        let _ = std::fs::remove_file(&temp);
        return Err(format!("{}: {error}", path.display()));
    }
    Ok(())
}
