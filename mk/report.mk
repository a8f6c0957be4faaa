# Closing-note figures (issue 6 item 4).
#   make figures_build  build/figures/figures.md from the build outputs (scripts/report_figures.tcl)
#   make figures        the same, copied to reports/figures.md (the lead commits it)
# The file depends on everything report_figures.tcl and compare_ff.tcl read, so it is rewritten after a
# re-characterisation (make lib), a retention run, a new block sign-off, a LEF or spec change.
# block_signoff is phony (it keeps its own input checksum and rewrites summary.tsv only when its
# inputs change), so it runs first and the file rule is then judged by a second make.
.PHONY: figures figures_build

FIG_OUT    := $(BUILD)/figures/figures.md
FIG_LIBN   := $(shell tclsh $(REPO)/tools/spec_get.tcl lib_name)__$(shell tclsh $(REPO)/tools/spec_get.tcl lib_corner_ci)
FIG_STD    := $(shell tclsh $(REPO)/tools/spec_get.tcl stdlib_ref)
FIG_KIT    := $(PDK_ROOT)/$(PDK)/libs.ref/$(FIG_STD)
FIG_DEPS   := $(BUILD)/lib/$(FIG_LIBN).lib $(BUILD)/lib/$(FIG_LIBN).lib.char.tcl $(BUILD)/retention/run/results.tcl \
              $(BUILD)/block/signoff/summary.tsv $(REPO)/cells/ret_msff/ret_msff.lef \
              $(FIG_KIT)/lef/$(FIG_STD).lef $(FIG_KIT)/lib/$(FIG_STD)__tt_025C_1v80.lib \
              $(REPO)/scripts/report_figures.tcl $(REPO)/scripts/compare_ff.tcl $(REPO)/scripts/datasheet.tcl \
              $(REPO)/scripts/liberty.tcl $(REPO)/tools/kitcheck.tcl $(SPEC)

figures_build: block_signoff
	$(MAKE) --no-print-directory -f $(REPO)/Makefile $(FIG_OUT)

$(FIG_OUT): $(FIG_DEPS)
	tclsh $(REPO)/scripts/report_figures.tcl -out $@

figures: figures_build
	cp $(FIG_OUT) $(REPO)/reports/figures.md
