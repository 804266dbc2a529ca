# Pesto views, tests and sign-off

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
export PIP_ROOT_USER_ACTION := ignore
Z3_WHEEL := 5.5.0.0
Z3_DIR := build/z3-solver
CELLS := pesto_inv_1 pesto_mux2i_1 pesto_einv_1 pesto_einvtg_1
CORNERS := tt_025C_1v80,ss_100C_1v60

.PHONY: all setup cells extract lib views block block-sweep signoff test misses studies tristate mux4 restorer opensta leakage crosscheck bench pictures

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

# The routed blocks: ORFS on sky130hd, pesto_block with our LEF, Liberty and GDS added (flow/block)
# and pesto_block_kit with the kit's mux2i_1, inv_1 and einvp_1 in place of our row cells
# (flow/block_kit). flow/route_block runs one into its folder (build/block, build/block_kit) and
# writes its figures.txt there, and signoff reads our final ODB and GDS from build/block.
NUM_CORES ?= $(shell nproc)
export NUM_CORES
KIT_BLOCK := flow/block_kit/pesto_block_kit.v flow/block_kit/constraint.sdc
BLOCK_UTILIZATION := $(shell sed -n 's/^export CORE_UTILIZATION = //p' flow/block/config.mk)

$(KIT_BLOCK) &: flow/block/pesto_block.v flow/block/constraint.sdc flow/block_kit/generate
	flow/block_kit/generate

# Both blocks into folders $(1) and $(2), with the flow variables $(3). The two flows run side by side,
# and each one's failure is reported after both have ended.
route_both = flow/route_block pesto_block flow/block/config.mk $(1) $(3) & ours=$$!; \
	flow/route_block pesto_block_kit flow/block_kit/config.mk $(2) $(3) & kit=$$!; \
	failed=0; wait $$ours || failed=1; wait $$kit || failed=1; test $$failed = 0

block: cells $(KIT_BLOCK)
	$(call route_both,build/block,build/block_kit)
	tclsh flow/block_table.tcl pesto_block $(BLOCK_UTILIZATION) build/block/figures.txt \
	  pesto_block_kit $(BLOCK_UTILIZATION) build/block_kit/figures.txt \
	  > build/block/compare.md
	cat build/block/compare.md

# Both blocks at three core sizes, from CORE_UTILIZATION 40 (62 % after the flow's port buffers,
# taps and clock tree) to about 85 %, written to runs/block_sweep.md; not part of make test
SWEEP_UTILIZATION := 40 48 57
SWEEP := build/block_sweep

block-sweep: cells $(KIT_BLOCK)
	rm -rf $(SWEEP)
	for size in $(SWEEP_UTILIZATION); do \
	  $(call route_both,$(SWEEP)/pesto_block_$$size,$(SWEEP)/pesto_block_kit_$$size,CORE_UTILIZATION=$$size); \
	done
	{ echo "# Block sweep"; echo; \
	  echo "Both routed blocks at three core sizes, one flow a row, written by \`make block-sweep\` from"; \
	  echo "$(SWEEP)/DESIGN_SIZE/figures.txt with NUM_CORES=$(NUM_CORES)."; echo; \
	  tclsh flow/block_table.tcl -medians \
	    $(foreach size,$(SWEEP_UTILIZATION),pesto_block $(size) $(SWEEP)/pesto_block_$(size)/figures.txt) \
	    $(foreach size,$(SWEEP_UTILIZATION),pesto_block_kit $(size) $(SWEEP)/pesto_block_kit_$(size)/figures.txt); \
	} > $(SWEEP)/table.md
	cp $(SWEEP)/table.md runs/block_sweep.md
	cat runs/block_sweep.md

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

# What OpenSTA reads from the tri-state pair's tables beside ngspice, with 5 and 20 fF on the net,
# written to runs/opensta.md
TRISTATE_CELLS := pesto_einv_1 pesto_einvtg_1

opensta: lib
	cargo run --release --quiet -- opensta --corners $(CORNERS) --slew 0.0531329 --loads 0.005,0.02 $(TRISTATE_CELLS) > runs/opensta.md
	cat runs/opensta.md

# Every cell's leakage from its Liberty and in ngspice at the default gmin and at 1e-18 S, written to runs/leakage.md
leakage: lib
	cargo run --release --quiet -- leakage --corners $(CORNERS) $(CELLS) > runs/leakage.md
	cat runs/leakage.md

# Figures that the Liberty cross-checks print (tests/crosscheck.rs), written to runs/crosscheck.md
crosscheck: lib
	cargo test --release --test crosscheck -- --nocapture --test-threads=1 > build/crosscheck.out 2>&1 || { cat build/crosscheck.out; exit 1; }
	{ echo "# Liberty cross-checks"; echo; \
	  echo "What tests/crosscheck.rs prints, test by test, written by \`make crosscheck\` from build/lib and build/extracted."; \
	  sed -n 's/^test \(.*\) \.\.\. \(.\+\)$$/\n## \1\n\n    \2/p; /^test /d; /^\(pesto_\|[01] to Z\|cell_\|rise_\|fall_\|capacitance\)/s/^/    /p' build/crosscheck.out; \
	} > runs/crosscheck.md
	cat runs/crosscheck.md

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
	benches/studies/run restorer_wide "tt 1.8 25" "ss 1.6 100" "fs 1.6 100" | tee build/studies_restorer_wide.txt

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
