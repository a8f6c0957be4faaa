# Closing-note figures (issue 6 item 4).
#   make figures_build  build/figures/figures.md from the build outputs (scripts/report_figures.tcl)
#   make figures        the same, copied to reports/figures.md (the lead commits it)
# The file depends on everything report_figures.tcl and compare_ff.tcl read, so it is rewritten after a
# re-characterisation (make lib), a retention run, a new block sign-off, a LEF or spec change.
# block_signoff is phony (it keeps its own input checksum and rewrites summary.tsv only when its
# inputs change), so it runs first and the file rule is then judged by a second make.
.PHONY: figures figures_build
# make all runs figures_build (build/ only); figures writes the committed reports/figures.md, so it stays out
all: figures_build

FIG_OUT    := $(BUILD)/figures/figures.md
FIG_LIBN   := $(shell tclsh $(REPO)/tools/spec_get.tcl lib_name)__$(shell tclsh $(REPO)/tools/spec_get.tcl lib_corner_ci)
FIG_STD    := $(shell tclsh $(REPO)/tools/spec_get.tcl stdlib_ref)
FIG_KIT    := $(PDK_ROOT)/$(PDK)/libs.ref/$(FIG_STD)
FIG_DEPS   := $(BUILD)/lib/$(FIG_LIBN).lib $(BUILD)/lib/$(FIG_LIBN).lib.char.tcl $(BUILD)/retention/run/results.tcl \
              $(BUILD)/block/signoff/summary.tsv $(REPO)/cells/ret_msff/ret_msff.lef \
              $(FIG_KIT)/lef/$(FIG_STD).lef $(FIG_KIT)/lib/$(FIG_STD)__tt_025C_1v80.lib \
              $(REPO)/scripts/report_figures.tcl $(REPO)/scripts/compare_ff.tcl $(REPO)/scripts/datasheet.tcl \
              $(REPO)/scripts/liberty.tcl $(REPO)/tools/kitcheck.tcl $(SPEC)

# lib and retention too: the sub-make would build them itself, and a parallel make all must not
# build them twice at once
figures_build: block_signoff lib retention
	$(MAKE) --no-print-directory -f $(REPO)/Makefile $(FIG_OUT)

# the block's sign-off summary is written by block_signoff (run before the sub-make); a rule that only
# checks it is there, so a dry run (make -n all) goes on past it and a missing one says what to run
$(BUILD)/block/signoff/summary.tsv:
	@test -s $@ || { echo "figures: $@ missing: run make block_signoff" >&2; exit 1; }

$(FIG_OUT): $(FIG_DEPS)
	tclsh $(REPO)/scripts/report_figures.tcl -out $@

figures: figures_build
	cp $(FIG_OUT) $(REPO)/reports/figures.md
