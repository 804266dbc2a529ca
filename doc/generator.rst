Cell generator
==============

A Pesto cell is a row cell of the kit's height. The NMOS devices sit in one diffusion row above the VGND rail and the PMOS devices in one row below the VPWR rail. Each gate is a vertical poly stripe on the site grid. The nets are wired in li1 between and over the diffusions, and met1 inside the cell is priced high to keep it for what li1 cannot close. Signal pins are li1 on the kit's pin grid. The rails, wells and implants follow the kit's row template, which lets our cells abut sky130_fd_sc_hd cells in a row.

``pesto cell NAME`` reads cells/NAME.spice and splits the devices into single fingers. It starts at a lower bound on the width, found from each row's gate pitches, its stack nodes and the breaks its diffusion graph forces, and asks z3 for placements at that width. The easiest-looking of them go to the router in turn, and the first one that routes is drawn and written to build/gds/NAME.gds and build/lef/NAME.lef. When no placement at a width routes, the cell grows by one site, up to three sites past the first width that had a placement. Before any of this, ``pesto`` checks that the libz3 it loaded is the pinned 5.5.0 of the z3-solver wheel, because z3's work counts differ between versions and a different library could change a layout.

Pin directions come from the cell's Verilog model (cells/NAME.v), because a data pin on a pass diffusion, such as A0 of pesto_mux2i_1, is an input that the schematic alone cannot tell from an output. Only the port declarations are read there, so a model may use any primitive, such as the ``notif1`` of the tri-state cells.

``make cells`` installs the wheel when it is missing and builds build/gds and build/lef for every cell, and ``make views`` copies the LEF to views/lef, where signoff's rebuilt check holds it equal to a fresh build. ``make pictures`` renders the pictures below from the built GDS with scripts/cell_pictures.py, and ``make bench`` times the generator (runs/generator.md).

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
nsdm, psdm          y = -0.19 to 1.015 and y = 1.355 to 2.91, full width, psdm less a notch at each poly licon above the middle row (licon.9)
hvtp                y = 1.25 to 2.72, full width, drawn when the cell has hvt pfets, less the cut below
npc                 y = 0.975 to 1.345, full width, drawn when the cell has a poly contact, with a 0.37 um square around each poly licon outside the middle row
NMOS diffusion      from y = 0.235 upwards, 0.42 to 0.65 a finger (top at most 0.885)
PMOS diffusion      from y = 2.485 downwards, 0.42 to 1.0 a finger (bottom at least 1.485)
Gate length         0.15 to 0.5
Routing columns     half-columns of 0.23, x = 0.23 h for h = 1 to 2 sites - 1
Routing rows        y = 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21, the kit's pin grid y = 0.17 + 0.34 j (j = 1 to 6)
Rows by use         0.51 and 0.85 over NMOS, 1.19 in the channel, 1.53 to 2.21 over PMOS
Diffusion licons    NMOS y = 0.42 and 0.76, PMOS y = 2.29, 1.95 and 1.61, rail side first
Poly contact rows   licons at y = 1.16 in a poly pad of 0.27 x 0.33, at y = 0.93 and 1.42 in pads of 0.33 x 0.27 where the devices beside them are narrow, and over an empty stretch of the other row at y = 1.53 and 2.21 (nmos gates) or 0.85 and 0.51 (pmos gates) in pads of 0.27 x 0.33
==================  ==========================================================================

Gates and diffusion contacts stand on half-columns, and pins on odd ones. A contact only gets the licons that its narrower diffusion encloses (licon.5a). A 0.65 um nfet has room for both NMOS licons and a 1.0 um pfet for all three.

Placement
---------

Each transistor's gate stands on a half-column. The pitches follow from the rules, in whole half-columns.

=============================  =============================================================  =================================================
Neighbours in a row            Gate to gate                                                   Half-columns
=============================  =============================================================  =================================================
Shared contact                 half of each gate, licon.11's 0.055 um and half a licon each   2 for gates up to 0.18 um, 3 or 4 for longer ones
Shared contact, widths differ  the wider diffusion runs 0.25 um past its gate (poly.7) first  3 for two short gates
Stack node without a contact   half of each gate and poly.7's 0.25 um                         2 for two 0.15 um gates, 3 for two 0.4 um gates
Stack node, widths differ      also poly.4's 0.075 um from the step to the narrower gate      3 for two short gates
Break                          0.29 um of contact ends and difftap.3's 0.27 um                3 between the facing contacts
=============================  =============================================================  =================================================

A gate of up to 0.18 um has its contacts one half-column away, and a longer one, up to 0.5 um, two. A net that joins two diffusions of one row and nothing else (no gate, port or third terminal) is a stack node. Its two devices stand side by side and share diffusion without a licon, and the node may stretch by up to three half-columns so that the other row's gates can stand clear. The first and last contacts keep 0.28 um from the cell sides, which is half of difftap.3 beyond the diffusion end.

An N and a P gate in one column may carry different nets only where the stripe can be cut and each part still reach its own poly contact. That needs the low and high contact rows, so the nfet must be at most 0.42 um and the pfet at most 0.745 um wide. The pfet's limit comes from licon.9. psdm is notched 0.11 um past the high licon, whose top is at y = 1.505 um, and must still enclose the pfet by psd.5a's 0.125 um, so the pfet starts at y = 1.74 um or higher. These are also the limits the sizing step works within, because a split column at full width does not fit the channel. Between a 0.65 um nfet and a 1.0 um pfet the channel is 0.6 um tall, and the N stripe's poly and the P stripe's poly, each turning aside along its own level, need poly.4's 0.075 um from each diffusion, 0.15 um each and poly.2's 0.21 um between them, 0.66 um in all. Letting the two stripes meet their levels side by side, each from one edge, leaves a junction 0.055 um tall that fails poly.1a in Magic. An N and a P gate of different nets one half-column apart are allowed at any width. Each stripe then turns away from the other along its side level (see Routing), which is how the kit's einvp_1 stands its TE nfet and TE_B pfet, there 0.36 um apart. The two rows are otherwise placed freely, so a transmission gate pair can stand with its N and P gates a site apart.

A gate too wide for the low or high row that has no gate of its net beside it in the other row needs a middle-row pad, or room for a contact over the other row (see Routing). Over the pmos row that room needs every pmos contact three half-columns from the gate, because psdm's notch and psd.5a's enclosure take 0.32 um from the licon's centre and a diffusion ends 0.145 um past its contact. Over the nmos row licon.14 alone applies, and two half-columns are enough. The placement first asks for placements in which every such gate has room, then for one, two and three fewer, and then for any, each time with the bounds on breaks and shared columns below. A standard-threshold pfet among hvt ones stands at the right end of the pmos row, so that a wider one grows the cell outwards instead of pushing the hvt pfets apart.

z3 solves the placement as pure booleans, one per device and column, on its SAT engine. At each width it first asks for the fewest breaks (a lower bound from the diffusion graph, one trail per pair of odd nets in each connected group) and for every gate net to share as many columns between the rows as it can, and eases each bound by a step at a time, up to two. Identical devices keep the order of their names, and some device must stand at the leftmost column, which removes copies of one placement shifted or swapped. Each answer is blocked by its gate columns, whatever its orientations, so the router never sees two placements that differ only by a flip. Up to 48 answers are drawn, scored and the twelve easiest offered to the router (``ATTEMPTS`` in src/cell.rs). The score counts 20 for each pair of neighbouring gates of one net with another net's gate between them, which a poly bridge cannot pass, 20 for each wide gate without room for a contact, and 1 for each half-column that each net spans.

When the router finds that a gate has no way to any poly contact, it names the nmos and pmos that crowd it, and the placement never puts that pair at that offset again, at this width or a wider one.

pesto_mux2i_1 shows a break. Its select and output inverters share VGND and VPWR, its pass devices share X, and the two groups have no net in common. The TG pairs cannot share a column, because their N and P gates are S and S_B and the devices are too wide for a split column. The pfets of the pair therefore stand in the reverse order of the nfets, the gates stay straight, and A0 and A1 change sides in met1.

Routing
-------

The router chooses from a fixed menu of shapes. Every piece of wire it may draw is an atom with a fixed rectangle. Free atoms are the li1 nodes (0.17 um squares) at the grid points and the li1 edges between neighbouring nodes, the same in met1 (0.14 um wide), an mcon with its met1 pad (0.29 x 0.23 um) at each grid point, li1 from a rail to the nearest row on even half-columns, and the poly pads, jogs and bridges described below. The rails, the rail mcons, the gate stripes and the li1 tail from each contact's first licon to its node are fixed to their nets. z3 gives an atom at most one net. A net's free atoms stay within two half-columns of its outermost contact or gate, and VPWR and VGND take only their own contact columns and rail edges, which keeps the model small.

Spacing is kept by forbidding pairs. For two atoms of one layer that are closer than the layer's minimum space, touching atoms must carry the same net. Atoms that do not touch may both be used only if they carry the same net and a third atom of that net covers the gap between them, which closes the gap in the drawn metal. Free atoms also keep half of each spacing rule clear of the cell sides, to avoid spacing errors against a neighbour that does the same. A routed cell is therefore clean in poly, li1, mcon and met1 by construction.

Poly in the channel is built from the gate terminals. A terminal is one device's stripe, from 0.13 um beyond its diffusion on the rail side to its endcap, or an N and a P stripe of one net in one column with a fixed neck between them. A terminal reaches a poly contact in one of two ways. A pad on its own column is reached by a rise, poly from a cut stripe's endcap up or down to the pad. A pad up to four half-columns away is reached along a level, a horizontal piece of poly 0.15 um tall. Two terminals of one net can instead be joined by a bridge along a level, and then only one of them needs a pad.

==========  ===========  ========================================  ======================
Level       Centre (um)  Runs along                                Meets the pads of row
==========  ===========  ========================================  ======================
low         0.93         narrow nfets, from an nmos stripe         low (licon at 0.93)
nmos strap  1.07         nfets up to 0.65 um, from an nmos stripe  middle (licon at 1.16)
middle      1.16         any channel, from any terminal            middle
pmos strap  1.25         from a pmos stripe                        middle
high        1.42         pfets up to 0.745 um, from a pmos stripe  high (licon at 1.42)
nmos side   1.035        from an nmos stripe, 0.075 um above it    middle
pmos side   1.335        from a pmos stripe, 0.075 um below it     middle
==========  ===========  ========================================  ======================

A side level leaves its stripe 0.04 um past the stripe's centre on the far side from where it runs, and its nmos stripe rises only to y = 1.07 (a pmos stripe falls only to 1.30). An nfet and a pfet of different nets one half-column apart can then each turn away from the other, the corners of their two levels 0.212 um apart, the stripes at least 0.222 um from the other net's level and 0.159 um of poly across each junction, whatever the device widths. A joined column uses the middle level, and the side levels of the cut stripes of its own net, to which it can be bridged as the kit's einvp_1 joins its TE gates. Every pad and every free piece of poly keeps poly.4's 0.075 um from every diffusion, and each poly licon licon.14's 0.19 um, so a low or high pad exists only beside narrow devices. The pad's licon is covered by a li1 pad that is either wide (0.33 x 0.17 um) or tall (0.17 x 0.33 um) and ties into the li1 node of its row: row 0.85 for a low pad, 1.19 for a middle one and 1.53 for a high one. In pesto_mux2i_1 the two gate columns of S are bridged across the break, and S has a single pad.

A cut stripe whose column holds no device of the other row can instead run straight on across the channel to a pad over that row, as wide as its rise. An nmos stripe reaches a pad at y = 1.53 or 2.21 um over the pmos row, and a pmos stripe one at y = 0.85 or 0.51 um over the nmos row. The pad is tall like a middle-row pad, its licon sits on the li1 node of that routing row, and it takes no jog or bridge. It keeps poly.4 and licon.14 from every diffusion like any pad. Over the pmos row, psdm is notched around its licon from psdm's lower edge to licon.9's 0.11 um past the licon, so the notch is 0.39 um wide, and the pad is offered only where the notch keeps psd.5a's 0.125 um from every P diffusion and psdm's 0.38 um width from the cell sides, which a tap cell beside it need not make up. The high row's licon gets the same notch. Where two notches come closer than psdm's 0.38 um spacing, the psdm between them is cut too, up to the lower of the two tops, and two pads whose cut would come within psd.5a of a P diffusion are never used together. The MUX4's pass devices, whose columns hold no pmos, reach their contacts this way (Known limits).

Each signal port takes one li1 node on an odd half-column as its pin, which puts the pin on the kit's pin grid. No met1 may come within met1 spacing of a 0.37 x 0.26 um box over the pin, which holds a block router's via from met1 to met2 or an mcon pad grown to met1's minimum area. The met1 track through the pin must also be clear from the box to one side of the cell, because OpenROAD's pin access found no access point on pins that had room for the via alone. These hold for the pin's own net too, because the LEF lists that net's met1 as OBS. The boxes of two pins also keep met1's spacing from each other, and a pin's clear track keeps it from every other pin's box, so a block router can reach all the pins at once. Two pins two half-columns apart on one row left 0.09 um between their vias, and in the routed block the nets of A0 and A1 of pesto_mux2i_1 shorted there in the detailed router's first iteration. The 0.26 um box is taller than a row's 0.34 um pitch less met1's spacing, so with tracks as tall as the box, pins on neighbouring rows block each other, and no more than six pins fit a cell (two on each of three rows that are not neighbours). A cell with more than six signal pins, such as the MUX4 with seven, keeps the other pins' boxes clear of a met1 wire of its own 0.14 um width along the track, which keeps met1's spacing from a box on the next row. Met1 is reached only through an mcon, which needs the li1 node below it and the met1 pad above it. A contact always has the licon nearest its rail, and the next licon inwards is drawn when the net also runs li1 along the column to that row. The cost of an answer is the sum of the weights below.

==========================================  ======
Item                                        Weight
==========================================  ======
li1 node, li1 from a rail                   1
li1 edge                                    3
met1 node                                   4
met1 edge                                   12
mcon                                        10
poly pad away from its gate (jog)           4
poly pad in the low or high row             1
poly bridge                                 2
pin outside the channel row                 1
licon left out of a contact                 2
==========================================  ======

The model holds only booleans and cardinality constraints, so we build the solver for logic QF_FD and z3 runs its SAT engine on it. Connectivity is added lazily. Degree constraints ask for two links at a used node that is not a terminal, and the terminals of a net are its rail, its pin, its gate columns and its contacts. A net whose terminals stand in different columns must cross every line between its outermost ones, so for each half-column in that span one of the net's links across it is asked for from the start. After each answer the router splits each net into connected pieces. A piece that holds some but not all of its net's terminals gets a clause asking for one of the links that leave it, and z3 solves again. Once all nets are connected, each loop within one layer is forbidden the same way, since it is never needed and a small one would leave a hole below met1's minimum hole area. Pieces that reach no terminal are dropped when the wires are collected. The first connected answer may take up to 200 solver calls.

The router first asks for an answer in li1 and poly alone, with no mcon allowed by an assumption, on at most 50 solver calls. Only when z3 proves that none exists, or gives up, is met1 allowed. That first answer is accepted at any cost. Its met1 is then lowered step by step. Each answer is pruned first: a met1 wire or mcon whose removal leaves every terminal of its net joined, and every gap below a layer's spacing still filled by a shape of the net, is dropped, which removes rings through two mcons, and then li1 that leads only to a dead end, though never the li1 that holds a contact's licons. The next step asks for less met1 than the pruned answer holds, counted by area (0.02 um2 a node, 0.03 an edge beyond its nodes and 0.05 a pad beyond its node), on a sixth of the budget and at most 60 solver calls. Up to twenty steps run, and the first that z3 proves impossible or gives up on ends them. Three cost steps follow, with met1 held at that bound, each asking for an answer at least a twentieth cheaper than the best so far, on a fortieth of the budget and at most 12 solver calls. The bound is passed as an assumption to avoid changing the solver when a step fails, and the cuts stay because they hold under any bound. The first failed step ends the search.

Every solve is bounded by z3's rlimit, a count of the solver's work and not a time, with random seed 7. Placement gets 20,000,000, routing 60,000,000 and the cost steps a fortieth of that (1,500,000). Each placement and each routing runs in a fresh z3 context, because an answer must not depend on what the process solved before. With the GDS dates fixed to 1 January 1970, a rebuild is byte-identical.

Drawing and views
-----------------

src/draw.rs turns the placement and the chosen atoms into rectangles. Each transistor gets a diffusion rectangle, which ends 0.145 um past a contact centre (licon.5c) or meets its neighbour's. Equal neighbours meet at the shared contact or in the middle of a stack node. Where widths differ, the step stands at the contact, with the wider gate one half-column further off, or in a stack 0.25 um from the wider gate, so that poly.7 holds for the wider gate and poly.4 for the narrower one's endcap. Each gate is poly of its drawn length, with the rises, levels, bridges and pads that the router chose. Wells and implants are the full-width bands of the template, psdm is the band less the notches and the cuts between them, drawn as slabs from the highest cut over each to the top, hvtp is the band less any cut, and npc is the band with a square around each licon outside the middle row. The GDS uses the kit's layer numbers.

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

Standard-threshold pfets among hvt ones
---------------------------------------

A cell may hold a sky130_fd_pr__pfet_01v8 among hvt pfets, such as the MUX4's restorer. Such a device is drawn lowered, with its diffusion top at y = 2.16, and hvtp is cut away above it. The cut follows rows R5 and C2 of the design review.

==========================  =====================================================================================
Rule                        Value
==========================  =====================================================================================
hvtp strip                  hvtp stays across the full width from y = 2.34 to 2.72 (hvtp.1), where the flipped row above continues it
Lowered diffusion           top at y = 2.16, hvtp.4's 0.18 um below the strip, so at most 0.675 um wide from y = 1.485
Cut                         from the band's lower edge (y = 1.25) to the strip, over the lowered diffusions, at least 0.38 um from both cell sides (hvtp.1) and at least 0.38 um wide (hvtp.2)
Lowered gate                at least 0.18 um inside the cut (hvtp.4), so its edges stand 0.56 um or more from a cell side
hvt gate                    at least 0.18 um outside the cut (hvtp.3)
Shared diffusion            never between a lowered pfet and an hvt one, and their gates keep 0.36 um apart
==========================  =====================================================================================

A lowered contact has its first licon at y = 1.95, and a supply reaches it along its column from the rail. The rise from a lowered gate is as wide as the gate, because its stripe ends within poly.2's 0.21 um of the high level and pads, and a narrower rise would leave a notch there. ``pesto cell`` refuses a lowered pfet wider than 0.675 um. tests/generator.rs holds each rule to a case just past its limit, and a three-device cell of an inverter and a weak pfet_01v8 (tests/cases/generator/keeper.spice) is drawn with its cut.

Bad input and errors
--------------------

The schematic reader refuses a cell with its file and line. It accepts X and M instances of sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt, with the body on VNB for NMOS and on VPB for PMOS and no other terminal on either body port, and the parameters w, l, nf and m, where w is the total over nf fingers. Bare w and l values are micrometres, as written in our schematics, and ``n`` marks nanometres. It refuses a finger width or length off the 5 nm grid or outside the template's range (lengths 0.15 to 0.5 um), a missing VPWR, VGND, VPB or VNB port, a port that no device uses, net names that differ only in case (LVS folds case) and a second ``.subckt``. A drain, gate or source on VNB or VPB is refused because the body ports have no li1 in the cell, so such a terminal would be drawn floating. The subcircuit must carry the file's name.

A routing that z3 proves impossible or gives up on is passed over for the next placement, and a width whose placement z3 gives up on is passed over for the next width. When no placement at any width routes, the message gives the number tried and how many the solver gave up on. Placement and routing errors read ``pesto: CELL: placement (group): message`` or the same with routing, and any error exits non-zero without writing that cell's views.

Cells
-----

Every cell passes signoff's drc, abutment, lvs, pex, lef and original checks in ``make test`` (build/signoff.out). Sizes are from build/lef, written by ``make cells``, and times and z3 work are from ``make bench`` (runs/generator.md), each cell alone on one core.

==============  =================================  =======  =====  ============  ==========  ==========  ===========
Cell            Function                           Devices  Sites  Size (um)     Area (um2)  Kit cell    Kit sites
==============  =================================  =======  =====  ============  ==========  ==========  ===========
pesto_inv_1     Y = !A                             1N 1P    3      1.38 x 2.72   3.7536      inv_1       3
pesto_mux2i_1   Y = !(S ? A1 : A0)                 4N 4P    8      3.68 x 2.72   10.0096     mux2i_1     8
pesto_einv_1    Z = !A while TE, else floating     3N 3P    7      3.22 x 2.72   8.7584      einvp_1     5
pesto_einvtg_1  Z = !A while TE, else floating     3N 3P    7      3.22 x 2.72   8.7584      einvp_1     5
==============  =================================  =======  =====  ============  ==========  ==========  ===========

pesto_mux2i_1 is the transmission-gate multiplexer of Lecture 6: Pass-transistor logic, section 2.3, with a select inverter for S_B and an output inverter after the merge node X.

.. image:: pictures/pesto_mux2i_1.png

pesto_einv_1 is the clocked (C2MOS) tri-state inverter of the same section, with A on the outer devices and TE and TE_B on the inner ones next to Z, and its own TE inverter. Its stack nfets are 0.4 um long, so they stand three half-columns apart with no contact on the node between them.

.. image:: pictures/pesto_einv_1.png

pesto_einvtg_1 is the other topology of that comparison, an inverter from A to X followed by a transmission gate from X to Z.

.. image:: pictures/pesto_einvtg_1.png

pesto_inv_1 is drawn as in the kit's inv_1, with one gate column through both rows.

.. image:: pictures/pesto_inv_1.png

Known limits
------------

The tri-state pair takes 7 sites against the 5 of einvp_1. With A outside, as Lecture 6 draws the C2MOS stack, TE stands on both sides of A in the nmos row (the TE inverter at one end, the stack's TE device next to Z at the other), so TE needs two poly contacts and the cell four. The middle contact row holds its pads only three half-columns apart, and the low and high rows need narrow devices, so four contacts and the crossings of Z and TE_B do not route in fewer sites. The kit's einvp_1 puts TE outside instead, which lets one poly strap join both TE gates. Our C2MOS test case in that order with the kit's widths (tests/cases/generator/c2mos_kit.spice) draws in 7 sites in li1 and poly alone. The kit's 5 sites also rest on contacts 0.26 um from the cell sides and on a 0.475 um gate pitch across the diffusion step beside its 0.42 um TE inverter, which the half-column grid does not place.

The router takes the first connected answer and lowers its cost only a little, by three steps of 5 %, so wires come out longer than they need to be. Its met1 steps end at the first step z3 gives up on, so the met1 left is not proved the least.

Our cells still use met1 between the rails, where the kit's inv_1, mux2i_1 and einvp_1 use none (runs/generator.md). In a one-off run of ``pesto cell`` with 40 placements a width and met1 switched off, z3 proved unroutable in li1 and poly alone every placement that the placement offered, 160 of pesto_mux2i_1 from 8 to 11 sites and 128 of pesto_einvtg_1 from 7 to 9 sites, and 150 of the 160 of pesto_einv_1 from 7 to 10 sites, where it gave up on the other 10. For the drawn placement of pesto_mux2i_1 the cause is a crossing and not a lack of room, since z3 finds no answer in li1 and poly even with li1's spacing rule switched off. Its TG pairs' gates stand in straight columns, so the pfets are in the reverse order of the nfets and A0 and A1 must cross. The kit's mux2i_1 is another circuit, two clocked tri-state inverters on one output with A0 and A1 on gates, so it has no pass diffusion whose nets must cross. Its N and P gates of one net also stand up to 0.36 um apart where a column bends, off our half-column grid.

The channel holds only one li1 routing row, which pads, pins and crossing nets share.

pesto_mux4i_1 is not drawn yet. Its six pass devices, whose columns hold no pmos, can reach poly contacts over the empty part of the pmos row, and its seven pins fit with the wire-width tracks, but the router does not close a placement within its limits. At 17 sites the placement gave up at its work limit, and on the first four placements offered at 18 sites the router gave up after 46 to 81 s each. A placement given to the router directly, in 21 sites, puts the select inverters at the left end, the three pass trails in the middle under an empty pmos row and the output stage and the restorer at the right end. It routed in 530 s with a contact over the pmos row for every pass gate and passed signoff's lvs, lef and original checks, but its restorer stood a half-column too close to the output pfet, which broke difftap.3. With the restorer a half-column further out, the router gave up after its 200 solver calls (1450 s). A one-off build with the limit raised to 600 calls routed that legal placement in 2019 s, with 3.89 um2 of met1 in 203 rectangles between the rails. Its GDS passed signoff's drc, lvs, lef, abutment and original checks in a configuration of its own, and a KLayout check of licon.9, psd.5a and psdm's width and spacing. On this cell the lazy connectivity needs hundreds of solver calls where the other cells need about thirty, and the placement does not yet order the cell's groups that way (tests/misses.md).

The reader accepts nfet_01v8_lvt, but the drawing has no lvtn layer yet, so ``pesto cell`` refuses such a device before it places anything.
