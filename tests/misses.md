# Listed misses

Test cases that fail today. Each is marked `#[ignore]` with the reason, so it does not fail CI. `make misses` runs them all and prints which still fail.

| Test | What it asks | Why it fails |
|---|---|---|
| tests/outline.rs `repeated_size_fails` | a LEF whose macro has two SIZE statements is refused | lef21 reads both and keeps the last, with no error, and `outline::lef_size` takes its macro from lef21 |
| tests/generator.rs `a_wide_split_is_named_for_the_placement_to_keep_apart` | the router names the nmos and pmos of a wide split column, so that the placement keeps them apart | each stripe part has a poly contact when taken alone, so only z3's proof refuses the placement, and the placement learns nothing from it; it still never offers a wide split, which its own rule forbids |
| tests/crosscheck.rs `disable_delay_matches_an_rc_estimate` | pesto_einv_1's 0 to Z three_state_disable delay at tt and the 0.01 ns TE fall is within 30 % of t_off plus R_L C_Z ln((VDD - V0)/(0.9 VDD - V0)), and the 1 to Z delay lies above it | the estimate treats the stack as a switch that opens at the threshold and leaves out the channel and overlap charge that TE's fast fall pushes from the inner nfet onto Z. That charge first pulls Z from 0.10 V to -0.49 V (runs/crosscheck.md, `make crosscheck`), so the estimate gives 20 ps against the Liberty's 69 ps |
| tests/generator.rs `the_mux4_routes_in_nineteen_sites` | the easiest placement of pesto_mux4i_1 that the placement offers in 19 sites routes | the router gives up on it at its work limit. The pass devices now reach contacts over the empty pmos row, but the placement offers the select inverters, the output stage and the restorer spread along the pmos row, where they leave the pass gates little room and cut the li1 over the pmos row that the select nets need. At 18 sites the router gave up on the first four placements offered, after 46 to 81 s each |
| tests/generator.rs `the_kit_widths_c2mos_stack_draws_in_five_sites` | a C2MOS tri-state with the widths of sky130_fd_sc_hd__einvp_1 (0.65 and 1.0 um stack devices, 0.15 um gates, TE outside, a 0.42 um TE inverter) draws in 5 sites | `pesto cell` draws it in 7, in li1 and poly alone. Its TE nfet and TE_B pfet cannot share a column at full width, which the channel cannot hold (0.66 um needed, 0.6 um there), and one half-column apart, turned away from each other, they take a half-column more than the kit's 0.36 um offset. The kit's 5 sites also rest on contacts 0.26 um from the cell sides and a 0.475 um gate pitch across the diffusion step beside the 0.42 um inverter, neither of which the half-column grid places |
| tests/probe.rs `opensta_reads_the_tri_state_tables_as_ngspice_simulates_the_net` | OpenSTA's delay of every A to Z and enable edge of pesto_einv_1 at tt, read with `set_load` 4 fF on Z and a 0.08 ns input slew, is within 5 % or 2 ps of ngspice on the extracted cell with 4 fF on Z | OpenSTA adds Z's own capacitance (1.583 fF while off) to the net before it reads a table, while the tables are indexed by the load outside the pin, as signoff's arcs check and the kit's einvp_1 have them. It reads 227.5 and 148.2 ps against 202.9 and 132.0 ps for A to Z (Z rising, falling) and 161.3 and 112.6 ps against 138.0 and 96.2 ps for the enable, 12 to 17 % slow. The same test with the pin's capacitance added in ngspice, `opensta_reads_the_net_with_the_pin_capacitance_added`, passes within 0.7 % |
| tests/characterise.rs `refinement_catches_the_einv_disable_bend_at_ss` | the table refinement adds a slew between 0.122 and 0.282 ns to pesto_einv_1's disable cell_rise at ss, where the simulated midpoint (0.1859 ns, 33.9 ps) misses linear interpolation (36.2 ps) by 6.6 % and 2.2 ps | the refinement estimates the miss as a quarter of how far a grid point lies off its neighbours' chord, which reads this column as nearly straight (at most 0.8 ps), so no point is added. The charge that TE's fall pushes onto Z dies away between the 0.053 and 0.28 ns slews |
| tests/characterise.rs `refinement_catches_the_einvtg_disable_bend_at_ss` | the same for pesto_einvtg_1's disable cell_rise at ss between 0.053 and 0.122 ns, where the midpoint (0.0807 ns, 29.7 ps) misses interpolation (32.5 ps) by 9.6 % and 2.9 ps | as above |
