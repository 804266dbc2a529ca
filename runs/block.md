# Routed block

pesto_block (flow/block/pesto_block.v) is the operand select and one rotate stage of the slice, eight bits wide. Each bit has two pesto_mux2i_1, each followed by a pesto_inv_1 that restores the polarity, and kit flip-flops (sky130_fd_sc_hd__dfxtp_1) register every input and output. The block computes y = rotr(sel ? b : a, sh) two clock edges after its inputs.

OpenROAD-flow-scripts place and route it on the sky130hd platform with our LEF (views/lef), tt Liberty (views/lib) and GDS (build/gds) added. `make block` runs the flow into build/block/work, copies 6_final.odb and 6_final.gds to build/block for signoff's routed check, and writes the figures below to build/block/figures.txt with flow/block/figures.tcl. Every figure in this report comes from that target and that file, from a run on 2 cores (`taskset -c 0,1 make block NUM_CORES=2`); a run on 8 cores gave the same file.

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
| pesto_inv_1 | 16 |
| sky130_fd_sc_hd__dfxtp_1 | 26 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 (port buffers) | 26 |
| sky130_fd_sc_hd__clkbuf_4, clkbuf_8 (clock tree) | 3, 1 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 25 |
| sky130_fd_sc_hd__fill_1, fill_2, fill_4, fill_8 | 42, 42, 36, 32 |
| all instances | 265 |

## Figures

| Figure | Value |
|---|---|
| Core area | 1726.7 um2 |
| Cell area, fill cells excluded | 1068.5 um2 |
| Utilisation | 61.9 % |
| Signal wire length | 864.1 um (met1 369.8, met2 415.7, met3 63.6, met4 15.0) |
| Signal vias | 447 |
| Flow run time, 2 cores | 86 s, and 103 s within a whole CI run (the `routed block:` line that `make block` prints) |

Slack is timed by OpenSTA in figures.tcl on the flow's extracted parasitics (6_final.spef), with the kit's and our Liberty of each corner. The parasitics were extracted once, at the platform's typical RC, and serve both corners.

| Corner | Setup slack | Hold slack | Setup slack through our cells | Hold slack through our cells |
|---|---|---|---|---|
| tt_025C_1v80 | 2.747 ns | 0.551 ns | 3.68 ns | 0.55 ns |
| ss_100C_1v60 | 1.808 ns | 1.081 ns | 2.75 ns | 1.08 ns |

The worst setup path at both corners runs from an output flip-flop through its port buffer to y. The worst path through our cells starts at the sel register, whose output drives the S pins of all eight select multiplexers, and passes the select multiplexer, its inverter, the rotate multiplexer and its inverter of bit 3 to that bit's output flip-flop. Those four cells take 0.53 ns of the path's 1.48 ns at tt and 0.86 ns of 2.58 ns at ss.

tests/block.rs holds these figures against the flow's own reports of the same run. The wire length and via count agree with the detailed router's last totals (867 um and 447 vias in 5_2_route.log) within 1 %, the tt setup slack with the flow's finish report (2.75 ns) within 0.006 ns, and the utilisation with its `report_design_area` line (62 %). The ss slack has no second measurement. The same file simulates the block's source and the routed netlist (6_final.v) in Icarus Verilog against y = rotr(sel ? b : a, sh) on 198 random vectors.

## Settings our cells needed

The router reached every pin of our cells with the platform's settings. Its pin access step found an access point for each of the 233 pins of the block, and detailed routing ended with no violation. Three settings in flow/block were needed to keep our cells in the block as drawn.

- Our cells come only from the block's Verilog. They are in DONT_USE_CELLS, so the resizer never adds more of them.
- flow/block/keep.tcl (PRE_FLOORPLAN_TCL) marks every pesto instance dont_touch, so repair and resizing steps can neither remove them nor swap them for kit cells.
- OpenROAD's global_connect skips dont_touch instances, which left our cells' VPWR, VGND, VPB and VNB on no net and failed signoff's LVS of the block. keep.tcl therefore joins those pins to VDD and VSS before it sets dont_touch.

The first run also stopped in the floorplan's power report (OpenSTA's "unsupported table axes"), because our Liberty named the slew axis of its power tables input_net_transition. The characteriser now writes input_transition_time there, as Liberty and the kit do.

## Not checked here

signoff's routed check runs KLayout's and Magic's DRC and LVS on the final GDS. The block's antennas and density and its timing at ss after an ss extraction are not checked, and no IR-drop or power figure is reported.
