# Pesto

Pesto is a SKY130 standard-cell library and a pitch-matched 8-bit logarithmic shifter with operand select, built from those cells. Every cell is drawn by our own Rust program from a hand-written transistor schematic. The program places and routes the transistors with z3 and writes GDS and LEF. The cells sit in 2.72 um rows that abut sky130_fd_sc_hd cells, so a block can mix both.

## Building and testing

Two commands cover normal work.

```
make
make test
```

`make` builds every view. It first installs the z3-solver wheel into build/z3-solver if it is missing or of another version, then draws each cell (for example `cargo run --release -- cell pesto_inv_1`) into build/gds and build/lef. `make extract` writes each cell's netlist with parasitics to build/extracted with `signoff extract`, and `make lib` characterises those netlists in ngspice at tt_025C_1v80 and ss_100C_1v60 into build/lib (one Liberty file a corner) and build/verilog (each cell's model with path delays). `make views` copies the LEF, Liberty and Verilog to views/, where signoff's rebuilt check holds the committed copies equal to a fresh build. The tri-state cells pesto_einv_1 and pesto_einvtg_1 have three-state outputs, with enable and disable arcs and Z's capacitance while it is off (doc/characterisation.rst). `make block` places and routes pesto_block (flow/block), a small circuit that uses every row cell, with OpenROAD-flow-scripts on sky130hd, and leaves its final ODB and GDS in build/block for signoff's routed check. Beside it, it routes pesto_block_kit (flow/block_kit), the same circuit with the kit's mux2i_1, inv_1 and einvp_1 in place of our row cells, into build/block_kit. Each block's figures go to figures.txt in its folder, build/block/compare.md sets them side by side, and runs/block.md reports them. `make block-sweep` routes both at three core sizes and writes runs/block_sweep.md. `make test` builds the Liberty and the block, runs the unit tests with `cargo test --release` and the readers' tests of the tri-state, multiplexer and restorer benches (benches/tristate/test, benches/mux4/test, benches/restorer/test), and then `signoff run signoff/pesto.toml` once. CI runs .ci/run, which installs the packages it needs and calls `make test`.

`make tristate` simulates the tri-state pair and the kit's sky130_fd_sc_hd__einvp_1 on one testbench (benches/tristate) from their extracted netlists and writes runs/tristate.md, whose figures doc/cells.rst compares. `make mux4` does the same for pesto_mux4i_1 and sky130_fd_sc_hd__mux4_1 (benches/mux4, runs/mux4.md), and `make restorer` runs the MUX4's restorer testbench (benches/restorer.sp) at tt, ss and fs with the restorer as sized and twice as wide (runs/restorer.md). pesto_mux4i_1 is not drawn yet, so both read its schematic (MUX4I_NETLIST in the Makefile), and signoff runs the restorer testbench on the schematic through the cell's spec rows.

Three targets read our Liberty back against fresh simulations of the extracted cells. `make opensta` compares what OpenSTA reads from the tri-state pair's tables, with 5 and 20 fF on the net, with ngspice (runs/opensta.md), `make leakage` gives every cell's leakage from its Liberty beside the same states solved with gmin at 1e-18 S (runs/leakage.md), and `make crosscheck` writes the figures that the Liberty cross-checks of tests/crosscheck.rs print (runs/crosscheck.md). Both `pesto opensta` and `pesto leakage` run on the characteriser's ngspice runner and read the Liberty with its one reader (src/liberty/read.rs).

Two more targets serve the generator's document. `make bench` generates every cell alone on one core and writes runs/generator.md (sites, time, z3 work, and the met1 between the rails beside the kit cell's, read by `pesto met1`), and `make pictures` renders each cell's layout from build/gds into doc/pictures with KLayout (scripts/cell_pictures.py, run by $PYTHON_EXE).

Test cases that fail today are marked `#[ignore]` and listed in tests/misses.md. `make misses` runs them and prints which still fail.

The kit is read from $PDK_ROOT and OpenROAD-flow-scripts from $FLOW_HOME, which must both be set.

## Tools

| Tool | Used for |
|---|---|
| Rust toolchain, 1.88 or newer | building `pesto` |
| z3-solver wheel, pinned at 5.5.0.0 | its libz3 is linked into `pesto` for placement and routing |
| ngspice | characterisation, and the logic and arc checks in sign-off |
| Magic | DRC and extraction in sign-off |
| KLayout | DRC in sign-off, with the kit's deck, and the layout pictures (its Python module, in $PYTHON_EXE) |
| netgen | LVS in sign-off |
| OpenROAD-flow-scripts, in $FLOW_HOME, with Yosys and OpenROAD | the routed block |
| OpenSTA (`sta`) | its reading of the tri-state tables in the unit tests and `make opensta` |
| Icarus Verilog | logic simulation of the routed block in the unit tests |
| tclsh | the blocks' comparison table and the tests of the router log reader |
| `signoff` | the project's sign-off |

The build links the wheel's libz3 with an rpath, never the system's Z3, because solver resource counts differ between Z3 versions and a different library can change a layout. `pesto` compares the loaded library with the pin at start and stops on a mismatch.

## Sign-off

Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, one row per open item with its reason. `make test` accepts PASS and OPEN and fails on anything else. The rows of signoff/pending are what is still open, and .ci/run prints the file at the end.

## Folders

| Folder | Contents |
|---|---|
| cells | schematics (NAME.spice) and Verilog models of the cells |
| views | committed views: LEF (views/lef), Liberty (views/lib) and Verilog with delays (views/verilog), all generated |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design notes: the generator (generator.rst), characterisation (characterisation.rst), the cells beside the kit's (cells.rst) and the design review table (design_review.rst) |
| flow | the routed blocks: structural Verilog, constraints and ORFS configuration of pesto_block (flow/block) and of its kit-cell twin (flow/block_kit, generated from flow/block by flow/block_kit/generate), and the scripts that run a flow and read its figures |
| runs | reports of flow runs, benchmarks and Liberty read-backs (block.md, block_sweep.md, generator.md, tristate.md, mux4.md, restorer.md, opensta.md, leakage.md, crosscheck.md) |
| benches | the generator benchmark (benches/generator), the tri-state and multiplexer comparisons (benches/tristate, benches/mux4), the MUX4's restorer testbench (benches/restorer.sp, benches/restorer), the log and Liberty readers they share (benches/figures.awk, benches/liberty.awk) and the design review's schematic studies (benches/studies) |
| scripts | the KLayout script that draws the layout pictures |
| tests | unit tests, their input cases and the list of misses |
| src | the `pesto` generator |

Everything the build writes goes to build/ and target/, which are not committed.
