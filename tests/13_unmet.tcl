# Gate 13 (unmet list): the release's 18 cells. Every cell of spec `cells` has all its committed
# sources and views; every planned cell not built yet is reported unmet (and must be listed in
# unmet.tsv, row by row: the runner fails a listed row that is met, and an unlisted unmet one).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
# the list itself must parse (4 fields a row)
check [expr {![catch {unmet::rows $::REPO/unmet.tsv} e]}] "unmet.tsv parses ($e)"
set lib lib/estray_canary__[spec::get lib_corner_ci].lib
set libtxt ""
if {[file exists $lib]} { set f [open $lib]; set libtxt [read $f]; close $f }
proc built {c} {
    set miss {}
    foreach v [list $c.cdl $c.mag $c.lef $c.v] {
        if {![file exists cells/$c/$v]} { lappend miss $v }
    }
    if {![regexp "cell\\s*\\(\\s*\"?$c\"?\\s*\\)" $::libtxt]} { lappend miss liberty }
    return $miss
}
set nb 0
foreach c [spec::get cells] {
    set miss [built $c]
    check [expr {[llength $miss] == 0}] "cell $c has CDL, .mag, LEF, Verilog and Liberty ([join $miss {, }] missing)"
    if {![llength $miss]} { incr nb }
}
set planned [spec::get cells_planned]
foreach c $planned {
    set miss [built $c]
    if {[llength $miss]} { unmet_fig "cell $c" "built and signed off" "not built" } \
    else { check 0 "cell $c is built: move it from cells_planned to cells in spec.tcl" }
}
figure cells_built $nb count "[expr {[llength [spec::get cells]] + [llength $planned]}] in the release"
figure cells_planned_not_built [llength $planned] count
finish
