#!/usr/bin/env tclsh
# Run the gates in order (central cell first, then block, then the rest) and judge them against
# the unmet list. A test exits 0 (pass), 1 (fail) or 3 (unmet). A test that reports unmet counts as
# unmet only when unmet.tsv lists it; a listed test that passes is a stale row and fails.
# Usage: tclsh tests/run.tcl [PATTERN]   (PATTERN: glob on test names, default all)
set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
cd $repo
source $repo/spec.tcl
if {[catch {spec::check_kit} err]} { puts $err; puts "0 passed, 1 failed"; exit 1 }
source $repo/tools/unmet.tcl
set pat [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set listed [unmet::checks $repo/unmet.tsv]
file mkdir $repo/build/tests
set pass 0; set fail 0; set unmet 0; set summary {}
foreach t [lsort [glob -nocomplain -directory $here {[0-9][0-9]_*.tcl}]] {
    set name [file rootname [file tail $t]]
    if {![string match $pat $name]} continue
    set t0 [clock milliseconds]
    puts "==== $name"
    set log $repo/build/tests/$name.log
    # Stream the test's output and keep a copy.
    set rc [catch {exec tclsh $t |& tee $log >@stdout} msg opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code 1; puts $msg }
    }
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    # Row by row: the figures the test reports unmet must be exactly the rows listed for it.
    set said {}
    set f [open $log]
    foreach line [split [read $f] \n] {
        if {[regexp {^UNMET-FIGURE: ([^|]+?) \|} $line -> fig]} { lappend said [string trim $fig] }
    }
    close $f
    set v [unmet::judge $code $said [unmet::figures $repo/unmet.tsv $name]]
    switch -glob -- $v { PASS { incr pass } UNMET { incr unmet } default { incr fail } }
    puts [format "---- %-32s %s  (%.1f s)" $name $v $dt]
    lappend summary [format "%-32s %s  (%.1f s)" $name $v $dt]
}
# A listed check with no test behind it is stale too.
foreach c $listed {
    if {![file exists $here/$c.tcl] && [string match $pat $c]} {
        lappend summary [format "%-32s %s" $c "FAIL (unmet row names no test)"]; incr fail
    }
}
puts "\n==== summary"
foreach s $summary { puts $s }
puts "\n==== unmet list (unmet.tsv)"
puts [unmet::show $repo/unmet.tsv]
puts "$unmet unmet (listed)"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
