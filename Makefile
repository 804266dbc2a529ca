# Pesto views, tests and sign-off

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
export PIP_ROOT_USER_ACTION := ignore
Z3_WHEEL := 5.5.0.0
Z3_DIR := build/z3-solver
CELLS := pesto_inv_1 pesto_mux2i_1 pesto_einv_1 pesto_einvtg_1
CORNERS := tt_025C_1v80,ss_100C_1v60

.PHONY: all setup cells extract lib views block signoff test misses studies tristate mux4 restorer bench pictures

all: setup cells lib block

setup: $(Z3_DIR)/z3_solver-$(Z3_WHEEL).dist-info

# Clear the folder first, since pip --target would leave another version's files beside the new ones.
$(Z3_DIR)/z3_solver-$(Z3_WHEEL).dist-info:
	rm -rf $(Z3_DIR)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps --target $(Z3_DIR) z3-solver==$(Z3_WHEEL)

cells: setup
	cargo run --release --quiet -- cell $(CELLS)

# Flat netlists with parasitics, which characterisation and signoff both simulate
extract: cells
	signoff extract signoff/pesto.toml $(CELLS)

lib: extract
	cargo run --release --quiet -- characterise --corners $(CORNERS) $(CELLS)

# Committed views; signoff's rebuilt check holds them equal to a fresh build.
views: lib
	mkdir -p views/lef views/lib views/verilog
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) views/lef/
	cp build/lib/pesto__*.lib views/lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) views/verilog/

# The routed block: ORFS on sky130hd with our LEF, Liberty and GDS added (flow/block/config.mk).
# Its log goes to build/block/flow.log, and its final ODB and GDS to build/block.
BLOCK_WORK := build/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/pesto_block/base
NUM_CORES ?= $(shell nproc)

block: cells
	test -n "$${FLOW_HOME:-}" || { echo "make block: FLOW_HOME is not set"; exit 1; }
	rm -rf $(BLOCK_WORK) build/block/6_final.odb build/block/6_final.gds
	mkdir -p $(BLOCK_WORK)
	start=$$(date +%s); \
	if ! TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(NUM_CORES) > build/block/flow.log 2>&1; then \
	  tail -n 40 build/block/flow.log; echo "make block: the flow failed; its log is build/block/flow.log"; exit 1; \
	fi; \
	echo "routed block: $$(( $$(date +%s) - start )) s on $(NUM_CORES) cores"
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/
	PESTO_ROOT=$(CURDIR) RESULTS=$(CURDIR)/$(BLOCK_RESULTS) FIGURES=$(CURDIR)/build/block/figures.txt \
	  openroad -no_init -no_splash -exit flow/block/figures.tcl > build/block/figures.log 2>&1 \
	  || { tail -n 20 build/block/figures.log; echo "make block: figures.tcl failed"; exit 1; }
	cat build/block/figures.txt

signoff:
	signoff run signoff/pesto.toml

test: setup lib block
	cargo test --release
	benches/tristate/test
	benches/mux4/test
	benches/restorer/test
	signoff run signoff/pesto.toml | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)\b' || { echo "make test: sign-off verdict is not PASS or OPEN"; exit 1; }

# Test cases listed in tests/misses.md, which fail today; the list is printed and never fails the build.
misses:
	cargo test --release --no-fail-fast -- --ignored > build/misses.out 2>&1 || true
	grep -E '^test .* (ok|FAILED)$$' build/misses.out || { tail -n 20 build/misses.out; echo "make misses: no listed miss ran"; }

# Generator benchmark: every cell on one core, written to runs/generator.md
bench: setup
	cargo build --release --quiet
	benches/generator/run $(CELLS) > runs/generator.md
	cat runs/generator.md

# Layout pictures of the generator document, from the built GDS
pictures: cells
	$${PYTHON_EXE:?PYTHON_EXE is not set} scripts/cell_pictures.py doc/pictures $(foreach cell,$(CELLS),build/gds/$(cell).gds)

# Schematic-level studies behind the design review; not part of CI
studies: setup
	benches/studies/run mux4_write0_driver "tt 1.8 25" "ss 1.6 100" "fs 1.6 100" "sf 1.6 100" | tee build/studies_mux4_write0_driver.txt
	benches/studies/run mux2_balance_inputs "tt 1.8 25" "ss 1.6 100" | tee build/studies_mux2_balance_inputs.txt

# Tri-state pair against the kit's einvp_1 on one testbench, written to runs/tristate.md
tristate: extract
	signoff extract signoff/pesto.toml sky130_fd_sc_hd__einvp_1 --to build/kit/extracted --out build/signoff/extract_kit
	benches/tristate/test
	benches/tristate/run runs/tristate.md

# pesto_mux4i_1 is not drawn yet, so its benches read its schematic in place of the extracted netlist
MUX4I_NETLIST ?= cells/pesto_mux4i_1.spice

# pesto_mux4i_1 against the kit's mux4_1 on one testbench, written to runs/mux4.md
mux4: extract
	signoff extract signoff/pesto.toml sky130_fd_sc_hd__mux4_1 --to build/kit/extracted --out build/signoff/extract_kit
	benches/mux4/test
	PESTO_MUX4I_NETLIST=$(MUX4I_NETLIST) benches/mux4/run runs/mux4.md

# The MUX4's restorer at tt, ss and fs, as drawn and twice as wide, written to runs/restorer.md
restorer: extract
	benches/restorer/test
	benches/restorer/run runs/restorer.md $(MUX4I_NETLIST)
