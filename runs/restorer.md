# MUX4 restorer

pesto_mux4i_1 passes a weak 1 through its NMOS pass devices to the merge node X, and the standard-threshold pfet restorer, gated by Y, pulls X the rest of the way to VPWR once Y has fallen. The testbench (benches/restorer.sp) measures how high the pass devices alone bring X, how far above the output's trip point that leaves it, whether the restorer completes the 1, and how long nand4_1 takes to write a 0 against the restorer. `make restorer` runs the readers' tests and then `benches/restorer/run`, which runs it at three corners with the kit's combined models, once on the netlist as it stands and once on a copy whose restorer has twice the width. The six simulations took 39 s, 3 at a time on one thread each, and each has its own folder, build/restorer/CORNER/drawn or doubled.

The netlist was cells/pesto_mux4i_1.spice and the load inverters build/extracted/pesto_inv_1.spice. The drawn restorer is 0.42/0.5 um (width/length), found as the one pfet_01v8 gated by Y with X on a diffusion, and the doubled copy has the same length.

## Definitions

Every instance selects A0 (S1 = S0 = 0) with A1 to A3 at 0 V, and Y drives four pesto_inv_1 except where it is held.

| Figure | Definition |
|---|---|
| X plateau | Y held at VPWR by an ideal source, so the restorer is off. A0 rises from 0 V to the supply in 50 ps and X is read 1 ns later |
| Rise of X | the same instance, X at 10 ns less X at 1 ns after the edge. The pass device is subthreshold by then, so X keeps climbing slowly and has no true plateau |
| X at the end of a 1 | A0 driven high by an ideal source, Y free, X read 24 ns after the edge |
| Trip | A0 ramped from 0 V to the supply over 10 us, the A0 level when Y falls through half the supply. The restorer turns on as Y falls and lifts X above A0 through the pass devices, so the trip lies a little below the output inverter's own threshold |
| Margin | plateau less trip |
| Write 0 | A0 from sky130_fd_sc_hd__nand4_1 (A, B and C high) with 20 fF on the net, after X and Y have settled at 1 and 0. D rises in 50 ps, and the time runs from D at 50 % to Y rising through 50 % |

| Corner | Models | Supply (V) | Temperature (C) |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.8 | 25 |
| ss_100C_1v60 | ss | 1.6 | 100 |
| fs_100C_1v60 | fs (slow nfet, fast pfet) | 1.6 | 100 |

## Figures

| Figure | tt drawn | tt doubled | ss drawn | ss doubled | fs drawn | fs doubled |
|---|---|---|---|---|---|---|
| X plateau 1 ns after the A0 edge, restorer off (mV) | 1033 | 1032 | 856 | 854 | 821 | 819 |
| Rise of X over the next 9 ns, restorer off (mV) | 92 | 93 | 107 | 108 | 108 | 108 |
| X at the end of a 1, restorer free (% of VPWR) | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| A0 level at which Y falls through half the supply (mV) | 716 | 716 | 654 | 654 | 737 | 738 |
| Plateau less trip (mV) | 318 | 316 | 202 | 200 | 83 | 80 |
| Write 0 from nand4_1, D at 50 % to Y at 50 % (ps) | 978 | 1222 | 1741 | 2571 | 1471 | 3812 |
