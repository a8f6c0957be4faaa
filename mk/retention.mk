# Retention gate of ret_msff (circuit area): DRV0/DRV1 by two methods at the CI corners, leakage.
#   make retention          build/retention/run/results.tcl (+ results.json) from the extracted netlist
#   make retention_report   longer study (hold 1/10/100 s, step), writes reports/retention.md
#   make sizing             re-run the I1/I3 sizing sweep on the CDL, writes reports/sizing.md
# RET_NETLIST selects the netlist (default: the Magic R+C extraction); e.g. before the layout exists
#   make retention RET_NETLIST=$(REPO)/cells/ret_msff/ret_msff.cdl   (junction areas are added)
.PHONY: retention retention_report sizing
all: retention

RET_NETLIST ?= $(BUILD)/cells/ret_msff/ret_msff.pex.spice
RET_OUT     := $(BUILD)/retention/run
RET_DEPS    := $(REPO)/scripts/retention.tcl $(REPO)/scripts/ret_lib.tcl $(SPEC)

retention: $(RET_OUT)/results.tcl
$(RET_OUT)/results.tcl: $(RET_NETLIST) $(RET_DEPS) | models
	@rm -f $@
	tclsh $(REPO)/scripts/retention.tcl -netlist $(RET_NETLIST) -out $(RET_OUT)
	@test -s $@

retention_report: $(RET_NETLIST) $(RET_DEPS) | models
	tclsh $(REPO)/scripts/retention.tcl -netlist $(RET_NETLIST) -out $(BUILD)/retention/report -report -snapshot

sizing: $(REPO)/scripts/ret_sizing.tcl $(REPO)/scripts/ret_lib.tcl | models
	tclsh $(REPO)/scripts/ret_sizing.tcl
