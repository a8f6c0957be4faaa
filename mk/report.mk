# Closing-note figures: reports/figures.md (committed) from the build outputs.
.PHONY: figures
figures: lib retention block_signoff
	tclsh $(REPO)/scripts/report_figures.tcl
