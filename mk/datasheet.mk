# Datasheet of ret_msff (circuit area): retention failure spread under local mismatch, one-page datasheet.
#   make spread          build/spread/spread.tcl: Monte Carlo of DRV0/DRV1 (method 1 per sample, fixed seeds),
#                        method-2 re-check of the worst and the median sample (scripts/ret_spread.tcl)
#   make datasheet       build/datasheet/ret_msff/datasheet.md from the build outputs (scripts/datasheet.tcl)
#   make datasheet_commit  copy it to cells/ret_msff/datasheet.md (the lead commits)
# Samples per mismatch section and the re-checked samples: spec spread_n, spread_recheck (tt_mm and
# ss_mm; SPREAD_N=N overrides the count of every section, for a study only: the gate wants the spec's).
.PHONY: spread datasheet datasheet_commit
all: spread datasheet

SPREAD_NETLIST  ?= $(BUILD)/cells/ret_msff/ret_msff.pex.spice
SPREAD_N        ?=
SPREAD_SECTIONS ?= $(shell tclsh $(REPO)/tools/spec_get.tcl spread_n | tr ' ' '\n' | grep _mm)
SPREAD_OUT      := $(BUILD)/spread
DS_OUT          := $(BUILD)/datasheet/ret_msff/datasheet.md
DS_LIB          := $(BUILD)/lib/$(shell tclsh $(REPO)/tools/spec_get.tcl lib_name)__$(shell tclsh $(REPO)/tools/spec_get.tcl lib_corner_ci).lib

spread: $(SPREAD_OUT)/spread.tcl
$(SPREAD_OUT)/spread.tcl: $(SPREAD_NETLIST) $(REPO)/scripts/ret_spread.tcl $(REPO)/scripts/ret_lib.tcl $(REPO)/scripts/models_lib.tcl $(SPEC) | models
	@rm -f $@
	tclsh $(REPO)/scripts/ret_spread.tcl -netlist $(SPREAD_NETLIST) -out $(SPREAD_OUT) $(if $(SPREAD_N),-n $(SPREAD_N)) -sections "$(SPREAD_SECTIONS)"
	@test -s $@

datasheet: $(DS_OUT)
# every file scripts/datasheet.tcl reads (the Liberty's .char.tcl is written by the same make lib run)
$(DS_OUT): $(SPREAD_OUT)/spread.tcl $(BUILD)/retention/run/results.tcl $(BUILD)/sweep/results.tcl \
           $(REPO)/scripts/sweep_lib.tcl $(REPO)/scripts/ret_lib.tcl $(DS_LIB) $(DS_LIB).char.tcl \
           $(REPO)/cells/ret_msff/ret_msff.lef $(REPO)/cells/ret_msff/ret_msff.cdl $(REPO)/scripts/datasheet.tcl \
           $(REPO)/scripts/liberty.tcl $(REPO)/tools/kitcheck.tcl $(SPEC)
	tclsh $(REPO)/scripts/datasheet.tcl -out $@

# the energy figures: written with the Liberty by make lib (no recipe of its own)
$(DS_LIB).char.tcl: $(DS_LIB) ;

datasheet_commit: datasheet
	cp $(DS_OUT) $(REPO)/cells/ret_msff/datasheet.md
# the spread again at a gmin ten times lower (issue 14, make gmin_check in mk/retention.mk)
$(BUILD)/gmin/spread/spread.tcl: $(SPREAD_NETLIST) $(REPO)/scripts/ret_spread.tcl $(REPO)/scripts/ret_lib.tcl $(REPO)/scripts/models_lib.tcl $(SPEC) $(SPREAD_OUT)/spread.tcl | models
	@rm -f $@
	RET_GMIN=$(shell tclsh $(REPO)/tools/spec_get.tcl ret_gmin_lo) RET_HINT_FROM=$(SPREAD_OUT)/spread.tcl tclsh $(REPO)/scripts/ret_spread.tcl -netlist $(SPREAD_NETLIST) -out $(BUILD)/gmin/spread $(if $(SPREAD_N),-n $(SPREAD_N)) -sections "$(SPREAD_SECTIONS)"
	@test -s $@
