Cell generator
==============

A Pesto cell is a row cell of the kit's height. The NMOS devices sit in one diffusion row above the VGND rail and the PMOS devices in one row below the VPWR rail. Each gate is a vertical poly stripe on the site grid. The nets are wired in li1 between and over the diffusions, and met1 inside the cell is priced high to keep it for what li1 cannot close. Signal pins are li1 on the kit's pin grid. The rails, wells and implants follow the kit's row template, which lets our cells abut sky130_fd_sc_hd cells in a row.

``pesto cell NAME`` reads cells/NAME.spice and splits the devices into single fingers. It starts at the narrowest width that could hold the larger of the two rows and asks z3 for a short list of placements at that width, best first. The router takes each placement in turn, and the first one that routes is drawn and written to build/gds/NAME.gds and build/lef/NAME.lef. When no placement at a width routes, the cell grows by one site. Before any of this, ``pesto`` checks that the libz3 it loaded is the pinned 5.5.0 of the z3-solver wheel, because z3's work counts differ between versions and a different library could change a layout.

Pin directions come from the cell's Verilog model (cells/NAME.v), because a data pin on a pass diffusion, such as A0 of pesto_mux2i_1, is an input that the schematic alone cannot tell from an output.

``make cells`` installs the wheel when it is missing and builds build/gds and build/lef for both cells, and ``make views`` copies the LEF to views/lef, where signoff's rebuilt check holds it equal to a fresh build.

Row template
------------

The numbers below are in src/tech.rs, in nanometres there and in micrometres here. They were read off the kit's inv_1 and mux2i_1.

==================  ==========================================================================
Item                Value (um)
==================  ==========================================================================
Row and site        2.72 high, sites of 0.46 (unithd), width a whole number of sites
Rails               met1 0.48 wide over li1 0.17 wide, centred on y = 0 (VGND) and y = 2.72 (VPWR), full width
Rail mcons          one on every odd half-column (x = 0.23 + 0.46 k)
N-well              y = 1.305 to 2.91, 0.19 past both sides of the cell
nsdm, psdm          y = -0.19 to 1.015 and y = 1.355 to 2.91, full width
hvtp                y = 1.25 to 2.72, full width, drawn when every pfet of the cell is hvt
npc                 y = 0.975 to 1.345, full width, drawn when the cell has a poly contact
NMOS diffusion      from y = 0.235 upwards, 0.42 to 0.65 a finger (top at most 0.885)
PMOS diffusion      from y = 2.485 downwards, 0.42 to 1.0 a finger (bottom at least 1.485)
Gate length         0.15 to 0.18
Routing columns     half-columns of 0.23, x = 0.23 h for h = 1 to 2 sites - 1
Routing rows        y = 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21, the kit's pin grid y = 0.17 + 0.34 j (j = 1 to 6)
Rows by use         0.51 and 0.85 over NMOS, 1.19 in the channel, 1.53 to 2.21 over PMOS
Diffusion licons    NMOS y = 0.42 and 0.76, PMOS y = 2.29, 1.95 and 1.61, rail side first
Poly contact row    licon at y = 1.16, inside a poly pad of 0.27 x 0.33
==================  ==========================================================================

Even half-columns hold diffusion contacts and odd ones hold gates and pins. A contact only gets the licons that its narrower diffusion encloses (licon.5a). A 0.65 um nfet has room for both NMOS licons and a 1.0 um pfet for all three.

Placement
---------

Every transistor takes one slot. Slot k puts the gate on half-column 2k + 1 and the two contacts on half-columns 2k and 2k + 2. Two devices in neighbouring slots of one row therefore share a contact. z3 chooses each device's slot and orientation, and a shared contact must carry one net on both sides. Slots run from 1 to sites - 2, which keeps the outer contacts one site in from each side. An NMOS and a PMOS device may stand in the same slot only if their gates are the same net, since they share one poly stripe.

Two devices of one row that stand two slots apart must have a third device in the slot between them. A single empty slot would leave the diffusion ends 0.17 um apart, under difftap.3 (0.27 um), so a break costs two empty slots. A chain of three devices sharing two contacts takes three slots (an inverter driving a two-finger inverter fits five sites). z3 minimises a weighted sum of 10 for each pair of same-row devices that are not neighbours and 1 for every slot a device stands right of slot 1. The first term counts breaks and the second packs the devices to the left. Width is not part of the objective. The generator starts at the larger row's transistor count plus two sites and may widen the cell up to 24 sites. At each width z3 returns up to twelve distinct placements (``ATTEMPTS`` in src/cell.rs), each answer blocked before the next is asked for.

pesto_mux2i_1 shows a break. Its select and output inverters share VGND and VPWR, its pass devices share X, and the two groups have no net in common. Each row holds two pairs, in slots 1 and 2 and in slots 5 and 6, and eight sites is the narrowest cell that the slot model allows. Every gate column carries one net, so a TG pair cannot cross its gates in poly as Lecture 6: Pass-transistor logic, section 2.3 draws it. Instead the pfets of the pair stand in the reverse order of the nfets, the gates stay straight, and A0 and A1 change sides in met1.

Routing
-------

The router chooses from a fixed menu of shapes. Every piece of wire it may draw is an atom with a fixed rectangle. Free atoms are the li1 nodes (0.17 um squares) at the grid points and the li1 edges between neighbouring nodes, the same in met1 (0.14 um wide), an mcon with its met1 pad (0.29 x 0.23 um) at each grid point, li1 from a rail to the nearest row on even half-columns, and the poly pads, jogs and bridges described below. The rails, the rail mcons, the gate stripes and the li1 tail from each contact's first licon to its node are fixed to their nets. z3 gives an atom at most one net. A net's free atoms stay within three half-columns of its outermost contact or gate, and VPWR and VGND take only their own contact columns and rail edges, which keeps the model small.

Spacing is kept by forbidding pairs. For two atoms of one layer that are closer than the layer's minimum space, touching atoms must carry the same net. Atoms that do not touch may both be used only if they carry the same net and a third atom of that net covers the gap between them, which closes the gap in the drawn metal. Free atoms also keep half of each spacing rule clear of the cell sides, to avoid spacing errors against a neighbour that does the same. A routed cell is therefore clean in poly, li1, mcon and met1 by construction.

Each gate column can take one poly pad in the channel row, at the gate's half-column or up to four half-columns either side, where a poly jog 0.15 um tall joins it to the stripe. The pad's licon is covered by a li1 pad that is either wide (0.33 x 0.17 um) or tall (0.17 x 0.33 um) and ties into the li1 node of the channel row. Two gate columns of one net can instead be joined by a poly bridge along the same row, and then only one of them needs a pad. In pesto_mux2i_1 the two gate columns of S (x = 1.15 and 2.53 um) are bridged across the break, and S has a single pad, on a jog.

Each signal port takes one li1 node on an odd half-column as its pin, which puts the pin on the kit's pin grid. No met1 may come within met1 spacing of a 0.29 x 0.23 um box over the pin, which leaves room for a block router's mcon and pad. This holds for the pin's own net too, because the LEF lists that net's met1 as OBS. Met1 is reached only through an mcon, which needs the li1 node below it and the met1 pad above it. A contact always has the licon nearest its rail, and the next licon inwards is drawn when the net also runs li1 along the column to that row. The cost of an answer is the sum of the weights below.

==========================================  ======
Item                                        Weight
==========================================  ======
li1 node, li1 from a rail                   1
li1 edge                                    3
met1 node                                   4
met1 edge                                   12
mcon                                        10
poly pad away from its gate (jog)           4
pin outside the channel row                 1
licon left out of a contact                 2
==========================================  ======

The model holds only booleans and cardinality constraints, so we build the solver for logic QF_FD and z3 runs its SAT engine on it. Connectivity is added lazily. Degree constraints ask for two links at a used node that is not a terminal, and the terminals of a net are its rail, its pin, its gate columns and its contacts. After each answer the router splits each net into connected pieces. A piece that holds some but not all of its net's terminals gets a clause asking for one of the links that leave it, and z3 solves again. Once all nets are connected, each loop within one layer is forbidden the same way, since it is never needed and a small one would leave a hole below met1's minimum hole area. Pieces that reach no terminal are dropped when the wires are collected. The first connected answer may take up to 200 solver calls.

The router first asks for an answer in li1 and poly alone, with met1 and mcon forbidden by an assumption, on at most 100 solver calls. Only when that fails is met1 allowed. That first answer is accepted at any cost. Three cost steps follow, each asking for an answer at least a twentieth cheaper than the best so far, on a twelfth of the budget and at most 12 solver calls. The bound is passed as an assumption to avoid changing the solver when a step fails, and the cuts stay because they hold under any bound. The first failed step ends the search.

Every solve is bounded by z3's rlimit, a count of the solver's work and not a time, with random seed 7. Placement gets 20,000,000, routing 60,000,000 and the cost steps a twelfth of that (5,000,000). Each placement and each routing runs in a fresh z3 context, because an answer must not depend on what the process solved before. With the GDS dates fixed to 1 January 1970, a rebuild is byte-identical.

Drawing and views
-----------------

src/draw.rs turns the placement and the chosen atoms into rectangles. Each transistor gets a diffusion rectangle, which ends 0.145 um past a contact centre (licon.5c) or abuts its neighbour's at a shared contact. Each gate is poly of its drawn length. It ends 0.13 um past its diffusion on the rail side (poly.8) and runs through the channel to the poly contact row or to the other device of its slot. Wells, implants, hvtp and npc are the full-width bands of the template. The GDS uses the kit's layer numbers.

==========  =====  ==========  =====  ==========  =====
Layer       GDS    Layer       GDS    Layer       GDS
==========  =====  ==========  =====  ==========  =====
nwell       64/20  li1         67/20  psdm        94/20
diff        65/20  mcon        67/44  hvtp        78/44
poly        66/20  met1        68/20  npc         95/20
licon       66/44  nsdm        93/44  areaid.sc   81/4
boundary    236/0
==========  =====  ==========  =====  ==========  =====

Each port is marked by a 0.17 um square on its layer's pin purpose, with a centred label, and the LEF port is the metal of the net.

============  ========================================  =====================================
Port          GDS mark and label                        LEF port
============  ========================================  =====================================
Signals       li1 pin 67/16 at the pin node, 67/5       every li1 shape of the net
VPWR, VGND    met1 pin 68/16 at x = 0.23 um, 68/5       the met1 rail, SHAPE ABUTMENT
VPB           nwell pin 64/16 at x = 0.23 um, 64/5      the n-well on nwell
VNB           pwell pin 122/16 at x = 0.23 um, 64/59    the mark on pwell
============  ========================================  =====================================

All other li1 and met1 goes into OBS, which holds the li1 of internal nets and supplies, the li1 rails and all met1 except the rails. The LEF is version 5.7 with CLASS CORE, SITE unithd and SYMMETRY X Y R90. Both views are written to a temporary name and renamed, and a failed run leaves the previous file in place.

Bad input and errors
--------------------

The schematic reader refuses a cell with its file and line. It accepts X and M instances of sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt, with the body on VNB for NMOS and on VPB for PMOS, and the parameters w, l, nf and m, where w is the total over nf fingers. Bare w and l values are micrometres, as written in our schematics, and ``n`` marks nanometres. It refuses a finger width or length off the 5 nm grid or outside the template's range, a missing VPWR, VGND, VPB or VNB port, a port that no device uses, net names that differ only in case (LVS folds case) and a second ``.subckt``. The subcircuit must carry the file's name.

The generator refuses a cell that mixes hvt and standard-threshold pfets. A routing that z3 proves impossible or gives up on is passed over for the next placement, but a placement that z3 gives up on ends the run. When no placement at any width routes, the message gives the number tried and how many the solver gave up on. Placement and routing errors read ``pesto: CELL: placement (group): message`` or the same with routing, and any error exits non-zero without writing that cell's views.

Cells
-----

Both cells pass signoff's drc, abutment, lvs, pex, lef and original checks in ``make test`` (build/signoff.out). Sizes are from build/lef, written by ``make cells``, and times are for ``pesto cell NAME`` on one core. The areas equal those of the kit's inv_1 and mux2i_1.

=============  ====================  =======  =====  ============  ==========  ===========
Cell           Function              Devices  Sites  Size (um)     Area (um2)  Generation
=============  ====================  =======  =====  ============  ==========  ===========
pesto_inv_1    Y = !A                1N 1P    3      1.38 x 2.72   3.7536      under 1 s
pesto_mux2i_1  Y = !(S ? A1 : A0)    4N 4P    8      3.68 x 2.72   10.0096     about 35 s
=============  ====================  =======  =====  ============  ==========  ===========

pesto_mux2i_1 is the transmission-gate multiplexer of Lecture 6: Pass-transistor logic, section 2.3, with a select inverter for S_B and an output inverter after the merge node X.

Known limits
------------

The router takes the first connected answer and lowers its cost only a little, by three steps of 5 %, so wires come out longer than they need to be. Rings through two mcons can also remain, because only loops within one layer are forbidden.

All poly contacts sit in one row in the channel (y = 1.16 um), and the channel holds only one li1 routing row, which pads, pins and crossing nets share.

Gate length is limited to 0.18 um. At that length, half the gate, licon.11's 0.055 um and half a licon add up to the 0.23 um between gate and contact centres. A longer gate would need a wider contact pitch than the slots have.

Every pfet of a cell must be in one threshold class, because hvtp is a full band or absent. The MUX4's pfet_01v8 restorer needs a cut in the band, which the drawing cannot make yet. The reader accepts nfet_01v8_lvt, but the drawing has no lvtn layer yet, so ``pesto cell`` refuses such a device before it places anything.
