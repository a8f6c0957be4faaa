# OpenSTA sign-off of the routed block (run by scripts/block_signoff.sh):
#   sta -no_init -exit scripts/block_sta.tcl   with env LIB NETLIST SDC SPEF BLK OUT
# Our Liberty, the spec's SDC (as generated, the same file the flow used), the OpenRCX SPEF.
# Prints STA_* lines: worst setup/hold slack (ns) and the number of slew/cap/fanout violations.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(BLK)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
report_checks -path_delay max -fields {slew cap input_pins net fanout} -digits 4
report_checks -path_delay min -fields {slew cap input_pins net fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
# ideal/unconstrained checks: every flop must be clocked and every end point constrained
check_setup -verbose
set ws [sta::worst_slack_cmd max]
set wh [sta::worst_slack_cmd min]
set nslew [sta::max_slew_violation_count]
set ncap  [sta::max_capacitance_violation_count]
set nfan  [sta::max_fanout_violation_count]
set npaths [llength [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]]
puts "STA_SETUP_WNS [sta::format_time $ws 4]"
puts "STA_HOLD_WNS [sta::format_time $wh 4]"
puts "STA_SLEW_VIOL $nslew"
puts "STA_CAP_VIOL $ncap"
puts "STA_FANOUT_VIOL $nfan"
puts "STA_PATHS $npaths"
puts "STA_DONE"
