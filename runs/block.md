# Routed block

pesto_block (flow/block/pesto_block.v) is the operand select and one rotate stage of the slice, eight bits wide. Each bit has two pesto_mux2i_1, each followed by an inverter that restores the polarity, and kit flip-flops (sky130_fd_sc_hd__dfxtp_1) register every input and output. The inverter is a pesto_inv_1, except after the select of bit 0 (a pesto_einv_1) and of bit 1 (a pesto_einvtg_1), whose TE is tied high through the kit's conb_1. The block computes y = rotr(sel ? b : a, sh) two clock edges after its inputs.

Synthesis reads the tri-state cells from our Liberty like the others, and the timing below covers the paths through them.

OpenROAD-flow-scripts place and route it on the sky130hd platform with our LEF (views/lef), tt Liberty (views/lib) and GDS (build/gds) added. `make block` runs the flow into build/block/work through flow/route_block, copies 6_final.odb and 6_final.gds to build/block for signoff's routed check, and writes the figures below to build/block/figures.txt with flow/block/figures.tcl. The same target routes the kit-cell twin of the block beside it (see "Our cells beside the kit's" below). Every figure in this report comes from that target and that file, from a run on 2 cores a flow (`make block NUM_CORES=2`). That run predates the redraw of pesto_mux2i_1, pesto_einv_1 and pesto_einvtg_1 with contacts over the other row, and this report was not run again since. After the redraw, `make block` on 8 cores a flow gave pesto_block 2 first-iteration violations and 2 iterations against pesto_block_kit's 3 and 5, 811.3 against 894.0 um of signal wire and a tt setup slack of 2.754 against 2.743 ns (build/block/compare.md).

## Constraints

| Item | Value |
|---|---|
| Clock | clk, 5.0 ns, 0.1 ns uncertainty |
| Input and output delay | 1.0 ns (20 % of the period) |
| Input drive | sky130_fd_sc_hd__buf_2 |
| Output load | 0.0092 pF, four sky130_fd_sc_hd__inv_1 inputs |
| Seed | OR_SEED = 1 |

## Cells

| Cell | Count |
|---|---|
| pesto_mux2i_1 | 16 |
| pesto_inv_1 | 14 |
| pesto_einv_1 | 1 |
| pesto_einvtg_1 | 1 |
| sky130_fd_sc_hd__dfxtp_1 | 26 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 (port buffers) | 26 |
| sky130_fd_sc_hd__clkbuf_4 (clock tree) | 3 |
| sky130_fd_sc_hd__bufinv_16 (inserted by the resizer) | 1 |
| sky130_fd_sc_hd__conb_1 (TE tie) | 1 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 25 |
| sky130_fd_sc_hd__fill_1, fill_2, fill_4, fill_8 | 43, 43, 35, 31 |
| all instances | 266 |

## Figures

| Figure | Value |
|---|---|
| Core area | 1745.4 um2 |
| Cell area, fill cells excluded | 1098.6 um2 |
| Utilisation | 62.9 % |
| Signal wire length | 1070.9 um (met1 424.9, met2 504.6, met3 123.1, met4 18.4) |
| Signal vias | 485 |
| Flow run time, 2 cores | 71 s (the `routed pesto_block:` line that `make block` prints) |

Slack is timed by OpenSTA in figures.tcl on the flow's extracted parasitics (6_final.spef), with the kit's and our Liberty of each corner. The parasitics were extracted once, at the platform's typical RC, and serve both corners. The slack through our cells is taken over the paths through the outputs of the cells that keep.tcl kept (the figures ending in through_kept).

| Corner | Setup slack | Hold slack | Setup slack through our cells | Hold slack through our cells |
|---|---|---|---|---|
| tt_025C_1v80 | 2.731 ns | 0.556 ns | 3.38 ns | 0.56 ns |
| ss_100C_1v60 | 1.781 ns | 1.089 ns | 2.22 ns | 1.09 ns |

The worst setup path at both corners runs from an output flip-flop through its port buffer to y. The worst path through our cells starts at the sel register, whose output drives the S pins of all eight select multiplexers, and passes the select multiplexer of bit 0 and its pesto_einv_1, then the rotate multiplexer and inverter of bit 7, which take bit 0 as A1, to the output flip-flop of bit 7. Those four cells take 0.83 ns of the path's 1.48 ns from the clock pin of the sel register at tt and 1.38 ns of 2.57 ns at ss. pesto_einv_1 alone takes 0.40 ns at tt and 0.60 ns at ss with Z rising, since it drives the A0 and A1 pins of two rotate multiplexers, which see the multiplexers' inner nodes through their transmission gates.

tests/block.rs holds these figures, and the kit block's, against the flow's own reports of the same run. The wire length and via count agree with the detailed router's last totals (1074 um and 485 vias in 5_2_route.log) within 1 %, the tt setup slack with the flow's finish report (2.73 ns) within 0.006 ns, and the utilisation with its `report_design_area` line (63 %). The final violation count agrees with the router's DRC report (5_route_drc.rpt). The ss slack has no second measurement. The same file simulates the block's source and the routed netlist (6_final.v) in Icarus Verilog against y = rotr(sel ? b : a, sh) on 198 random vectors.

## Our cells beside the kit's

pesto_block_kit (flow/block_kit) is the same block with the kit's sky130_fd_sc_hd__mux2i_1 and sky130_fd_sc_hd__inv_1 in place of pesto_mux2i_1 and pesto_inv_1, and sky130_fd_sc_hd__einvp_1 in place of both tri-state cells. Its Verilog and constraints are generated from flow/block by flow/block_kit/generate, which swaps the cell names and nothing else, and `make block` reruns it whenever our block's source changes. Its config.mk has our block's settings (CORE_UTILIZATION 40, aspect 1, margin 2, PLACE_DENSITY 0.60, OR_SEED 1). The three kit cells are in DONT_USE_CELLS and keep.tcl marks their instances dont_touch, as it does ours, so both blocks hold the same 32 row cells on the same nets. tests/block.rs checks this on the synthesised netlists, which are equal once the cell names are swapped, and simulates the kit block's source and routed netlist on the same testbench as ours.

`make block` routes both blocks side by side and writes build/block/figures.txt and build/block_kit/figures.txt, with both rows in build/block/compare.md. `make block-sweep` routes both at CORE_UTILIZATION 40, 48 and 57, each run in its own folder under build/block_sweep, and writes runs/block_sweep.md with a row a run and the median wire length of each block. Those three sizes give a final utilisation of 62 %, 72 % and 84.5 % in our block (61.7 %, 70.7 % and 83.9 % in the kit's). The sweep's runs at 40 are the base runs again and give the same figures. To refresh the table below, run both targets and copy the figures named in its last column. The detailed router numbers its first iteration the 0th, so the violations after the first iteration are the count it prints after "Start 0th optimization iteration".

| Figure | pesto_block | pesto_block_kit | Target, file and figure |
|---|---|---|---|
| Violations after the first iteration | 0 | 3 | `make block`, figures.txt, detailed_route.first_violations |
| Detailed-routing iterations | 1 | 5 | `make block`, figures.txt, detailed_route.iterations |
| Final violations | 0 | 0 | `make block`, figures.txt, detailed_route.final_violations |
| Signal wire length, base run | 1070.9 um | 894.0 um | `make block`, figures.txt, wire_length_um |
| Signal wire length, median of three core sizes | 1070.9 um | 894.0 um | `make block-sweep`, runs/block_sweep.md, median table |
| met1 wire, base run | 424.9 um | 468.7 um | `make block`, figures.txt, wire_length_um.met1 |
| Signal vias | 485 | 427 | `make block`, figures.txt, signal_vias |
| tt setup slack | 2.731 ns | 2.743 ns | `make block`, figures.txt, setup_slack_ns.tt_025C_1v80 |
| tt setup slack through the row cells | 3.38 ns | 3.66 ns | `make block`, figures.txt, setup_slack_ns.tt_025C_1v80.through_kept |
| Wire on the S nets, over their pins' half-perimeter | 142.8 um over 83.6 um | 127.8 um over 86.6 um | `make block`, figures.txt, kept_pin_wire_um.S and kept_pin_half_perimeter_um.S |

Signal wire length is reported here and is not a pass mark, because placement moves it more than cell met1 does. The kit block alone runs from 819.0 um to 1061.7 um over the three core sizes, and our block's lead over it is 176.9 um, 227.2 um and 10.1 um at 40, 48 and 57 (runs/block_sweep.md). Both blocks end detailed routing with no violation at every size.

After the first iteration our block has 0, 4 and 2 violations at 40, 48 and 57 against the kit block's 3, 1 and 1, and it takes 1, 2 and 3 iterations against 5, 3 and 2. Before the cell router kept the vias of different pins apart, pruned its met1 and the tri-state cells shrank to 7 sites, our block had 8, 5 and 8 after the first iteration, mostly met1 shorts between the nets of the A0 and A1 pins of one pesto_mux2i_1, which stood two half-columns apart on one row with room for only one via between them. The gap left at 48 and 57 is listed in signoff/pending.

Our block has 28 to 58 more vias than the kit's at every size. The kit's cells have no met1 but their supply rails, while our LEF lists the cells' met1 as obstruction (1.61 um2 in each pesto_mux2i_1, runs/generator.md), so our wire climbs to met2 more often. The tt setup slack of the two blocks differs by 0.030 ns at most, because the worst path runs through a port buffer and no row cell. Through the row cells the kit's block has 0.28 ns more slack at tt.

Where the wire goes beyond the half-perimeter of its pins shows the cells rather than the placement. The select lines sel_q and sh_q reach the S pins of eight multiplexers each. Their pins spread about as far in both blocks, but ours take 142.8, 147.2 and 138.5 um of wire over half-perimeters of 83.6, 74.2 and 74.5 um, and the kit's take 127.8, 117.7 and 86.8 um over 86.6, 82.5 and 68.6 um (runs/block_sweep.md). That is 15 to 52 um more wire on the select lines in our block at every size. We put this down to pin order. pesto_mux2i_1 has Y at its left edge, S at x = 1.15 um, a third of the way into the 3.68 um cell, and A0 and A1 one above the other at its right edge, and the cell router keeps the S pin's met1 track clear to one cell edge only. The kit's mux2i_1 has A0, Y and A1 on the left and S at its right edge (3.26 um to 3.60 um), so a select line can reach it from the neighbouring cell. A select line must cross part of our multiplexer to reach our S, on met1 from the clear side or from met2 above.

## Settings our cells needed

The router reached every pin of our cells with the platform's settings, and detailed routing ended with no violation. Pin access first failed on S of pesto_mux2i_1 and TE of the tri-state cells once the new generator drew them, with room for a via over the pin but met1 of the cell close on both sides of its track. The cell router now keeps a 0.37 x 0.26 um box over each pin clear of the cell's met1 and one side of the pin's met1 track clear to the cell edge (doc/generator.rst). Three settings in flow/block were needed to keep our cells in the block as drawn.

- Our cells come only from the block's Verilog. They are in DONT_USE_CELLS, so the resizer never adds more of them.
- flow/block/keep.tcl (PRE_FLOORPLAN_TCL) marks every instance of the cells in KEEP_CELLS (our four row cells) dont_touch, so repair and resizing steps can neither remove them nor swap them for kit cells.
- OpenROAD's global_connect skips dont_touch instances, which left our cells' VPWR, VGND, VPB and VNB on no net and failed signoff's LVS of the block. keep.tcl therefore joins those pins to VDD and VSS before it sets dont_touch.

The first run also stopped in the floorplan's power report (OpenSTA's "unsupported table axes"), because our Liberty named the slew axis of its power tables input_net_transition. The characteriser now writes input_transition_time there, as Liberty and the kit do.

## Not checked here

signoff's routed check runs KLayout's and Magic's DRC and LVS on the final GDS. The block's antennas and density and its timing at ss after an ss extraction are not checked, and no IR-drop or power figure is reported.
