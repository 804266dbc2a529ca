Characterisation
================

``pesto characterise`` turns each cell's extracted netlist into Liberty and into a Verilog model with path delays. It simulates exactly the netlist that ``signoff extract`` writes to build/extracted/NAME.spice, because signoff's arcs check simulates that netlist too and other extractions differ by more than its 5 % tolerance. The models are the kit's combined ones (libs.tech/combined/sky130.lib.spice), which load several times faster than libs.tech/ngspice.

``make lib`` runs the chain: ``make cells`` draws the layouts, ``make extract`` runs ``signoff extract signoff/pesto.toml`` for every cell, and then

::

    pesto characterise --corners tt_025C_1v80,ss_100C_1v60 pesto_inv_1 pesto_mux2i_1 pesto_einv_1 pesto_einvtg_1

writes build/lib/pesto__CORNER.lib, one library for each corner, and build/verilog/NAME.v. ``make views`` copies both to views/lib and views/verilog, where signoff's rebuilt check holds them equal to a fresh build. A corner is named in the kit's way, so tt_025C_1v80 is the tt models at 25 C and 1.80 V. VPWR and VPB are tied to that supply and VGND and VNB to ground.

Processes and run folders
-------------------------

Loading the models takes about 8 s in each ngspice process, so every cell and corner gets one process that stays up for all its runs. ngspice runs in pipe mode with commands fed to its standard input in batches, so the characteriser can look at one batch's results before it decides on the next. Each process is single-threaded (OMP_NUM_THREADS=1) and works in its own folder, build/characterise/CORNER/NAME, which keeps its deck (deck.sp), every command sent (commands.txt) and everything ngspice printed (ngspice.log). Workers take cell and corner pairs from a shared list, as many at once as the machine has cores unless ``--jobs`` says otherwise.

The deck instantiates the cell once, with a PWL voltage source on every input and a capacitor on every output. Each output can also be held or swept through a behavioural conductance to a target voltage, which is off unless a three-state run sets it. A run alters the capacitor and the sources, runs a transient and prints its measurements as ``pesto RUN NAME VALUE`` lines. The characteriser reads those lines only, and a run that printed no value for a measurement, printed it twice or printed something unreadable stops the command with the run number and the measurement's name.

Measurements
------------

The input edge is a straight ramp whose 20 % to 80 % time is the table's input transition, so the whole ramp lasts the transition divided by 0.6. The other inputs are held at a rail. The run goes on after the ramp for a settling window that grows with the load. If the switching output has not come within 2 % of its rail by the end, the run is repeated with a window four times longer, and after two repeats the command fails.

=====================  ==================================================================================
Figure                 Definition
=====================  ==================================================================================
Delay                  50 % of the input to the last 50 % crossing of the output
Transition             last 20 % to 80 % crossing of the output (80 % to 20 % when it falls)
Internal energy        charge drawn from VPWR and VPB over the run times the supply, less the leakage of
                       the operating point before the ramp and, on a rising output, less C V² of the load
Pin capacitance        charge delivered by the input's source over the run, divided by the supply
Leakage                supply power from VPWR and VPB at the operating point of each input state
=====================  ==================================================================================

The energy split follows from this definition. A rising output's table holds the energy beyond what charging the load takes, and a falling output's table holds what the supplies give while the load discharges to ground, which can be slightly negative because the input couples charge back into VPWR. The sum of the two is the internal energy of a full cycle, and that sum is what signoff compares.

Liberty has input_threshold 50 %, slew thresholds 20 % and 80 % and slew_derate_from_library 1, as the kit's libraries do, and its units are ns, pF, V, mA, nW and pJ.

Tables and side states
----------------------

Every table has 7 input transitions from 0.01 to 1.5 ns, the kit's own values, by 7 loads of equal ratio from 0.5 fF to the cell's largest load. The largest load is where the slowest output edge, driven by a 1.5 ns input, reaches a transition of 1.5 ns. It is found for every arc and side state from two runs at 10 and 100 fF and one secant step from the load they predict, rounded down to four figures, and it is also the output's max_capacitance. A cell can therefore have different loads at each corner, since its outputs are weaker at ss.

The arcs come from the cell's Verilog model in cells/NAME.v. For each output and input, every state of the other inputs is tried in the model's function. The states in which the output follows the input form a positive_unate group, those in which it follows the inverse form a negative_unate group, and an input with both (S of pesto_mux2i_1) gets two timing groups, as in the kit's mux2i_1. The Liberty function is written from the same model.

Where a group has more than one side state (A0 of pesto_mux2i_1 can see A1 at either level), each state is simulated at the four corners of the table and at its middle point. A state that is at least as slow as every other at all five points fills the table alone. Where the order changes between points, every state that is slowest at one of them is simulated over the whole table and each entry takes the largest value. Delay and transition tables choose their states separately, and an energy table uses the states of its delay table.

A table bends where linear interpolation between two grid points would miss the curve by more than 5 % or 2 ps, which is the arcs tolerance. We estimate that miss as a quarter of how far a point lies off the chord of its two neighbours, which is exact for a parabola. Both intervals next to such a point get their midpoint, for every table of the cell, up to 3 new points on each axis in at most two rounds. The sharpest bends are served first.

Pin capacitance is taken at the middle grid point as the largest charge over every state of the other inputs, including states in which no output moves. For pesto_mux2i_1 that makes A0 and A1 carry the merge node X when their transmission gate is on. An input that can move without moving any output (A0 while S is high) also gets scalar rise and fall energies for that case.

Three-state outputs
-------------------

A model output driven by bufif0, bufif1, notif0 or notif1 is a three-state pin, such as Z of pesto_einv_1 and pesto_einvtg_1 (``notif1 (Z, A, TE)``). Its Liberty pin has the function and a ``three_state`` condition under which it is not driven (``!TE``). An input that passes to the output only while it is driven gets combinational groups as before, with only those states (A with TE high). An input that turns the output on and off gets a three_state_enable group, whose sense is the edge that turns it on, and a three_state_disable group of the opposite sense, as the kit writes einvp_1.

=====================  ==================================================================================
Figure                 Definition
=====================  ==================================================================================
Enable delay           the output starts at the rail opposite its new level, held there by 1 mS that is
                       released before the ramp, and the delay and transition are measured as for any
                       arc under the table's load
Disable delay          the output is loaded by 100 kOhm to the rail opposite its enabled level and
                       by nothing else, and the delay runs from 50 % of the input to the last time the
                       output crosses 10 % of the supply beyond its level just before the input moved,
                       towards the resistor's rail
Off capacitance        the input state holds the output off, a 0.1 S source sweeps it from rail to rail
                       with the table's middle slew, and the charge it delivers is divided by the supply,
                       largest over every such state
=====================  ==================================================================================

The disable delay belongs to the cell and not to the net, so the table has the same value in every load column. Its cell_rise is the delay from a low output and cell_fall from a high one, as Liberty reads a disable group, and each is the largest over the states that leave the output at that level. The group carries scalar transitions of zero, since OpenSTA asks for a transition in every group and an output that lets go has none.

Note that the disable delay is not the time at which the stack stops conducting. A fast fall of TE pushes channel and overlap charge from the inner nfet of pesto_einv_1 onto Z, which first pulls a low Z from 0.10 V to -0.49 V at tt with a 0.01 ns fall (runs/crosscheck.md, ``make crosscheck``), and the 100 kOhm load then takes most of the delay to bring Z back and past the level. The last crossing keeps such a kick from ending the delay early where it reaches the level and Z then returns.

The load index of a three-state output's tables is the load outside the pin. The arcs check of signoff puts the index itself on Z of the extracted netlist, and the kit's einvp_1 is written the same way (Z 1.926 fF, first load index 0.5 fF). OpenSTA adds an output pin's own capacitance to its net before it reads a table, and for Z that is the capacitance it has while off, 1.583 fF for pesto_einv_1 at tt. OpenSTA therefore reads every A to Z and enable value of our pair, and of einvp_1, 1.6 to 1.9 fF heavier than the net is. With 5 fF on the net that makes its delays 11 to 20 % slower than ngspice gives, and with 20 fF 5.4 to 7.4 % slower (runs/opensta.md, ``make opensta``). This is pessimistic for setup and optimistic for hold. Given the net's load less the pin's capacitance, OpenSTA comes within 0.3 % of ngspice. We keep signoff's convention, because shifting the index would fail the arcs check on every three-state table and depart from the kit. The disable tables do not depend on the load, so OpenSTA reads them as written.

Leakage and gmin
----------------

Leakage is solved at ngspice's default gmin of 1e-12 S, as signoff solves it when it holds our leakage within a factor of 1.35 of its own runs. ngspice puts gmin across every junction, so a junction that holds the full supply carries 1.8 pA at tt (3.24 pW) and 1.6 pA at ss (2.56 pW). Our cells leak so little that this is most of the figure. At tt it is 54 to 98 % of each state's Liberty value, and at ss 27 to 48 %. pesto_inv_1, for example, has one such junction in either state (the off nfet's drain with A low, the off pfet's drain against VPB with A high) and reads 3.45 and 5.95 pW at tt, against 0.20 and 2.71 pW with gmin at 1e-18 S. ``make leakage`` writes both figures for every state of every cell to runs/leakage.md, and doc/cells.rst compares them.

Verilog models
--------------

The characteriser copies each hand-written model from cells/NAME.v and adds a ``specify`` block with one path for each input and output. Its rise and fall delays are the cell_rise and cell_fall of the first corner's Liberty at the middle grid point, read from the same tables the Liberty file prints. Where an input has two timing groups the larger value is taken. A path that turns its output off, such as TE to Z, has all six delays of Verilog's order (01, 10, 0z, z1, 1z, z0): z1 and z0 from the enable group, 0z and 1z from the disable group, and 01 and 10 repeat the enable's. Both generated files begin with a line that names the command that wrote them.

Checks
------

signoff's logic, liberty and arcs checks judge the results in ``make test`` (build/signoff.out). The characteriser's own tests are in tests/characterise.rs. tests/crosscheck.rs runs a separate batch deck of its own on pesto_inv_1 at tt. It compares the delay and transition of both edges at the middle grid point with the tables, and it checks that the slower output edge at max_capacitance, driven by a 1.5 ns ramp, takes a transition of 1.5 ns, since signoff does not simulate max_capacitance.

signoff simulates neither the disable delay nor a three-state pin's off capacitance, so the same file checks both on pesto_einv_1 at tt. Z's off capacitance (1.583 fF in views/lib, ``make lib``) is held within 10 % of the sum of the junction and overlap capacitances of the devices on Z, from their drawn AD, PD, AS and PS in the extracted netlist and the model card of their bin, and the extracted wire capacitors on Z (1.579 fF, of which 0.464 fF is wire). A separate deck of its own measures the disable delay of both edges at the 0.01 and 0.122 ns slews and holds each edge within 3 % of its own table. The tables give 68.6 and 48.7 ps for 0 to Z and 104.9 and 149.2 ps for 1 to Z, and the deck comes within 0.1 % of each. A hand RC estimate of the 0 to Z delay from the stack's on-resistance and Z's capacitance is also written, and is a listed miss in tests/misses.md, because it leaves out the charge kick above and gives 20 ps against 69 ps. ``make crosscheck`` prints every one of these figures to runs/crosscheck.md.

tests/probe.rs reads pesto_einv_1's tables through OpenSTA at one point off both grid axes (0.08 ns, 4 fF) and compares each A to Z and enable edge with ngspice. With 4 fF on Z in ngspice the comparison misses by 12 to 17 % and is a listed miss. With Z's own capacitance added in ngspice, as OpenSTA adds it, every edge agrees within 0.7 %. The same file checks the gmin share of pesto_inv_1's leakage against one junction's gmin VDD², which a factor of 2 or a junction too many fails.
