# Multiplexer comparison

pesto_mux4i_1 (an NMOS pass tree with a weak restorer and an output inverter, Y = !(S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0))) and the kit's sky130_fd_sc_hd__mux4_1 (a transmission-gate multiplexer, X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)) are simulated on one testbench (benches/mux4/bench.sp). Each runs at tt_025C_1v80 (tt models, 1.80 V, 25 C) and ss_100C_1v60 (ss models, 1.60 V, 100 C) with the kit's combined models. `make mux4` extracts the kit's cell, runs benches/mux4/run and writes this report. Every cell and corner has its own folder, build/mux4/CORNER/CELL, with the deck's inputs, ngspice.log and figures.txt. The four simulations took 42 s, 3 at a time on one thread each.

## Netlists

The kit's cell is simulated from the netlist that `signoff extract` writes to build/kit/extracted. pesto_mux4i_1 is simulated from cells/pesto_mux4i_1.spice, named by PESTO_MUX4I_NETLIST in place of the extracted netlist. Its first line reads `* pesto_mux4i_1: inverting 4-input multiplexer, Y = !(A[S1 S0]), through an NMOS pass tree`, it holds 0 capacitors, and its devices do not carry drain and source areas.

Note that a netlist without wiring capacitors or diffusion areas leaves out most of the capacitance on the pass tree's inner nodes, so the figures of pesto_mux4i_1 below are optimistic until they are taken again from the extracted netlist.

## Definitions

Every input edge is a straight ramp with a 20 % to 80 % time of 53.1329 ps, so it takes 88.55 ps from rail to rail. VPWR and VPB are at the supply, and VGND and VNB at 0 V. The load on the output is four extracted pesto_inv_1 whose supply is a separate source, so their own current is not counted. The Liberty figures are read at the same slew and at four times the A capacitance of pesto_inv_1 in our Liberty of the corner (0.00937108 pF at tt, 0.0091662 pF at ss).

Each switching input rises at 1 ns and falls at 4 ns, and the other inputs are held at a rail. The output's level is read before each edge and at the end, and the run stops unless every level lies within 10 % of the supply of the rail that the cell's function gives. Because pesto_mux4i_1 inverts and mux4_1 does not, the output rises on opposite edges of A0 in the two cells. The table names the A0 edge beside each delay.

| Figure | Definition |
|---|---|
| A0 to output delay | S0 = S1 = 0, A1 to A3 low, 50 % of A0 to the last 50 % crossing of the output before the next edge |
| Transition | last 20 % to 80 % crossing of the output, 80 % to 20 % when it falls |
| Select delay | 50 % of the select to the last 50 % crossing of the output. S0 is taken with S1 = 0 and S1 with S0 = 0, between A0 and the input the select brings in (A1 or A2), which is held at the opposite level. Both settings of A0 are run, so every select edge is seen with the output rising and falling |
| Data pin capacitance | charge from the pin's source over a rise and a fall, divided by twice the supply, with the pin selected and the output on the load |
| Select capacitance | the same charge over a rise and a fall of the select, the larger over A0 = 0 and A0 = 1 |
| Switching energy | energy drawn from VPWR and VPB over one rise and one fall of the output driven by A0, less the leakage of each A0 state over its part of the 6.5 ns, divided by two. It contains the load's C V² (half of it per transition) |
| Internal energy | the switching energy less half the supply times the charge that went into the load on the rise of the output, which a 0 V source in series with the load measures |
| Leakage | power from VPWR and VPB at the operating point, the mean over A0 = 0 and A0 = 1 with every other input low |

The kit's Liberty is sky130_fd_sc_hd__CORNER.lib and ours views/lib/pesto__CORNER.lib. Tables are interpolated bilinearly at the slew and load. A0 delays and transitions are the largest over the A0 timing groups. A select delay with the select and the output moving the same way comes from its positive_unate group, and one with them moving opposite ways from its negative_unate group. The Liberty's internal energy is the mean of rise_power and fall_power of the A0 internal_power on the output, whose sum leaves out the load's C V². Its leakage is the mean of the two leakage_power states that the testbench holds. A Liberty has no switching energy with the load in it, so that column is left empty. Both libraries are characterised on an ideal capacitor, while the testbench loads the output with gates, so the two need not agree exactly even for one netlist.

The kit's Liberty also gives A0 an internal_power of its own, which is counted on every edge of A0 whether the output moves or not. The testbench's supply energy contains that share too. At tt it is 7.74 fJ per transition, and with it the kit's Liberty gives 17.80 fJ against the testbench's 19.00 fJ.

## Area

| Cell | Area from the LEF (um2) |
|---|---|
| pesto_mux4i_1 | not found (no build/lef/pesto_mux4i_1.lef) |
| sky130_fd_sc_hd__mux4_1 | 26.2752 |

## Figures at tt_025C_1v80

| Figure | pesto_mux4i_1 | Liberty | sky130_fd_sc_hd__mux4_1 | Liberty |
|---|---|---|---|---|
| A0 to output delay, output rising (ps) | 378.7 (A0 falling) | not found | 280.1 (A0 rising) | 261.4 |
| A0 to output delay, output falling (ps) | 330.6 (A0 rising) | not found | 585.7 (A0 falling) | 540.4 |
| Output rise transition (ps) | 384.7 | not found | 140.1 | 113.0 |
| Output fall transition (ps) | 403.1 | not found | 151.0 | 123.7 |
| S0 rising, output rising (ps) | 367.7 | not found | 256.8 | 255.7 |
| S0 rising, output falling (ps) | 396.9 | not found | 631.2 | 594.8 |
| S0 falling, output rising (ps) | 427.7 | not found | 412.4 | 374.4 |
| S0 falling, output falling (ps) | 456.4 | not found | 477.5 | 500.5 |
| S1 rising, output rising (ps) | 359.2 | not found | 190.4 | 188.6 |
| S1 rising, output falling (ps) | 389.4 | not found | 312.0 | 320.8 |
| S1 falling, output rising (ps) | 402.5 | not found | 279.5 | 254.7 |
| S1 falling, output falling (ps) | 416.0 | not found | 282.9 | 277.9 |
| A0 capacitance (fF) | 4.64 | not found | 1.66 | 1.52 |
| A1 capacitance (fF) | 4.63 | not found | 1.57 | 1.44 |
| A2 capacitance (fF) | 4.62 | not found | 1.63 | 1.46 |
| A3 capacitance (fF) | 4.62 | not found | 1.62 | 1.48 |
| S0 capacitance (fF) | 2.84 (A0 = 1) | not found | 4.78 (A0 = 0) | 3.90 |
| S1 capacitance (fF) | 2.07 (A0 = 1) | not found | 3.27 (A0 = 0) | 2.67 |
| Switching energy per transition, load included (fJ) | 24.04 | | 34.21 | |
| Internal energy per transition (fJ) | 8.83 | not found | 19.00 | 10.06 |
| Leakage (nW) | 0.0189 | not found | 0.0512 | 0.0078 |
| Load on the output (fF) | 9.39 | 9.37 | 9.39 | 9.37 |

## Figures at ss_100C_1v60

| Figure | pesto_mux4i_1 | Liberty | sky130_fd_sc_hd__mux4_1 | Liberty |
|---|---|---|---|---|
| A0 to output delay, output rising (ps) | 588.9 (A0 falling) | not found | 472.4 (A0 rising) | 507.8 |
| A0 to output delay, output falling (ps) | 1066.3 (A0 rising) | not found | 1052.0 (A0 falling) | 1190.2 |
| Output rise transition (ps) | 609.5 | not found | 201.3 | 183.0 |
| Output fall transition (ps) | 1024.9 | not found | 209.2 | 230.3 |
| S0 rising, output rising (ps) | 579.7 | not found | 426.5 | 486.7 |
| S0 rising, output falling (ps) | 1165.7 | not found | 1136.2 | 1306.6 |
| S0 falling, output rising (ps) | 669.4 | not found | 686.9 | 730.7 |
| S0 falling, output falling (ps) | 1257.4 | not found | 872.1 | 1114.7 |
| S1 rising, output rising (ps) | 561.6 | not found | 300.1 | 339.0 |
| S1 rising, output falling (ps) | 1159.5 | not found | 567.3 | 729.9 |
| S1 falling, output rising (ps) | 627.1 | not found | 448.0 | 471.1 |
| S1 falling, output falling (ps) | 1194.8 | not found | 501.8 | 636.0 |
| A0 capacitance (fF) | 4.76 | not found | 1.61 | 1.46 |
| A1 capacitance (fF) | 4.75 | not found | 1.52 | 1.37 |
| A2 capacitance (fF) | 4.75 | not found | 1.58 | 1.40 |
| A3 capacitance (fF) | 4.73 | not found | 1.57 | 1.42 |
| S0 capacitance (fF) | 2.73 (A0 = 1) | not found | 4.68 (A0 = 0) | 3.75 |
| S1 capacitance (fF) | 1.99 (A0 = 1) | not found | 3.18 (A0 = 0) | 2.57 |
| Switching energy per transition, load included (fJ) | 19.37 | | 27.01 | |
| Internal energy per transition (fJ) | 7.61 | not found | 15.25 | 9.13 |
| Leakage (nW) | 0.0194 | not found | 0.0594 | 10.9678 |
| Load on the output (fF) | 9.18 | 9.17 | 9.18 | 9.17 |

The data pins of pesto_mux4i_1 take more charge on a fall than on a rise (2.89 fF rising and 6.39 fF falling for A0 at tt). A falling data input must pull the inner node down from VPWR against the restorer until the output inverter has switched, while a rising one charges that node only to a threshold below the supply and leaves the rest to the restorer.

## Kit cross-check

At tt the testbench's A0 to X delays of sky130_fd_sc_hd__mux4_1 are compared with the kit's own Liberty at the same slew and load. The bench gives 280.1 ps with X rising and 585.7 ps with X falling, and the Liberty 261.4 ps and 540.4 ps, so the ratios of bench to Liberty are 1.0714 with X rising and 1.0838 with X falling. The two edges differ by about a factor of 2, so a swapped edge would show as one ratio near 0.5 and the other near 2. The runner stops when either ratio lies outside 2/3 to 3/2.

## Figures not found

- pesto_mux4i_1 at tt_025C_1v80: the cell is not in views/lib/pesto__tt_025C_1v80.lib, so every Liberty figure is missing.
- pesto_mux4i_1 at ss_100C_1v60: the cell is not in views/lib/pesto__ss_100C_1v60.lib, so every Liberty figure is missing.
