# Testbench figures of one cell and corner from its ngspice log: awk -f benches/figures.awk -f figures.awk -v supply=VOLTS LOG

BEGIN {
    count = split("supply_v leakage_on_a0_nw leakage_on_a1_nw leakage_off_a0_nw leakage_off_a1_nw " \
          "z_off_a0_v z_off_a1_v tphl_ps tplh_ps tfall_ps trise_ps energy_cycle_fj load_charge_fc " \
          "window_a0_ns window_a1_ns cap_a_rise_ff cap_a_fall_ff enable_rise_ps enable_fall_ps " \
          "disable_rise_ps disable_fall_ps disable_z0_level_v disable_z1_level_v " \
          "cap_z_off_a0_ff cap_z_off_a1_ff cap_te_rise_a0_ff cap_te_fall_a0_ff " \
          "cap_te_rise_a1_ff cap_te_fall_a1_ff", names, " ")
    expect_names()
}

END {
    read_whole()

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
