Tri-state cells
===============

pesto_einv_1 and pesto_einvtg_1 both drive Z = !A while TE is high and leave Z floating while TE is low, as the kit's sky130_fd_sc_hd__einvp_1 does. They are the two circuits that Lecture 6: Pass-transistor logic, section 2.3 compares, and each makes TE_B with its own small inverter (0.42 um devices).

pesto_einv_1 is the clocked (C2MOS) tri-state inverter. Its output stage is one stack of four devices, with A on the outer nfet and pfet and TE and TE_B on the inner ones next to Z. The stack nfets are 0.65 um wide and 0.4 um long, and the pfets are single 1.0 um hvt fingers. The stack is not balanced, since Z rises in 271.8 ps and falls in 160.9 ps at tt (table below). einvp_1 has the same stack in the other order, with TE and TE_B outside, A next to Z and every gate 0.15 um long.

pesto_einvtg_1 splits the job in two. An inverter drives the inner node X from A, and a transmission gate passes X to Z while TE is high. Every device has the minimum length, the nfets 0.65 um and the hvt pfets 1.0 um wide. The path from a rail to Z is again two devices in series, but the second is the TG pair, whose nfet and pfet conduct in parallel.

The order of the devices decides which nodes swing. With A next to Z, as in einvp_1, the stack nodes stay at their rails while TE is high and only Z moves. With A outside, the stack nodes of pesto_einv_1 follow Z on every transition, and in pesto_einvtg_1 the node X swings with A. Both our cells therefore spend more internal energy than einvp_1. Both also take 7 sites (3.22 x 2.72 um) against the 5 of einvp_1, because each needs four poly contacts, two of them on TE (Cell generator, Known limits).

Comparison
----------

One testbench simulates all three cells from their extracted netlists in the same way, at tt_025C_1v80 and ss_100C_1v60. The input ramps have a 20 % to 80 % time of 53.1 ps, and Z drives four pesto_inv_1 inputs (9.4 fF at tt). Delays run from 50 % to 50 % and transitions from 20 % to 80 %. The disable delay follows our own definition. Z has 100 kOhm to the opposite rail and no other load, and the delay runs from TE at 50 % to the last time Z crosses 10 % of the supply beyond its enabled level, towards the resistor's rail (Characterisation, Three-state outputs). The switching energy per transition contains the load's C V², and the internal energy is the same figure without it.

Every figure in the table is made by ``make tristate``, which writes it to runs/tristate.md together with the full definitions, the side states of each capacitance and the Liberty figures of both libraries beside each one.

.. list-table:: Figures from ``make tristate`` (runs/tristate.md), with the kit's Liberty of einvp_1 read at the same slew and load
   :header-rows: 1
   :widths: 30 9 9 9 9 9 9 9 9

   * - Figure
     - pesto_einv_1, tt
     - pesto_einvtg_1, tt
     - einvp_1, tt
     - einvp_1 Liberty, tt
     - pesto_einv_1, ss
     - pesto_einvtg_1, ss
     - einvp_1, ss
     - einvp_1 Liberty, ss
   * - Area (um2)
     - 8.7584
     - 8.7584
     - 6.256
     - 6.256
     - 8.7584
     - 8.7584
     - 6.256
     - 6.256
   * - A to Z delay, Z rising (ps)
     - 271.8
     - 180.3
     - 203.1
     - 158.4
     - 373.9
     - 249.7
     - 275.5
     - 254.2
   * - A to Z delay, Z falling (ps)
     - 160.9
     - 85.8
     - 75.8
     - 73.4
     - 262.2
     - 129.1
     - 114.6
     - 142.8
   * - Z rise transition (ps)
     - 287.7
     - 256.4
     - 252.9
     - 174.7
     - 403.9
     - 368.7
     - 355.3
     - 284.0
   * - Z fall transition (ps)
     - 191.1
     - 81.5
     - 78.0
     - 62.9
     - 322.4
     - 132.6
     - 126.6
     - 137.9
   * - Enable delay, Z rising (ps)
     - 217.1
     - 132.9
     - 232.8
     - 194.7
     - 305.9
     - 187.9
     - 328.7
     - 324.9
   * - Enable delay, Z falling (ps)
     - 124.4
     - 67.6
     - 73.2
     - 73.0
     - 199.2
     - 100.3
     - 112.7
     - 140.6
   * - Disable delay, 0 to Z (ps)
     - 58.3
     - 36.0
     - 51.9
     - 13.2
     - 67.1
     - 41.0
     - 56.2
     - 24.2
   * - Disable delay, 1 to Z (ps)
     - 121.0
     - 133.8
     - 157.5
     - 115.7
     - 147.2
     - 159.9
     - 190.0
     - 200.1
   * - Z off capacitance (fF)
     - 1.58
     - 1.71
     - 2.86
     - 1.93
     - 1.71
     - 1.82
     - 3.03
     - 1.95
   * - A capacitance (fF)
     - 3.31
     - 2.47
     - 2.65
     - 2.40
     - 3.23
     - 2.42
     - 2.60
     - 2.40
   * - TE capacitance (fF)
     - 4.06
     - 3.04
     - 2.78
     - 2.52
     - 3.95
     - 2.96
     - 2.70
     - 2.40
   * - Switching energy per transition (fJ)
     - 24.49
     - 24.62
     - 19.14
     -
     - 19.32
     - 19.55
     - 15.06
     -
   * - Internal energy per transition (fJ)
     - 9.28
     - 9.41
     - 3.93
     - 3.45
     - 7.57
     - 7.80
     - 3.30
     - 3.13
   * - Off-state leakage (nW)
     - 0.0050
     - 0.0142
     - 0.0058
     - 0.0004
     - 0.0100
     - 0.0204
     - 0.0101
     - 0.6787

On delay, pesto_einvtg_1 matches einvp_1. The mean of its two A to Z edges is 5 % faster than einvp_1's at tt and 3 % at ss, its slower edge (Z rising) is 11 % faster at tt and 9 % at ss, and its enable is the fastest of the three, 41 % ahead of einvp_1 with Z rising. pesto_einv_1 is 55 % slower than einvp_1 at tt and 63 % at ss on the same mean, because of its long stack nfets and the stack node it must charge. On energy and area einvp_1 wins. Our cells draw 28 % (pesto_einv_1) and 29 % (pesto_einvtg_1) more per transition at tt, nearly all of it internal, and both are 40 % larger. pesto_einv_1 leaks 14 % less than einvp_1 at tt and the same at ss, while pesto_einvtg_1 leaks about twice as much at both corners.

The same testbench puts einvp_1's A to Z delay at tt at 1.28 times the kit's own Liberty with Z rising and 1.03 times with Z falling, at the same slew and load. Against these models the kit's rise tables are optimistic. The kit's Liberty leakage differs from the testbench by more than a factor of 10 at both corners (0.0004 against 0.0058 nW at tt, 0.68 against 0.010 nW at ss), so leakage is compared on the testbench alone. The testbench solves leakage at ngspice's default gmin, as our Liberty does, and most of these figures is gmin's own current (Leakage). With these models leakage grows only about twofold from tt to ss, as our Liberty of pesto_inv_1 also shows (0.0034 and 0.0059 nW at tt, 0.0093 and 0.0065 nW at ss), where the kit's Liberty of einvp_1 grows about 1500 times.

Timing in OpenSTA
-----------------

OpenSTA adds Z's own capacitance to the net before it reads our tables, which are indexed by the load outside the pin (Characterisation, Three-state outputs). The table below gives how much slower OpenSTA reads each arc than ngspice simulates the extracted cell with the same load on the net, for a 53.1 ps input ramp. Each entry is Z rising, then Z falling. Given the net's load less Z's capacitance, OpenSTA comes within 0.3 % of ngspice in every case.

.. list-table:: OpenSTA against ngspice, from ``make opensta`` (runs/opensta.md)
   :header-rows: 1
   :widths: 24 10 17 17 17 17

   * - Cell
     - Corner
     - A to Z, 5 fF
     - Enable, 5 fF
     - A to Z, 20 fF
     - Enable, 20 fF
   * - pesto_einv_1
     - tt
     - +11.8, +12.1 %
     - +16.7, +16.8 %
     - +5.4, +5.5 %
     - +6.4, +6.3 %
   * - pesto_einv_1
     - ss
     - +12.8, +13.5 %
     - +17.6, +19.2 %
     - +6.0, +6.1 %
     - +6.9, +7.1 %
   * - pesto_einvtg_1
     - tt
     - +12.3, +11.2 %
     - +16.0, +16.2 %
     - +5.9, +5.7 %
     - +7.3, +6.3 %
   * - pesto_einvtg_1
     - ss
     - +13.5, +13.1 %
     - +16.8, +20.1 %
     - +6.4, +6.3 %
     - +7.4, +7.2 %

The error is a fixed 1.6 to 1.7 fF (Z's off capacitance), so it weighs most on a short net and on the enable arc, whose delay grows fastest with load. The kit's einvp_1 is read the same way, with its 1.926 fF on Z.

Four-input multiplexer
======================

pesto_mux4i_1 is the NMOS pass multiplexer of Lecture 6: Pass-transistor logic, sections 3.1 and 3.2, with Y = !(S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)). A two-level tree of pass nfets brings the selected input to one merge node X, S0 choosing in the first level and S1 in the second, so every path has two devices in series. The output inverter drives Y from X, and one weak sky130_fd_pr__pfet_01v8 restorer from VPWR to X, gated by Y, completes the weak 1 that the pass devices leave once Y has fallen. Two small inverters make S0_B and S1_B.

=========================  ============================  ===========  ===========
Devices                    Model                         W (um)       L (um)
=========================  ============================  ===========  ===========
Pass tree (6)              nfet_01v8                     0.65         0.15
Output inverter, nfet      nfet_01v8                     0.65         0.15
Output inverter, pfet      pfet_01v8_hvt                 0.42         0.25
Restorer                   pfet_01v8                     0.42         0.5
Select inverters (2 + 2)   nfet_01v8, pfet_01v8_hvt      0.42         0.15
=========================  ============================  ===========  ===========

The sizes were chosen by simulation of the schematic at tt, ss and fs, as design review rows R2 and C1 ask. The weak 1 at ss is the hazard, so the output inverter has the widest single nfet and a narrow, long hvt pfet, which pulls its trip point down below the plateau of X. The restorer is a ratioed device and must lose to the pass path when a 0 is written, even at twice its width and from a weak driver. It keeps the generator's longest gate, because any shorter one stopped the doubled restorer's write at ss or fs. Wider pass devices would carry the weak 1 no higher, and at 0.55 um the doubled restorer's write failed at fs.

The cell is not drawn yet. The generator places it in 17 to 21 sites, but no placement routes, because its nine nmos gates of six nets on 0.65 um devices leave the channel too few poly contacts (Cell generator, Known limits). Its area, Liberty and timed Verilog wait for the layout, and every figure below comes from the schematic, which has no wiring or diffusion capacitance.

Restorer
--------

``make restorer`` runs benches/restorer.sp at three corners on one netlist and on a copy whose restorer is twice as wide, and writes runs/restorer.md. The testbench selects A0. The plateau of X is read with Y held at VPWR, so the restorer is off, 1 ns after A0 rises. The trip is the A0 level at which Y falls through half the supply on a 10 us ramp. The write is timed from the input of sky130_fd_sc_hd__nand4_1, which pulls A0 low through a 20 fF net, to Y rising through half the supply.

.. list-table:: Figures from ``make restorer`` (runs/restorer.md) on the schematic
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt
     - tt, doubled
     - ss
     - ss, doubled
     - fs
     - fs, doubled
   * - X plateau, restorer off (mV)
     - 1033
     - 1032
     - 856
     - 854
     - 821
     - 819
   * - Trip of Y (mV)
     - 716
     - 716
     - 654
     - 654
     - 737
     - 738
   * - Plateau less trip (mV)
     - 318
     - 316
     - 202
     - 200
     - 83
     - 80
   * - X at the end of a 1 (% of VPWR)
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
   * - Write 0 from nand4_1 (ps)
     - 978
     - 1222
     - 1741
     - 2571
     - 1471
     - 3812

A 0 is written in every case, and at ss the weak 1 clears the trip by 202 mV against the 150 mV of row R2. signoff runs the same testbench at tt and ss through the ``restorer`` bench of signoff/pesto.toml, and its rows mux4i_restored_level (at least 95 %), mux4i_weak1_margin (at least 150 mV at ss) and mux4i_write0 (at most 2.5 ns) hold the schematic until the layout exists. Note that X has no true plateau. Once the pass device is subthreshold X keeps climbing by about 100 mV over the next 9 ns, so the figure is the level at 1 ns, which is what the delay of the slice can use. At fs the margin is 83 mV, because the fast pfet lifts the trip, but fs is not a corner of the specification.

The plateau at ss was compared with a hand calculation in tests/plateau.rs: VX = VDD - Vth(VSB = VX), solved by iteration, with Vth = VTH0 + DELVTO + K1 (sqrt(PHIs + VSB) - sqrt(PHIs)) - K2 VSB + (KT1 - KT2 VSB)(T / TNOM - 1) from the binned card of the pass device. It gives 750 mV (a threshold of 850 mV with body effect) against the testbench's 856 mV, and the test allows 150 mV, which a threshold off by a factor of 2 exceeds. The hand figure is lower because it stops at the threshold, while the testbench reads X after 1 ns of subthreshold charging.

Beside mux4_1
-------------

One testbench simulates pesto_mux4i_1 and the kit's sky130_fd_sc_hd__mux4_1 in the same way, at tt_025C_1v80 and ss_100C_1v60. The input ramps have a 20 % to 80 % time of 53.1 ps, and the output drives four pesto_inv_1 inputs (9.4 fF at tt). Delays run from 50 % to 50 % and transitions from 20 % to 80 %. Because pesto_mux4i_1 inverts and mux4_1 does not, our output rises when A0 falls, while the output of mux4_1 rises when A0 rises. A0 is taken with S0 = S1 = 0. S0 is taken with S1 = 0 and S1 with S0 = 0, each between two data inputs held at opposite levels, so every select edge is seen with the output rising and with it falling. The switching energy per transition contains the load's C V², and the internal energy is the same figure without it.

Our figures come from the schematic netlist (cells/pesto_mux4i_1.spice) until the layout is drawn. That netlist has no wiring capacitors and no diffusion areas, so its delays, pin capacitances and energies are optimistic and will be taken again from the extracted netlist.

Every figure in the table is made by ``make mux4``, which writes it to runs/mux4.md together with the full definitions, the side states of the select capacitances and the Liberty figures beside each one.

.. list-table:: Figures from ``make mux4`` (runs/mux4.md), pesto_mux4i_1 from its schematic netlist, with the kit's Liberty of mux4_1 read at the same slew and load
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10

   * - Figure
     - pesto_mux4i_1, tt
     - mux4_1, tt
     - mux4_1 Liberty, tt
     - pesto_mux4i_1, ss
     - mux4_1, ss
     - mux4_1 Liberty, ss
   * - Area (um2)
     - not drawn
     - 26.2752
     - 26.2752
     - not drawn
     - 26.2752
     - 26.2752
   * - A0 to output delay, output rising (ps)
     - 378.7
     - 280.1
     - 261.4
     - 588.9
     - 472.4
     - 507.8
   * - A0 to output delay, output falling (ps)
     - 330.6
     - 585.7
     - 540.4
     - 1066.3
     - 1052.0
     - 1190.2
   * - Output rise transition (ps)
     - 384.7
     - 140.1
     - 113.0
     - 609.5
     - 201.3
     - 183.0
   * - Output fall transition (ps)
     - 403.1
     - 151.0
     - 123.7
     - 1024.9
     - 209.2
     - 230.3
   * - S0 rising, output rising (ps)
     - 367.7
     - 256.8
     - 255.7
     - 579.7
     - 426.5
     - 486.7
   * - S0 rising, output falling (ps)
     - 396.9
     - 631.2
     - 594.8
     - 1165.7
     - 1136.2
     - 1306.6
   * - S0 falling, output rising (ps)
     - 427.7
     - 412.4
     - 374.4
     - 669.4
     - 686.9
     - 730.7
   * - S0 falling, output falling (ps)
     - 456.4
     - 477.5
     - 500.5
     - 1257.4
     - 872.1
     - 1114.7
   * - S1 rising, output rising (ps)
     - 359.2
     - 190.4
     - 188.6
     - 561.6
     - 300.1
     - 339.0
   * - S1 rising, output falling (ps)
     - 389.4
     - 312.0
     - 320.8
     - 1159.5
     - 567.3
     - 729.9
   * - S1 falling, output rising (ps)
     - 402.5
     - 279.5
     - 254.7
     - 627.1
     - 448.0
     - 471.1
   * - S1 falling, output falling (ps)
     - 416.0
     - 282.9
     - 277.9
     - 1194.8
     - 501.8
     - 636.0
   * - A0 capacitance (fF)
     - 4.64
     - 1.66
     - 1.52
     - 4.76
     - 1.61
     - 1.46
   * - A1 capacitance (fF)
     - 4.63
     - 1.57
     - 1.44
     - 4.75
     - 1.52
     - 1.37
   * - A2 capacitance (fF)
     - 4.62
     - 1.63
     - 1.46
     - 4.75
     - 1.58
     - 1.40
   * - A3 capacitance (fF)
     - 4.62
     - 1.62
     - 1.48
     - 4.73
     - 1.57
     - 1.42
   * - S0 capacitance (fF)
     - 2.84
     - 4.78
     - 3.90
     - 2.73
     - 4.68
     - 3.75
   * - S1 capacitance (fF)
     - 2.07
     - 3.27
     - 2.67
     - 1.99
     - 3.18
     - 2.57
   * - Switching energy per transition (fJ)
     - 24.04
     - 34.21
     -
     - 19.37
     - 27.01
     -
   * - Internal energy per transition (fJ)
     - 8.83
     - 19.00
     - 10.06
     - 7.61
     - 15.25
     - 9.13
   * - Leakage (nW)
     - 0.0189
     - 0.0512
     - 0.0078
     - 0.0194
     - 0.0594
     - 10.9678

On the schematic netlist pesto_mux4i_1 is faster than mux4_1 at tt and level with it at ss. The mean of its two A0 edges is 18 % below that of mux4_1 at tt and 9 % above it at ss. Its slower edge (output falling, A0 rising) is 35 % faster at tt and 1 % slower at ss. On that edge the pass tree hands the inner node a weak 1, which at ss takes 1.07 ns to the output's 50 % point. Our output transitions are 2.7 times those of mux4_1 at tt and up to 4.9 times at ss, because the output inverter has a narrow, long hvt pfet (0.42 by 0.25 um) and its input rises slowly through the pass tree. We draw 30 % less switching energy per transition at tt (28 % at ss) and about half the internal energy, and we leak 63 % less at tt and 67 % less at ss. A selected data pin drives the pass tree and the inner node directly, so it costs 2.8 times the capacitance of a data pin of mux4_1 (4.6 against 1.7 fF at tt). The selects are lighter than those of mux4_1 (2.8 against 4.8 fF for S0).

The same testbench puts the A0 delay of mux4_1 at tt at 1.07 times the kit's own Liberty with X rising and 1.08 times with X falling, at the same slew and load. As with einvp_1, the kit's Liberty leakage at ss (11.0 nW) is far above the testbench's 0.059 nW, so leakage is compared on the testbench alone.

Leakage
=======

Our Liberty solves leakage at ngspice's default gmin of 1e-12 S, as signoff does, and gmin carries 1.8 pA across each junction that holds the full supply at tt (Characterisation, Leakage and gmin). The table gives each cell's Liberty figure, the mean over its input states, beside the same operating points solved with gmin at 1e-18 S, which is what the devices themselves leak. runs/leakage.md has every state.

.. list-table:: Leakage in nW, mean over the input states, from ``make leakage`` (runs/leakage.md)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - Liberty, tt
     - gmin 1e-18 S, tt
     - Liberty, ss
     - gmin 1e-18 S, ss
   * - pesto_inv_1
     - 0.00470
     - 0.00146
     - 0.00791
     - 0.00535
   * - pesto_mux2i_1
     - 0.01857
     - 0.00561
     - 0.02473
     - 0.01449
   * - pesto_einv_1
     - 0.01023
     - 0.00216
     - 0.01483
     - 0.00807
   * - pesto_einvtg_1
     - 0.01635
     - 0.00420
     - 0.02127
     - 0.01147

At tt gmin makes up 69 to 79 % of each cell's figure, so the Liberty overstates the leakage of our cells three to five times there. At ss, where the devices leak more, it makes up 32 to 46 %. Comparisons of leakage between cells hold only where both were solved at the same gmin.
