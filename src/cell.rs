//! `pesto cell`: schematic to placement, routing, drawing and views.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::layout::{CellLayout, Direction};
use crate::place::{self, Placement};
use crate::route;
use crate::schematic::{self, Schematic};
use crate::{draw, function, gds, lef};

/// Placements tried at each width before the cell is widened.
pub const ATTEMPTS: usize = 12;

pub struct Options {
    pub place: place::Options,
    pub route: route::Options,
}

impl Default for Options {
    fn default() -> Options {
        Options { place: place::Options::default(), route: route::Options::default() }
    }
}

/// Directions of a cell's signal ports, from the inputs and outputs of its
/// Verilog model. A data pin on a pass diffusion is an input there, which no
/// rule on the schematic can tell.
pub fn verilog_directions(text: &str) -> Result<BTreeMap<String, Direction>, String> {
    let model = function::read_model(text)?;
    let inputs = model.inputs.into_iter().map(|name| (name, Direction::Input));
    let outputs = model.outputs.into_iter().map(|(name, _)| (name, Direction::Output));
    Ok(inputs.chain(outputs).collect())
}

/// Ports in schematic order with their directions; supplies are inout.
pub fn ports(schematic: &Schematic, directions: &BTreeMap<String, Direction>) -> Result<Vec<(String, Direction)>, String> {
    let mut list = Vec::new();
    for port in &schematic.ports {
        let direction = if ["VPWR", "VGND", "VPB", "VNB"].contains(&port.as_str()) {
            Direction::Inout
        } else {
            *directions.get(port).ok_or_else(|| format!("{}: port {port} has no direction in the Verilog model", schematic.name))?
        };
        list.push((port.clone(), direction));
    }
    if let Some(extra) = directions.keys().find(|name| !schematic.ports.contains(name)) {
        return Err(format!("{}: the Verilog model has a port {extra} that the schematic lacks", schematic.name));
    }
    Ok(list)
}

/// Places, routes and draws a cell in the fewest sites that route. A
/// placement the router refuses for a crowded gate teaches the placement to
/// keep that pair apart; the search stops a few sites past the first width
/// that has a placement.
pub fn generate(
    schematic: &Schematic,
    directions: &BTreeMap<String, Direction>,
    options: &Options,
) -> Result<(Placement, CellLayout), String> {
    let name = &schematic.name;
    let transistors = place::transistors(schematic);
    draw::drawable(&transistors).map_err(|e| format!("{name}: {e}"))?;
    let ports = ports(schematic, directions)?;
    let port_names: Vec<String> = ports.iter().map(|p| p.0.clone()).collect();
    let mut place_options = options.place.clone();
    let mut sites = place::least_sites(&transistors, &port_names);
    let mut first_width: Option<i64> = None;
    let mut tried = 0;
    let mut gave_up = 0;
    let mut seen = std::collections::BTreeSet::new();
    loop {
        let limit = first_width.map_or(place_options.max_sites, |w| (w + place_options.margin).min(place_options.max_sites));
        let bounded = place::Options { max_sites: limit, ..place_options.clone() };
        let placements = place::place_from(name, &transistors, &port_names, sites, ATTEMPTS, &bounded).map_err(|e| {
            format!("{e}; the router found none of {tried} placements routable and gave up on {gave_up}")
        })?;
        let width = placements[0].sites;
        first_width.get_or_insert(width);
        let mut learned = false;
        for placement in placements {
            let key: Vec<(usize, i64)> = placement.placed.iter().map(|p| (p.transistor, p.column)).collect();
            if !seen.insert((placement.sites, key)) {
                continue;
            }
            tried += 1;
            let problem = route::problem(name, &placement, &port_names).map_err(|e| e.to_string())?;
            // A placement the solver gives up on is passed over like an unroutable one
            match route::route(&problem, &options.route) {
                Ok(Ok(routing)) => {
                    let layout = draw::draw(name, &placement, &routing, &ports)?;
                    return Ok((placement, layout));
                }
                Ok(Err(route::Refusal::Crowded(n, p, offset))) => {
                    if !place_options.refused.contains(&(n, p, offset)) {
                        place_options.refused.push((n, p, offset));
                        learned = true;
                    }
                }
                Ok(Err(route::Refusal::Proved)) => {}
                Err(error) if error.group == "limit" => gave_up += 1,
                Err(error) => return Err(error.to_string()),
            }
        }
        // What was learned may open this width again; otherwise widen
        sites = if learned { width } else { width + 1 };
    }
}

/// Reads cells/NAME.spice and cells/NAME.v and writes build/gds/NAME.gds and
/// build/lef/NAME.lef.
/// Returns the two paths and the cell's width in sites.
pub fn build(name: &str, root: &Path) -> Result<(PathBuf, PathBuf, i64), String> {
    let path = root.join("cells").join(format!("{name}.spice"));
    let schematic = schematic::read(&path.to_string_lossy(), &schematic::Limits::default()).map_err(|e| e.to_string())?;
    if schematic.name != name {
        return Err(format!("{}: the subcircuit is named {}", path.display(), schematic.name));
    }
    let model = root.join("cells").join(format!("{name}.v"));
    let text = std::fs::read_to_string(&model).map_err(|e| format!("{}: {e}", model.display()))?;
    let directions = verilog_directions(&text).map_err(|e| format!("{}: {e}", model.display()))?;
    let (placement, layout) = generate(&schematic, &directions, &Options::default())?;
    let gds_path = root.join("build/gds").join(format!("{name}.gds"));
    let lef_path = root.join("build/lef").join(format!("{name}.lef"));
    for folder in [gds_path.parent().unwrap(), lef_path.parent().unwrap()] {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    gds::write_gds(&layout, &gds_path)?;
    lef::write_lef(&layout, &lef_path)?;
    Ok((gds_path, lef_path, placement.sites))
}
