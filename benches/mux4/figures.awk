# Testbench figures of one multiplexer and corner from its ngspice log: awk -f benches/figures.awk -f figures.awk -v supply=VOLTS -v invert=0|1 LOG

# An output level must lie within 10 % of the supply of a rail and match the cell's function.
function level(name, want,    value, got) {
    value = raw[name]
    if (value < 0.1 * supply)
        got = 0
    else if (value > 0.9 * supply)
        got = 1
    else
        fail(name " is " value " V, between the rails")
    if (got != want)
        fail(name " is " value " V, where the function gives " (want ? "high" : "low"))
    return got
}

# Both windows of one switching instance, whose output levels follow from the function
function windows(instance, levels, flip,    i, expected, got, step, edge, slew) {
    split(levels, expected, " ")
    for (i = 0; i <= 2; i++)
        got[i] = level(instance "_level_" i "_v", (expected[i + 1] + flip) % 2)
    for (step = 1; step <= 2; step++) {
        edge = got[step - 1] == 0 ? "rise" : "fall"
        output_edge[instance, step] = edge
        delay[instance, step] = raw[instance "_delay_" step "_ps"]
        slew = raw[instance "_slew_" step "_ps"]
        if (edge == "fall")
            slew = -slew
        if (!(slew > 0))
            fail(instance "_slew_" step "_ps is " raw[instance "_slew_" step "_ps"] " on a " edge " of the output")
        transition[instance, step] = slew
    }
}

BEGIN {
    instances = "a0 a1 a2 a3 s0_a0low s0_a0high s1_a0low s1_a0high"
    count = split("supply_v leakage_a0low_nw leakage_a0high_nw leak_a0low_level_v leak_a0high_level_v " \
          "energy_cycle_fj load_charge_1_fc load_charge_2_fc window_a0low_ns window_a0high_ns", names, " ")
    split(instances, list, " ")
    for (i = 1; i <= 8; i++) {
        split("level_0_v level_1_v level_2_v delay_1_ps delay_2_ps slew_1_ps slew_2_ps cap_rise_ff cap_fall_ff", suffix, " ")
        for (j = 1; j <= 9; j++)
            names[++count] = list[i] "_" suffix[j]
    }
    expect_names()
    if (invert != "0" && invert != "1")
        fail("invert is \"" invert "\", not 0 or 1")
}

END {
    read_whole()

    # Every instance's input rises in window 1 and falls in window 2.
    level("leak_a0low_level_v", invert + 0)
    level("leak_a0high_level_v", 1 - invert)
    windows("a0", "0 1 0", invert)
    windows("a1", "0 1 0", invert)
    windows("a2", "0 1 0", invert)
    windows("a3", "0 1 0", invert)
    windows("s0_a0low", "0 1 0", invert)
    windows("s0_a0high", "1 0 1", invert)
    windows("s1_a0low", "0 1 0", invert)
    windows("s1_a0high", "1 0 1", invert)

    # A0 to the output, named by the output's edge
    rising = output_edge["a0", 1] == "rise" ? 1 : 2
    falling = 3 - rising
    positive("tplh_ps", delay["a0", rising])
    positive("tphl_ps", delay["a0", falling])
    positive("trise_ps", transition["a0", rising])
    positive("tfall_ps", transition["a0", falling])
    figures = figures sprintf("a0_rising_for_tplh = %d\n", rising == 1)

    # selects, each pair of edges taken from whichever data setting gives it
    for (k = 0; k <= 1; k++)
        for (step = 1; step <= 2; step++)
            for (setting = 1; setting <= 2; setting++) {
                instance = "s" k (setting == 1 ? "_a0low" : "_a0high")
                select[k, step == 1 ? "rise" : "fall", output_edge[instance, step]] = delay[instance, step]
            }
    for (k = 0; k <= 1; k++) {
        positive("s" k "_rise_out_rise_ps", select[k, "rise", "rise"])
        positive("s" k "_rise_out_fall_ps", select[k, "rise", "fall"])
        positive("s" k "_fall_out_rise_ps", select[k, "fall", "rise"])
        positive("s" k "_fall_out_fall_ps", select[k, "fall", "fall"])
    }

    # Data pins are taken while selected. Selects take the larger of the two data settings,
    # printed with A0's level as the state.
    for (k = 0; k <= 3; k++)
        positive("cap_a" k "_ff", (raw["a" k "_cap_rise_ff"] + raw["a" k "_cap_fall_ff"]) / 2)
    positive("cap_a0_rise_ff", raw["a0_cap_rise_ff"])
    positive("cap_a0_fall_ff", raw["a0_cap_fall_ff"])
    for (k = 0; k <= 1; k++) {
        low = (raw["s" k "_a0low_cap_rise_ff"] + raw["s" k "_a0low_cap_fall_ff"]) / 2
        high = (raw["s" k "_a0high_cap_rise_ff"] + raw["s" k "_a0high_cap_fall_ff"]) / 2
        positive("cap_s" k "_ff", high > low ? high : low)
        figures = figures sprintf("cap_s%d_state = %d\n", k, high > low)
    }

    # The window of the A0 instance's rising output holds the load's charge.
    load_charge = raw["load_charge_" rising "_fc"]
    if (!(load_charge > 0))
        fail("load_charge_" rising "_fc is " load_charge " on the output's rise")

    # nW times ns is 1e-3 fJ
    leakage_fj = (raw["leakage_a0low_nw"] * raw["window_a0low_ns"] + raw["leakage_a0high_nw"] * raw["window_a0high_ns"]) / 1000
    energy = (raw["energy_cycle_fj"] - leakage_fj) / 2
    positive("energy_fj", energy)
    figures = figures sprintf("energy_internal_fj = %.6g\n", energy - supply * load_charge / 2)
    figures = figures sprintf("load_ff = %.6g\n", load_charge / supply)
    positive("leakage_nw", (raw["leakage_a0low_nw"] + raw["leakage_a0high_nw"]) / 2)
    printf "%s", figures
}
