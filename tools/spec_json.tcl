#!/usr/bin/env tclsh
# Dump spec.tcl as JSON (for the Python scripts). Runs the kit check first.
source [file join [file dirname [file normalize [info script]]] .. spec.tcl]
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
package require json::write
set out {}
foreach k [lsort [array names spec::S]] {
    set v $spec::S($k)
    if {[string is double -strict $v]} { lappend out $k $v } \
    elseif {[llength $v] > 1 || $k in {cells cells_row cells_views canary_cells ret_cells cells_planned corners temps ci_corners kits_known devices lib_corners char_slews char_loads rc_pairs rc_li1_rpsq rc_met1_rpsq}} {
        set items {}
        foreach x $v { lappend items [expr {[string is double -strict $x] ? $x : [json::write string $x]}] }
        lappend out $k [json::write array {*}$items]
    } else { lappend out $k [json::write string $v] }
}
puts [json::write object {*}$out]
