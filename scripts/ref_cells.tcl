# The kit's reference flip-flop figures at the spec's report point, read by OpenSTA from the kit
# Liberty (for comparison in reports; nothing copied). Run: sta -no_init -exit scripts/ref_cells.tcl
set repo [file dirname [file dirname [file normalize [info script]]]]
source $repo/spec.tcl
if {[catch {spec::check_kit} err]} { puts $err; exit 2 }
set kit [spec::get kit]
set ref [spec::get ref_ff]
set lib $::env(PDK_ROOT)/$kit/libs.ref/[spec::get stdlib_ref]/lib/[spec::get stdlib_ref]__tt_025C_1v80.lib
read_liberty $lib
set v [file join [pwd] build ref_top.v]
file mkdir [file dirname $v]
set f [open $v w]
puts $f "module ref_top(CLK, D, Q); input CLK, D; output Q; $ref u0 (.CLK(CLK), .D(D), .Q(Q)); endmodule"
close $f
read_verilog $v
link_design ref_top
create_clock -name clk -period 10 [get_ports CLK]
set_clock_transition [spec::get report_slew] [get_clocks clk]
set_load [spec::get report_load] [get_ports Q]
foreach e [get_timing_edges -from [get_pins u0/CLK] -to [get_pins u0/Q]] {
    puts [format "REF %s CLK->Q rise %.4f ns fall %.4f ns (slew %s ns, load %s pF, tt_025C_1v80)" $ref \
        [get_property $e delay_max_rise] [get_property $e delay_max_fall] [spec::get report_slew] [spec::get report_load]]
}
