//! Turns a placement and its routing into the shapes of a row cell.

use std::collections::BTreeMap;

use crate::layout::{CellLayout, Direction, Layer, Pin, PinLayer, PinUse, Rect};
use crate::place::Placement;
use crate::route::{self, AtomKind, Routing};
use crate::schematic::Kind;
use crate::tech::{self, column_x};

/// Refuses devices the row template cannot draw yet.
pub fn drawable(transistors: &[crate::place::Transistor]) -> Result<(), String> {
    if let Some(lvt) = transistors.iter().find(|t| t.model.ends_with("_lvt")) {
        return Err(format!("{}: {} needs an lvtn layer, which the row template does not draw yet", lvt.name, lvt.model));
    }
    let room = tech::LOWERED_PDIFF_TOP - tech::PDIFF_Y.0;
    if let Some(wide) = transistors.iter().find(|t| t.lowered && t.width > room) {
        return Err(format!(
            "{}: a standard-threshold pfet among hvt ones is at most {} nm wide, below the hvtp strip, not {} nm",
            wide.name, room, wide.width
        ));
    }
    Ok(())
}

/// Cells with hvt pfets carry the hvtp band.
pub fn hvt_band(placement: &Placement) -> bool {
    placement.transistors.iter().any(|t| t.kind == Kind::Pmos && t.model.ends_with("_hvt"))
}

/// The hvtp of a cell: the full band, or the band less one cut over its
/// lowered pfets. The cut runs from the band's lower edge up to the strip
/// kept below the top edge, covers the lowered diffusions, keeps hvtp.1's
/// width from both sides and holds every gate hvtp.3 or hvtp.4 from its edge.
pub fn hvtp(placement: &Placement) -> Result<Vec<Rect>, String> {
    if !hvt_band(placement) {
        return Ok(Vec::new());
    }
    let width = placement.width();
    let (y0, y1) = tech::HVTP_Y;
    let diffusions = placement.diffusions();
    let lowered: Vec<usize> =
        (0..placement.placed.len()).filter(|&i| placement.transistors[placement.placed[i].transistor].lowered).collect();
    if lowered.is_empty() {
        return Ok(vec![Rect::new(0, y0, width, y1)]);
    }
    let x0 = lowered.iter().map(|&i| diffusions[i].x0).min().unwrap().max(tech::HVTP_1_WIDTH);
    let x1 = lowered.iter().map(|&i| diffusions[i].x1).max().unwrap().min(width - tech::HVTP_1_WIDTH);
    if x1 - x0 < tech::HVTP_2_SPACE {
        return Err(format!("the hvtp cut from {x0} to {x1} nm is narrower than hvtp.2's {} nm", tech::HVTP_2_SPACE));
    }
    for placed in &placement.placed {
        let t = &placement.transistors[placed.transistor];
        if t.kind != Kind::Pmos {
            continue;
        }
        let (left, right) = (column_x(placed.column) - t.length / 2, column_x(placed.column) + t.length / 2);
        let clear = if t.lowered {
            left - x0 >= tech::HVTP_4_GATE_SPACE && x1 - right >= tech::HVTP_4_GATE_SPACE
        } else {
            right + tech::HVTP_3_GATE_ENCLOSURE <= x0 || left >= x1 + tech::HVTP_3_GATE_ENCLOSURE
        };
        if !clear {
            return Err(format!("{}: its gate is too close to the hvtp cut from {x0} to {x1} nm", t.name));
        }
    }
    let strip = y1 - tech::HVTP_STRIP;
    Ok(vec![Rect::new(0, y0, x0, y1), Rect::new(x1, y0, width, y1), Rect::new(x0, strip, x1, y1)])
}

/// psdm: the full-width band less a notch around each poly licon within
/// licon.9's spacing of it, and less the psdm between two notches closer
/// than psdm's spacing. Every notch starts at the band's lower edge, so the
/// band is drawn as slabs, each from the highest cut over it to the top.
pub fn psdm(width: i64, licons: &[Rect]) -> Vec<Rect> {
    let notches: Vec<Rect> = licons.iter().filter_map(route::psdm_notch).collect();
    let mut cuts = notches.clone();
    for (k, a) in notches.iter().enumerate() {
        for b in &notches[k + 1..] {
            cuts.extend(route::psdm_fill(a, b));
        }
    }
    let (y0, y1) = tech::PSDM_Y;
    let mut edges: Vec<i64> = vec![0, width];
    for cut in &cuts {
        edges.push(cut.x0.clamp(0, width));
        edges.push(cut.x1.clamp(0, width));
    }
    edges.sort();
    edges.dedup();
    let mut slabs: Vec<Rect> = Vec::new();
    for pair in edges.windows(2) {
        let (x0, x1) = (pair[0], pair[1]);
        let bottom = cuts.iter().filter(|c| c.x0 < x1 && c.x1 > x0).map(|c| c.y1).fold(y0, i64::max);
        match slabs.last_mut() {
            Some(last) if last.y0 == bottom && last.x1 == x0 => last.x1 = x1,
            _ => slabs.push(Rect::new(x0, bottom, x1, y1)),
        }
    }
    slabs
}

pub fn draw(
    name: &str,
    placement: &Placement,
    routing: &Routing,
    ports: &[(String, Direction)],
) -> Result<CellLayout, String> {
    let width = placement.width();
    let height = tech::ROW_HEIGHT;
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();

    // Outline, wells and implants
    let outline = Rect::new(0, 0, width, height);
    shapes.push((Layer::Boundary, outline));
    shapes.push((Layer::AreaSc, outline));
    shapes.push((Layer::Nwell, Rect::new(-tech::NWELL_OVERHANG, tech::NWELL_Y.0, width + tech::NWELL_OVERHANG, tech::NWELL_Y.1)));
    shapes.push((Layer::Nsdm, Rect::new(0, tech::NSDM_Y.0, width, tech::NSDM_Y.1)));
    let licons: Vec<Rect> = routing.pads.iter().map(|p| route::pad_licon_rect(p.column, p.row)).collect();
    for rect in psdm(width, &licons) {
        shapes.push((Layer::Psdm, rect));
    }
    for rect in hvtp(placement)? {
        shapes.push((Layer::Hvtp, rect));
    }
    // npc: the channel band under the middle pad row, widened around each
    // low and high pad by licon.15's enclosure
    if !routing.pads.is_empty() {
        shapes.push((Layer::Npc, Rect::new(0, tech::NPC_Y.0, width, tech::NPC_Y.1)));
        for pad in routing.pads.iter().filter(|p| p.row != route::PadRow::Mid) {
            let side = tech::LICON_1_SIZE + 2 * tech::LICON_15_NPC_ENCLOSURE;
            shapes.push((Layer::Npc, Rect::centred(column_x(pad.column), pad.row.y(), side, side)));
        }
    }

    // Diffusion, stepping where neighbours differ in width
    for rect in placement.diffusions() {
        shapes.push((Layer::Diff, rect));
    }

    // Poly: stripes, necks, rises, jogs, bridges and pads, with the pads' licons
    for (atom, _) in &routing.wires {
        match atom.kind {
            AtomKind::Stripe(..) | AtomKind::Rise(..) | AtomKind::Jog(..) | AtomKind::Bridge(..) | AtomKind::PadPoly(..) => {
                shapes.push((Layer::Poly, atom.rect))
            }
            AtomKind::PadLicon(..) => shapes.push((Layer::Licon, atom.rect)),
            _ => {}
        }
    }

    // Diffusion licons
    for &(column, y) in &routing.diffusion_licons {
        shapes.push((Layer::Licon, Rect::centred(column_x(column), y, tech::LICON_1_SIZE, tech::LICON_1_SIZE)));
    }

    // Wires by net
    let mut metal: BTreeMap<usize, Vec<(Layer, Rect)>> = BTreeMap::new();
    for (atom, net) in &routing.wires {
        match atom.layer {
            Layer::Li1 | Layer::Met1 => metal.entry(*net).or_default().push((atom.layer, atom.rect)),
            Layer::Mcon => shapes.push((Layer::Mcon, atom.rect)),
            _ => {}
        }
    }

    // Pins and obstructions
    let mut pins = Vec::new();
    let mut obstructions = Vec::new();
    let port_net = |port: &str| routing.nets.iter().position(|n| n == port);
    let mut pin_nets = Vec::new();
    for (port, direction) in ports {
        match port.as_str() {
            "VPWR" | "VGND" => {
                let top = port == "VPWR";
                let y = if top { height } else { 0 };
                let rail = Rect::new(0, y - tech::RAIL_MET1_HALF, width, y + tech::RAIL_MET1_HALF);
                pins.push(Pin {
                    name: port.clone(),
                    direction: Direction::Inout,
                    usage: if top { PinUse::Power } else { PinUse::Ground },
                    layer: PinLayer::Met1,
                    marks: vec![Rect::centred(tech::HALF_SITE, y, tech::LI_1_WIDTH, tech::LI_1_WIDTH)],
                    port: vec![rail],
                });
                if let Some(net) = port_net(port) {
                    pin_nets.push(net);
                }
            }
            "VPB" => pins.push(Pin {
                name: port.clone(),
                direction: Direction::Inout,
                usage: PinUse::Power,
                layer: PinLayer::Nwell,
                marks: vec![Rect::centred(tech::HALF_SITE, height, tech::LI_1_WIDTH, tech::LI_1_WIDTH)],
                port: vec![Rect::new(-tech::NWELL_OVERHANG, tech::NWELL_Y.0, width + tech::NWELL_OVERHANG, tech::NWELL_Y.1)],
            }),
            "VNB" => pins.push(Pin {
                name: port.clone(),
                direction: Direction::Inout,
                usage: PinUse::Ground,
                layer: PinLayer::Pwell,
                marks: vec![Rect::centred(tech::HALF_SITE, 0, tech::LI_1_WIDTH, tech::LI_1_WIDTH)],
                port: vec![Rect::centred(tech::HALF_SITE, 0, tech::LI_1_WIDTH, tech::LI_1_WIDTH)],
            }),
            _ => {
                let net = port_net(port).ok_or_else(|| format!("port {port} has no net"))?;
                let &(_, column, row) =
                    routing.pins.iter().find(|p| p.0 == net).ok_or_else(|| format!("port {port} has no pin"))?;
                let mark = Rect::centred(column_x(column), tech::ROWS[row], tech::LI_1_WIDTH, tech::LI_1_WIDTH);
                let li1: Vec<Rect> =
                    metal.get(&net).map(|m| m.iter().filter(|s| s.0 == Layer::Li1).map(|s| s.1).collect()).unwrap_or_default();
                pins.push(Pin {
                    name: port.clone(),
                    direction: *direction,
                    usage: PinUse::Signal,
                    layer: PinLayer::Li1,
                    marks: vec![mark],
                    port: li1,
                });
                pin_nets.push(net);
            }
        }
    }
    for (net, pieces) in &metal {
        for &(layer, rect) in pieces {
            shapes.push((layer, rect));
            let signal_pin = layer == Layer::Li1 && pin_nets.contains(net) && !is_supply(&routing.nets[*net]);
            let rail_met1 = layer == Layer::Met1 && is_supply(&routing.nets[*net]) && is_rail(&rect, width);
            if !signal_pin && !rail_met1 {
                obstructions.push((layer, rect));
            }
        }
    }
    obstructions.sort();
    obstructions.dedup();

    Ok(CellLayout { name: name.to_string(), width, height, shapes, pins, obstructions })
}

fn is_supply(net: &str) -> bool {
    net == "VPWR" || net == "VGND"
}

fn is_rail(rect: &Rect, width: i64) -> bool {
    rect.x0 == 0 && rect.x1 == width && rect.height() == 2 * tech::RAIL_MET1_HALF
}
