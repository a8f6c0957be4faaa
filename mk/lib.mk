# Liberty view (characterisation) and the Verilog model's specify block.
#   make lib            build/lib/<lib_name>__tt_027C_1v80.lib (+ .char.tcl raw figures)
#   make lib_ss         build/lib/<lib_name>__ss_027C_1v80.lib (the other CI corner; optional)
#   make lib_commit     copy the tt Liberty to lib/ and regenerate the timing block of
#                       cells/ret_msff/ret_msff.v from lib/ (the lead then commits both)
#   make lib_commit_ss  copy the ss Liberty to lib/
#   make cons_interp    interpolation study of the constraint / pulse-width tables against direct
#                       simulations at midpoints and cell centres -> reports/cons_interp.md (long;
#                       not part of make all)
# The DUT netlist is the extracted R+C netlist, a prerequisite (make extracts first; never the
# CDL: a fresh parallel make once found no extraction yet and characterised the schematic);
# override with   make lib LIB_NETLIST=path
# The Liberty depends on the netlist's canonical content (build/lib/ret_msff.netlist.canon,
# rewritten only when the content changes), so a re-extraction that only renumbers or reorders
# R/C lines does not start a new characterisation.
LIB_NAME    := $(shell tclsh $(REPO)/tools/spec_get.tcl lib_name)
LIB_TEMP    := $(shell tclsh $(REPO)/tools/spec_get.tcl ci_temp)
LIB_TT      := $(BUILD)/lib/$(LIB_NAME)__tt_027C_1v80.lib
LIB_SS      := $(BUILD)/lib/$(LIB_NAME)__ss_027C_1v80.lib
LIB_PEX     := $(BUILD)/cells/ret_msff/ret_msff.pex.spice
LIB_NETLIST ?= $(LIB_PEX)
LIB_CANON   := $(BUILD)/lib/ret_msff.netlist.canon
LIB_JOBS    ?= $(JOBS)
LIB_DEPS    := $(REPO)/scripts/char_lib.tcl $(REPO)/scripts/char_bench.tcl $(REPO)/scripts/models_lib.tcl $(SPEC) $(LIB_CANON) \
               $(wildcard $(foreach c,ret_msff tap_slice fill_slice,$(REPO)/cells/$(c)/$(c).lef $(BUILD)/cells/$(c)/$(c).lef))

.PHONY: lib lib_ss lib_commit lib_commit_ss cons_interp
all: lib

lib: $(LIB_TT)
lib_ss: $(LIB_SS)

$(LIB_CANON): $(LIB_NETLIST) FORCE_LIB_CANON
	@tclsh $(REPO)/scripts/char_lib.tcl -canon $(LIB_NETLIST) $@

.PHONY: FORCE_LIB_CANON
FORCE_LIB_CANON:

$(LIB_TT): $(LIB_DEPS) $(BUILD)/models/tt.spice
	tclsh $(REPO)/scripts/char_lib.tcl -corner tt -temp $(LIB_TEMP) -netlist $(LIB_NETLIST) -jobs $(LIB_JOBS) -reuse 1 -out $@

$(LIB_SS): $(LIB_DEPS) $(BUILD)/models/tt.spice
	tclsh $(REPO)/scripts/char_lib.tcl -corner ss -temp $(LIB_TEMP) -netlist $(LIB_NETLIST) -jobs $(LIB_JOBS) -reuse 1 -out $@

lib_commit: lib
	mkdir -p $(REPO)/lib
	cp $(LIB_TT) $(REPO)/lib/
	tclsh $(REPO)/scripts/verilog_specify.tcl $(REPO)/lib/$(notdir $(LIB_TT)) $(REPO)/cells/ret_msff/ret_msff.v

lib_commit_ss: lib_ss
	mkdir -p $(REPO)/lib
	cp $(LIB_SS) $(REPO)/lib/

cons_interp: $(LIB_TT)
	tclsh $(REPO)/scripts/cons_interp.tcl -lib $(LIB_TT) -netlist $(LIB_NETLIST) -jobs $(LIB_JOBS) -out $(REPO)/reports/cons_interp.md
