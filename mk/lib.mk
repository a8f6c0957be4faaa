# Liberty view (characterisation) and the Verilog model's specify block.
#   make lib         build/lib/<lib_name>__tt_027C_1v80.lib (+ .char.tcl raw figures)
#   make lib_ss      build/lib/<lib_name>__ss_027C_1v80.lib (the other CI corner; optional)
#   make lib_commit  copy the built Liberty files to lib/ and regenerate the specify block of
#                    cells/ret_msff/ret_msff.v from lib/ (the lead then commits both)
# The DUT netlist is the extracted R+C netlist when it exists, else the CDL; override with
#   make lib LIB_NETLIST=path
LIB_NAME    := $(shell tclsh $(REPO)/tools/spec_get.tcl lib_name)
LIB_TEMP    := $(shell tclsh $(REPO)/tools/spec_get.tcl ci_temp)
LIB_TT      := $(BUILD)/lib/$(LIB_NAME)__tt_027C_1v80.lib
LIB_SS      := $(BUILD)/lib/$(LIB_NAME)__ss_027C_1v80.lib
LIB_PEX     := $(BUILD)/cells/ret_msff/ret_msff.pex.spice
LIB_NETLIST ?= $(if $(wildcard $(LIB_PEX)),$(LIB_PEX),$(REPO)/cells/ret_msff/ret_msff.cdl)
LIB_JOBS    ?= 2
LIB_DEPS    := $(REPO)/scripts/char_lib.tcl $(REPO)/scripts/char_bench.tcl $(SPEC) $(LIB_NETLIST) \
               $(wildcard $(foreach c,ret_msff tap_slice fill_slice,$(REPO)/cells/$(c)/$(c).lef $(BUILD)/cells/$(c)/$(c).lef))

.PHONY: lib lib_ss lib_commit
all: lib

lib: $(LIB_TT)
lib_ss: $(LIB_SS)

$(LIB_TT): $(LIB_DEPS) $(BUILD)/models/tt.spice
	tclsh $(REPO)/scripts/char_lib.tcl -corner tt -temp $(LIB_TEMP) -netlist $(LIB_NETLIST) -jobs $(LIB_JOBS) -out $@

$(LIB_SS): $(LIB_DEPS) $(BUILD)/models/tt.spice
	tclsh $(REPO)/scripts/char_lib.tcl -corner ss -temp $(LIB_TEMP) -netlist $(LIB_NETLIST) -jobs $(LIB_JOBS) -out $@

lib_commit: lib
	mkdir -p $(REPO)/lib
	cp $(LIB_TT) $(REPO)/lib/
	if [ -f $(LIB_SS) ]; then cp $(LIB_SS) $(REPO)/lib/; fi
	tclsh $(REPO)/scripts/verilog_specify.tcl $(REPO)/lib/$(notdir $(LIB_TT)) $(REPO)/cells/ret_msff/ret_msff.v
