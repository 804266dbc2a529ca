//! Liberty writer, in the layout of the sky130_fd_sc_hd libraries.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::characterise::tables::Table;
use crate::characterise::{CellModel, Corner, MAX_TRANSITION};
use crate::characterise::ngspice::State;

pub mod read;

pub fn library_name(corner: &str) -> String {
    format!("pesto__{corner}")
}

/// Six significant figures in plain decimals.
pub fn number(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return "0".into();
    }
    let decimals = (5 - value.abs().log10().floor() as i32).clamp(0, 12) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        let trimmed = text.trim_end_matches('0').trim_end_matches('.');
        if trimmed == "-0" { "0".into() } else { trimmed.into() }
    } else {
        text
    }
}

/// A Liberty `when` or function term for an input state, such as `!A0&A1&S`.
pub fn state_term(state: &State) -> String {
    state.iter().map(|(pin, &high)| if high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

fn index(values: &[f64]) -> String {
    values.iter().map(|&v| number(v)).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, indent: &str, kind: &str, template: &str, values: &Table) {
    let rows: Vec<String> = values.iter().map(|row| format!("\"{}\"", index(row))).collect();
    let _ = writeln!(out, "{indent}{kind} (\"{template}\") {{");
    let _ = writeln!(out, "{indent}    values ({});", rows.join(", \\\n                    "));
    let _ = writeln!(out, "{indent}}}");
}

fn largest(first: &Table, second: &Table) -> Table {
    first.iter().zip(second).map(|(a, b)| a.iter().zip(b).map(|(x, y)| x.max(*y)).collect()).collect()
}

/// The whole library of one corner.
pub fn library(corner: &Corner, cells: &[CellModel]) -> String {
    let name = library_name(&corner.name);
    let vdd = number(corner.vdd);
    let temp = number(corner.temp);
    let mut out = String::new();
    let _ = writeln!(out, "/* {name}: written by pesto characterise from the netlists of signoff extract; not to be edited */");
    let _ = writeln!(out, "library (\"{name}\") {{");
    for line in [
        "technology (\"cmos\");",
        "delay_model : \"table_lookup\";",
        "bus_naming_style : \"%s[%d]\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "leakage_power_unit : \"1nW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "capacitive_load_unit (1, \"pf\");",
        "default_cell_leakage_power : 0;",
        "default_fanout_load : 1;",
        "default_inout_pin_cap : 0;",
        "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;",
        "default_leakage_power_density : 0;",
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
        "nom_process : 1;",
    ] {
        let _ = writeln!(out, "    {line}");
    }
    let _ = writeln!(out, "    default_max_transition : {};", number(MAX_TRANSITION));
    let _ = writeln!(out, "    nom_temperature : {temp};");
    let _ = writeln!(out, "    nom_voltage : {vdd};");
    let _ = writeln!(out, "    default_operating_conditions : \"{}\";", corner.name);
    let _ = writeln!(out, "    operating_conditions (\"{}\") {{", corner.name);
    let _ = writeln!(out, "        process : 1;\n        temperature : {temp};\n        voltage : {vdd};\n        tree_type : \"balanced_tree\";");
    let _ = writeln!(out, "    }}");
    for (supply, level) in [("VGND", "0"), ("VNB", "0"), ("VPB", vdd.as_str()), ("VPWR", vdd.as_str())] {
        let _ = writeln!(out, "    voltage_map (\"{supply}\", {level});");
    }

    for cell in cells {
        let _ = writeln!(out);
        // Liberty names the slew axis of a power table input_transition_time; OpenSTA
        // stops on input_net_transition there when it computes power.
        for (kind, template, slew) in [
            ("lu_table_template", "timing", "input_net_transition"),
            ("power_lut_template", "energy", "input_transition_time"),
        ] {
            let _ = writeln!(out, "    {kind} (\"{}_{template}\") {{", cell.name);
            let _ = writeln!(out, "        variable_1 : {slew};");
            let _ = writeln!(out, "        variable_2 : total_output_net_capacitance;");
            let _ = writeln!(out, "        index_1 (\"{}\");", index(&cell.grid.slews));
            let _ = writeln!(out, "        index_2 (\"{}\");", index(&cell.grid.loads));
            let _ = writeln!(out, "    }}");
        }
    }
    for cell in cells {
        write_cell(&mut out, cell);
    }
    let _ = writeln!(out, "}}");
    out
}

fn write_cell(out: &mut String, cell: &CellModel) {
    let timing_template = format!("{}_timing", cell.name);
    let energy_template = format!("{}_energy", cell.name);
    let _ = writeln!(out, "\n    cell (\"{}\") {{", cell.name);
    let _ = writeln!(out, "        area : {};", number(cell.area));
    let mean = cell.leakage.iter().map(|(_, value)| value).sum::<f64>() / cell.leakage.len().max(1) as f64;
    let _ = writeln!(out, "        cell_leakage_power : {};", number(mean));
    for (state, value) in &cell.leakage {
        let _ = writeln!(out, "        leakage_power () {{\n            value : {};\n            when : \"{}\";\n        }}", number(*value), state_term(state));
    }
    for (pin, kind, bias) in [("VGND", "primary_ground", Some("VNB")), ("VNB", "pwell", None), ("VPB", "nwell", None), ("VPWR", "primary_power", Some("VPB"))] {
        let _ = writeln!(out, "        pg_pin (\"{pin}\") {{");
        let _ = writeln!(out, "            pg_type : \"{kind}\";");
        match bias {
            Some(bias) => {
                let _ = writeln!(out, "            related_bias_pin : \"{bias}\";");
            }
            None => {
                let _ = writeln!(out, "            physical_connection : \"device_layer\";");
            }
        }
        let _ = writeln!(out, "            voltage_name : \"{pin}\";");
        let _ = writeln!(out, "        }}");
    }

    for pin in &cell.inputs {
        let _ = writeln!(out, "        pin (\"{}\") {{", pin.name);
        let _ = writeln!(out, "            direction : \"input\";");
        let _ = writeln!(out, "            capacitance : {};", number((pin.rise_capacitance + pin.fall_capacitance) / 2.0));
        let _ = writeln!(out, "            rise_capacitance : {};", number(pin.rise_capacitance));
        let _ = writeln!(out, "            fall_capacitance : {};", number(pin.fall_capacitance));
        let _ = writeln!(out, "            max_transition : {};", number(MAX_TRANSITION));
        let _ = writeln!(out, "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";");
        if let Some((rise, fall)) = pin.quiet_energy {
            let _ = writeln!(out, "            internal_power () {{");
            for (kind, value) in [("rise_power", rise), ("fall_power", fall)] {
                let _ = writeln!(out, "                {kind} (\"scalar\") {{\n                    values (\"{}\");\n                }}", number(value));
            }
            let _ = writeln!(out, "            }}");
        }
        let _ = writeln!(out, "        }}");
    }

    for pin in &cell.outputs {
        let _ = writeln!(out, "        pin (\"{}\") {{", pin.name);
        let _ = writeln!(out, "            direction : \"output\";");
        let _ = writeln!(out, "            function : \"{}\";", pin.function);
        if let Some(off) = &pin.three_state {
            let _ = writeln!(out, "            three_state : \"{off}\";");
        }
        if let Some((rise, fall)) = pin.off_capacitance {
            let _ = writeln!(out, "            capacitance : {};", number((rise + fall) / 2.0));
            let _ = writeln!(out, "            rise_capacitance : {};", number(rise));
            let _ = writeln!(out, "            fall_capacitance : {};", number(fall));
        }
        let _ = writeln!(out, "            max_capacitance : {};", number(pin.max_capacitance));
        let _ = writeln!(out, "            max_transition : {};", number(MAX_TRANSITION));
        let _ = writeln!(out, "            power_down_function : \"(!VPWR + VGND)\";");
        let _ = writeln!(out, "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";");

        // One energy group a related pin, the larger of its two senses where it has both
        let mut energies: BTreeMap<&str, (Table, Table)> = BTreeMap::new();
        for timing in cell.timings.iter().filter(|t| t.arc.output == pin.name) {
            let (Some(rise), Some(fall)) = (&timing.rise_power, &timing.fall_power) else { continue };
            let entry = energies.entry(timing.arc.input.as_str()).or_insert_with(|| (rise.clone(), fall.clone()));
            *entry = (largest(&entry.0, rise), largest(&entry.1, fall));
        }
        for (related, (rise, fall)) in &energies {
            let _ = writeln!(out, "            internal_power () {{");
            let _ = writeln!(out, "                related_pin : \"{related}\";");
            table(out, "                ", "rise_power", &energy_template, rise);
            table(out, "                ", "fall_power", &energy_template, fall);
            let _ = writeln!(out, "            }}");
        }

        for timing in cell.timings.iter().filter(|t| t.arc.output == pin.name) {
            let _ = writeln!(out, "            timing () {{");
            let _ = writeln!(out, "                related_pin : \"{}\";", timing.arc.input);
            let _ = writeln!(out, "                timing_sense : \"{}\";", timing.arc.sense.liberty());
            let _ = writeln!(out, "                timing_type : \"{}\";", timing.arc.kind.liberty());
            // An output going to high impedance has no transition, but OpenSTA wants
            // one in every group, so a disable group has a scalar zero as in the kit.
            for (delay, kind, transition) in
                [(&timing.cell_rise, "rise", &timing.rise_transition), (&timing.cell_fall, "fall", &timing.fall_transition)]
            {
                table(out, "                ", &format!("cell_{kind}"), &timing_template, delay);
                match transition {
                    Some(transition) => table(out, "                ", &format!("{kind}_transition"), &timing_template, transition),
                    None => {
                        let _ = writeln!(out, "                {kind}_transition (\"scalar\") {{\n                    values (\"0\");\n                }}");
                    }
                }
            }
            let _ = writeln!(out, "            }}");
        }
        let _ = writeln!(out, "        }}");
    }
    let _ = writeln!(out, "    }}");
}
