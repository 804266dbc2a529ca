# Tri-state comparison

pesto_einv_1 (the clocked C2MOS stack), pesto_einvtg_1 (an inverter followed by a transmission gate) and the kit's sky130_fd_sc_hd__einvp_1 are simulated on one testbench (benches/tristate/bench.sp) from the netlists that `signoff extract` writes, ours to build/extracted and the kit's to build/kit/extracted. Each runs at tt_025C_1v80 (tt models, 1.80 V, 25 C) and ss_100C_1v60 (ss models, 1.60 V, 100 C) with the kit's combined models. `make tristate` extracts the cells, runs benches/tristate/run and writes this report. Every cell and corner has its own folder, build/tristate/CORNER/CELL, with the deck's inputs, ngspice.log and figures.txt. The six simulations took 25 s, 3 at a time on one thread each.

## Definitions

Every input edge is a straight ramp with a 20 % to 80 % time of 53.1329 ps, so it takes 88.55 ps from rail to rail. VPWR and VPB are at the supply, and VGND and VNB at 0 V. The load on Z is four extracted pesto_inv_1 whose supply is a separate source, so their own current is not counted. The Liberty figures are read at the same slew and at four times the A capacitance of pesto_inv_1 in our Liberty of the corner (0.00934412 pF at tt, 0.00913924 pF at ss).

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
| pesto_einv_1 | 10.0096 |
| pesto_einvtg_1 | 10.0096 |
| sky130_fd_sc_hd__einvp_1 | 6.2560 |

## Figures at tt_025C_1v80

| Figure | pesto_einv_1 | Liberty | pesto_einvtg_1 | Liberty | sky130_fd_sc_hd__einvp_1 | Liberty |
|---|---|---|---|---|---|---|
| A to Z delay, Z rising (ps) | 280.2 | 283.5 | 192.5 | 189.4 | 202.7 | 158.0 |
| A to Z delay, Z falling (ps) | 166.0 | 184.1 | 90.9 | 99.6 | 75.7 | 73.3 |
| Z rise transition (ps) | 297.3 | 279.2 | 267.0 | 248.0 | 252.4 | 174.2 |
| Z fall transition (ps) | 197.0 | 178.9 | 84.3 | 85.0 | 77.9 | 62.7 |
| Enable delay, Z rising with A = 0 (ps) | 230.9 | 230.7 | 142.0 | 138.7 | 232.4 | 194.4 |
| Enable delay, Z falling with A = 1 (ps) | 123.8 | 141.9 | 64.3 | 73.8 | 73.0 | 72.9 |
| Disable delay, 0 to Z (ps) | 61.3 | 61.3 | 34.8 | 34.8 | 51.9 | 13.2 |
| Disable delay, 1 to Z (ps) | 151.5 | 151.5 | 136.3 | 136.3 | 157.5 | 115.7 |
| Z off capacitance (fF) | 2.07 (A = 0) | 2.07 | 1.94 (A = 0) | 1.95 | 2.86 (A = 0) | 1.93 |
| A capacitance (fF) | 3.47 | 3.47 | 2.48 | 2.47 | 2.65 | 2.40 |
| TE capacitance (fF) | 4.46 (A = 1) | 4.63 | 2.78 (A = 1) | 2.93 | 2.78 (A = 1) | 2.52 |
| Switching energy per transition, load included (fJ) | 25.23 | | 26.31 | | 19.09 | |
| Internal energy per transition (fJ) | 10.06 | 10.01 | 11.14 | 11.14 | 3.93 | 3.45 |
| Off-state leakage (nW) | 0.0050 | 0.0050 | 0.0142 | 0.0142 | 0.0058 | 0.0004 |
| Load on Z (fF) | 9.36 | 9.34 | 9.36 | 9.34 | 9.36 | 9.34 |

## Figures at ss_100C_1v60

| Figure | pesto_einv_1 | Liberty | pesto_einvtg_1 | Liberty | sky130_fd_sc_hd__einvp_1 | Liberty |
|---|---|---|---|---|---|---|
| A to Z delay, Z rising (ps) | 386.2 | 404.1 | 267.9 | 273.6 | 274.9 | 253.6 |
| A to Z delay, Z falling (ps) | 270.7 | 300.5 | 137.2 | 151.2 | 114.3 | 142.5 |
| Z rise transition (ps) | 417.8 | 393.5 | 383.9 | 356.5 | 354.5 | 283.2 |
| Z fall transition (ps) | 332.4 | 301.8 | 137.2 | 139.8 | 126.4 | 137.5 |
| Enable delay, Z rising with A = 0 (ps) | 326.7 | 337.9 | 201.9 | 206.9 | 328.1 | 324.3 |
| Enable delay, Z falling with A = 1 (ps) | 198.2 | 227.9 | 94.5 | 110.1 | 112.4 | 140.2 |
| Disable delay, 0 to Z (ps) | 72.5 | 72.5 | 38.6 | 38.6 | 56.2 | 24.2 |
| Disable delay, 1 to Z (ps) | 180.1 | 180.1 | 160.7 | 160.7 | 190.0 | 200.1 |
| Z off capacitance (fF) | 2.19 (A = 0) | 2.19 | 2.05 (A = 0) | 2.05 | 3.03 (A = 0) | 1.95 |
| A capacitance (fF) | 3.39 | 3.39 | 2.42 | 2.42 | 2.60 | 2.40 |
| TE capacitance (fF) | 4.35 (A = 1) | 4.49 | 2.70 (A = 1) | 2.84 | 2.70 (A = 1) | 2.40 |
| Switching energy per transition, load included (fJ) | 19.90 | | 20.96 | | 15.02 | |
| Internal energy per transition (fJ) | 8.18 | 8.16 | 9.24 | 9.24 | 3.30 | 3.13 |
| Off-state leakage (nW) | 0.0100 | 0.0100 | 0.0219 | 0.0219 | 0.0101 | 0.6787 |
| Load on Z (fF) | 9.15 | 9.14 | 9.16 | 9.14 | 9.16 | 9.14 |

## Kit cross-check

At tt the testbench's A to Z delays of sky130_fd_sc_hd__einvp_1 are compared with the kit's own Liberty at the same slew and load. The bench gives 202.7 ps with Z rising and 75.7 ps with Z falling, and the Liberty 158.0 ps and 73.3 ps, so the ratios of bench to Liberty are 1.2829 with Z rising and 1.0324 with Z falling. The two edges differ by about a factor of 2, so a swapped edge would show as one ratio near 0.5 and the other near 2. The runner stops when either ratio lies outside 2/3 to 3/2.

The kit's delay tables for its tri-state cells start their load axis at 0.5 fF plus the capacitance of Z, while its power tables start at 0.5 fF, so the delay tables appear to count Z's own capacitance in the load. Read at 11.27 fF, the load plus Z's 1.926 fF, the Liberty gives 184.8 ps and 83.3 ps, and the ratios become 1.0968 and 0.9087. The tables above are read at the load alone.

## Figures not found

Every Liberty figure was found.
