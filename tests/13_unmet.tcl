# Gate 13 (unmet list): the product's deliverables (spec `deliverables`: cells, datasheets,
# assemblies, Liberty corners, layout rules, use-case acceptances, planted faults, figures, views)
# against what is built now. Every deliverable whose probe does not hold is reported unmet, row by
# row, and must be listed in unmet.tsv exactly as derived (check, figure, target, measured now:
# `make unmet` writes it); the runner fails a listed row that is met (stale) and an unlisted one.
# Also: every cell of spec `cells` (the built, gated ones) has all its committed sources and views.
# The figure "constraint tables interpolation" is read from gate 07's build/xcheck/tt/interp.tcl: run
# 07 first (CI order does); without it the row reads "not measured" and differs from unmet.tsv.
# Run: tclsh tests/13_unmet.tcl
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
# the list itself must parse (4 fields a row)
check [expr {![catch {unmet::rows $::REPO/unmet.tsv} e]}] "unmet.tsv parses ($e)"
# figure readers read the retention results: bring them up to date (incremental)
make_target retention
set dl [spec::get deliverables]
set names [lmap d $dl { list [lindex $d 0] [lindex $d 1] }]
check [expr {[llength [lsort -unique $names]] == [llength $names]}] "every deliverable named once ([llength $names])"
foreach d $dl {
    check [expr {[llength $d] == 4}] "deliverable {[lrange $d 0 1]} has kind, name, target, probe"
}
# the built cells are release cells with every view
foreach c [spec::get cells] {
    check [expr {$c in [spec::get release_cells]}] "cell $c is one of the release's cells"
    lassign [unmet::probe $::REPO [list cell $c]] ok measured
    check $ok "cell $c has CDL, layout, LEF, Verilog and Liberty ($measured)"
}
if {[catch {unmet::derive $::REPO} r]} { check 0 "deliverables evaluated: $r"; finish }
lassign $r rows met
foreach row $rows { unmet_fig {*}[lrange $row 1 3] }
# unmet.tsv holds exactly the derived rows (targets and measured values included), row by row
set listed [lsearch -all -inline -index 0 [unmet::rows $::REPO/unmet.tsv] 13_unmet]
set L [dict create]; foreach r $listed { dict set L [lindex $r 1] $r }
set R [dict create]; foreach r $rows { dict set R [lindex $r 1] $r }
dict for {k r} $R {
    if {![dict exists $L $k]} { check 0 "unmet row not listed in unmet.tsv: $k (measured [lindex $r 3])"; continue }
    set l [dict get $L $k]
    check [expr {$l eq $r}] "unmet.tsv row '$k' as derived (listed target/measured '[join [lrange $l 2 3] { / }]', now '[join [lrange $r 2 3] { / }]')"
}
dict for {k l} $L { if {![dict exists $R $k]} { check 0 "stale unmet.tsv row, the deliverable is met now: $k" } }
check [expr {[dict size $L] == [llength $listed]}] "no row listed twice in unmet.tsv"
figure deliverables [llength $dl] count "all in spec deliverables"
figure deliverables_met $met count "report only"
figure deliverables_unmet [llength $rows] count "each a row of unmet.tsv"
finish
