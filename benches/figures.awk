# Log reader shared by the testbenches: takes the figures that a deck echoes as "name = number".
# Each bench lists them in names[1..count], calls expect_names() and checks them in its own END:
# awk -f benches/figures.awk -f BENCH/figures.awk -v supply=VOLTS LOG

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

function expect_names(    i) {
    for (i = 1; i <= count; i++)
        expected[names[i]] = 1
}

# The log was read to its end, holds every expected figure and ran at the supply given.
function read_whole(    i, missing) {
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
}

BEGIN {
    if (supply == "")
        fail("no supply given")
}

# Meas prints its own results padded to a column, so only echoed names match here. A name in
# may_be_blank may be echoed with no value, which is kept as "blank".
/^[a-z0-9_]+ =( |$)/ {
    name = $1
    if (!(name in expected))
        next
    if (name in raw)
        fail(name " is printed twice")
    value = substr($0, length(name) + 4)
    if (value == "" && (name in may_be_blank)) {
        raw[name] = "blank"
        next
    }
    if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
        fail(name " has no number: \"" value "\"")
    raw[name] = value + 0
}
