# ORFS configuration of pesto_block on sky130hd, with the Pesto cells added to the platform.
# Run by `make block` from the project's root.

PESTO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = pesto_block
export DESIGN_NICKNAME = pesto_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(PESTO_ROOT)/flow/block/pesto_block.v
export SDC_FILE = $(PESTO_ROOT)/flow/block/constraint.sdc

# The Pesto views: committed LEF and typical Liberty, and the GDS that `make cells` draws
export ADDITIONAL_LEFS = $(wildcard $(PESTO_ROOT)/views/lef/*.lef)
export ADDITIONAL_LIBS = $(PESTO_ROOT)/views/lib/pesto__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard $(PESTO_ROOT)/build/gds/pesto_*.gds)

# Our cells come only from the block's Verilog, so the tools may not insert more of them,
# and keep.tcl marks the row cells' instances dont_touch before floorplanning.
export DONT_USE_CELLS += $(basename $(notdir $(ADDITIONAL_LEFS)))
export KEEP_CELLS = pesto_mux2i_1 pesto_inv_1 pesto_einv_1 pesto_einvtg_1
export PRE_FLOORPLAN_TCL = $(PESTO_ROOT)/flow/block/keep.tcl

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

export OR_SEED = 1
