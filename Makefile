# Pesto views, tests and sign-off

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON ?= python3
export PIP_ROOT_USER_ACTION := ignore
Z3_WHEEL := 5.5.0.0
Z3_DIR := build/z3-solver
CELLS := pesto_inv_1 pesto_mux2i_1

.PHONY: all setup cells views signoff test studies

all: setup cells

setup: $(Z3_DIR)/z3_solver-$(Z3_WHEEL).dist-info

# Clear the folder first, since pip --target would leave another version's files beside the new ones.
$(Z3_DIR)/z3_solver-$(Z3_WHEEL).dist-info:
	rm -rf $(Z3_DIR)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps --target $(Z3_DIR) z3-solver==$(Z3_WHEEL)

cells: setup
	cargo run --release --quiet -- cell $(CELLS)

# Committed views; signoff's rebuilt check holds them equal to a fresh build.
views: cells
	mkdir -p views/lef
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) views/lef/

signoff:
	signoff run signoff/pesto.toml

test: setup cells
	cargo test --release
	signoff run signoff/pesto.toml | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)\b' || { echo "make test: sign-off verdict is not PASS or OPEN"; exit 1; }

# Schematic-level studies behind the design review; not part of CI
studies: setup
	benches/studies/run mux4_write0_driver "tt 1.8 25" "ss 1.6 100" "fs 1.6 100" "sf 1.6 100" | tee build/studies_mux4_write0_driver.txt
	benches/studies/run mux2_balance_inputs "tt 1.8 25" "ss 1.6 100" | tee build/studies_mux2_balance_inputs.txt
