# Damage for gate 13 (the unmet list): the runner's verdict must fail a stale row (a listed check
# that passes or a listed figure no longer reported), an unmet figure that is not listed, an exit 3
# without figures, and a malformed list; it must accept exactly-listed unmet figures.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
set cases {
    {0 {}                 {}                 PASS  "passes, not listed"}
    {0 {}                 {{cell x}}         FAIL  "passes but listed (stale row)"}
    {3 {{cell x}}         {{cell x}}         UNMET "unmet and listed"}
    {3 {{cell x} {cell y}} {{cell x}}        FAIL  "one unmet figure more than listed"}
    {3 {{cell x}}         {{cell x} {cell y}} FAIL "one listed row no longer reported (stale)"}
    {1 {{cell x}}         {{cell x}}         FAIL  "fails outright although listed"}
    {3 {}                 {}                 FAIL  "exit 3 without a figure"}
}
foreach c $cases {
    lassign $c code said rows want what
    set v [unmet::judge $code $said $rows]
    check [string match $want* $v] "judge: $what -> $v"
}
# end to end: the real runner on a scratch repository whose only test passes but is listed
set d $::REPO/build/damage/unmet/run_[pid]
file delete -force $d
file mkdir $d/tests $d/tools
file copy $::REPO/spec.tcl $d/
foreach f {tools/unmet.tcl tools/kitcheck.tcl tests/run.tcl} { file copy $::REPO/$f $d/$f }
set f [open $d/tests/01_ok.tcl w]; puts $f {puts PASS; exit 0}; close $f
set f [open $d/unmet.tsv w]; puts $f "# check\tfigure\ttarget\tmeasured\n01_ok\tsome figure\t1\t0"; close $f
lassign [run tclsh $d/tests/run.tcl] rc out
check [expr {$rc != 0 && [regexp -line {^0 passed, 1 failed$} $out]}] "runner fails a stale row end to end (exit $rc)"
# ... and passes once the row is gone
set f [open $d/unmet.tsv w]; puts $f "# check\tfigure\ttarget\tmeasured"; close $f
lassign [run tclsh $d/tests/run.tcl] rc out
check [expr {$rc == 0 && [regexp -line {^1 passed, 0 failed$} $out]}] "runner passes the same test unlisted (exit $rc)"
# a malformed list (3 fields) is an error, not a silent skip
set f [open $d/unmet.tsv w]; puts $f "01_ok\tsome figure\t1"; close $f
check [catch {unmet::rows $d/unmet.tsv}] "a row with 3 fields is refused"
figure unmet_judge_cases [expr {[llength $cases] + 3}] count
if {![llength $::T_FAILS]} { file delete -force $d }
finish
