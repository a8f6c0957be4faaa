#!/usr/bin/env tclsh
# Print one spec value (for Makefiles and shell): tclsh tools/spec_get.tcl KEY
source [file join [file dirname [file normalize [info script]]] .. spec.tcl]
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
puts [spec::get [lindex $argv 0]]
