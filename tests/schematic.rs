use pesto::schematic::{read, Device, Kind, Limits, Schematic, SchematicError};

fn case(name: &str) -> String {
    format!("tests/cases/schematic/{name}.spice")
}

fn good(name: &str) -> Schematic {
    match read(&case(name), &Limits::default()) {
        Ok(schematic) => schematic,
        Err(error) => panic!("{error}"),
    }
}

/// Reads a case that must be refused and checks where and why.
fn refused(name: &str, line: usize, words: &str) -> SchematicError {
    let path = case(name);
    let error = match read(&path, &Limits::default()) {
        Ok(schematic) => panic!("{path} was accepted: {schematic:?}"),
        Err(error) => error,
    };
    assert_eq!(error.path, path);
    assert_eq!(error.line, line, "{error}");
    assert!(error.message.contains(words), "'{words}' not in: {error}");
    error
}

fn device<'a>(schematic: &'a Schematic, name: &str) -> &'a Device {
    schematic.devices.iter().find(|device| device.name == name).expect(name)
}

// accepted

#[test]
fn inverter() {
    let inverter = good("inverter");
    assert_eq!(inverter.name, "inverter");
    assert_eq!(inverter.ports, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]);
    assert_eq!(inverter.path, case("inverter"));
    assert_eq!(
        inverter.devices,
        [
            Device {
                name: "XP1".into(),
                model: "sky130_fd_pr__pfet_01v8_hvt".into(),
                kind: Kind::Pmos,
                drain: "Y".into(),
                gate: "A".into(),
                source: "VPWR".into(),
                body: "VPB".into(),
                width_nm: 1000,
                length_nm: 150,
                fingers: 1,
                multiplier: 1,
                line: 5,
            },
            Device {
                name: "XN1".into(),
                model: "sky130_fd_pr__nfet_01v8".into(),
                kind: Kind::Nmos,
                drain: "Y".into(),
                gate: "A".into(),
                source: "VGND".into(),
                body: "VNB".into(),
                width_nm: 650,
                length_nm: 150,
                fingers: 1,
                multiplier: 1,
                line: 7,
            },
        ]
    );
}

#[test]
fn units_and_spelling() {
    let units = good("units");
    assert_eq!(units.devices.len(), 4);
    for device in &units.devices {
        let width = if device.kind == Kind::Pmos { 1000 } else { 650 };
        assert_eq!((device.width_nm, device.length_nm), (width, 150), "{}", device.name);
    }
    let first = device(&units, "MP1");
    assert_eq!(first.model, "sky130_fd_pr__pfet_01v8");
    assert_eq!(first.multiplier, 2);
    assert_eq!(device(&units, "XN1").model, "sky130_fd_pr__nfet_01v8_lvt");
}

#[test]
fn fingers_split_the_width() {
    let fingers = good("fingers");
    let nmos = device(&fingers, "XN1");
    assert_eq!((nmos.fingers, nmos.width_nm), (2, 650));
    let pmos = device(&fingers, "XP1");
    assert_eq!((pmos.fingers, pmos.width_nm), (2, 1000));
}

#[test]
fn widths_at_the_limits() {
    assert_eq!(device(&good("nmos_650"), "XN1").width_nm, 650);
    assert_eq!(device(&good("pmos_1000"), "XP1").width_nm, 1000);
    assert_eq!(device(&good("nmos_420"), "XN1").width_nm, 420);
    assert_eq!(device(&good("pmos_420"), "XP1").width_nm, 420);
}

#[test]
fn lengths_at_the_limits() {
    assert_eq!(device(&good("length_150"), "XN1").length_nm, 150);
    assert_eq!(device(&good("length_500"), "XP1").length_nm, 500);
}

#[test]
fn width_655_is_on_the_grid() {
    assert_eq!(device(&good("pmos_655"), "XP1").width_nm, 655);
}

#[test]
fn limits_come_from_the_caller() {
    let narrow = Limits { nmos_max_width_nm: 600, ..Limits::default() };
    let error = read(&case("inverter"), &narrow).unwrap_err();
    assert_eq!(error.line, 7);
    assert!(error.message.contains("row"), "{error}");
}

// garbled

#[test]
fn too_few_fields() {
    refused("too_few_fields", 5, "needs drain, gate, source, body and model");
}

#[test]
fn unparsable_number() {
    refused("bad_number", 5, "w=0.6x5");
}

#[test]
fn parameter_without_value() {
    refused("not_key_value", 4, "not key=value");
}

#[test]
fn device_outside_subckt() {
    refused("outside", 5, "outside the .subckt");
}

#[test]
fn missing_ends() {
    refused("no_ends", 3, "no .ends");
}

#[test]
fn two_subckts() {
    refused("two_subckts", 6, "more than one .subckt");
}

#[test]
fn unknown_card() {
    refused("dot_card", 3, "unknown card .param");
}

#[test]
fn no_subckt() {
    refused("no_subckt", 0, "no .subckt");
}

#[test]
fn duplicate_device_name() {
    refused("duplicate_name", 5, "already defined on line 4");
}

// ports and nets

#[test]
fn supply_port_missing() {
    refused("no_vpb", 2, "port VPB is missing");
}

#[test]
fn port_not_connected() {
    refused("unused_port", 3, "port B is not connected");
}

#[test]
fn body_on_the_wrong_net() {
    refused("wrong_body", 4, "must be VNB");
}

#[test]
fn drain_on_a_body_port() {
    refused("drain_on_vnb", 4, "terminal on the body port VNB");
}

#[test]
fn source_on_a_body_port() {
    refused("source_on_vpb", 4, "terminal on the body port VPB");
}

#[test]
fn gate_on_a_body_port() {
    refused("gate_on_vpb", 3, "terminal on the body port VPB");
}

#[test]
fn nets_differing_in_case() {
    refused("case_clash", 4, "differ only in case");
}

#[test]
fn empty_subckt() {
    refused("empty", 2, "no device");
}

// devices and kit

#[test]
fn unknown_device_model() {
    refused("unknown_device", 3, "unknown device model sky130_fd_pr__pfet_01v8_lvt");
}

#[test]
fn resistor_is_unknown_device() {
    refused("resistor", 5, "unknown device R1");
}

#[test]
fn wrong_kit() {
    refused("wrong_kit", 4, "unknown kit");
}

// grid

#[test]
fn width_off_grid() {
    refused("width_off_grid", 4, "grid");
    refused("width_fraction", 4, "grid");
}

#[test]
fn length_off_grid() {
    refused("length_off_grid", 3, "grid");
}

#[test]
fn fingers_off_grid() {
    refused("fingers_off_grid", 4, "grid");
    refused("fingers_uneven", 3, "grid");
}

// row limits

#[test]
fn nmos_too_wide() {
    refused("nmos_655", 4, "row");
    refused("nmos_fingers_655", 4, "row");
}

#[test]
fn pmos_too_wide() {
    refused("pmos_1005", 3, "row");
}

#[test]
fn too_narrow() {
    refused("nmos_415", 4, "row");
    refused("pmos_415", 3, "row");
}

#[test]
fn length_outside_row() {
    refused("length_145", 4, "row");
    refused("length_505", 3, "row");
}

// file

#[test]
fn missing_file() {
    let path = case("absent");
    let error = read(&path, &Limits::default()).unwrap_err();
    assert_eq!((error.path.as_str(), error.line), (path.as_str(), 0));
    assert!(error.to_string().starts_with(&format!("{path}:0: ")), "{error}");
}
