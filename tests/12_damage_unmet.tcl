# Damage for gate 13 (the unmet list): the runner's verdict must fail a stale row (a listed check
# that passes or a listed figure no longer reported), an unmet figure that is not listed, an exit 3
# without figures, and a malformed list; it must accept exactly-listed unmet figures.
# The list derived from the spec's deliverables, end to end (real runner and gate 13 on a scratch
# copy of their inputs): a deliverable added to the spec and not listed must fail, naming it, and
# pass once `tools/unmet.tcl -write` (make unmet) has added its row; a deliverable built while its
# row is listed (stale), a row whose measured value is not today's, and a dropped row must fail,
# each named by the gate's own line; the undamaged copy is UNMET (listed), not failed.
# The datasheet probes of issue 7 item 3 (per-point leakage, spread at ss) on datasheets with and
# without the lines they look for.
# Run: tclsh tests/12_damage_unmet.tcl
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
# the two datasheet probes of issue 7 item 3 (spec deliverables): met by the lines scripts/datasheet.tcl
# writes, not by the datasheet before them nor by a table without the 125 C leakage column or a spread
# without ss_mm
set pd $::REPO/build/damage/unmet/probe_[pid]
set P [dict create]
foreach dl [spec::get deliverables] { dict set P [lindex $dl 1] [lindex $dl 3] }
foreach {name dlv text want} {
    leak_table    "ret_msff leakage per PVT point" "| corner | -40 C, CK high | 27 C, CK high | 125 C, CK high | -40 C, CK low | 27 C, CK low | 125 C, CK low | -40 C, leakage 1.8 V / VRET | 27 C, leakage 1.8 V / VRET | 125 C, leakage 1.8 V / VRET |" 1
    leak_old      "ret_msff leakage per PVT point" "## Leakage (VPWR + VPB, state written at 1.8 V, D opposite, CK = VPWR)" 0
    leak_no125    "ret_msff leakage per PVT point" "| corner | -40 C, CK high | 27 C, CK high | 125 C, CK high | -40 C, leakage 1.8 V / VRET | 27 C, leakage 1.8 V / VRET |" 0
    spread_ss     "ret_msff spread at ss" "## Failure spread, local mismatch (27 C, method 1; tt_mm 40 samples, ss_mm 40 samples)" 1
    spread_tt     "ret_msff spread at ss" "## Failure spread, local mismatch (tt_mm, 27 C, 40 samples, method 1)" 0
    spread_nocount "ret_msff spread at ss" "## Failure spread, local mismatch (27 C, method 1; tt_mm 40 samples, ss_mm)" 0
} {
    file delete -force $pd; file mkdir $pd/cells/ret_msff
    set f [open $pd/cells/ret_msff/datasheet.md w]; puts $f "# ret_msff datasheet\n\n$text\n"; close $f
    lassign [unmet::probe $pd [dict get $P $dlv]] ok measured
    figure unmet_probe_$name $ok bool "= $want (deliverable '$dlv')"
    check [expr {$ok == $want}] "probe of '$dlv' on a datasheet with `[string range $text 0 60]...`: [expr {$ok ? "met" : "not met"}], must be [expr {$want ? "met" : "not met"}]"
}
file delete -force $pd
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
# ---- the list derived from the spec's deliverables: a scratch copy of the repository's inputs
# to gate 13 (spec, cells, Liberty, retention results, gate 07's interpolation result, unmet.tsv)
# with the real runner and gate;
# its Makefile only has the targets 13_unmet asks for (nothing is rebuilt)
set e $::REPO/build/damage/unmet/derive_[pid]
proc scratch {e} {
    file delete -force $e
    file mkdir $e/tests $e/tools $e/lib $e/build/retention/run
    foreach f {spec.tcl unmet.tsv tools/unmet.tcl tools/kitcheck.tcl tests/run.tcl tests/testlib.tcl tests/13_unmet.tcl} {
        file copy $::REPO/$f $e/$f
    }
    file copy $::REPO/cells $e/cells
    foreach f [glob -directory $::REPO/lib *] { file copy $f $e/lib/ }
    file copy $::REPO/build/retention/run/results.tcl $e/build/retention/run/
    # the sweep's committed report and results (issue 7: deliverable uc1, figure readers sweep_*)
    if {[file exists $::REPO/reports/sweep.md]} { file mkdir $e/reports; file copy $::REPO/reports/sweep.md $e/reports/ }
    if {[file exists $::REPO/build/sweep/results.tcl]} { file mkdir $e/build/sweep; file copy $::REPO/build/sweep/results.tcl $e/build/sweep/ }
    # the canaries' sweep results (issue 7 item 6: deliverable uc1 canary above core, reader canary_*)
    foreach r [glob -nocomplain $::REPO/build/sweep/*/results.tcl] {
        set c [file tail [file dirname $r]]
        file mkdir $e/build/sweep/$c; file copy $r $e/build/sweep/$c/
    }
    # gate 07's interpolation result (figure reader xc_interp_worst), when 07 has run
    if {[file exists $::REPO/build/xcheck/tt/interp.tcl]} {
        file mkdir $e/build/xcheck/tt
        file copy $::REPO/build/xcheck/tt/interp.tcl $e/build/xcheck/tt/
    }
    set f [open $e/Makefile w]; puts $f "retention:
	@true"; close $f
}
proc edit_file {path from to} {
    set f [open $path]; set t [read $f]; close $f
    if {[string first $from $t] < 0} { error "edit: '$from' not in $path" }
    set f [open $path w]; puts -nonewline $f [string map [list $from $to] $t]; close $f
}
# verdict of the real runner on the scratch copy: the 13_unmet summary line
proc runner {e} {
    lassign [run tclsh $e/tests/run.tcl] rc out
    set v ""
    regexp -line {^13_unmet\s+(.*?)\s+\([0-9.]+ s\)$} $out -> v
    return [list $rc $v $out]
}
set ndc 0
# want: the runner's verdict (prefix) and, for a failure, the gate's own line that must name it
proc dcase {name want e {why ""}} {
    incr ::ndc
    lassign [runner $e] rc v out
    set ok [expr {[string match $want* $v] && ($why eq "" || [regexp -line "^BAD  .*$why" $out])}]
    figure unmet_derive_$name [expr {$ok ? 1 : 0}] bool "= 1 (runner says $want[expr {$why ne "" ? ", gate says '$why'" : ""}]; runner says '$v')"
    check $ok "derived list, $name: runner verdict '$v', must be $want $why"
    if {!$ok} { puts [join [lrange [split $out \n] end-15 end] \n] }
}
if {![file exists $::REPO/build/retention/run/results.tcl]} { make_target retention }
scratch $e
dcase control UNMET $e
# a deliverable added to the spec and not built: an unlisted unmet row
edit_file $e/spec.tcl "    return \$D\n    \} ::spec\}\]" "    lappend D {cell extra_cell {built} {cell extra_cell}}\n    return \$D\n    \} ::spec\}\]"
dcase added_not_listed "FAIL (exit 1)" $e "unmet row not listed in unmet.tsv: cell extra_cell"
# ... `make unmet` (tools/unmet.tcl -write) adds its row: listed again
lassign [run tclsh $e/tools/unmet.tcl -write $e/unmet.tsv] rc out
check [expr {$rc == 0 && [string match "*cell extra_cell*" [unmet::slurp $e/unmet.tsv]]}] "tools/unmet.tcl -write adds the new deliverable's row ($out)"
dcase added_listed UNMET $e
# a deliverable built (its probe holds) while its row is still listed: stale
# (a datasheet committed for a listed cell; the sweep's report, the first example, is committed now)
scratch $e
file mkdir $e/cells/canary0_c2
set f [open $e/cells/canary0_c2/datasheet.md w]; close $f
dcase built_still_listed "FAIL (exit 1)" $e "stale unmet.tsv row, the deliverable is met now: datasheet canary0_c2"
# a listed row whose measured value is not what is measured now
scratch $e
set mv [lindex [split [lsearch -inline -regexp [split [unmet::slurp $e/unmet.tsv] \n] {\tfigure ret_msff DRV tt 27C\t}] \t] end]
edit_file $e/unmet.tsv "\t$mv\n" "\t0.0 mV\n"
dcase measured_stale "FAIL (exit 1)" $e "unmet.tsv row .figure ret_msff DRV tt 27C. as derived"
# a listed row dropped
scratch $e
set t [unmet::slurp $e/unmet.tsv]
set f [open $e/unmet.tsv w]; puts -nonewline $f [join [lsearch -all -inline -not [split $t \n] "*\tcell tie_hi\t*"] \n]; close $f
dcase row_dropped "FAIL (exit 1)" $e "unmet row not listed in unmet.tsv: cell tie_hi"
figure unmet_judge_cases [expr {[llength $cases] + 3 + $ndc}] count
if {![llength $::T_FAILS]} { file delete -force $d $e }
finish
