# Retention gate of ret_msff (circuit area): DRV0/DRV1 by two methods at the CI corners, leakage.
#   make retention          build/retention/run/results.tcl (+ results.json) from the extracted netlist
#   make retention_report   longer study (hold 1/10/100 s, step), writes reports/retention.md
#   make sizing             re-run the I1/I3 sizing sweep on the CDL, writes reports/sizing.md
# RET_NETLIST selects the netlist (default: the Magic R+C extraction); e.g. before the layout exists
#   make retention RET_NETLIST=$(REPO)/cells/ret_msff/ret_msff.cdl   (junction areas are added)
.PHONY: retention retention_report sizing
all: retention sweep

RET_NETLIST ?= $(BUILD)/cells/ret_msff/ret_msff.pex.spice
RET_OUT     := $(BUILD)/retention/run
RET_DEPS    := $(REPO)/scripts/retention.tcl $(REPO)/scripts/ret_lib.tcl $(REPO)/scripts/models_lib.tcl $(SPEC)

retention: $(RET_OUT)/results.tcl
$(RET_OUT)/results.tcl: $(RET_NETLIST) $(RET_DEPS) | models
	@rm -f $@
	JOBS=$(JOBS) tclsh $(REPO)/scripts/retention.tcl -netlist $(RET_NETLIST) -out $(RET_OUT)
	@test -s $@

# Retention cases taken from elsewhere (spec ret_restore_cases: tests/fixtures/<case>/README.md, issue 17): each
# row of the README's table as a transient bench with the README's stimulus (scripts/ret_case.tcl),
# build/retention/case/<case>/results.tcl; gate 08_retention judges them with the README's readings.
.PHONY: retention_case
all: retention_case
RET_CASES := $(shell tclsh $(REPO)/tools/spec_get.tcl ret_restore_cases)
retention_case: $(foreach k,$(RET_CASES),$(BUILD)/retention/case/$(k)/results.tcl)
$(BUILD)/retention/case/%/results.tcl: $(REPO)/tests/fixtures/%/README.md $(BUILD)/cells/ret_msff/ret_msff.pex.spice \
        $(REPO)/scripts/ret_case.tcl $(REPO)/scripts/ret_lib.tcl $(REPO)/scripts/models_lib.tcl $(SPEC) | models
	@rm -f $@
	JOBS=$(JOBS) tclsh $(REPO)/scripts/ret_case.tcl -case $(REPO)/tests/fixtures/$*/README.md -out $(BUILD)/retention/case/$*
	@test -s $@

retention_report: $(RET_NETLIST) $(RET_DEPS) | models
	tclsh $(REPO)/scripts/retention.tcl -netlist $(RET_NETLIST) -out $(BUILD)/retention/report -report -snapshot

sizing: $(REPO)/scripts/ret_sizing.tcl $(REPO)/scripts/ret_lib.tcl | models
	tclsh $(REPO)/scripts/ret_sizing.tcl

# The 15-point retention sweep (issue 7): DRV0/DRV1 at spec corners x temps, both clock levels, two
# methods; build/sweep/{results.tcl,results.json,drv.svg,sweep.md}. JOBS ngspice runs at a time.
#   make sweep          the sweep (gate 08_sweep)
#   make sweep_commit   copies build/sweep/sweep.md to reports/sweep.md
.PHONY: sweep sweep_commit
RET_CELLS   := $(shell tclsh $(REPO)/tools/spec_get.tcl ret_cells)
SWEEP_OUT   := $(BUILD)/sweep
SWEEP_DEPS  := $(REPO)/scripts/sweep.tcl $(REPO)/scripts/sweep_lib.tcl $(REPO)/scripts/ret_lib.tcl $(REPO)/scripts/models_lib.tcl $(SPEC)
sweep: $(SWEEP_OUT)/results.tcl
$(SWEEP_OUT)/results.tcl: $(BUILD)/cells/$(firstword $(RET_CELLS))/$(firstword $(RET_CELLS)).pex.spice $(SWEEP_DEPS) | models
	@rm -f $@
	JOBS=$(JOBS) tclsh $(REPO)/scripts/sweep.tcl -out $(SWEEP_OUT) -cell $(firstword $(RET_CELLS))
	@test -s $@
# the canaries of spec ret_cells (after the core, spec canary_cells): scripts/sweep_canary.tcl, method 1
# at the hold level at the 15 points and the method-2 order check, against the core's results
# (gate 14_canary); build/sweep/<canary>/results.tcl
SWEEP_CANARIES := $(filter-out $(firstword $(RET_CELLS)),$(RET_CELLS))
sweep: $(foreach c,$(SWEEP_CANARIES),$(SWEEP_OUT)/$(c)/results.tcl)
define sweep_canary
$(SWEEP_OUT)/$(1)/results.tcl: $(SWEEP_OUT)/results.tcl $(BUILD)/cells/$(1)/$(1).pex.spice $(SWEEP_DEPS) $(REPO)/scripts/sweep_canary.tcl $(REPO)/scripts/canary_lib.tcl | models
	@rm -f $$@
	JOBS=$(JOBS) tclsh $(REPO)/scripts/sweep_canary.tcl -cell $(1) -core $(SWEEP_OUT)
	@test -s $$@
endef
$(foreach c,$(SWEEP_CANARIES),$(eval $(call sweep_canary,$(c))))
# Issue 23: the sweep's cases taken from elsewhere (spec sweep_cases: tests/fixtures/<case>/README.md),
# every row and the last table's figures (scripts/ret_branch_case.tcl), after make sweep (it reads the
# sweep's and the canaries' method 1); build/sweepcase/<case>/results.tcl, judged by gate 08_sweep
.PHONY: sweep_case
all: sweep_case
SWEEP_CASES := $(shell tclsh $(REPO)/tools/spec_get.tcl sweep_cases)
sweep_case: $(foreach k,$(SWEEP_CASES),$(BUILD)/sweepcase/$(k)/results.tcl)
$(BUILD)/sweepcase/%/results.tcl: $(REPO)/tests/fixtures/%/README.md $(SWEEP_OUT)/results.tcl $(foreach c,$(SWEEP_CANARIES),$(SWEEP_OUT)/$(c)/results.tcl) \
        $(foreach c,$(RET_CELLS),$(BUILD)/cells/$(c)/$(c).c.spice $(BUILD)/cells/$(c)/$(c).pex.spice) $(REPO)/scripts/ret_branch_case.tcl $(SWEEP_DEPS) | models
	@rm -f $@
	tclsh $(REPO)/scripts/ret_branch_case.tcl -case $(REPO)/tests/fixtures/$*/README.md -out $(BUILD)/sweepcase/$*
	@test -s $@
sweep_commit: $(SWEEP_OUT)/results.tcl
	cp $(SWEEP_OUT)/sweep.md $(REPO)/reports/sweep.md
# Issue 14: every retention figure again at a gmin ten times lower (spec ret_gmin / ret_gmin_check),
# the same benches and settings otherwise (RET_GMIN in the environment; scripts/ret_lib.tcl); each
# method-2 bisection starts from its answer at ret_gmin (RET_HINT_FROM, issue 22: both ends of that
# bracket simulated; the whole bisection where either verdict differs), in
# build/gmin/{sweep,sweep/<canary>,retention,spread}; gate 08_gmin compares them with make sweep,
# make retention and make spread (scripts/gmin_lib.tcl). Not part of make all: a check, not a view.
.PHONY: gmin_check
GMIN_OUT := $(BUILD)/gmin
GMIN_LO  := $(shell tclsh $(REPO)/tools/spec_get.tcl ret_gmin_lo)
GMIN_ENV := RET_GMIN=$(GMIN_LO) JOBS=$(JOBS)
gmin_check: $(GMIN_OUT)/sweep/results.tcl $(foreach c,$(SWEEP_CANARIES),$(GMIN_OUT)/sweep/$(c)/results.tcl) \
            $(GMIN_OUT)/retention/results.tcl $(GMIN_OUT)/spread/spread.tcl
$(GMIN_OUT)/sweep/results.tcl: $(BUILD)/cells/$(firstword $(RET_CELLS))/$(firstword $(RET_CELLS)).pex.spice $(SWEEP_DEPS) $(SWEEP_OUT)/results.tcl | models
	@rm -f $@
	$(GMIN_ENV) RET_HINT_FROM=$(SWEEP_OUT)/results.tcl tclsh $(REPO)/scripts/sweep.tcl -out $(GMIN_OUT)/sweep -cell $(firstword $(RET_CELLS))
	@test -s $@
define gmin_canary
$(GMIN_OUT)/sweep/$(1)/results.tcl: $(GMIN_OUT)/sweep/results.tcl $(BUILD)/cells/$(1)/$(1).pex.spice $(SWEEP_DEPS) $(REPO)/scripts/sweep_canary.tcl $(REPO)/scripts/canary_lib.tcl | models
	@rm -f $$@
	$(GMIN_ENV) tclsh $(REPO)/scripts/sweep_canary.tcl -cell $(1) -core $(GMIN_OUT)/sweep
	@test -s $$@
endef
$(foreach c,$(SWEEP_CANARIES),$(eval $(call gmin_canary,$(c))))
$(GMIN_OUT)/retention/results.tcl: $(RET_NETLIST) $(RET_DEPS) $(RET_OUT)/results.tcl | models
	@rm -f $@
	$(GMIN_ENV) RET_HINT_FROM=$(RET_OUT)/results.tcl tclsh $(REPO)/scripts/retention.tcl -netlist $(RET_NETLIST) -out $(GMIN_OUT)/retention
	@test -s $@
