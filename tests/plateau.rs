// Hand calculation of pesto_mux4i_1's weak-1 plateau at ss against the restorer testbench

use std::path::{Path, PathBuf};
use std::process::Command;

mod bins;
use bins::Bin;

const CELL: &str = "pesto_mux4i_1";
const DECK: &str = "benches/restorer.sp";

/// The testbench reads X 1 ns after the edge, where the pass device is already subthreshold
/// and X sits above VDD - Vth. Halving or doubling the threshold moves the hand figure by
/// about 0.35 V or more, so 150 mV still catches a factor of 2.
const TOLERANCE: f64 = 0.15;

/// Body-effect parameters of one bin, each binned as P + PL/Leff + PW/Weff + PP/(Leff Weff)
/// with lengths in metres (binunit = 2).
#[derive(Clone, Copy, Debug)]
struct Binned {
    value: f64,
    length: f64,
    width: f64,
    product: f64,
}

impl Binned {
    fn at(&self, length: f64, width: f64) -> f64 {
        self.value + self.length / length + self.width / width + self.product / (length * width)
    }
}

#[derive(Debug)]
struct Card {
    bin: Bin,
    vth0: Binned,
    k1: Binned,
    k2: Binned,
    kt1: Binned,
    kt2: Binned,
    /// Channel doping, cm^-3
    ndep: f64,
    /// Nominal temperature, C
    tnom: f64,
    /// Length and width reductions at the typical corner, m
    lint: f64,
    wint: f64,
}

// From nshort_model.40 of the kit's combined models (continuous/models_fet.spice), which every
// corner shares. A device of another size must get its own card.
const CARDS: [Card; 1] = [Card {
    bin: Bin { model: "sky130_fd_pr__nfet_01v8", name: "nshort_model.40", length: (0.15, 0.18), width: (0.55, 1.0) },
    vth0: Binned { value: 0.561743750427059, length: -6.829505333166525e-9, width: 2.611590056024244e-8, product: -7.455921813358589e-15 },
    k1: Binned { value: 1.568401017801568, length: -8.34172090467785e-8, width: -6.324156109411386e-7, product: 7.977037550167143e-14 },
    k2: Binned { value: -0.35166619774707, length: 2.88253502822903e-8, width: 1.957714549516151e-7, product: -2.533428792655407e-14 },
    kt1: Binned { value: -0.361516179704722, length: 2.056734033601708e-8, width: 3.487060609037792e-8, product: -7.112596013436501e-15 },
    kt2: Binned { value: -0.016880072219241, length: -1.51348906025779e-9, width: -1.147430032283757e-8, product: 1.44732234552144e-15 },
    ndep: 1.7e17,
    tnom: 30.0,
    lint: 1.1932e-8,
    wint: 2.1859e-8,
}];

/// What a process corner moves in the nfet_01v8 card: the threshold shift sw_vth0 that the
/// model's delvto scales by size, and the poly and active CD shifts in lint and wint.
#[derive(Debug)]
struct Corner {
    process: &'static str,
    vdd: f64,
    temperature: f64,
    vth0_shift: f64,
    poly_cd: f64,
    active_cd: f64,
}

// continuous/parameters_fet_ss.spice with corner_factor = 1
const SS: Corner = Corner { process: "ss", vdd: 1.6, temperature: 100.0, vth0_shift: 0.015, poly_cd: 5.5e-9, active_cd: 2.25e-8 };

// Pass device of the MUX4, um
const PASS_LENGTH: f64 = 0.15;
const PASS_WIDTH: f64 = 0.65;

/// The card of `model` whose bin holds a drawn length and width in um.
fn card(model: &str, length: f64, width: f64) -> Result<&'static Card, String> {
    bins::find(&CARDS, |card| &card.bin, model, length, width)
}

/// Threshold of an nfet_01v8 at a source-to-body voltage, by the long-channel body effect of
/// BSIM4:
///
/// Vth = VTH0 + DELVTO + K1 (sqrt(PHIs + Vsb) - sqrt(PHIs)) - K2 Vsb + (KT1 - KT2 Vsb) (T / TNOM - 1)
///
/// with PHIs = 0.4 + Vtm0 ln(NDEP / ni) at TNOM. It leaves out the LPE0 and LPEB pocket terms,
/// K3, the narrow-width and short-channel terms and DIBL.
fn threshold(card: &Card, corner: &Corner, length: f64, width: f64, source_body: f64) -> Result<f64, String> {
    let leff = length * 1e-6 - 2.0 * (card.lint - corner.poly_cd);
    let weff = width * 1e-6 - 2.0 * (card.wint + corner.active_cd);

    // The kit's subcircuit scales sw_vth0 by size, with l and w in um.
    let delvto = corner.vth0_shift
        * (0.008 * 8.0 / length + 0.992)
        * (0.035 * 7.0 / width + 0.965)
        * (0.001 * 56.0 / (width * length) + 0.999);

    // Surface potential as BSIM4 takes it, from the intrinsic density at TNOM
    let tnom = card.tnom + 273.15;
    let vtm0 = 1.380649e-23 * tnom / 1.602176634e-19;
    let gap = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0);
    let intrinsic = 1.45e10 * (tnom / 300.15).powf(1.5) * (21.5565981 - gap / (2.0 * vtm0)).exp();
    let phi = 0.4 + vtm0 * (card.ndep / intrinsic).ln();
    if phi + source_body <= 0.0 {
        return Err(format!("Vsb = {source_body} V forward-biases the source past the surface potential {phi} V"));
    }

    let body = card.k1.at(leff, weff) * ((phi + source_body).sqrt() - phi.sqrt()) - card.k2.at(leff, weff) * source_body;
    let heat = (card.kt1.at(leff, weff) - card.kt2.at(leff, weff) * source_body) * ((corner.temperature + 273.15) / tnom - 1.0);
    Ok(card.vth0.at(leff, weff) + delvto + body + heat)
}

/// Solves VX = VDD - scale Vth(Vsb = VX) by fixed-point iteration from VX = 0.
fn plateau(vdd: f64, scale: f64, threshold: impl Fn(f64) -> Result<f64, String>) -> Result<f64, String> {
    let mut level = 0.0;
    for _ in 0..200 {
        let next = vdd - scale * threshold(level)?;
        if !(0.0..=vdd).contains(&next) {
            return Err(format!("the iteration left the rails at {next} V"));
        }
        if (next - level).abs() < 1e-9 {
            return Ok(next);
        }
        level = next;
    }
    Err(format!("no plateau within 200 steps, last {level} V"))
}

/// The one value echoed as `name = number`.
fn figure(output: &str, name: &str) -> Result<f64, String> {
    let mut found = None;
    for line in output.lines() {
        let Some(rest) = line.strip_prefix(name).and_then(|rest| rest.strip_prefix(" = ")) else { continue };
        let value = rest
            .trim()
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or(format!("{name} is unreadable: {line:?}"))?;
        if found.replace(value).is_some() {
            return Err(format!("{name} printed twice"));
        }
    }
    found.ok_or(format!("{name} is missing"))
}

/// The restorer testbench on the schematics at a corner, with the header that
/// benches/restorer/run writes, in its own folder under build/plateau.
fn testbench(root: &Path, corner: &Corner) -> (PathBuf, String) {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder that holds sky130A");
    let models = Path::new(&pdk).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let kit = Path::new(&pdk).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let text = std::fs::read_to_string(root.join(DECK)).unwrap_or_else(|e| panic!("{DECK}: {e}"));
    let (title, body) = text.split_once('\n').unwrap_or_else(|| panic!("{DECK} has one line"));

    let mut deck = format!("{title}\n");
    deck += &format!(".lib \"{}\" {}\n", models.display(), corner.process);
    deck += &format!(".temp {}\n", corner.temperature);
    for file in [root.join("cells").join(format!("{CELL}.spice")), root.join("cells/pesto_inv_1.spice"), kit] {
        assert!(file.is_file(), "{} does not exist", file.display());
        deck += &format!(".include \"{}\"\n", file.display());
    }
    deck += &body.lines().filter(|line| !line.trim().eq_ignore_ascii_case(".end")).collect::<Vec<_>>().join("\n");
    deck += &format!("\n.param vdd = {}\n.end\n", corner.vdd);

    let folder = root.join("build/plateau").join(format!("{}.{}", corner.process, std::process::id()));
    std::fs::create_dir_all(&folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display()));
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    let run = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|e| panic!("cannot start ngspice: {e}"));
    let stdout = String::from_utf8_lossy(&run.stdout).into_owned();
    std::fs::write(folder.join("ngspice.log"), format!("{stdout}\n{}", String::from_utf8_lossy(&run.stderr))).unwrap();
    assert!(run.status.success(), "ngspice exited with {} (deck and log in {})", run.status, folder.display());
    (folder, stdout)
}

#[test]
fn ss_plateau_matches_the_hand_threshold() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let nfet = card("sky130_fd_pr__nfet_01v8", PASS_LENGTH, PASS_WIDTH).unwrap();
    let vth = |source_body| threshold(nfet, &SS, PASS_LENGTH, PASS_WIDTH, source_body);
    let hand = plateau(SS.vdd, 1.0, vth).unwrap();
    let halved = plateau(SS.vdd, 0.5, vth).unwrap();
    let doubled = plateau(SS.vdd, 2.0, vth);

    let (folder, stdout) = testbench(root, &SS);
    let simulated = figure(&stdout, "x_plateau_mv").unwrap_or_else(|e| panic!("{e} (log in {})", folder.display())) / 1000.0;
    println!("ss plateau: hand {hand:.4} V (Vth {:.4} V), testbench {simulated:.4} V", vth(hand).unwrap());

    assert!((hand - simulated).abs() <= TOLERANCE, "hand {hand} V against the testbench's {simulated} V");
    assert!((halved - simulated).abs() > TOLERANCE, "a halved threshold, {halved} V, would pass");
    assert!(doubled.map_or(true, |level| (level - simulated).abs() > TOLERANCE), "a doubled threshold would pass");
}

#[test]
fn threshold_and_plateau_hold_their_limits() {
    // Bins hold their lower limits and refuse their upper ones
    let nfet = "sky130_fd_pr__nfet_01v8";
    assert_eq!(card(nfet, 0.15, 0.55).unwrap().bin.name, "nshort_model.40");
    assert!(card(nfet, 0.18, 0.65).is_err());
    assert!(card(nfet, 0.149, 0.65).is_err());
    assert!(card(nfet, 0.15, 1.0).is_err());
    assert!(card(nfet, 0.15, 0.549).is_err());
    assert!(card("sky130_fd_pr__pfet_01v8", 0.15, 0.65).is_err());

    // Body effect raises the threshold, and heat lowers it
    let card = card(nfet, PASS_LENGTH, PASS_WIDTH).unwrap();
    let cold = Corner { temperature: 30.0, ..SS };
    let at = |corner: &Corner, vsb| threshold(card, corner, PASS_LENGTH, PASS_WIDTH, vsb).unwrap();
    assert!(at(&SS, 0.8) > at(&SS, 0.0));
    assert!(at(&SS, 0.0) < at(&cold, 0.0));
    assert!(threshold(card, &SS, PASS_LENGTH, PASS_WIDTH, -1.0).is_err());

    // A constant threshold gives VDD less it
    assert!((plateau(1.6, 1.0, |_| Ok(0.7)).unwrap() - 0.9).abs() < 1e-9);
    assert!((plateau(1.6, 1.0, |_| Ok(1.6)).unwrap()).abs() < 1e-9);
    assert!(plateau(1.6, 1.0, |_| Ok(1.6001)).is_err());
    assert!(plateau(1.6, 1.0, |_| Ok(-0.0001)).is_err());
    assert!(plateau(1.6, 1.0, |vsb| Ok(1.0 + vsb)).is_err());
    assert!(plateau(1.6, 1.0, |_| Err("no card".into())).is_err());
}

#[test]
fn figure_reader_refuses_missing_and_garbled_values() {
    assert_eq!(figure("x_plateau_mv = 856.284\ntrip_mv = 720.4\n", "x_plateau_mv"), Ok(856.284));
    assert!(figure("plateau             =  8.562840e-01 at=  2.0e-09\n", "x_plateau_mv").is_err());
    assert!(figure("x_plateau_mv = \n", "x_plateau_mv").is_err());
    assert!(figure("x_plateau_mv = 8.5.6\n", "x_plateau_mv").is_err());
    assert!(figure("x_plateau_mv = nan\n", "x_plateau_mv").is_err());
    assert!(figure("x_plateau_mv = 856\nx_plateau_mv = 857\n", "x_plateau_mv").is_err());
    assert!(figure("", "x_plateau_mv").is_err());
}
