# ret_msff beside the kit's reference flip-flop, both read by OpenSTA from their Liberty files at
# the spec's report point (CK slew report_slew, Q load report_load; D slew report_slew).
# Run: sta -no_init -exit scripts/compare_ff.tcl      (prints FF lines; nothing of the kit is copied)
set repo [file dirname [file dirname [file normalize [info script]]]]
source $repo/spec.tcl
if {[catch {spec::check_kit} err]} { puts $err; exit 2 }
set kit [spec::get kit]
set ref [spec::get ref_ff]
set slew [spec::get report_slew]; set load [spec::get report_load]
read_liberty $::env(PDK_ROOT)/$kit/libs.ref/[spec::get stdlib_ref]/lib/[spec::get stdlib_ref]__tt_025C_1v80.lib
read_liberty $repo/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
set v [file join $repo build compare_ff.v]
file mkdir [file dirname $v]
set f [open $v w]
puts $f "module cmp_top(CK, D1, D2, Q1, Q2); input CK, D1, D2; output Q1, Q2;"
puts $f "  $ref u_ref (.CLK(CK), .D(D1), .Q(Q1));"
puts $f "  ret_msff u_our (.CK(CK), .D(D2), .Q(Q2));"
puts $f "endmodule"
close $f
read_verilog $v
link_design cmp_top
create_clock -name clk -period 10 [get_ports CK]
set_clock_transition $slew [get_clocks clk]
set_input_transition $slew [get_ports {D1 D2}]
set_load $load [get_ports {Q1 Q2}]
foreach {inst ck cell} [list u_ref CLK $ref u_our CK ret_msff] {
    set e [get_timing_edges -from $inst/$ck -to $inst/Q]
    puts [format "FF %-26s CK->Q rise %.4f fall %.4f ns" $cell [get_property $e delay_max_rise] [get_property $e delay_max_fall]]
    foreach e [get_timing_edges -from $inst/$ck -to $inst/D] {
        puts [format "FF %-26s %-5s D rise %.4f fall %.4f ns" $cell [lindex [get_property $e full_name] end] \
            [get_property $e delay_max_rise] [get_property $e delay_max_fall]]
    }
}
puts "FF point: CK and D slew $slew ns, Q load $load pF; kit tt_025C_1v80, ours [spec::get lib_corner_ci]"
