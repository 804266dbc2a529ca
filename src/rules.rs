//! Rules that signoff's decks leave out, held on the drawn GDS.
//!
//! licon.9 keeps a poly licon 0.11 um from psdm. The kit's KLayout deck has
//! no such rule, and Magic checks only 0.235 um from a poly licon to P
//! diffusion, so a contact over the pmos row would pass signoff inside psdm.
//! psd.5a, psdm's 0.125 um enclosure of P diffusion, is held beside it,
//! since the notches that keep licon.9 cut psdm back near the pmos.

use std::path::Path;

use gds21::{GdsElement, GdsLibrary};

use crate::gds::gds_layer;
use crate::layout::{Layer, Rect};
use crate::tech;

/// The drawing shapes of a GDS cell on the layers the rules read. Every
/// boundary on them must be a rectangle, as the generator draws them.
pub fn read_shapes(path: &Path) -> Result<Vec<(Layer, Rect)>, String> {
    let library = GdsLibrary::open(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let [structure] = library.structs.as_slice() else {
        return Err(format!("{}: {} cells, where one was expected", path.display(), library.structs.len()));
    };
    let layers = [Layer::Diff, Layer::Poly, Layer::Licon, Layer::Psdm, Layer::Nwell];
    let mut shapes = Vec::new();
    for element in &structure.elems {
        let GdsElement::GdsBoundary(shape) = element else { continue };
        let Some(&layer) = layers.iter().find(|l| gds_layer(**l) == (shape.layer, shape.datatype)) else { continue };
        let xs: Vec<i64> = shape.xy.iter().map(|p| p.x as i64).collect();
        let ys: Vec<i64> = shape.xy.iter().map(|p| p.y as i64).collect();
        let rect = Rect::new(*xs.iter().min().unwrap_or(&0), *ys.iter().min().unwrap_or(&0), *xs.iter().max().unwrap_or(&0), *ys.iter().max().unwrap_or(&0));
        let corners = shape.xy.iter().all(|p| (p.x as i64 == rect.x0 || p.x as i64 == rect.x1) && (p.y as i64 == rect.y0 || p.y as i64 == rect.y1));
        if shape.xy.len() != 5 || shape.xy.first() != shape.xy.last() || !corners || rect.width() == 0 || rect.height() == 0 {
            return Err(format!("{}: a {layer:?} boundary is not a rectangle: {:?}", path.display(), shape.xy));
        }
        shapes.push((layer, rect));
    }
    Ok(shapes)
}

/// Whether `area` lies inside the union of `cover`: every slab between the
/// x edges of the shapes is covered from its bottom to its top.
fn covered(area: &Rect, cover: &[Rect]) -> bool {
    let mut edges: Vec<i64> = vec![area.x0, area.x1];
    edges.extend(cover.iter().flat_map(|r| [r.x0, r.x1]).filter(|x| *x > area.x0 && *x < area.x1));
    edges.sort();
    edges.dedup();
    edges.windows(2).all(|pair| {
        let mut spans: Vec<(i64, i64)> =
            cover.iter().filter(|r| r.x0 <= pair[0] && r.x1 >= pair[1]).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut reach = area.y0;
        for (y0, y1) in spans {
            if y0 > reach {
                break;
            }
            reach = reach.max(y1);
        }
        reach >= area.y1
    })
}

/// Breaks of licon.9 and psd.5a in a cell's shapes, one line each; empty
/// when both hold. A poly licon is a licon over poly; P diffusion is
/// diffusion in the n-well.
pub fn licon9_psd5a(shapes: &[(Layer, Rect)]) -> Vec<String> {
    let on = |layer: Layer| -> Vec<Rect> { shapes.iter().filter(|s| s.0 == layer).map(|s| s.1).collect() };
    let (poly, psdm, nwell) = (on(Layer::Poly), on(Layer::Psdm), on(Layer::Nwell));
    let mut breaks = Vec::new();
    for licon in on(Layer::Licon).iter().filter(|l| poly.iter().any(|p| p.overlaps(l))) {
        if let Some(near) = psdm.iter().map(|p| licon.distance(p)).reduce(f64::min) {
            if near < tech::LICON_9_PSDM_SPACE as f64 {
                breaks.push(format!("licon.9: poly licon {licon:?} is {near:.0} nm from psdm"));
            }
        }
    }
    for diff in on(Layer::Diff).iter().filter(|d| nwell.iter().any(|n| n.overlaps(d))) {
        if !covered(&diff.grown(tech::PSD_5A_DIFF_ENCLOSURE), &psdm) {
            breaks.push(format!("psd.5a: P diffusion {diff:?} is not enclosed by psdm by {} nm", tech::PSD_5A_DIFF_ENCLOSURE));
        }
    }
    breaks
}
