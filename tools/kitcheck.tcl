# Sourced first by every script (tclsh, Magic, netgen, OpenROAD, OpenSTA): refuses any kit but the
# spec's with an error that says "nokit", before the script does anything else.
if {![info exists ::REPO]} { set ::REPO [file dirname [file dirname [file normalize [info script]]]] }
if {![namespace exists ::spec]} { source [file join $::REPO spec.tcl] }
if {[catch {spec::check_kit} ::KITERR]} { puts $::KITERR; exit 2 }
