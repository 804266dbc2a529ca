# Tri-state comparison

pesto_einv_1 (the clocked C2MOS stack), pesto_einvtg_1 (an inverter followed by a transmission gate) and the kit's sky130_fd_sc_hd__einvp_1 are simulated on one testbench (benches/tristate/bench.sp) from the netlists that `signoff extract` writes, ours to build/extracted and the kit's to build/kit/extracted. Each runs at tt_025C_1v80 (tt models, 1.80 V, 25 C) and ss_100C_1v60 (ss models, 1.60 V, 100 C) with the kit's combined models. `make tristate` extracts the cells, runs benches/tristate/run and writes this report. Every cell and corner has its own folder, build/tristate/CORNER/CELL, with the deck's inputs, ngspice.log and figures.txt. The six simulations took 47 s, 3 at a time on one thread each.

## Definitions

Every input edge is a straight ramp with a 20 % to 80 % time of 53.1329 ps, so it takes 88.55 ps from rail to rail. VPWR and VPB are at the supply, and VGND and VNB at 0 V. The load on Z is four extracted pesto_inv_1 whose supply is a separate source, so their own current is not counted. The Liberty figures are read at the same slew and at four times the A capacitance of pesto_inv_1 in our Liberty of the corner (0.00937108 pF at tt, 0.0091662 pF at ss).

| Figure | Definition |
|---|---|
| A to Z delay | TE high, 50 % of A to 50 % of Z |
| Transition | 20 % to 80 % of Z, 80 % to 20 % when it falls |
| Enable delay | TE rises with A held, 50 % of TE to 50 % of Z. Z starts at the rail opposite its new level, held there by a conductance that is released 0.4 ns before the TE ramp starts |
| Disable delay | Our own definition. Z has a 100 kOhm resistor to the rail opposite its enabled level and no other load. TE falls, and the delay runs from 50 % of TE to the last time Z crosses 10 % of the supply beyond where it stood when TE began to fall, towards the resistor's rail. 0 to Z starts from Z low (A = 1, resistor to VPWR), 1 to Z from Z high (A = 0, resistor to ground) |
| Z off capacitance | TE low, Z ramped from 0 V to the supply by a source, the charge it delivers divided by the supply, the larger over A = 0 and A = 1 |
| Pin capacitance | charge from the pin's source over a rise and a fall, divided by twice the supply. A is taken with TE high and Z on the load. TE is taken with A held and Z on the load, as the larger over A = 0 and A = 1, so Z keeps the level it was driven to while TE is low and does not move when TE rises again |
| Switching energy | energy drawn from VPWR and VPB over one rise and one fall of Z driven by A with TE high, less the enabled state's leakage over the same 6.5 ns, divided by two. It contains the load's C V² (half of it per transition) |
| Internal energy | the switching energy less half the supply times the charge that went into the load on the rise of Z, which a 0 V source in series with the load measures |
| Off-state leakage | TE low, power from VPWR and VPB at the operating point, the mean over A = 0 and A = 1. Z floats on the load at the level where the cell's own off currents balance |

The kit's Liberty is sky130_fd_sc_hd__CORNER.lib and ours views/lib/pesto__CORNER.lib. Tables are interpolated bilinearly at the slew and load. The enable delays are cell_rise and cell_fall of three_state_enable, and the disable delays are cell_rise (0 to Z) and cell_fall (1 to Z) of three_state_disable. The Liberty's internal energy is the mean of rise_power and fall_power of the A to Z internal_power, whose sum leaves out the load's C V². Its off-state leakage is the mean of the leakage_power states whose condition holds !TE. A Liberty has no switching energy with the load in it, so that column is left empty. Both libraries are characterised on an ideal capacitor, while the testbench loads Z with gates, so the two need not agree exactly even for one netlist. The kit's disable tables also follow its own characteriser's idea of when Z has let go, which is not the 10 % rule above.

## Area

| Cell | Area from the LEF (um2) |
|---|---|
| pesto_einv_1 | 8.7584 |
| pesto_einvtg_1 | 8.7584 |
| sky130_fd_sc_hd__einvp_1 | 6.2560 |

## Figures at tt_025C_1v80

| Figure | pesto_einv_1 | Liberty | pesto_einvtg_1 | Liberty | sky130_fd_sc_hd__einvp_1 | Liberty |
|---|---|---|---|---|---|---|
| A to Z delay, Z rising (ps) | 271.8 | 275.6 | 180.3 | 177.8 | 203.1 | 158.4 |
| A to Z delay, Z falling (ps) | 160.9 | 179.1 | 85.8 | 94.5 | 75.8 | 73.4 |
| Z rise transition (ps) | 287.7 | 269.5 | 256.4 | 237.1 | 252.9 | 174.7 |
| Z fall transition (ps) | 191.1 | 173.0 | 81.5 | 82.7 | 78.0 | 62.9 |
| Enable delay, Z rising with A = 0 (ps) | 212.2 | 212.4 | 137.9 | 135.1 | 232.8 | 194.7 |
| Enable delay, Z falling with A = 1 (ps) | 123.2 | 141.4 | 65.5 | 75.0 | 73.2 | 73.0 |
| Disable delay, 0 to Z (ps) | 58.3 | 58.3 | 36.0 | 36.0 | 51.9 | 13.2 |
| Disable delay, 1 to Z (ps) | 121.0 | 121.0 | 133.8 | 133.8 | 157.5 | 115.7 |
| Z off capacitance (fF) | 1.58 (A = 0) | 1.58 | 1.71 (A = 0) | 1.72 | 2.86 (A = 0) | 1.93 |
| A capacitance (fF) | 3.31 | 3.30 | 2.47 | 2.47 | 2.65 | 2.40 |
| TE capacitance (fF) | 4.06 (A = 1) | 4.21 | 3.04 (A = 1) | 3.27 | 2.78 (A = 1) | 2.52 |
| Switching energy per transition, load included (fJ) | 24.49 | | 24.62 | | 19.14 | |
| Internal energy per transition (fJ) | 9.28 | 9.24 | 9.41 | 9.41 | 3.93 | 3.45 |
| Off-state leakage (nW) | 0.0050 | 0.0050 | 0.0142 | 0.0142 | 0.0058 | 0.0004 |
| Load on Z (fF) | 9.39 | 9.37 | 9.39 | 9.37 | 9.39 | 9.37 |

## Figures at ss_100C_1v60

| Figure | pesto_einv_1 | Liberty | pesto_einvtg_1 | Liberty | sky130_fd_sc_hd__einvp_1 | Liberty |
|---|---|---|---|---|---|---|
| A to Z delay, Z rising (ps) | 373.9 | 392.4 | 249.7 | 255.8 | 275.5 | 254.2 |
| A to Z delay, Z falling (ps) | 262.2 | 292.0 | 129.1 | 143.1 | 114.6 | 142.8 |
| Z rise transition (ps) | 403.9 | 379.4 | 368.7 | 341.0 | 355.3 | 284.0 |
| Z fall transition (ps) | 322.4 | 291.7 | 132.6 | 136.0 | 126.6 | 137.9 |
| Enable delay, Z rising with A = 0 (ps) | 298.4 | 310.0 | 195.7 | 201.0 | 328.7 | 324.9 |
| Enable delay, Z falling with A = 1 (ps) | 197.2 | 227.0 | 96.9 | 112.5 | 112.7 | 140.6 |
| Disable delay, 0 to Z (ps) | 67.1 | 67.1 | 41.0 | 41.0 | 56.2 | 24.2 |
| Disable delay, 1 to Z (ps) | 147.2 | 147.2 | 159.9 | 159.8 | 190.0 | 200.1 |
| Z off capacitance (fF) | 1.71 (A = 0) | 1.71 | 1.82 (A = 0) | 1.82 | 3.03 (A = 0) | 1.95 |
| A capacitance (fF) | 3.23 | 3.22 | 2.42 | 2.41 | 2.60 | 2.40 |
| TE capacitance (fF) | 3.95 (A = 1) | 4.07 | 2.96 (A = 1) | 3.18 | 2.70 (A = 1) | 2.40 |
| Switching energy per transition, load included (fJ) | 19.32 | | 19.55 | | 15.06 | |
| Internal energy per transition (fJ) | 7.57 | 7.54 | 7.80 | 7.80 | 3.30 | 3.13 |
| Off-state leakage (nW) | 0.0100 | 0.0100 | 0.0204 | 0.0204 | 0.0101 | 0.6787 |
| Load on Z (fF) | 9.18 | 9.17 | 9.18 | 9.17 | 9.18 | 9.17 |

## Kit cross-check

At tt the testbench's A to Z delays of sky130_fd_sc_hd__einvp_1 are compared with the kit's own Liberty at the same slew and load. The bench gives 203.1 ps with Z rising and 75.8 ps with Z falling, and the Liberty 158.4 ps and 73.4 ps, so the ratios of bench to Liberty are 1.2822 with Z rising and 1.0325 with Z falling. The two edges differ by about a factor of 2, so a swapped edge would show as one ratio near 0.5 and the other near 2. The runner stops when either ratio lies outside 2/3 to 3/2.

The kit's delay tables for its tri-state cells start their load axis at 0.5 fF plus the capacitance of Z, while its power tables start at 0.5 fF, so the delay tables appear to count Z's own capacitance in the load. Read at 11.30 fF, the load plus Z's 1.926 fF, the Liberty gives 185.2 ps and 83.4 ps, and the ratios become 1.0965 and 0.9090. The tables above are read at the load alone.

## Figures not found

Every Liberty figure was found.
