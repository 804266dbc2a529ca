Tri-state cells
===============

pesto_einv_1 and pesto_einvtg_1 both drive Z = !A while TE is high and leave Z floating while TE is low, as the kit's sky130_fd_sc_hd__einvp_1 does. They are the two circuits that Lecture 6: Pass-transistor logic, section 2.3 compares, and each makes TE_B with its own small inverter (0.42 um devices).

pesto_einv_1 is the clocked (C2MOS) tri-state inverter. Its output stage is one stack of four devices, with A on the outer nfet and pfet and TE and TE_B on the inner ones next to Z. The stack nfets are 0.65 um wide and 0.4 um long, which balances the stack against single-finger 1.0 um hvt pfets. einvp_1 has the same stack in the other order, with TE and TE_B outside, A next to Z and every gate 0.15 um long.

pesto_einvtg_1 splits the job in two. An inverter drives the inner node X from A, and a transmission gate passes X to Z while TE is high. Every device has the minimum length, the nfets 0.65 um and the hvt pfets 1.0 um wide. The path from a rail to Z is again two devices in series, but the second is the TG pair, whose nfet and pfet conduct in parallel.

The order of the devices decides which nodes swing. With A next to Z, as in einvp_1, the stack nodes stay at their rails while TE is high and only Z moves. With A outside, the stack nodes of pesto_einv_1 follow Z on every transition, and in pesto_einvtg_1 the node X swings with A. Both our cells therefore spend more internal energy than einvp_1. Both also take 8 sites (3.68 x 2.72 um) against the 5 of einvp_1, because each needs four poly contacts, two of them on TE (Cell generator, Known limits).

Comparison
----------

One testbench simulates all three cells from their extracted netlists in the same way, at tt_025C_1v80 and ss_100C_1v60. The input ramps have a 20 % to 80 % time of 53.1 ps, and Z drives four pesto_inv_1 inputs (9.3 fF at tt). Delays run from 50 % to 50 % and transitions from 20 % to 80 %. The disable delay follows our own definition. Z has 100 kOhm to the opposite rail and no other load, and the delay runs from TE at 50 % to the last time Z crosses 10 % of the supply beyond its enabled level, towards the resistor's rail (Characterisation, Three-state outputs). The switching energy per transition contains the load's C V², and the internal energy is the same figure without it.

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
     - 10.0096
     - 10.0096
     - 6.256
     - 6.256
     - 10.0096
     - 10.0096
     - 6.256
     - 6.256
   * - A to Z delay, Z rising (ps)
     - 280.2
     - 192.5
     - 202.7
     - 158.0
     - 386.2
     - 267.9
     - 274.9
     - 253.6
   * - A to Z delay, Z falling (ps)
     - 166.0
     - 90.9
     - 75.7
     - 73.3
     - 270.7
     - 137.2
     - 114.3
     - 142.5
   * - Z rise transition (ps)
     - 297.3
     - 267.0
     - 252.4
     - 174.2
     - 417.8
     - 383.9
     - 354.5
     - 283.2
   * - Z fall transition (ps)
     - 197.0
     - 84.3
     - 77.9
     - 62.7
     - 332.4
     - 137.2
     - 126.4
     - 137.5
   * - Enable delay, Z rising (ps)
     - 230.9
     - 142.0
     - 232.4
     - 194.4
     - 326.7
     - 201.9
     - 328.1
     - 324.3
   * - Enable delay, Z falling (ps)
     - 123.8
     - 64.3
     - 73.0
     - 72.9
     - 198.2
     - 94.5
     - 112.4
     - 140.2
   * - Disable delay, 0 to Z (ps)
     - 61.3
     - 34.8
     - 51.9
     - 13.2
     - 72.5
     - 38.6
     - 56.2
     - 24.2
   * - Disable delay, 1 to Z (ps)
     - 151.5
     - 136.3
     - 157.5
     - 115.7
     - 180.1
     - 160.7
     - 190.0
     - 200.1
   * - Z off capacitance (fF)
     - 2.07
     - 1.94
     - 2.86
     - 1.93
     - 2.19
     - 2.05
     - 3.03
     - 1.95
   * - A capacitance (fF)
     - 3.47
     - 2.48
     - 2.65
     - 2.40
     - 3.39
     - 2.42
     - 2.60
     - 2.40
   * - TE capacitance (fF)
     - 4.46
     - 2.78
     - 2.78
     - 2.52
     - 4.35
     - 2.70
     - 2.70
     - 2.40
   * - Switching energy per transition (fJ)
     - 25.23
     - 26.31
     - 19.09
     -
     - 19.90
     - 20.96
     - 15.02
     -
   * - Internal energy per transition (fJ)
     - 10.06
     - 11.14
     - 3.93
     - 3.45
     - 8.18
     - 9.24
     - 3.30
     - 3.13
   * - Off-state leakage (nW)
     - 0.0050
     - 0.0142
     - 0.0058
     - 0.0004
     - 0.0100
     - 0.0219
     - 0.0101
     - 0.6787

On delay, pesto_einvtg_1 matches einvp_1. The mean of its two A to Z edges is within 2 % of einvp_1 at tt and 4 % at ss, its slower edge (Z rising) is 5 % faster at tt and 3 % at ss, and its enable is the fastest of the three, 39 % ahead of einvp_1 with Z rising. pesto_einv_1 is 60 % slower than einvp_1 at tt and 69 % at ss on the same mean, because of its long stack nfets and the stack node it must charge. On energy and area einvp_1 wins. Our cells draw 32 % (pesto_einv_1) and 38 % (pesto_einvtg_1) more per transition at tt, nearly all of it internal, and both are 60 % larger. pesto_einv_1 leaks 14 % less than einvp_1 at tt and the same at ss, while pesto_einvtg_1 leaks more than twice as much at both corners.

The same testbench puts einvp_1's A to Z delay at tt at 1.28 times the kit's own Liberty with Z rising and 1.03 times with Z falling, at the same slew and load. Against these models the kit's rise tables are optimistic. The kit's Liberty leakage differs from the testbench by more than a factor of 10 at both corners (0.0004 against 0.0058 nW at tt, 0.68 against 0.010 nW at ss), so leakage is compared on the testbench alone. With these models leakage grows only about twofold from tt to ss, as our Liberty of pesto_inv_1 also shows (0.0034 and 0.0059 nW at tt, 0.0093 and 0.0065 nW at ss), where the kit's Liberty of einvp_1 grows about 1500 times.
