# Gate 1 (kit): every entry point refuses an unknown kit with an error that says "nokit", before
# any tool starts; bad input gets a clear error and loses nothing.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
set entries {}
# make: every target goes through the `kit` prerequisite or a script that checks the kit
foreach tgt {all kit models gds ext lef lvs drc lib retention block test} { lappend entries [list make -C $::REPO $tgt] }
# every script and tool, called the way its make target calls it
foreach f [lsort [glob -nocomplain scripts/*.tcl tools/*.tcl]] {
    if {[file tail $f] in {unmet.tcl}} continue
    lappend entries [list tclsh $f]
}
foreach f [lsort [glob -nocomplain scripts/*.sh tools/*.sh]] { lappend entries [list bash $f scripts/none.tcl] }
foreach f [lsort [glob -nocomplain scripts/*.py]] { lappend entries [list $::env(PYTHON_EXE) $f] }
set n 0
# the one wrong kit name used anywhere: the made-up `nokit` (no other process or kit is named)
foreach kit {nokit} {
    foreach e $entries {
        set env(PDK) $kit
        lassign [run {*}$e] rc out
        incr n
        check [expr {$rc != 0 && [string match *nokit* $out]}] "PDK=$kit $e -> exit $rc, says nokit"
    }
}
# a kit name that is known but missing under PDK_ROOT
set env(PDK) sky130A
set keep $env(PDK_ROOT); set env(PDK_ROOT) /nonexistent
lassign [run tclsh tools/spec_get.tcl kit] rc out
check [expr {$rc != 0 && [string match *nokit* $out]}] "PDK_ROOT without the kit -> nokit"
set env(PDK_ROOT) $keep
figure kit_entry_points_refused $n count
# bad input: an unknown cell gets a clear error and leaves the committed tree untouched
set before [lindex [run git -C $::REPO status --porcelain] 1]
lassign [run make -C $::REPO gds CELLS=no_such_cell] rc out
check [expr {$rc != 0}] "make gds CELLS=no_such_cell fails (exit $rc)"
check [regexp -nocase {no_such_cell} $out] "its error names the bad cell"
set after [lindex [run git -C $::REPO status --porcelain] 1]
check [expr {$before eq $after}] "git status unchanged by the bad run"
finish
