#!/usr/bin/env tclsh
# ret_msff beside the kit's reference flip-flop at one physical point, each read by OpenSTA from its
# own Liberty file in its own run (issue 6 item 4).
#   tclsh scripts/compare_ff.tcl ?-lib OURS.lib? ?-out DIR?
#     OURS.lib default build/lib/<lib_name>__<lib_corner_ci>.lib (what make lib wrote); DIR default
#     build/compare_ff (one sta script, netlist and log per library). Prints "FF <cell> <key> <value>"
#     lines (times ns, slews ns, load pF); exit 1 when sta fails or prints a warning or an error.
# The point: CK and D are linear ramps whose 10-90 % time is spec report_slew (the thresholds of spec
# slew_lo/slew_hi, which are ours), Q load spec report_load. A library whose slew thresholds are
# lo-hi % is given the same ramp as report_slew * (hi - lo) / (slew_hi - slew_lo) (kit: 20-80 %,
# 0.75 x). Why one run per library: OpenSTA reads set_input_transition in the thresholds of the
# first library read and converts it for the others, so with both read in one run the second
# library's D slew was taken in the first one's thresholds (kit first: our D at 0.0667 ns 10-90 %,
# setup D rise 4.3 instead of -0.3 ps); set_clock_transition is not converted at all.
set repo [file dirname [file dirname [file normalize [info script]]]]
source $repo/spec.tcl
if {[catch {spec::check_kit} err]} { puts $err; exit 2 }
set kit [spec::get kit]
set ref [spec::get ref_ff]
set std [spec::get stdlib_ref]
set slew [spec::get report_slew]; set load [spec::get report_load]
set lo [spec::get slew_lo]; set hi [spec::get slew_hi]
set ours [file join $repo build lib [spec::get lib_name]__[spec::get lib_corner_ci].lib]
set out [file join $repo build compare_ff]
foreach {k v} $argv {
    switch -- $k {
        -lib { set ours [file normalize $v] }
        -out { set out [file normalize $v] }
        default { puts stderr "compare_ff: unknown option $k (use -lib FILE -out DIR)"; exit 1 }
    }
}
set kitlib $::env(PDK_ROOT)/$kit/libs.ref/$std/lib/${std}__tt_025C_1v80.lib
foreach f [list $ours $kitlib] { if {![file exists $f]} { puts stderr "compare_ff: $f missing (make lib)"; exit 1 } }

# slew thresholds (fractions) of a Liberty library: {lo_rise hi_rise lo_fall hi_fall}, from the
# library-level attributes before its first cell
proc thresholds {f} {
    set h [open $f]; set t [read $h 400000]; close $h
    set k [string first "cell (" $t]; if {$k < 0} { set k [string first "cell(" $t] }
    if {$k > 0} { set t [string range $t 0 $k] }
    set r {}
    foreach a {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        if {![regexp "\\m$a\\s*:\\s*(\[0-9.eE+-\]+)" $t -> v]} { error "compare_ff: $f has no $a" }
        lappend r [expr {$v / 100.0}]
    }
    return $r
}
# ours must be characterised in the spec's thresholds, or report_slew would not be ours
lassign [thresholds $ours] olr ohr olf ohf
foreach {x y} [list $olr $lo $ohr $hi $olf $lo $ohf $hi] {
    if {abs($x - $y) > 1e-9} { puts stderr "compare_ff: $ours slew thresholds [list $olr $ohr $olf $ohf] differ from spec slew_lo/slew_hi $lo/$hi"; exit 1 }
}
file mkdir $out
proc pct {x} { format %g [expr {$x * 100.0}] }
set rc 0
foreach {tag lib cell ck} [list ref $kitlib $ref CLK ours $ours ret_msff CK] {
    lassign [thresholds $lib] lr hr lf hf
    set sr [expr {$slew * ($hr - $lr) / ($hi - $lo)}]
    set sf [expr {$slew * ($hf - $lf) / ($hi - $lo)}]
    set v $out/$tag.v
    set h [open $v w]
    puts $h "module cmp_$tag (CK, D, Q); input CK, D; output Q;"
    puts $h "  $cell u (.${ck}(CK), .D(D), .Q(Q));"
    puts $h "endmodule"
    close $h
    set s $out/$tag.sta.tcl
    set h [open $s w]
    puts $h "# written by scripts/compare_ff.tcl: $cell alone, slews in its library's thresholds"
    puts $h "read_liberty {$lib}"
    puts $h "read_verilog {$v}"
    puts $h "link_design cmp_$tag"
    puts $h "create_clock -name clk -period 10 \[get_ports CK\]"
    puts $h "set_clock_transition -rise $sr \[get_clocks clk\]"
    puts $h "set_clock_transition -fall $sf \[get_clocks clk\]"
    puts $h "set_input_transition -rise $sr \[get_ports D\]"
    puts $h "set_input_transition -fall $sf \[get_ports D\]"
    puts $h "set_load $load \[get_ports Q\]"
    puts $h "set e \[get_timing_edges -from u/$ck -to u/Q\]"
    puts $h "puts \"FFV ckq_rise \[get_property \$e delay_max_rise\]\"; puts \"FFV ckq_fall \[get_property \$e delay_max_fall\]\""
    puts $h "foreach e \[get_timing_edges -from u/$ck -to u/D\] {"
    puts $h "    set k \[lindex \[get_property \$e full_name\] end\]"
    puts $h "    puts \"FFV \${k}_rise \[get_property \$e delay_max_rise\]\"; puts \"FFV \${k}_fall \[get_property \$e delay_max_fall\]\""
    puts $h "}"
    # the D slew OpenSTA applies, in the library's thresholds (must be the one given)
    puts $h "puts \"FFV d_slew_rise \[get_property \[get_pins u/D\] slew_max_rise\]\"; puts \"FFV d_slew_fall \[get_property \[get_pins u/D\] slew_max_fall\]\""
    close $h
    set st [catch {exec sta -no_init -exit $s 2>@1} log]
    set h [open $out/$tag.log w]; puts $h $log; close $h
    set bad [lsearch -all -inline -regexp [split $log \n] {(?i)warning|error}]
    if {$st || [llength $bad]} { puts stderr "compare_ff: sta on $s [expr {$st ? "failed" : "complained"}]:\n[join [expr {[llength $bad] ? $bad : [list $log]}] \n]"; set rc 1; continue }
    set V {}
    foreach l [split $log \n] { if {[regexp {^FFV (\S+) (\S+)$} $l -> k x]} { dict set V $k $x } }
    foreach k {ckq_rise ckq_fall setup_rise setup_fall hold_rise hold_fall d_slew_rise d_slew_fall} {
        if {![dict exists $V $k] || ![string is double -strict [dict get $V $k]]} { puts stderr "compare_ff: no $k from sta ($out/$tag.log)"; set rc 1 }
    }
    if {$rc} continue
    foreach {k want} [list d_slew_rise $sr d_slew_fall $sf] {
        if {abs([dict get $V $k] - $want) > 1e-6} { puts stderr "compare_ff: $cell D slew applied [dict get $V $k] ns, given $want ns"; set rc 1 }
    }
    puts "FF $cell liberty [file tail $lib]"
    puts "FF $cell thresholds [pct $lr]-[pct $hr] [pct $lf]-[pct $hf]"
    puts [format "FF %s slew %.6g %.6g" $cell $sr $sf]
    puts "FF $cell load $load"
    foreach k {ckq_rise ckq_fall setup_rise setup_fall hold_rise hold_fall} { puts "FF $cell $k [dict get $V $k]" }
}
puts "FF point: CK and D ramps of $slew ns at [pct $lo]-[pct $hi] % (spec report_slew), Q load $load pF (spec report_load)"
exit $rc
