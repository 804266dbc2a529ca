# Testbench A to Z delays against the Liberty's at the same slew and load: awk -f crosscheck.awk BENCH LIBERTY

function fail(message) {
    printf "crosscheck.awk: %s\n", message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ && text + 0 > 0
}

FILENAME == ARGV[1] && $2 == "=" {
    bench[$1] = $3
}

FILENAME == ARGV[2] && $2 == "=" {
    liberty[$1] = $3
}

# A swapped edge or a factor of 2 in the testbench puts one ratio outside 2/3 to 3/2.
END {
    if (failed)
        exit 1
    if (ARGC != 3)
        fail("usage: awk -f crosscheck.awk BENCH LIBERTY")
    count = split("tplh_ps tphl_ps", names, " ")
    for (i = 1; i <= count; i++) {
        name = names[i]
        if (!number(bench[name]) || !number(liberty[name]))
            fail(name " is \"" bench[name] "\" on the testbench and \"" liberty[name] "\" in the Liberty")
        ratio = bench[name] / liberty[name]
        printf "ratio_%s = %.4f\n", name, ratio
        if (ratio < 2 / 3 || ratio > 1.5)
            fail(name " of the testbench is " ratio " times the Liberty's, outside 2/3 to 3/2")
    }
}
