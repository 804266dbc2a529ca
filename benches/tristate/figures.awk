# Testbench figures of one cell and corner from its ngspice log: awk -f figures.awk -v supply=VOLTS LOG

function fail(message) {
    printf "figures.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

# Figures are kept until every check has passed, so a failure prints none.
function positive(name, value) {
    if (!(value > 0))
        fail(name " is " value ", where a positive figure was expected")
    figures = figures sprintf("%s = %.6g\n", name, value)
}

BEGIN {
    count = split("supply_v leakage_on_a0_nw leakage_on_a1_nw leakage_off_a0_nw leakage_off_a1_nw " \
          "z_off_a0_v z_off_a1_v tphl_ps tplh_ps tfall_ps trise_ps energy_cycle_fj load_charge_fc " \
          "window_a0_ns window_a1_ns cap_a_rise_ff cap_a_fall_ff enable_rise_ps enable_fall_ps " \
          "disable_rise_ps disable_fall_ps disable_z0_level_v disable_z1_level_v " \
          "cap_z_off_a0_ff cap_z_off_a1_ff cap_te_rise_a0_ff cap_te_fall_a0_ff " \
          "cap_te_rise_a1_ff cap_te_fall_a1_ff", names, " ")
    for (i in names)
        expected[names[i]] = 1
    if (supply == "")
        fail("no supply given")
}

# Meas prints its own results padded to a column, so only echoed names match here.
/^[a-z0-9_]+ = / {
    name = $1
    if (!(name in expected))
        next
    if (name in raw)
        fail(name " is printed twice")
    value = substr($0, length(name) + 4)
    if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
        fail(name " has no number: \"" value "\"")
    raw[name] = value + 0
}

END {
    if (failed)
        exit 1
    if (NR == 0)
        fail("the log is empty")
    for (i = 1; i <= count; i++)
        if (!(names[i] in raw))
            missing = missing " " names[i]
    if (missing != "")
        fail("no value for" missing)
    if (raw["supply_v"] - supply > 1e-9 || supply - raw["supply_v"] > 1e-9)
        fail("the deck ran at " raw["supply_v"] " V, not " supply " V")

    positive("tplh_ps", raw["tplh_ps"])
    positive("tphl_ps", raw["tphl_ps"])
    positive("trise_ps", raw["trise_ps"])
    positive("tfall_ps", raw["tfall_ps"])
    positive("enable_rise_ps", raw["enable_rise_ps"])
    positive("enable_fall_ps", raw["enable_fall_ps"])
    positive("disable_rise_ps", raw["disable_rise_ps"])
    positive("disable_fall_ps", raw["disable_fall_ps"])

    # Z and TE take the larger of the two A states, printed with A's level as the state.
    if (raw["cap_z_off_a1_ff"] > raw["cap_z_off_a0_ff"]) {
        cap_z = raw["cap_z_off_a1_ff"]; cap_z_state = 1
    } else {
        cap_z = raw["cap_z_off_a0_ff"]; cap_z_state = 0
    }
    positive("cap_z_ff", cap_z)
    figures = figures sprintf("cap_z_state = %d\n", cap_z_state)
    positive("cap_a_ff", (raw["cap_a_rise_ff"] + raw["cap_a_fall_ff"]) / 2)
    cap_te_a0 = (raw["cap_te_rise_a0_ff"] + raw["cap_te_fall_a0_ff"]) / 2
    cap_te_a1 = (raw["cap_te_rise_a1_ff"] + raw["cap_te_fall_a1_ff"]) / 2
    if (cap_te_a1 > cap_te_a0) {
        cap_te = cap_te_a1; cap_te_state = 1
    } else {
        cap_te = cap_te_a0; cap_te_state = 0
    }
    positive("cap_te_ff", cap_te)
    figures = figures sprintf("cap_te_state = %d\n", cap_te_state)

    # nW times ns is 1e-3 fJ
    leakage_fj = (raw["leakage_on_a0_nw"] * raw["window_a0_ns"] + raw["leakage_on_a1_nw"] * raw["window_a1_ns"]) / 1000
    energy = (raw["energy_cycle_fj"] - leakage_fj) / 2
    positive("energy_fj", energy)
    figures = figures sprintf("energy_internal_fj = %.6g\n", energy - supply * raw["load_charge_fc"] / 2)
    figures = figures sprintf("load_ff = %.6g\n", raw["load_charge_fc"] / supply)
    positive("leakage_off_nw", (raw["leakage_off_a0_nw"] + raw["leakage_off_a1_nw"]) / 2)
    printf "%s", figures
}
