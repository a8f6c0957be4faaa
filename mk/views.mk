# Views of every cell in $(CELLS) and the DRC-in-context arrays (owner: library/CAD views).
#   make gds ext lef lvs drc arrays     all cells; incremental on file dates
#   make lef_commit                     copy build/cells/<c>/<c>.lef to cells/<c>/<c>.lef
#   make mag_commit                     copy every generated .mag (ret_msff, tap_slice, fill_slice, canaries) to cells/<c>/
# Per cell (build/cells/<c>/): <c>.mag from cells/<c>/<c>_lay.tcl (generator) or a committed
# cells/<c>/<c>.mag; <c>.gds (+ pin-on-drawing check); <c>.lvs.spice <c>.pex.spice; <c>.lef;
# <c>.lvs.ok (netgen verdict). $(CELLS) = spec cells_views (cells + canary_cells). Arrays
# (build/arrays/): ctx_<c>, arr_abut and arr_abut_<canary> .mag (Magic, judged by
# drc(full)) and .gds (assembled by KLayout from the cells' own GDS, scripts/arrays_gds.py, judged
# by the kit's KLayout deck); both verdicts in <a>.drc.ok.
# A failing step leaves the outputs of the last good run byte-for-byte as they were (the scripts and
# rules write <name>.new / temporary names and rename on success; nothing old is deleted), and make
# stops: the target stays older than its inputs, so the next make runs the step again. Every .mag
# handed to Magic passes tools/maglint.tcl first ("FILE:LINE: what is wrong: the line"). A warning of
# Magic, netgen or KLayout not in spec tool_benign fails the step (tools/toolwarn.tcl, issue 6).
.PHONY: gds ext lef lef_commit mag_commit lvs drc arrays mag
all: mag gds ext lef lvs arrays drc

VIEWS_MAGIC  := $(REPO)/tools/magic.sh
# canaries (spec canary_cells) in $(CELLS) also get an abutment array of their own, arr_abut_<c>
VIEWS_CANARIES := $(filter $(CELLS),$(shell tclsh $(REPO)/tools/spec_get.tcl canary_cells))
VIEWS_CORE     := $(shell tclsh $(REPO)/tools/spec_get.tcl canary_core)
VIEWS_ARRAYS := $(patsubst %,ctx_%,$(CELLS)) arr_abut $(patsubst %,arr_abut_%,$(VIEWS_CANARIES))
VIEWS_COMMIT_MAG := $(CELLS)
AB := $(BUILD)/arrays

define views_cell
VB_$(1) := $(BUILD)/cells/$(1)
VG_$(1) := $(wildcard $(REPO)/cells/$(1)/$(1)_lay.tcl)
$$(VB_$(1))/$(1).mag: $$(or $$(VG_$(1)),$$(wildcard $(REPO)/cells/$(1)/$(1).mag)) $(REPO)/cells/$(1)/$(1).cdl $(SPEC) | kit
	@mkdir -p $$(@D)
	@if [ -f $(REPO)/cells/$(1)/$(1)_lay.tcl ]; then \
	   $(VIEWS_MAGIC) $(REPO)/cells/$(1)/$(1)_lay.tcl $$(@D) > $$(@D)/$(1).mag.log 2>&1 \
	     || { tail -20 $$(@D)/$(1).mag.log; exit 1; }; \
	 elif [ -f $(REPO)/cells/$(1)/$(1).mag ]; then cp $(REPO)/cells/$(1)/$(1).mag $$@; \
	 else echo "views: cell $(1) has neither cells/$(1)/$(1)_lay.tcl nor cells/$(1)/$(1).mag" >&2; exit 1; fi
	@test -s $$@ || { echo "views: $$@ not written" >&2; exit 1; }
	@touch $$@
$$(VB_$(1))/$(1).gds: $$(VB_$(1))/$(1).mag $(REPO)/scripts/gds.tcl $(REPO)/scripts/gds_pins.sh
	@rm -f $$(@D)/$(1).new.gds $$(@D)/$(1).new.pins.lyrdb
	@$(VIEWS_MAGIC) $(REPO)/scripts/gds.tcl $$< $$(@D)/$(1).new.gds > $$(@D)/$(1).gds.log 2>&1 || { tail -20 $$(@D)/$(1).gds.log; exit 1; }
	@$(REPO)/scripts/gds_pins.sh $$(@D)/$(1).new.gds $(1) || { rm -f $$(@D)/$(1).new.gds; exit 1; }
	@mv -f $$(@D)/$(1).new.pins.lyrdb $$(@D)/$(1).pins.lyrdb
	@mv -f $$(@D)/$(1).new.gds $$@
$$(VB_$(1))/$(1).lvs.spice $$(VB_$(1))/$(1).pex.spice $$(VB_$(1))/$(1).c.spice &: $$(VB_$(1))/$(1).mag $(REPO)/cells/$(1)/$(1).cdl $(REPO)/scripts/ext.tcl $(REPO)/tools/capmerge.tcl $(REPO)/tools/magext.tcl
	@$(VIEWS_MAGIC) $(REPO)/scripts/ext.tcl $$< > $$(@D)/$(1).ext.log 2>&1 || { tail -20 $$(@D)/$(1).ext.log; exit 1; }
	@grep '^EXT_DONE' $$(@D)/$(1).ext.log
$$(VB_$(1))/$(1).lef: $$(VB_$(1))/$(1).mag $(REPO)/scripts/lef.tcl
	@$(VIEWS_MAGIC) $(REPO)/scripts/lef.tcl $$< > $$(@D)/$(1).lef.log 2>&1 || { tail -20 $$(@D)/$(1).lef.log; exit 1; }
	@grep '^LEF_DONE' $$(@D)/$(1).lef.log
$$(VB_$(1))/$(1).lvs.ok: $$(VB_$(1))/$(1).lvs.spice $(REPO)/cells/$(1)/$(1).cdl $(REPO)/scripts/lvs.tcl
	@rm -f $$@
	@tclsh $(REPO)/scripts/lvs.tcl $(1) $$< $(REPO)/cells/$(1)/$(1).cdl
	@touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call views_cell,$(c))))
# a canary's <c>_lay.tcl is a wrapper that runs the core's generator on the canary's CDL: the
# canary's layout is rebuilt when that generator changes too
$(foreach c,$(VIEWS_CANARIES),$(eval $(BUILD)/cells/$(c)/$(c).mag: $(REPO)/cells/$(VIEWS_CORE)/$(VIEWS_CORE)_lay.tcl))

mag:  $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).mag)
gds:  $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds)
ext:  $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).lvs.spice $(BUILD)/cells/$(c)/$(c).pex.spice $(BUILD)/cells/$(c)/$(c).c.spice)
lef:  $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).lef)
lvs:  $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).lvs.ok)
lef_commit: lef
	@for c in $(CELLS); do cp $(BUILD)/cells/$$c/$$c.lef $(REPO)/cells/$$c/$$c.lef && echo "lef_commit: cells/$$c/$$c.lef"; done
mag_commit: $(foreach c,$(VIEWS_COMMIT_MAG),$(BUILD)/cells/$(c)/$(c).mag)
	@for c in $(VIEWS_COMMIT_MAG); do cp $(BUILD)/cells/$$c/$$c.mag $(REPO)/cells/$$c/$$c.mag && echo "mag_commit: cells/$$c/$$c.mag"; done

# arrays: one Magic run writes every array .mag; then a GDS and both DRCs per array
$(AB)/.arrays.stamp: $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).mag $(BUILD)/cells/$(c)/$(c).gds) $(REPO)/scripts/arrays.tcl $(SPEC)
	@mkdir -p $(AB)
	@$(VIEWS_MAGIC) $(REPO)/scripts/arrays.tcl out=$(AB) "cells=$(CELLS)" > $(AB)/arrays.log 2>&1 || { tail -20 $(AB)/arrays.log; exit 1; }
	@touch $@
$(AB)/%.mag: $(AB)/.arrays.stamp
	@test -s $@ || { echo "views: $@ not written by arrays.tcl" >&2; exit 1; }
# array GDS for the KLayout deck: assembled by KLayout from the plain cell GDS (as the block merge
# places them), with the placements of the Magic array .mag; never written by Magic (its
# hierarchical writer adds patch shapes in the array's top cell that hide abutment errors)
VIEWS_PY ?= $(PYTHON_EXE)
$(AB)/%.gds: $(AB)/%.mag $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds) $(REPO)/scripts/arrays_gds.py $(REPO)/tools/toolwarn.tcl
	@rm -f $(AB)/$*.new.gds
	@$(VIEWS_PY) -W default $(REPO)/scripts/arrays_gds.py $< $(AB)/$*.new.gds > $(AB)/$*.gds.log 2>&1 || { tail -20 $(AB)/$*.gds.log; rm -f $(AB)/$*.new.gds; exit 1; }
	@tclsh $(REPO)/tools/toolwarn.tcl klayout $(AB)/$*.gds.log $(AB)/$*.gds.log || { rm -f $(AB)/$*.new.gds; exit 1; }
	@grep '^ARRAY_GDS' $(AB)/$*.gds.log
	@mv -f $(AB)/$*.new.gds $@
$(AB)/%.drc.ok: $(AB)/%.mag $(AB)/%.gds $(REPO)/scripts/drc_magic.tcl $(REPO)/scripts/drc_klayout.sh
	@rm -f $@
	@$(VIEWS_MAGIC) $(REPO)/scripts/drc_magic.tcl $< $(AB)/$*.drc_magic.txt > $(AB)/$*.drc_magic.log 2>&1 \
	  || { grep -A30 '^DRC_MAGIC' $(AB)/$*.drc_magic.log; exit 1; }
	@grep '^DRC_MAGIC' $(AB)/$*.drc_magic.log
	@$(REPO)/scripts/drc_klayout.sh $(AB)/$*.gds
	@touch $@
arrays: $(foreach a,$(VIEWS_ARRAYS),$(AB)/$(a).mag $(AB)/$(a).gds)
drc: $(foreach a,$(VIEWS_ARRAYS),$(AB)/$(a).drc.ok)
