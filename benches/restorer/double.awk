# pesto_mux4i_1 netlist with the restorer's width doubled: awk -f double.awk NETLIST
# With -v size=1 it prints the drawn restorer's width/length in place of the netlist.
#
# The restorer is found by its connections, not its name, because extraction renumbers devices.
# It is the one standard-threshold pfet gated by Y with X on a diffusion.

function fail(message) {
    printf "double.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

function restorer(statement,    words, count) {
    count = split(statement, words, " ")
    return count >= 6 && words[1] ~ /^[xXmM]/ && tolower(words[6]) == "sky130_fd_pr__pfet_01v8" &&
        toupper(words[3]) == "Y" && (toupper(words[2]) == "X" || toupper(words[4]) == "X")
}

function widened(statement,    words, count, i, number, suffix, out, doubled) {
    count = split(statement, words, " ")
    for (i = 1; i <= count; i++) {
        if (match(words[i], /^[wW]=[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?/)) {
            number = substr(words[i], 3, RLENGTH - 2)
            suffix = substr(words[i], RLENGTH + 1)
            if (tolower(suffix) !~ /^(|t|g|meg|k|m|mil|u|n|p|f|a)$/ || number + 0 <= 0)
                fail("the restorer's width is unreadable: " words[i])
            words[i] = substr(words[i], 1, 2) sprintf("%.6g", 2 * number) suffix
            doubled++
        }
        out = out (i > 1 ? " " : "") words[i]
    }
    if (doubled != 1)
        fail("the restorer has " doubled + 0 " widths")
    return out
}

# statements with continuation lines joined
/^[ \t]*\+/ {
    if (total == 0)
        fail("continuation before any statement")
    line = $0
    sub(/^[ \t]*\+/, "", line)
    statements[total] = statements[total] " " line
    next
}

{
    statements[++total] = $0
}

END {
    if (failed)
        exit 1
    for (i = 1; i <= total; i++) {
        words = split(statements[i], word, " ")
        if (words >= 2 && tolower(word[1]) == ".subckt")
            inside = tolower(word[2]) == "pesto_mux4i_1"
        if (words >= 1 && tolower(word[1]) == ".ends")
            inside = 0
        if (inside && restorer(statements[i])) {
            found++
            drawn = statements[i]
            statements[i] = widened(statements[i])
        }
    }
    if (found != 1)
        fail("found " found + 0 " restorers in pesto_mux4i_1, where exactly one was expected")
    if (size) {
        words = split(drawn, word, " ")
        for (i = 1; i <= words; i++)
            if (word[i] ~ /^[wWlL]=/)
                dimension[tolower(substr(word[i], 1, 1))] = substr(word[i], 3)
        print dimension["w"] "/" dimension["l"]
        exit
    }
    for (i = 1; i <= total; i++)
        print statements[i]
}
