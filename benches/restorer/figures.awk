# Restorer testbench figures of one run from its ngspice log: awk -f benches/figures.awk -f figures.awk -v supply=VOLTS LOG

function within(name, value, low, high) {
    if (!(value > low && value <= high))
        fail(name " is " value ", outside " low " to " high)
    figures = figures sprintf("%s = %.6g\n", name, value)
}

BEGIN {
    count = split("supply_v x_plateau_mv x_creep_mv x_final_pct trip_mv margin_mv write0_ps", names, " ")
    expect_names()
    may_be_blank["write0_ps"] = 1
}

# A write that never lifts Y fails its measure, which ngspice reports on a line of its own.
/^ *meas tran write0 .* failed!$/ {
    never = 1
    next
}

END {
    read_whole()
    if (raw["write0_ps"] == "blank" && !never)
        fail("write0_ps has no number, and no failed measure explains it")

    # X can rise past VPWR only by coupling, which settles long before the end of the run.
    within("x_plateau_mv", raw["x_plateau_mv"], 0, supply * 1000)
    figures = figures sprintf("x_creep_mv = %.6g\n", raw["x_creep_mv"])
    within("x_final_pct", raw["x_final_pct"], 0, 101)
    within("trip_mv", raw["trip_mv"], 0, supply * 1000)
    margin = raw["x_plateau_mv"] - raw["trip_mv"]
    if (raw["margin_mv"] - margin > 0.05 || margin - raw["margin_mv"] > 0.05)
        fail("margin_mv is " raw["margin_mv"] ", where the plateau less the trip is " margin)
    figures = figures sprintf("margin_mv = %.6g\n", margin)
    if (raw["write0_ps"] == "blank")
        figures = figures "write0_ps = never\n"
    else  # the first analysis ends 20 ns after D rises
        within("write0_ps", raw["write0_ps"], 0, 20000)
    printf "%s", figures
}
