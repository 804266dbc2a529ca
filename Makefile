# Pesto views, tests and sign-off

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
export PIP_ROOT_USER_ACTION := ignore
Z3_WHEEL := 5.5.0.0
Z3_DIR := build/z3-solver
CELLS := pesto_inv_1 pesto_mux2i_1
CORNERS := tt_025C_1v80,ss_100C_1v60

.PHONY: all setup cells extract lib views signoff test studies

all: setup cells lib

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

signoff:
	signoff run signoff/pesto.toml

test: setup lib
	cargo test --release
	signoff run signoff/pesto.toml | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)\b' || { echo "make test: sign-off verdict is not PASS or OPEN"; exit 1; }

# Schematic-level studies behind the design review; not part of CI
studies: setup
	benches/studies/run mux4_write0_driver "tt 1.8 25" "ss 1.6 100" "fs 1.6 100" "sf 1.6 100" | tee build/studies_mux4_write0_driver.txt
	benches/studies/run mux2_balance_inputs "tt 1.8 25" "ss 1.6 100" | tee build/studies_mux2_balance_inputs.txt
