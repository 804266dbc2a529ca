# Listed misses

Test cases that fail today. Each is marked `#[ignore]` with the reason, so it does not fail CI. `make misses` runs them all and prints which still fail.

| Test | What it asks | Why it fails |
|---|---|---|
| tests/outline.rs `repeated_size_fails` | a LEF whose macro has two SIZE statements is refused | lef21 reads both and keeps the last, with no error, and `outline::lef_size` takes its macro from lef21 |
| tests/generator.rs `a_wide_split_is_named_for_the_placement_to_keep_apart` | the router names the nmos and pmos of a wide split column, so that the placement keeps them apart | each stripe part has a poly contact when taken alone, so only z3's proof refuses the placement, and the placement learns nothing from it; it still never offers a wide split, which its own rule forbids |
| tests/crosscheck.rs `disable_delay_matches_an_rc_estimate` | pesto_einv_1's 0 to Z three_state_disable delay at tt and the 0.01 ns TE fall is within 30 % of t_off plus R_L C_Z ln((VDD - V0)/(0.9 VDD - V0)), and the 1 to Z delay lies above it | the estimate treats the stack as a switch that opens at the threshold and leaves out the channel and overlap charge that TE's fast fall pushes from the inner nfet onto Z. That charge first pulls Z from 0.10 V to -0.46 V, so the estimate gives 25 ps against the Liberty's 69 ps |
| tests/generator.rs `the_mux4_routes_in_nineteen_sites` | the easiest placement of pesto_mux4i_1 in 19 sites routes | its N row holds nine gates of six nets on 0.65 um devices, which have no low poly contacts, and wide distinct gates two half-columns apart leave the middle pad row no room; the restorer's 0.5 um rise takes the pads beside it. `pesto cell pesto_mux4i_1` found none of 48 placements from 17 to 20 sites routable |
| tests/generator.rs `the_kit_widths_c2mos_stack_draws_in_five_sites` | a C2MOS tri-state with the widths of sky130_fd_sc_hd__einvp_1 (0.65 and 1.0 um stack devices, 0.15 um gates, TE outside, a 0.42 um TE inverter) draws in 5 sites | `pesto cell` draws it in 7. Its TE nfet and TE_B pfet would share a column at full width, which the channel cannot hold (0.66 um needed, 0.6 um there). The kit's 5 sites rest on the TE_B pfet standing 0.36 um off the TE nfet's column, contacts 0.26 um from the cell sides and a 0.475 um pitch across the diffusion step beside the 0.42 um inverter, none of which the half-column grid places |
