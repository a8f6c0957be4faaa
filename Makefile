# estray-canary: every view of every cell, then sign-off. Targets name the views.
#   make all     build and sign off every cell (the main job: exactly the targets of README's main-job
#                table, held by gate 15_mainjob; each mk/<area>.mk adds its own to `all:`)
#   make test    run the gates (tests/run.tcl), after building what they need
# Each area keeps its targets in mk/<area>.mk; all of them read spec.tcl.
SHELL := /bin/bash
REPO  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(REPO)/build
export REPO BUILD
# The kit check runs when make starts: any other kit stops every target with "nokit".
KITERR := $(shell tclsh $(REPO)/tools/spec_get.tcl kit 2>&1 >/dev/null)
ifneq ($(KITERR),)
$(error $(KITERR))
endif
export PDK ?= $(shell tclsh $(REPO)/tools/spec_get.tcl kit)
SPEC  := $(REPO)/spec.tcl
# parallel ngspice runs of the characterisation (results do not depend on it); CI sets nproc
JOBS  ?= 2
export JOBS
# the cells whose layout views are built and gated: spec cells + canary_cells (spec cells_views)
CELLS := $(shell tclsh $(REPO)/tools/spec_get.tcl cells_views)

.PHONY: all kit models test clean unmet
all: kit models

# The kit check: any other kit stops here with "nokit".
kit:
	@tclsh $(REPO)/tools/spec_get.tcl kit >/dev/null

models: $(BUILD)/models/tt.spice
$(BUILD)/models/tt.spice: $(REPO)/tools/models.tcl $(SPEC) | kit
	tclsh $(REPO)/tools/models.tcl $(BUILD)/models

-include $(sort $(wildcard $(REPO)/mk/*.mk))

test:
	tclsh $(REPO)/tests/run.tcl

clean:
	rm -rf $(BUILD)

# The unmet list, derived from spec.tcl `deliverables` (gate 13_unmet checks the committed copy).
unmet: retention
	tclsh $(REPO)/tools/unmet.tcl -write $(REPO)/unmet.tsv
