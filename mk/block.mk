# Block: a routed spec blk_bits shift register of ret_msff (+ tap_slice, fill_slice) with
# OpenROAD-flow-scripts on a platform built under build/block/platform, and its sign-off.
#   make block           RTL -> routed GDS (build/block/run)          scripts/block_flow.tcl
#   make block_signoff   DRC (KLayout + Magic), LVS (netgen), OpenRCX + OpenSTA  scripts/block_signoff.tcl
# Cell views come from the cells' own rules (mk/views.mk) once a cell's layout source exists; the committed Liberty
# lib/<lib>.lib is used as is. Missing views are replaced by stand-ins (sign-off then fails).
# A cell's GDS/LEF are built (views.mk rules) once its layout source exists; until then a stand-in.
BLOCK_CELLS := $(shell tclsh $(REPO)/tools/spec_get.tcl cells_row 2>/dev/null)
BLOCK_CELL_VIEWS := $(foreach c,$(BLOCK_CELLS),$(if $(wildcard $(REPO)/cells/$(c)/$(c)_lay.tcl $(REPO)/cells/$(c)/$(c).mag),$(BUILD)/cells/$(c)/$(c).gds $(BUILD)/cells/$(c)/$(c).lef))
export NUM_CORES ?= 2

.PHONY: block block_signoff
all: block block_signoff
block: $(BLOCK_CELL_VIEWS) | kit
	tclsh $(REPO)/scripts/block_flow.tcl

block_signoff: block
	tclsh $(REPO)/scripts/block_signoff.tcl
