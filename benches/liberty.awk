# Liberty reader shared by the comparison benches: parses one cell of a library and looks its
# tables up at one slew and load. Each bench adds its own figures: awk -f benches/liberty.awk -f BENCH.awk

function fail(message) {
    printf "liberty.awk: %s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
    exit 1
}

function trim(text) {
    sub(/^[ \t\r]+/, "", text)
    sub(/[ \t\r]+$/, "", text)
    return text
}

function unquote(text) {
    text = trim(text)
    gsub(/"/, "", text)
    return trim(text)
}

function numbers(text, list,    count, parts, i) {
    gsub(/"/, "", text)
    count = split(text, parts, ",")
    for (i = 1; i <= count; i++) {
        parts[i] = trim(parts[i])
        if (parts[i] !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
            fail("\"" parts[i] "\" is not a number")
        list[i] = parts[i] + 0
    }
    return count
}

# One statement: a group opening or closing, a simple attribute or a complex one.
function statement(text,    name, rest, value, id, kept) {
    if (text == "}") {
        if (depth == 0)
            fail("line " FNR ": a } closes no group")
        depth--
        return
    }
    if (match(text, /^[A-Za-z_][A-Za-z0-9_]*[ \t]*\(/)) {
        name = trim(substr(text, 1, RLENGTH - 1))
        rest = substr(text, RLENGTH + 1)
        if (rest ~ /\)[ \t]*\{$/) {
            sub(/\)[ \t]*\{$/, "", rest)
            kept = depth == 0 || (stack[depth] > 0 && (name != "cell" || unquote(rest) == cell))
            id = 0
            if (kept) {
                id = ++groups
                kind[id] = name
                label[id] = unquote(rest)
                parent[id] = depth == 0 ? 0 : stack[depth]
            }
            stack[++depth] = id
            return
        }
        if (rest ~ /\)[ \t]*;?$/) {
            sub(/\)[ \t]*;?$/, "", rest)
            if (depth > 0 && stack[depth] > 0)
                complex[stack[depth], name] = rest
            return
        }
    } else if (match(text, /^[A-Za-z_][A-Za-z0-9_]*[ \t]*:/)) {
        name = trim(substr(text, 1, RLENGTH - 1))
        value = substr(text, RLENGTH + 1)
        if (value ~ /;$/) {
            sub(/;$/, "", value)
            if (depth > 0 && stack[depth] > 0)
                simple[stack[depth], name] = unquote(value)
            return
        }
    }
    fail("line " FNR ": cannot read \"" text "\"")
}

function child(id, type, name,    other) {
    for (other = 1; other <= groups; other++)
        if (parent[other] == id && kind[other] == type && (name == "" || label[other] == name))
            return other
    return 0
}

function axis_value(variable) {
    if (variable ~ /transition/)
        return slew
    if (variable ~ /capacitance/)
        return load
    fail("table axis " variable " is neither a transition nor a load")
}

# position of x on an axis, into segment and fraction
function locate(axis, count, x, what,    i) {
    for (i = 2; i <= count; i++)
        if (axis[i] <= axis[i - 1])
            fail(what " axis does not increase")
    if (count == 1) {
        segment = 1
        fraction = 0
        return
    }
    if (x < axis[1] || x > axis[count])
        fail(what " " x " lies outside the table, " axis[1] " to " axis[count])
    for (segment = 1; segment < count - 1 && x > axis[segment + 1]; segment++)
        ;
    fraction = (x - axis[segment]) / (axis[segment + 1] - axis[segment])
}

# Bilinear lookup in a table group, with its index and variables from its template when not its own.
function lookup(table,    template, first_axis, second_axis, values, count_1, count_2, count, x_1, x_2,
                          row, column, row_fraction, column_fraction, value_1, value_2, second) {
    template = child(1, "lu_table_template", label[table])
    if (template == 0)
        template = child(1, "power_lut_template", label[table])
    count = numbers(complex[table, "values"], values)
    if (label[table] == "scalar") {
        if (count != 1)
            fail("a scalar table holds " count " values")
        return values[1]
    }
    if (template == 0)
        fail("no template " label[table])
    count_1 = numbers((table SUBSEP "index_1") in complex ? complex[table, "index_1"] : complex[template, "index_1"], first_axis)
    # Read variable_2 through a test only, since naming an absent entry would create it for the next table.
    second = ((template, "variable_2") in simple) ? simple[template, "variable_2"] : ""
    count_2 = 1
    second_axis[1] = 0
    if (second != "")
        count_2 = numbers((table SUBSEP "index_2") in complex ? complex[table, "index_2"] : complex[template, "index_2"], second_axis)
    if (count != count_1 * count_2)
        fail(kind[table] " holds " count " values for a " count_1 " by " count_2 " table")
    x_1 = axis_value(simple[template, "variable_1"])
    x_2 = second != "" ? axis_value(second) : 0
    locate(first_axis, count_1, x_1, simple[template, "variable_1"])
    row = segment
    row_fraction = fraction
    locate(second_axis, count_2, x_2, second)
    column = segment
    column_fraction = fraction
    if (count_2 == 1) {
        return values[row] + row_fraction * (count_1 == 1 ? 0 : values[row + 1] - values[row])
    }
    value_1 = values[(row - 1) * count_2 + column] * (1 - column_fraction) + values[(row - 1) * count_2 + column + 1] * column_fraction
    if (count_1 == 1)
        return value_1
    value_2 = values[row * count_2 + column] * (1 - column_fraction) + values[row * count_2 + column + 1] * column_fraction
    return value_1 * (1 - row_fraction) + value_2 * row_fraction
}

# Largest value of a table over the timing or power groups of owner that match; empty when none
# has it. A group's related_pin must be related (empty for a pin's own power). A timing group counts
# when its type is type and, unless senses is empty, its sense is one of senses or non_unate.
function largest(owner, group_kind, related, type, senses, table_kind,    group, table, value, best, found, sense) {
    found = 0
    for (group = 1; owner && group <= groups; group++) {
        if (parent[group] != owner || kind[group] != group_kind || simple[group, "related_pin"] != related)
            continue
        if (group_kind == "timing") {
            if (((group SUBSEP "timing_type") in simple ? simple[group, "timing_type"] : "combinational") != type)
                continue
            sense = (group SUBSEP "timing_sense") in simple ? simple[group, "timing_sense"] : "non_unate"
            if (senses != "" && sense != "non_unate" && index(" " senses " ", " " sense " ") == 0)
                continue
        }
        table = child(group, table_kind, "")
        if (table == 0)
            continue
        value = lookup(table)
        if (!found || value > best)
            best = value
        found = 1
    }
    return found ? best : ""
}

# the same over the output pin's groups
function worst(group_kind, related, type, senses, table_kind) {
    return largest(output_group, group_kind, related, type, senses, table_kind)
}

# Figures are kept until every lookup has passed, so a failure prints none.
function report(name, value, scale) {
    if (value == "")
        figures = figures name " = missing\n"
    else
        figures = figures sprintf("%s = %.6g\n", name, value * scale)
}

function pin_capacitance(name,    pin, value) {
    pin = child(cell_group, "pin", name)
    if (pin == 0 || !((pin SUBSEP "capacitance") in simple))
        return ""
    value = simple[pin, "capacitance"]
    if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
        fail("capacitance \"" value "\" of " name " is not a number")
    return value
}

{
    line = $0
    if (in_comment) {
        if (index(line, "*/") == 0)
            next
        line = substr(line, index(line, "*/") + 2)
        in_comment = 0
    }
    while ((start = index(line, "/*")) > 0) {
        stop = index(substr(line, start + 2), "*/")
        if (stop == 0) {
            line = substr(line, 1, start - 1)
            in_comment = 1
            break
        }
        line = substr(line, 1, start - 1) substr(line, start + stop + 3)
    }
    line = trim(line)
    if (line ~ /\\$/) {
        pending = pending substr(line, 1, length(line) - 1)
        next
    }
    line = trim(pending line)
    pending = ""
    if (line != "")
        statement(line)
}

# The whole library is read and in the units the figures assume: ns, pF, pJ and nW.
function library_checks(    unit) {
    if (failed)
        exit 1
    if (groups == 0)
        fail("no library group")
    if (depth != 0 || pending != "" || in_comment)
        fail("the file ends inside a group or a statement")
    if (simple[1, "time_unit"] != "1ns" || simple[1, "leakage_power_unit"] != "1nW")
        fail("units are " simple[1, "time_unit"] " and " simple[1, "leakage_power_unit"] ", not 1ns and 1nW")
    split(complex[1, "capacitive_load_unit"], unit, ",")
    if (unit[1] + 0 != 1 || tolower(unquote(unit[2])) != "pf")
        fail("the capacitive load unit is " complex[1, "capacitive_load_unit"] ", not 1 pF")
}

# After the library's checks, the groups of the cell named by -v cell and of its output pin
function open_cell(output) {
    library_checks()
    cell_group = child(1, "cell", cell)
    output_group = cell_group ? child(cell_group, "pin", output) : 0
}
