# Liberty cross-checks

What tests/crosscheck.rs prints, test by test, written by `make crosscheck` from build/lib and build/extracted.

## disable_delay_matches_a_separate_testbench

    pesto_einv_1 three_state_disable under 100000 ohm
    0 to Z at 0.01 ns: Z kicked from 0.102 V down to -0.490 V
    0 to Z at 0.01 ns: table 0.068559 ns, testbench 0.068570 ns, +0.02 %
    1 to Z at 0.01 ns: table 0.104933 ns, testbench 0.104976 ns, +0.04 %
    0 to Z at 0.122475 ns: Z kicked from 0.102 V down to 0.031 V
    0 to Z at 0.122475 ns: table 0.048662 ns, testbench 0.048662 ns, +0.00 %
    1 to Z at 0.122475 ns: table 0.149217 ns, testbench 0.149248 ns, +0.02 %

## disable_delay_matches_an_rc_estimate

    ignored, the estimate leaves out the channel and overlap charge that TE's 0.01 ns fall pushes from the inner nfet onto Z, which first pulls Z about 0.59 V below its enabled level, so it gives 21 ps against 68 ps (tests/misses.md)

## disable_reader_finds_the_group_and_fails_without_it

    ok

## hand_comparisons_hold_their_limits

    ok

## inverter_tables_match_a_separate_testbench

    pesto_inv_1 at 0.122475 ns input transition and 0.00837 pF load
    cell_fall        table 0.079464 ns, testbench 0.079475 ns, +0.01 %
    cell_rise        table 0.135175 ns, testbench 0.135183 ns, +0.01 %
    fall_transition  table 0.056171 ns, testbench 0.056090 ns, -0.14 %
    rise_transition  table 0.104455 ns, testbench 0.104412 ns, -0.04 %

## largest_load_gives_the_largest_transition

    pesto_inv_1 at max_capacitance 0.1401 pF: slower output transition 1.4975 ns

## off_capacitance_matches_the_drawn_junctions

    pesto_einv_1 Z off: transistors 1.1145 fF, wires 0.4642 fF, hand 1.5787 fF
    capacitance      Liberty 1.5830 fF, -0.27 %
    rise_capacitance Liberty 1.5830 fF, -0.27 %
    fall_capacitance Liberty 1.5831 fF, -0.28 %

## off_capacitance_reads_a_snippet_and_rejects_garbage

    ok

## table_reader_reads_a_snippet_and_rejects_garbage

    ok
