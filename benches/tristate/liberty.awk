# Liberty figures of one tri-state cell at one input slew and load:
# awk -f benches/liberty.awk -f liberty.awk -v cell=NAME -v slew=NS -v load=PF FILE

BEGIN {
    if (cell == "" || slew == "" || load == "")
        fail("usage: awk -f benches/liberty.awk -f liberty.awk -v cell=NAME -v slew=NS -v load=PF FILE")
    slew += 0
    load += 0
}

END {
    open_cell("Z")

    report("cap_a_ff", pin_capacitance("A"), 1000)
    report("cap_te_ff", pin_capacitance("TE"), 1000)
    report("cap_z_ff", pin_capacitance("Z"), 1000)
    report("tplh_ps", worst("timing", "A", "combinational", "", "cell_rise"), 1000)
    report("tphl_ps", worst("timing", "A", "combinational", "", "cell_fall"), 1000)
    report("trise_ps", worst("timing", "A", "combinational", "", "rise_transition"), 1000)
    report("tfall_ps", worst("timing", "A", "combinational", "", "fall_transition"), 1000)
    report("enable_rise_ps", worst("timing", "TE", "three_state_enable", "", "cell_rise"), 1000)
    report("enable_fall_ps", worst("timing", "TE", "three_state_enable", "", "cell_fall"), 1000)
    report("disable_rise_ps", worst("timing", "TE", "three_state_disable", "", "cell_rise"), 1000)
    report("disable_fall_ps", worst("timing", "TE", "three_state_disable", "", "cell_fall"), 1000)

    # A rising table holds the load's C V squared and a falling one gives it back, so their sum is internal.
    rise = worst("internal_power", "A", "", "", "rise_power")
    fall = worst("internal_power", "A", "", "", "fall_power")
    report("energy_internal_fj", rise == "" || fall == "" ? "" : (rise + fall) / 2, 1000)

    # leakage with TE low, the mean over every state whose condition holds !TE
    total = 0
    states = 0
    for (group = 1; group <= groups; group++) {
        if (parent[group] != cell_group || cell_group == 0 || kind[group] != "leakage_power")
            continue
        condition = "&" simple[group, "when"] "&"
        gsub(/[ \t]/, "", condition)
        if (condition !~ /&!TE&/)
            continue
        value = simple[group, "value"]
        if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
            fail("leakage \"" value "\" is not a number")
        total += value
        states++
    }
    report("leakage_off_nw", states == 0 ? "" : total / states, 1)
    printf "%s", figures
}
