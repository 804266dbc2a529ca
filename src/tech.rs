//! SKY130 rules and the row template, in nanometres.
//!
//! Rule names follow the SkyWater SKY130 periphery design rules.

// Row template, read off sky130_fd_sc_hd
pub const ROW_HEIGHT: i64 = 2720;
pub const SITE_WIDTH: i64 = 460;
pub const HALF_SITE: i64 = 230;
pub const RAIL_MET1_HALF: i64 = 240;
pub const RAIL_LI1_HALF: i64 = 85;
pub const NWELL_Y: (i64, i64) = (1305, 2910);
pub const NWELL_OVERHANG: i64 = 190;
pub const NSDM_Y: (i64, i64) = (-190, 1015);
pub const PSDM_Y: (i64, i64) = (1355, 2910);
pub const HVTP_Y: (i64, i64) = (1250, 2720);
pub const NPC_Y: (i64, i64) = (975, 1345);
pub const NDIFF_Y: (i64, i64) = (235, 885);
pub const PDIFF_Y: (i64, i64) = (1485, 2485);

/// Rows of the routing grid, on the kit's li1 pin grid (y = 170 + 340 j).
pub const ROWS: [i64; 6] = [510, 850, 1190, 1530, 1870, 2210];
pub const CHANNEL_ROW: usize = 2;
pub const NMOS_ROWS: [usize; 2] = [0, 1];
pub const PMOS_ROWS: [usize; 3] = [5, 4, 3];

/// Centres of the licons over each diffusion, from the rail inwards.
pub const NMOS_LICON_Y: [i64; 2] = [420, 760];
pub const PMOS_LICON_Y: [i64; 3] = [2290, 1950, 1610];
pub const POLY_LICON_Y: i64 = 1160;
/// Poly contact rows beside narrow devices: the low one over nmos of
/// 0.42 um, the high one under pmos up to 0.79 um (licon.14 from both).
pub const POLY_LICON_LOW_Y: i64 = 930;
pub const POLY_LICON_HIGH_Y: i64 = 1420;

// Diffusion
pub const DIFFTAP_1_WIDTH: i64 = 150;
pub const DIFFTAP_2_GATE_WIDTH: i64 = 420;
pub const DIFFTAP_3_SPACE: i64 = 270;

// Poly
pub const POLY_1A_WIDTH: i64 = 150;
pub const POLY_2_SPACE: i64 = 210;
pub const POLY_4_DIFF_SPACE: i64 = 75;
pub const POLY_7_DIFF_EXTENSION: i64 = 250;
pub const POLY_8_ENDCAP: i64 = 130;

// Local interconnect contact
pub const LICON_1_SIZE: i64 = 170;
pub const LICON_2_SPACE: i64 = 170;
pub const LICON_5A_DIFF_ENCLOSURE: i64 = 40;
pub const LICON_5C_DIFF_ENCLOSURE: i64 = 60;
pub const LICON_8_POLY_ENCLOSURE: i64 = 50;
pub const LICON_8A_POLY_ENCLOSURE: i64 = 80;
pub const LICON_9_PSDM_SPACE: i64 = 110;
pub const LICON_11_GATE_SPACE: i64 = 55;
pub const LICON_14_DIFF_SPACE: i64 = 190;
pub const LICON_15_NPC_ENCLOSURE: i64 = 100;

// Local interconnect
pub const LI_1_WIDTH: i64 = 170;
pub const LI_3_SPACE: i64 = 170;
pub const LI_5_ENCLOSURE: i64 = 80;
pub const LI_6_AREA: i64 = 56_100;

// Metal contact and metal 1
pub const CT_1_SIZE: i64 = 170;
pub const CT_2_SPACE: i64 = 190;
pub const M1_1_WIDTH: i64 = 140;
pub const M1_2_SPACE: i64 = 140;
pub const M1_4_ENCLOSURE: i64 = 30;
pub const M1_5_ENCLOSURE: i64 = 60;
pub const M1_6_AREA: i64 = 83_000;

// Implants and wells
pub const NSD_5A_DIFF_ENCLOSURE: i64 = 125;
pub const PSD_1_WIDTH: i64 = 380;
pub const PSD_2_SPACE: i64 = 380;
pub const PSD_5A_DIFF_ENCLOSURE: i64 = 125;
pub const NWELL_5_PDIFF_ENCLOSURE: i64 = 180;
pub const HVTP_1_WIDTH: i64 = 380;
pub const HVTP_2_SPACE: i64 = 380;
pub const HVTP_3_GATE_ENCLOSURE: i64 = 180;
pub const HVTP_4_GATE_SPACE: i64 = 180;

/// A cell that cuts hvtp keeps it across the full width for hvtp.1's width
/// below the top edge, where the flipped row above continues it (design
/// review C2). A standard-threshold pfet stands hvtp.4 below that strip.
pub const HVTP_STRIP: i64 = HVTP_1_WIDTH;
pub const LOWERED_PDIFF_TOP: i64 = ROW_HEIGHT - HVTP_STRIP - HVTP_4_GATE_SPACE;

/// Manufacturing grid.
pub const GRID: i64 = 5;

/// Half of each spacing rule, kept clear of a cell side so that any
/// neighbour that keeps its own half abuts cleanly.
pub fn side_clearance(layer: crate::layout::Layer) -> i64 {
    use crate::layout::Layer::*;
    match layer {
        Diff => DIFFTAP_3_SPACE / 2,
        Poly => POLY_2_SPACE / 2,
        Li1 => LI_3_SPACE / 2,
        Met1 => M1_2_SPACE / 2,
        Licon => LICON_2_SPACE / 2,
        Mcon => CT_2_SPACE / 2,
        _ => 0,
    }
}

/// Minimum spacing of a routing layer.
pub fn min_space(layer: crate::layout::Layer) -> i64 {
    use crate::layout::Layer::*;
    match layer {
        Poly => POLY_2_SPACE,
        Li1 => LI_3_SPACE,
        Met1 => M1_2_SPACE,
        Mcon => CT_2_SPACE,
        Licon => LICON_2_SPACE,
        _ => 0,
    }
}

/// x of half-column `h`; even columns hold diffusion contacts, odd ones gates and pins.
pub fn column_x(h: i64) -> i64 {
    h * HALF_SITE
}

/// The kit's combined device models, which load several times faster in ngspice than libs.tech/ngspice.
pub const KIT_MODELS: &str = "sky130A/libs.tech/combined/sky130.lib.spice";

pub fn kit_models() -> Result<std::path::PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let path = std::path::Path::new(&root).join(KIT_MODELS);
    if !path.is_file() {
        return Err(format!("{}: no such file", path.display()));
    }
    Ok(path)
}
