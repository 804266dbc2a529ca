Design review
=============

The architecture plan had two reviews before design work began. In the first, three independent readers each hunted one kind of failure (ordinary operation, limits and errors, budgets) and backed their cases with short schematic-level ngspice probes on the kit's models. The second was a reading of the plan and the specification, without simulation. For each of its four cases we ran the shortest simulation or geometry check that shows it, and all four hold. Their decks are in benches/studies, and ``make studies`` runs them and writes their figures to build/studies_DECK.txt. No locked limit was eased by any fix.

After the generator and the first two cells were built, a third reader with no part in them worked through the layout style as built against the cells still to come, with the slot model, runs of the generator on trial schematics and ngspice probes. Its twelve cases are rows G1 to G12.

Rows R1 to R9 come from the first review, rows C1 to C4 from the second and rows G1 to G12 from the third. Rows T2 and T3 come from the plan's own third review, of the sizing, li1 wiring and driver pieces, and cover the li1 wiring piece. Rows L1 to L5 come from a reading of that piece as first built, by a reader with no part in it, who backed each case with DRC runs of small layouts in Magic and KLayout and with runs of the generator on trial schematics. Rows F3 and F5 come from the plan's fourth review, of the MUX4's gate contacts, the slice and the repeater study, and cover the MUX4's layout. A row that is not yet covered names the piece of work that will cover it, and that part stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 16 34 7 27 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1. One set of widths cannot hold 10 % rise and fall balance at both corners
     - pesto_inv_1 with a 0.42 um nfet balances tt within 1 % at a 1.4 um pfet but is about 20 % off at ss, because the nfet slows 1.63 times from tt to ss and the hvt pfet 1.29 times. The best single width leaves about 11 % at both corners.
     - High
     - Each cell is sized to minimise its worse corner, with gate length and PMOS threshold class as sizing variables beside width. A cell that still misses 10 % is listed in signoff/pending with both corners' figures.
     - Not yet covered. Every cell as drawn, and pesto_mux4i_1 on its schematic, misses 10 % at both corners, and its balance row in signoff/pending gives both corners' delays. The sizing study and the balance bench will cover it.
   * - R2. The MUX4's weak 1 stalls near the output inverter's threshold at ss
     - At ss_100C_1v60 the merge node X plateaus near 0.8 V against a threshold near 0.77 V, so Y falls in 2 to 4 ns but rises in 0.1 to 0.3 ns. The best of 60 sizings left 24 to 30 % imbalance.
     - High
     - The MUX4 is sized by simulation at both corners, with its output inverter's threshold at least 150 mV below the ss plateau of X. Wider and nfet_01v8_lvt pass devices are weighed in the sizing study. Write 0 is checked with the restorer doubled, as C1 sets out.
     - Partly covered. The schematic of pesto_mux4i_1 was sized by simulation, and ``make restorer`` (runs/restorer.md) puts its weak 1 202 mV above the trip at ss. signoff's row mux4i_weak1_margin holds the schematic to 150 mV at ss until the cell is drawn. The drawn cell, the sizing study and the restorer_wide fault remain.
   * - R3. The slice's worst delay is at risk against 800 and 1600 ps
     - A schematic probe of the data path (MUX4, its inverter driving three 8 fF TG stages, a buf_2 sized output driver) gave 1.17 to 1.25 ns at tt and about 3 ns at ss. A strong driver after the MUX4 still left 0.89 and 1.99 ns.
     - High
     - The path is budgeted per stage at both corners, now led by SEL as C3 sets out. An inverting chain driver follows the MUX4, and the MUX4 is sized for the ss path. A miss is listed with the per-stage figures.
     - Not yet covered. The slice and its bench will cover it.
   * - R4. Removing one bit's repeater cannot fail a delay or skew row
     - Near M_opt a repeater changes the chain delay very little. Probes moved one bit by -42 to +73 ps, which neither the 800 ps delay row nor a 30 ps skew row sees reliably, so the fault would fail nothing.
     - High
     - Repeaters are inverting, so a removed repeater inverts its bit. The repeater_removed fault replaces one with a wire in the same slot and must fail the logic check against the model from rtl/shift8.v. A unit test holds every bit row's repeater positions to the committed M_opt.
     - Not yet covered. The repeater study and the slice will cover it.
   * - R5. A cut in hvtp around the pfet_01v8 restorer breaks hvtp.1, hvtp.3 and hvtp.4
     - A cut 0.18 um around the restorer's diffusion leaves hvtp 0.055 um tall between y = 1.25 and 1.305. A restorer sharing diffusion with an hvt pfet at the usual pitch puts the two gates 0.28 to 0.31 um apart, under the 0.36 um that hvtp.3 and hvtp.4 need together.
     - Medium
     - The cut spans the restorer's column from the lower edge of the band up to the strip that C2 keeps. Placement forbids shared diffusion between the restorer and an hvt pfet unless their gates are 0.36 um apart, and the cut stays clear of the cell edges.
     - tests/generator.rs (a_restorer_stands_in_a_cut_below_the_hvtp_strip, threshold_classes_keep_their_gates_apart, the_hvtp_cut_refuses_gates_just_past_its_limits). A lowered pfet never shares diffusion with an hvt one. tests/cases/generator/keeper.spice, an inverter with a 0.42/0.5 pfet_01v8 holding its input, is drawn with its cut in 7 sites and passed signoff's drc, lvs, abutment and lef checks in a configuration of its own. The MUX4 will carry it through signoff once it is drawn.
   * - R6. The build links Debian's libz3 4.13.3, not the pinned z3-solver library
     - z3-sys asks pkg-config first, which finds Debian's Z3 4.13.3. rlimit counts differ between Z3 versions, so a layout could change or a solve could turn unknown.
     - Medium
     - .cargo/config.toml points z3-sys at the pinned z3-solver 5.5.0.0 wheel in build/z3-solver (Z3_SYS_Z3_HEADER, Z3_LIBRARY_PATH_OVERRIDE, Z3_NO_PKG_CONFIG=1), and build.rs sets an rpath to its lib folder. pesto compares the loaded library's version with the pin at start and exits on a mismatch.
     - tests/z3pin.rs and every CI build.
   * - R7. The CI budget does not close on 2 cores
     - The first budget summed to 59 of 60 minutes without the z3-solver install, signoff extract or the test build. Each ngspice process spends 7.6 to 9.1 s loading models, every side state at every grid point would take 15,680 runs, and with an empty HOME rustup finds no toolchain.
     - Medium
     - The budget now lists every step and sums to 50 minutes. Characterisation runs one ngspice process per cell and corner and searches side states only at the table's corner points and signoff's check point. The synthesised reference moves to make reports. .ci/run exports RUSTUP_HOME and a cargo home inside build/ and prints each step's time.
     - Every CI run, through the step times that .ci/run prints and the lines in which ``pesto characterise`` and ``make block`` give their own times within ``make test``.
   * - R8. The cell router cannot route the TG MUX2 in li1 and poly alone
     - The channel between the diffusions holds two li1 tracks, partly taken by poly contacts. S and S_B cross there while X runs from N to P diffusion between the same columns, so three nets must cross in a 0.28 um gap.
     - Medium
     - The z3 router has li1 tracks over the diffusions and in the channel, and met1 tracks inside the cell at a cost. Met1 inside a cell is an obstruction in the LEF and is kept off the pin access points.
     - make test (signoff drc, lvs and lef on pesto_mux2i_1, and signoff routed on pesto_block, where OpenROAD's detailed router reached every pin of 16 pesto_mux2i_1). With li1 and poly alone, z3 proves all 160 placements of pesto_mux2i_1 from 8 to 11 sites unroutable, the drawn one even with li1's spacing switched off, because its pfets stand in the reverse order of its nfets and A0 and A1 cross. The router now prunes met1 loops and lowers met1 step by step, which left 1.61 um2 where there was 1.69 um2, and 1.40 um2 once contacts over the other row were added, and the cell stays in signoff/pending with that figure (runs/generator.md, ``make bench``).
   * - R9. A balanced C2MOS tri-state needs two-finger pfets and outgrows einvp_1's area
     - Balance needs about 1.7 um for each stacked hvt pfet at tt. One 1.0 um finger leaves 47 % imbalance, and two fingers take six sites and 7.51 um2 against the locked 6.256 um2.
     - Medium
     - Gate length is a sizing variable, so the stack nfets can be lengthened to match single-finger pfets within five sites. If balance and area cannot both be met, the miss is listed with both figures.
     - Not yet covered. The tri-state pair and the sizing study will cover it.
   * - C1. The MUX4's restorer is sized without the resistance of the cell that drives its data pin
     - Two 0.65 um pass devices feed X, with a 0.42/0.15 restorer and a 0.65/1.0 output inverter loaded by four inverters. From an ideal source a 0 is written at tt and ss even with the restorer doubled. From a nand4_1 through 20 fF, X stays at 1.09 V against a 0.73 V threshold at ss (100 C, 1.6 V) with the drawn restorer, and at 1.48 V against 0.80 V at tt with it doubled, so Y stays at 0. In the kit's combined models the slow nfet and fast pfet corner is the fs section (nfet 180 against 235 uA in sf, pfet_01v8 77 against 47 uA). At fs even an ideal source cannot write 0 against the doubled restorer (X at 1.04 V, threshold 0.83 V).
     - High
     - Write 0 is checked with each data pin driven by sky130_fd_sc_hd__nand4_1 through a 20 fF net, with the drawn and the doubled restorer, at tt, ss and fs, and the restorer and pass devices are sized there. A 0.42/0.5 restorer writes in every one of these cases, with Y rising 0.64 to 1.65 ns after the driver's input.
     - ``make studies`` (build/studies_mux4_write0_driver.txt), at schematic level, and ``make restorer`` (runs/restorer.md) on the cell's schematic, where a 0 is written from nand4_1 through 20 fF with the 0.42/0.5 restorer and with it doubled, at tt, ss and fs, in 0.98 to 3.81 ns. The drawn cell remains.
   * - C2. A full-height hvtp cut breaks DRC against a flipped neighbour one site over
     - The cut reaches y = 2.72, where the flipped row continues the hvtp. With 0.51 um cuts in both cells and the upper one a site (0.46 um) to the right, the hvtp corners are 0.05 um apart against the 0.38 um of hvtp.2. A cut one or two sites wide leaves corners touching at some offset, a 0.69 um cut leaves 0.23 um, and cells without hvtp touch at their corners. KLayout's width and space checks at the kit's 0.38 um, run on the merged shapes, give the same distances.
     - Medium
     - Every cell keeps hvtp across its full width for at least 0.38 um below y = 2.72, and standard-threshold pfet gates stay at least 0.18 um below that strip, so their top edge is at y = 2.16 or lower. A cut stops at the strip. With the strip, no offset from 0 to 4 sites breaks hvtp.1 or hvtp.2. A standard-threshold pfet finger starting at y = 1.485 may be up to 0.675 um wide, so a 0.42 um restorer fits with 0.255 um to spare, and a cell sized with pfet_01v8 throughout is held to the same finger.
     - tests/generator.rs (a_restorer_stands_in_a_cut_below_the_hvtp_strip, a_lowered_pfet_fits_below_the_strip_up_to_its_limit, the_hvtp_cut_refuses_gates_just_past_its_limits). Cells with a cut keep the strip from y = 2.34 to 2.72, and a lowered diffusion ends at y = 2.16. The abutment check on the cell above ran every flip of it against the kit's cells.
   * - C3. The slowest slice path, SEL to Y, has no budget and misses by the plan's own figures
     - SEL passes a select driver, a met2 line across the rows and the MUX4's select inverter ahead of the whole budgeted data path (700 ps at tt, 1450 ps at ss). At only the 100 and 200 ps allowed for an output driver into 5 fF, the driver and line bring it to 800 and 1650 ps before the select inverter, against 800 and 1600 ps.
     - Medium
     - SEL to Y is budgeted as the critical path. The select driver and line take 100 and 200 ps, the MUX4 from select pin to Y 200 and 450 ps, the chain driver with three TG stages 300 and 600 ps and the output driver 100 and 200 ps, which totals 700 of 800 ps at tt and 1450 of 1600 ps at ss. The MUX4 is sized to these figures.
     - Not yet covered. The slice will cover it, since its bench's delay_ps includes every input.
   * - C4. Mux balance figures cover one unnamed data arc, so another input can miss 10 %
     - pesto_mux2i_1 on its starting widths, with S tied to a rail, gives 18.5 % on A0 and 14.3 % on A1 at tt (9.9 and 5.5 % at ss), because the data edge kicks the TG gate on the internal S_B node but not the one on S. With every held pin driven through a pesto_inv_1 the inputs agree within 0.14 points. The state of the unselected input moves the figure by 0.01 points on the schematic. The extracted cells add parasitics that differ per input.
     - Medium
     - mux2i_imbalance_pct and mux4i_imbalance_pct are the largest value over every data input and every state of the unselected inputs, at each corner. Held pins are driven through a pesto_inv_1, like the toggling one.
     - ``make studies`` (build/studies_mux2_balance_inputs.txt), at schematic level. The balance bench will cover the cells.
   * - G1. Placement forbade three devices in consecutive slots
     - The rule against a one-slot gap applied to every pair two slots apart, even with a device between them. A buffer with a two-finger output (AB, VGND, X, VGND in one diffusion) took 7 sites instead of 5, and a four-finger output found no placement.
     - High
     - A gap of two slots is allowed when a device of the same row fills the slot between.
     - tests/generator.rs (three_devices_chain_in_three_slots).
   * - G2. The width search offers near copies of one placement
     - With G1 fixed, pesto_einv_1 tried 216 placements from 7 to 24 sites in 463 s without a routable one. Each width's twelve attempts are flips of one gate order, and placement knows nothing of the single poly contact row.
     - High
     - Block repeats by gate columns only, add the poly pad spacing to the placement model, and stop widening at a fixed margin over the smallest width. Placements are now drawn up to 48 at a width, scored on how hard they look to route, and the best twelve offered. A gate that the router finds without any poly contact bars that N and P pair from its offset for the rest of the search.
     - ``make bench`` (runs/generator.md), where both tri-state cells are drawn in 7 sites on one core in under 30 s, against the slot model's 568 and 580 s without a routable placement. tests/generator.rs (the_width_search_starts_where_the_poly_contacts_fit, the_router_refuses_a_split_column_without_room_for_its_contacts).
   * - G3. pesto_einv_1 cannot meet 5 sites with one gate net per column
     - The C2MOS stack puts TE in the N row and TE_B in the P row of one column. With one net per column the slot model's smallest width is 7 sites (8.7584 um2) and the generator gives 8 (10.0096 um2), against 6.256 um2.
     - High
     - Split gate columns with separate N and P poly contacts, a second poly level for straps outside the channel row, and N and P gates off a common x where needed. With split columns the slot model gives 5 sites.
     - Partly covered. Split columns, straps and free gate columns are drawn (tests/generator.rs, a_split_column_carries_two_gate_nets_only_beside_narrow_devices), and pesto_einv_1 passes signoff drc, lvs and abutment in ``make test``. Since N and P gates of different nets may stand one half-column apart at any width, turned away from each other along the side levels, it takes 7 sites (8.7584 um2), not 5. With A outside, TE stands on both sides of A in the nmos row, so the cell needs four poly contacts, and the middle contact row holds them only three half-columns apart. A full-width split in one column does not fit the channel (row T2). einv_area stays in signoff/pending with its figure.
   * - G4. pesto_einvtg_1 takes 8 sites
     - Its gate pattern is that of G3, so the slot model gives 7 sites and the generator gave 8. The locked limits hold no area row for this cell.
     - Medium
     - The fix of G3. Its area is compared with einvp_1 in doc/cells.rst.
     - Partly covered. pesto_einvtg_1 is drawn in 7 sites and passes signoff drc, lvs and abutment in ``make test``. Its TE net meets the same four poly contacts as pesto_einv_1. The comparison in doc/cells.rst comes with the three-state models.
   * - G5. pesto_mux4i_1 cannot be generated
     - The pfet_01v8 restorer beside hvt pfets is refused as a mixed threshold class. With every pfet made pfet_01v8, placement gives up at 19 sites, and twelve 21-site placements that pass the slot and pad rules were unroutable or ran out of calls. An all-standard-threshold cell also lifts the output inverter's threshold to 812 mV at ss, above the X plateau.
     - High
     - A hvtp cut over the restorer column at least 0.38 um in from both cell sides, with the restorer in its own P island, the fix of G3, and a placement model that the SAT engine solves quickly.
     - Partly covered. The hvtp cut and the lowered restorer are drawn (rows R5 and C2). Gates whose column holds no device of the other row take contacts over that row, with psdm notched for licon.9 (row F3), a cell with seven pins keeps wire-width tracks clear of the other pins' vias, and the placement asks for room for those contacts and puts the restorer at the end of the pmos row. A placement given to the router directly in 21 sites routed with a contact over the pmos row for every pass gate, but the router gives up on the placements that the placement offers and, within its 200 solver calls, on a legal one given to it directly, which a one-off build with 600 calls routed clean in signoff's drawn checks (Cell generator, Known limits). tests/generator.rs (the_mux4_routes_in_nineteen_sites) is a listed miss.
   * - G6. The 0.18 um gate length limit blocks the fixes of R9 and C1
     - The einv stack balances best near L = 0.4 um (12 to 14 % at the worse corner), and the write-0 study passes only with a 0.5 um restorer gate. At 0.42/0.18 writing 0 from nand4_1 fails at ss and fs.
     - High
     - A long-gate slot with its gate on an even half-column and contacts two half-columns away (L up to 0.64 um), and stack nodes without a contact. As built, a gate up to 0.5 um has its contacts two half-columns away on any half-column.
     - tests/schematic.rs (lengths_at_the_limits, length_outside_row) and tests/generator.rs (a_long_gate_takes_a_wider_pitch, a_private_stack_node_has_no_contact). pesto_einv_1 draws its 0.4 um stack nfets without a contact between them and passes signoff drc and lvs in ``make test``. A 0.42/0.5 pfet_01v8 restorer is drawn lowered in the test cell of tests/cases/generator/keeper.spice, and ``make restorer`` writes a 0 against it at every corner on the MUX4's schematic.
   * - G7. Two-finger pfets for the tri-state outgrow its area
     - The generator gives 11 sites (13.7632 um2), and the slot model with G1 fixed 8 sites.
     - Medium
     - None beyond G1 to G3. This sizing cannot meet einv_area, and R9's longer stack nfets are the way.
     - pesto_einv_1 is drawn with single-finger pfets and 0.4 um stack nfets (cells/pesto_einv_1.spice, runs/generator.md). It misses einv_area for the reason of G3, not for its pfets.
   * - G8. Buffers and inverters come out a site wider than the kit's
     - A 2N 2P buffer takes 5 sites against buf_2's 4, and inv_2 takes 4 against 3. Two neighbouring gates both need pads, and the internal net must cross the channel between them.
     - Medium
     - Pads at the cell side and the strap level of G3. A finer gate pitch would close the rest.
     - Not yet covered. The slice and doc/cells.rst will cover it with each cell's width beside the kit's.
   * - G9. The schematic reader refuses a TG stage without supply devices
     - A slice stage with no driver (2N 2P, ports A0, A1, S, S_B, Z) stops with 'port VGND is not connected to any device'.
     - Medium
     - Accept VPWR and VGND that only the rails carry.
     - Not yet covered. The slice will cover it with a reader test of a TG-only cell.
   * - G10. Data pins on a pass diffusion were written as outputs
     - views/lef/pesto_mux2i_1.lef gave A0 and A1 DIRECTION OUTPUT, because the direction came from the schematic (a port on a diffusion was an output).
     - Medium
     - Pin directions are read from the cell's Verilog model, and a port missing from either view is refused.
     - tests/generator.rs (committed_lef_directions_follow_the_verilog_models, ports_missing_from_either_view_are_refused).
   * - G11. lvt devices are refused
     - The nfet_01v8_lvt pass devices that the sizing study weighs for R2 cannot be drawn.
     - Medium
     - Draw lvtn with its rules and keep lvt and standard nfets on separate diffusion.
     - Not yet covered. The sizing study will cover it. Until then ``pesto cell`` refuses an lvt device (tests/generator.rs, undrawable_devices_are_refused_before_placement).
   * - G12. Cell layouts are near their budget
     - The plan allows one minute for all cell layouts. pesto_mux2i_1 takes about 35 s, and a trial two-finger tri-state took 64 s.
     - Low
     - Each cell keeps a work limit, and .ci/run prints the time of the step that builds the cells and runs the tests.
     - Every CI run, through the step times, and ``make bench`` (runs/generator.md), where the four drawn cells take about 36 s together on one core.
   * - T2. Sizing before the li1 generator would draw every cell twice and size within limits about to be lifted
     - Sizing within split columns of at most 0.42 and 0.79 um caps pesto_einv_1's TE_B pfet at 0.79 um, about 13 % more pull-up resistance on its slow edge, and a later li1 piece that lifts the limit would redraw every cell again.
     - High
     - The li1 piece comes first, with full-width split columns and a 5-site C2MOS stack as its test case, and the sizing step chooses within the final generator's limits.
     - The li1 piece came first, and its limits are final for our grid, less the pfet's, which licon.9 later brought from 0.79 to 0.745 um (row F3). A split column at full width does not fit the channel, because its two poly levels need 0.66 um where a 0.65 um nfet and a 1.0 um pfet leave 0.6 um (tests/generator.rs, a_full_width_split_needs_more_channel_than_the_row_has), so the split limits stay 0.42 and 0.745 um and doc/generator.rst gives them to the sizing step. An N and a P gate of different nets may instead stand one half-column apart at any width, each turned away from the other along a side level (tests/generator.rs, wide_gates_of_different_nets_turn_away_one_half_column_apart), which brought both tri-state cells from 8 to 7 sites. The C2MOS stack with the kit's widths draws in 7 sites in li1 and poly alone, not 5 (tests/misses.md, the_kit_widths_c2mos_stack_draws_in_five_sites), and split:full_width stays in signoff/pending.
   * - T3. A block wire-length mark within 5 % of the kit's could not be met by li1 wiring and sits in placement noise
     - Our block's wire estimate from placement was already 19 % above the kit-cell block's, and one site of core width moved the routed gap from 20 to 9 %.
     - Medium
     - The cells are judged on what their met1 causes in the block, the violations after the first detailed-routing iteration and the iteration count, beside the same block with the kit's cells. Wire length is reported as a median over three core sizes and is no pass mark.
     - ``make block`` routes pesto_block and pesto_block_kit side by side, and ``make block-sweep`` both at three core sizes (runs/block.md, runs/block_sweep.md). tests/block.rs holds both blocks' figures against the flow's own logs. Our block starts with 4, 1 and 3 violations against 3, 1 and 1 and takes 2, 3 and 4 iterations against 5, 3 and 2, and block:first_iteration in signoff/pending holds the gap. runs/block.md names the select pin's place as the cause of our longer select lines.
   * - L1. N and P gates of different nets one half-column apart were forbidden, though they fit at full width
     - An nfet of 0.65 um and a pfet of 1.0 um one half-column apart, each stripe turning away from the other along a level 0.075 um from its own diffusion, keep 0.212 um between the levels' corners and 0.159 um across each junction, clean in Magic and KLayout. The placement forbade the offset for different nets at any width, so the C2MOS test case and pesto_einvtg_1 could not place in fewer sites.
     - Medium
     - Side levels (doc/generator.rst, Routing) for every cut stripe and for joined columns of the same net, and the placement allows different nets one half-column apart at any width.
     - tests/generator.rs (wide_gates_of_different_nets_turn_away_one_half_column_apart, with a level 5 nm longer and a stripe up to its level's top that fail). pesto_einv_1 and pesto_einvtg_1 are drawn in 7 sites instead of 8 and pass signoff drc, lvs and abutment in ``make test``. The C2MOS test case draws in 7 sites in li1 and poly alone.
   * - L2. Pin vias of two abutting cells can crowd each other
     - A pin on the first or last odd half-column has its 0.37 um via box 0.045 um from the cell side, so two abutting pesto_mux2i_1 put the boxes of Y and A1 0.09 um apart. The rule that keeps vias apart only compares the pins of one cell.
     - Medium
     - Keeping each box 0.07 um from the sides made pesto_mux2i_1 take 9 sites, so it was not taken. The LEF port of a signal pin is all the li1 of its net, so a block router need not put its via over the pin node.
     - Not covered. The routed block holds no two such boxes side by side, but nothing keeps it so, and review:abutting_pin_vias stays in signoff/pending.
   * - L3. Met1 is drawn at a width where another placement routes in li1 alone
     - An AND-OR-invert gate with 0.65 and 1.0 um devices is drawn in 7 sites with 0.24 um2 of met1 on a placement that li1 cannot close, where the placement's 26th of that width routes in li1 and poly alone.
     - Medium
     - A pass in li1 alone over every placement of a width, with more of them, before met1 is allowed. It would cost pesto_mux2i_1 about 20 s against its 10 s goal, so it waits for a faster model.
     - tests/generator.rs (an_a21oi_draws_without_met1_between_its_rails), which passes since gates can take contacts over the other row, because its first placement now routes in li1 and poly alone. The router still takes met1 on the first placement that li1 cannot close, so review:li1_every_placement stays in signoff/pending.
   * - L4. Pruned met1 left li1 dead ends behind
     - After a ring through two mcons was pruned, its li1 half stayed, so TE_B of pesto_einv_1 and pesto_einvtg_1 carried li1 that ended at no contact, pad or pin.
     - Low
     - The prune also drops li1 that only leads to a dead end, while the li1 between a contact's licons stays.
     - tests/generator.rs (routed_wires_end_only_at_contacts_pads_pins_and_rails on pesto_einv_1, and a_wire_to_nowhere_is_a_dead_end for the check itself).
   * - L5. The met1 steps stopped at a cap before the least met1
     - A trial OR-AND-invert gate was still losing met1 after ten steps, and z3 proved its floor after fourteen, 22 % less.
     - Low
     - Up to twenty steps. A bisection of the bound was tried and dropped, because the steps it gives up on cost pesto_mux2i_1 93 s.
     - ``make bench`` (runs/generator.md), where every cell keeps its time goal with twenty steps.
   * - F3. Gate contacts over the empty pmos row break licon.9, which signoff's decks do not check
     - licon.9 keeps a poly licon 0.11 um from psdm, and psdm was drawn from y = 1.355 um across every cell. A contact over the pmos row lies inside psdm, and the high pad row's licon (top at y = 1.505 um) already overlapped it by 0.15 um. The kit's KLayout deck has no licon.9 rule and Magic checks only 0.235 um from a poly licon to P diffusion, so both pass signoff.
     - High
     - psdm is notched from its lower edge to 0.11 um past each poly licon above y = 1.245 um. A pad is offered only where the notch keeps psd.5a's 0.125 um from every P diffusion and psdm's 0.38 um width from the cell sides, and notches closer than 0.38 um are joined. The split pfet limit is restated from the rule as 0.745 um.
     - tests/rules.rs (licon9_and_psd5a_hold_on_every_drawn_cell, with the check's own cases 5 nm either side of each limit), tests/generator.rs (a_contact_over_the_pmos_row_keeps_psd5a_from_its_notch, psdm_is_notched_above_the_middle_row_and_filled_between_close_notches, a_gate_takes_a_contact_over_the_other_row_only_where_that_row_is_clear, a_gate_walled_off_in_the_channel_routes_to_a_contact_over_the_other_row, and the split column at 0.745 and 0.75 um). drc:licon9 in signoff/pending says what signoff leaves out.
   * - F5. The restorer_wide copy must draw a much larger restorer
     - The schematic study stopped the write at 8 times the restorer's width at ss and 12 times at tt, and signoff's logic check writes through ideal sources. A pfet_01v8 finger in the hvtp cut is at most 0.675 um, so the faulty copy needs 5 to 8 fingers, which fill the empty pmos row that the pass gates' contacts use. If the faulty MUX4 does not route, the fault's build fails, and a crash is no catch.
     - Medium
     - The faulty MUX4 is drawn as a generator test case before the fault is listed, with the restorer at the end of the pmos row so that its fingers grow the cell outwards.
     - Partly covered. Placement puts a standard-threshold pfet at the right end of the pmos row (tests/generator.rs, threshold_classes_keep_their_gates_apart). With an ideal 0 on A0 and the restorer fully on, X settles at 1121 and 1201 mV at tt and ss with the restorer ten times as wide, against output thresholds of 723 and 661 mV, and at 587 and 958 mV with it eight times as wide (``make studies``, build/studies_restorer_wide.txt), so tests/cases/generator/mux4_restorer_wide.spice holds the copy with 7 fingers of 0.6/0.5 um. It is not drawn yet, since the generator does not yet draw pesto_mux4i_1 itself, and fault:restorer_wide stays in signoff/pending with these figures.
