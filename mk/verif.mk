# Verification gates of the function / Liberty cross-check / XOR area (tests/04 (ret_msff and the
# canaries; the row cells without logic: 04_function_rowcells), 07, 09 and their damage cases
# tests/12_damage_xcheck, tests/12_damage_xor). Each test builds what it needs through the other
# areas' targets (models ext lib gds); run folders build/func, build/xcheck, build/xor.
#   make verif         the four gates (part of make all)
#   make verif_damage  their damage cases (not part of make all; make test runs them)
# verif's prerequisites are what the gates make through `make` themselves (vu::need_make): built
# first, so the gates' own makes find them up to date and a parallel make all never builds them twice.
.PHONY: verif verif_damage
all: verif
verif: models gds ext lib retention | kit
	tclsh $(REPO)/tests/04_function.tcl
	tclsh $(REPO)/tests/04_function_rowcells.tcl
	tclsh $(REPO)/tests/07_crosscheck.tcl
	tclsh $(REPO)/tests/09_xor.tcl
verif_damage: | kit
	tclsh $(REPO)/tests/12_damage_xcheck.tcl
	tclsh $(REPO)/tests/12_damage_xor.tcl
