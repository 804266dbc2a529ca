# Liberty figures of one multiplexer at one input slew and load:
# awk -f benches/liberty.awk -f liberty.awk -v cell=NAME -v output=PIN -v slew=NS -v load=PF FILE

# a when condition as its literals in sorted order, so that "A0 & !S0" and "!S0&A0" agree
function literals(condition,    parts, count, i, j, swap, text) {
    gsub(/[ \t"]/, "", condition)
    count = split(condition, parts, "&")
    for (i = 2; i <= count; i++)
        for (j = i; j > 1 && parts[j - 1] > parts[j]; j--) {
            swap = parts[j]; parts[j] = parts[j - 1]; parts[j - 1] = swap
        }
    for (i = 1; i <= count; i++)
        text = text (i > 1 ? "&" : "") parts[i]
    return text
}

function leakage(condition,    group, value, found, result) {
    for (group = 1; group <= groups; group++) {
        if (cell_group == 0 || parent[group] != cell_group || kind[group] != "leakage_power")
            continue
        if (literals(simple[group, "when"]) != literals(condition))
            continue
        value = simple[group, "value"]
        if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
            fail("leakage \"" value "\" is not a number")
        if (found)
            fail("two leakage states hold " condition)
        found = 1
        result = value + 0
    }
    return found ? result : ""
}

# Largest energy of an input pin's own internal_power groups, which carry no related pin
function pin_energy(name, table_kind) {
    return largest(cell_group ? child(cell_group, "pin", name) : 0, "internal_power", "", "", "", table_kind)
}

BEGIN {
    if (cell == "" || output == "" || slew == "" || load == "")
        fail("usage: awk -f benches/liberty.awk -f liberty.awk -v cell=NAME -v output=PIN -v slew=NS -v load=PF FILE")
    slew += 0
    load += 0
}

END {
    open_cell(output)

    split("A0 A1 A2 A3 S0 S1", pins, " ")
    for (i = 1; i <= 6; i++)
        report("cap_" tolower(pins[i]) "_ff", pin_capacitance(pins[i]), 1000)
    report("tplh_ps", worst("timing", "A0", "combinational", "positive_unate negative_unate", "cell_rise"), 1000)
    report("tphl_ps", worst("timing", "A0", "combinational", "positive_unate negative_unate", "cell_fall"), 1000)
    report("trise_ps", worst("timing", "A0", "combinational", "positive_unate negative_unate", "rise_transition"), 1000)
    report("tfall_ps", worst("timing", "A0", "combinational", "positive_unate negative_unate", "fall_transition"), 1000)

    # A positive_unate group holds the select edges that match the output's, a negative_unate one the others.
    for (k = 0; k <= 1; k++) {
        report("s" k "_rise_out_rise_ps", worst("timing", "S" k, "combinational", "positive_unate", "cell_rise"), 1000)
        report("s" k "_rise_out_fall_ps", worst("timing", "S" k, "combinational", "negative_unate", "cell_fall"), 1000)
        report("s" k "_fall_out_rise_ps", worst("timing", "S" k, "combinational", "negative_unate", "cell_rise"), 1000)
        report("s" k "_fall_out_fall_ps", worst("timing", "S" k, "combinational", "positive_unate", "cell_fall"), 1000)
    }

    # A rising table holds the load's C V squared and a falling one gives it back, so their sum is internal.
    rise = worst("internal_power", "A0", "", "", "rise_power")
    fall = worst("internal_power", "A0", "", "", "fall_power")
    report("energy_internal_fj", rise == "" || fall == "" ? "" : (rise + fall) / 2, 1000)
    rise = pin_energy("A0", "rise_power")
    fall = pin_energy("A0", "fall_power")
    report("energy_pin_a0_fj", rise == "" || fall == "" ? "" : (rise + fall) / 2, 1000)

    # the two static states of the testbench, all inputs low but A0
    low = leakage("!A0&!A1&!A2&!A3&!S0&!S1")
    high = leakage("A0&!A1&!A2&!A3&!S0&!S1")
    report("leakage_nw", low == "" || high == "" ? "" : (low + high) / 2, 1)
    printf "%s", figures
}
