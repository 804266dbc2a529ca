# Routed block

pesto_block (flow/block/pesto_block.v) is the operand select and one rotate stage of the slice, eight bits wide. Each bit has two pesto_mux2i_1, each followed by an inverter that restores the polarity, and kit flip-flops (sky130_fd_sc_hd__dfxtp_1) register every input and output. The inverter is a pesto_inv_1, except after the select of bit 0 (a pesto_einv_1) and of bit 1 (a pesto_einvtg_1), whose TE is tied high through the kit's conb_1. The block computes y = rotr(sel ? b : a, sh) two clock edges after its inputs.

Synthesis reads the tri-state cells from our Liberty like the others, and the timing below covers the paths through them.

OpenROAD-flow-scripts place and route it on the sky130hd platform with our LEF (views/lef), tt Liberty (views/lib) and GDS (build/gds) added. `make block` runs the flow into build/block/work, copies 6_final.odb and 6_final.gds to build/block for signoff's routed check, and writes the figures below to build/block/figures.txt with flow/block/figures.tcl. Every figure in this report comes from that target and that file, from a run on 2 cores (`taskset -c 0,1 make block NUM_CORES=2`). A run on 8 cores places a little differently, with 1072 um of signal wire where this one has 1049 um. The placement and wiring are the same as when the tri-state cells were black boxes in synthesis, and only the slack through our cells moved.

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
| sky130_fd_sc_hd__clkbuf_4, clkbuf_8 (clock tree) | 3, 1 |
| sky130_fd_sc_hd__conb_1 (TE tie) | 1 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 25 |
| sky130_fd_sc_hd__fill_1, fill_2, fill_4, fill_8 | 42, 45, 35, 32 |
| all instances | 268 |

## Figures

| Figure | Value |
|---|---|
| Core area | 1745.4 um2 |
| Cell area, fill cells excluded | 1084.8 um2 |
| Utilisation | 62.2 % |
| Signal wire length | 1049.3 um (met1 403.8, met2 540.7, met3 89.9, met4 15.0) |
| Signal vias | 485 |
| Flow run time, 2 cores | 69 s (the `routed block:` line that `make block` prints) |

Slack is timed by OpenSTA in figures.tcl on the flow's extracted parasitics (6_final.spef), with the kit's and our Liberty of each corner. The parasitics were extracted once, at the platform's typical RC, and serve both corners.

| Corner | Setup slack | Hold slack | Setup slack through our cells | Hold slack through our cells |
|---|---|---|---|---|
| tt_025C_1v80 | 2.733 ns | 0.544 ns | 3.34 ns | 0.54 ns |
| ss_100C_1v60 | 1.783 ns | 1.068 ns | 2.17 ns | 1.07 ns |

The worst setup path at both corners runs from an output flip-flop through its port buffer to y. The worst path through our cells starts at the sel register, whose output drives the S pins of all eight select multiplexers, and passes the select multiplexer of bit 0, its pesto_einv_1, and the rotate multiplexer and inverter of bit 0 to that bit's output flip-flop. Those four cells take 0.83 ns of the path's 1.51 ns at tt and 1.39 ns of 2.61 ns at ss. pesto_einv_1 alone takes 0.41 ns at tt and 0.62 ns at ss with Z rising, since it drives the A0 and A1 pins of two rotate multiplexers, which see the multiplexers' inner nodes through their transmission gates.

tests/block.rs holds these figures against the flow's own reports of the same run. The wire length and via count agree with the detailed router's last totals (1052 um and 485 vias in 5_2_route.log) within 1 %, the tt setup slack with the flow's finish report (2.73 ns) within 0.006 ns, and the utilisation with its `report_design_area` line (62 %). The ss slack has no second measurement. The same file simulates the block's source and the routed netlist (6_final.v) in Icarus Verilog against y = rotr(sel ? b : a, sh) on 198 random vectors.

## Settings our cells needed

The router reached every pin of our cells with the platform's settings, and detailed routing ended with no violation. Pin access first failed on S of pesto_mux2i_1 and TE of the tri-state cells once the new generator drew them, with room for a via over the pin but met1 of the cell close on both sides of its track. The cell router now keeps a 0.37 x 0.26 um box over each pin clear of the cell's met1 and one side of the pin's met1 track clear to the cell edge (doc/generator.rst). Three settings in flow/block were needed to keep our cells in the block as drawn.

- Our cells come only from the block's Verilog. They are in DONT_USE_CELLS, so the resizer never adds more of them.
- flow/block/keep.tcl (PRE_FLOORPLAN_TCL) marks every pesto instance dont_touch, so repair and resizing steps can neither remove them nor swap them for kit cells.
- OpenROAD's global_connect skips dont_touch instances, which left our cells' VPWR, VGND, VPB and VNB on no net and failed signoff's LVS of the block. keep.tcl therefore joins those pins to VDD and VSS before it sets dont_touch.

The first run also stopped in the floorplan's power report (OpenSTA's "unsupported table axes"), because our Liberty named the slew axis of its power tables input_net_transition. The characteriser now writes input_transition_time there, as Liberty and the kit do.

## Not checked here

signoff's routed check runs KLayout's and Magic's DRC and LVS on the final GDS. The block's antennas and density and its timing at ss after an ss extraction are not checked, and no IR-drop or power figure is reported.
