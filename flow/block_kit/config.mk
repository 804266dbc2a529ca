# ORFS configuration of pesto_block_kit on sky130hd, the kit-cell twin of flow/block/config.mk.
# Run by `make block` from the project's root.

PESTO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = pesto_block_kit
export DESIGN_NICKNAME = pesto_block_kit
export PLATFORM = sky130hd

export VERILOG_FILES = $(PESTO_ROOT)/flow/block_kit/pesto_block_kit.v
export SDC_FILE = $(PESTO_ROOT)/flow/block_kit/constraint.sdc

# The kit's twins of our row cells come only from the block's Verilog, as ours do in pesto_block.
export KEEP_CELLS = sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__einvp_1
export DONT_USE_CELLS += $(KEEP_CELLS)
export PRE_FLOORPLAN_TCL = $(PESTO_ROOT)/flow/block/keep.tcl

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

export OR_SEED = 1
