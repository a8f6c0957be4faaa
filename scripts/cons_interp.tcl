#!/usr/bin/env tclsh
# Interpolation study of the constraint and pulse-width tables (issue 6 item 3): are the
# setup_rising / hold_rising tables of D and the min_pulse_width tables of CK fine enough that
# bilinear interpolation (as OpenSTA does it) anywhere inside them is within spec resim_tol_rel or
# resim_tol_abs_ns (whichever is larger) of a direct simulation?
#   tclsh scripts/cons_interp.tcl [-lib LIBERTY] [-netlist PATH] [-jobs 2] [-out reports/cons_interp.md]
#   (make cons_interp; long: not part of make all)
# Points: in each setup/hold table (index_1 = D transition, index_2 = CK transition) the midpoint
# between consecutive indices in each direction at every index of the other, and every cell
# centre; in each min_pulse_width table the midpoints. Each point is simulated directly with the
# Liberty's own bench and search (char_lib.tcl -task conspt / mpwpt: same decks, criterion and
# resolution), the search bracketed around the interpolated value (the answer does not depend on
# where the search starts: same pass/fail edge to char_cons_res_ns).
# Writes the report (-out) and build/cons_interp/points.tsv (every point); exit 1 when a point is
# out of tolerance, 2 on a tool error. Run folders: build/cons_interp/run/<task>/ (one per point).
set REPO [file dirname [file dirname [file normalize [info script]]]]
source [file join $REPO spec.tcl]
source [file join $REPO scripts liberty.tcl]
proc opt {name default} {
    set i [lsearch -exact $::argv $name]
    if {$i < 0} { return $default }
    return [lindex $::argv [expr {$i+1}]]
}
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
set corner tt; set temp [spec::get ci_temp]
set libf [file normalize [opt -lib [file join $REPO build lib "[spec::get lib_name]__[spec::get lib_corner_ci].lib"]]]
set netlist [file normalize [opt -netlist [file join $REPO build cells ret_msff ret_msff.pex.spice]]]
set jobs [opt -jobs 2]
set out [opt -out [file join $REPO reports cons_interp.md]]
foreach f [list $libf $netlist] { if {![file exists $f]} { puts stderr "cons_interp: $f missing"; exit 2 } }
set work [file join $REPO build cons_interp]
set rundir [file join $work run]
file mkdir $rundir
# one study at a time (its point folders are shared between runs); a lock whose process is gone is taken over
set lock [file join $work lock]
while {[catch {open $lock {WRONLY CREAT EXCL}} lf]} {
    set owner ""; catch { set h [open $lock]; set owner [string trim [read $h]]; close $h }
    if {$owner ne "" && ![file exists /proc/$owner]} { file delete -force $lock; continue }
    puts stderr "cons_interp: $lock held by process $owner"; exit 2
}
puts $lf [pid]; close $lf
proc unlock {} { catch { file delete -force $::lock } }
set REL [spec::get resim_tol_rel]; set ABS [spec::get resim_tol_abs_ns]

# ---- the tables of the Liberty
set fh [open $libf]; set st [lib::parse [read $fh]]; close $fh
set L [lindex [lib::groups $st library] 0 3]
foreach c [lib::groups $L cell] { if {[lindex $c 2 0] eq "ret_msff"} { set cb [lindex $c 3] } }
foreach p [lib::groups $cb pin] { set P([lindex $p 2 0]) [lindex $p 3] }
set tables {}
foreach kind {setup hold} {
    set arc [lindex [lib::groups $P(D) timing timing_type ${kind}_rising] 0 3]
    foreach e {rise fall} { dict set tables "$kind $e" [lib::table [lindex [lib::groups $arc ${e}_constraint] 0]] }
}
set arc [lindex [lib::groups $P(CK) timing timing_type min_pulse_width] 0 3]
# rise_constraint = high pulse, fall_constraint = low pulse (char_lib.tcl)
foreach {e lvl} {rise high fall low} { dict set tables "mpw $lvl" [lib::table [lindex [lib::groups $arc ${e}_constraint] 0]] }

# the interval [a-b] of index idx that holds x
proc ival {idx x} {
    for {set i 0} {$i < [llength $idx]-1} {incr i} {
        if {$x > [lindex $idx $i] && $x < [lindex $idx $i+1]} { return "[lindex $idx $i]-[lindex $idx $i+1]" }
    }
    return "?"
}
proc mids {idx} { set m {}; for {set i 0} {$i < [llength $idx]-1} {incr i} { lappend m [expr {([lindex $idx $i] + [lindex $idx $i+1])/2.0}] }; return $m }
# point list: {table where x y interp}
set pts {}
dict for {tn t} $tables {
    set i1 [dict get $t index_1]; set i2 [dict get $t index_2]
    if {[lindex $tn 0] eq "mpw"} {
        foreach x [mids $i1] { lappend pts [list $tn mid $x "" [lib::interp2 $t $x ""]] }
        continue
    }
    foreach x [mids $i1] { foreach y $i2 { lappend pts [list $tn midD $x $y [lib::interp2 $t $x $y]] } }
    foreach x $i1 { foreach y [mids $i2] { lappend pts [list $tn midCK $x $y [lib::interp2 $t $x $y]] } }
    foreach x [mids $i1] { foreach y [mids $i2] { lappend pts [list $tn centre $x $y [lib::interp2 $t $x $y]] } }
}
puts "cons_interp: [llength $pts] points from [file tail $libf], -jobs $jobs"

# ---- pool: one char_lib.tcl task per point (its own run folder, one ngspice at a time each)
proc task_of {p} {
    lassign $p tn where x y v
    if {[lindex $tn 0] eq "mpw"} { return [list mpwpt [lindex $tn 1] [format %.6g $x] [format %.9g $v]] }
    return [list conspt {*}$tn [format %.6g $x] [format %.6g $y] [format %.9g $v]]
}
set ::running 0; set ::failed {}; array set ::RES {}
proc launch {k p} {
    set cmd [list [info nameofexecutable] [file join $::REPO scripts char_lib.tcl] -corner $::corner -temp $::temp \
                 -netlist $::netlist -rundir $::rundir -task {*}[task_of $p]]
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0
    set ::buf($ch) ""
    fileevent $ch readable [list onread $ch $k]
    incr ::running
}
proc onread {ch k} {
    append ::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err]
    if {!$rc && [regexp -line {^RESULT (.*)$} $::buf($ch) -> r]} { set ::RES($k) [lindex $r 0] } else {
        lappend ::failed [list $k [string trim $::buf($ch)] $err]
    }
    unset ::buf($ch); incr ::running -1; set ::tick 1
}
set t0 [clock milliseconds]
# a point simulated before with the same task key (netlist, bench, models, spec values) is taken
# from its folder (same point, same search result to char_cons_res_ns)
set key [exec [info nameofexecutable] [file join $REPO scripts char_lib.tcl] -corner $corner -temp $temp -netlist $netlist -printkey]
set queue {}; set nreuse 0
for {set k 0} {$k < [llength $pts]} {incr k} {
    set rf [file join $rundir [join [lrange [task_of [lindex $pts $k]] 0 end-1] _] result.tcl]
    if {[file exists $rf]} {
        set fh [open $rf]; set kr [read $fh]; close $fh
        if {[lindex $kr 0] eq $key} { set ::RES($k) [lindex $kr 1]; incr nreuse; continue }
    }
    lappend queue $k
}
puts "cons_interp: [llength $queue] to simulate, $nreuse from earlier runs"
# -dry 1: no simulation, direct := interpolation (tests this script's bookkeeping only)
if {[opt -dry 0]} { foreach k $queue { set ::RES($k) [dict create value [lindex $pts $k 4] n 0] }; set queue {}; set out [file join $work dry.md] }
while {[llength $queue] || $::running} {
    while {$::running < $jobs && [llength $queue]} { launch [lindex $queue 0] [lindex $pts [lindex $queue 0]]; set queue [lrange $queue 1 end] }
    vwait ::tick
}
set secs [expr {([clock milliseconds] - $t0)/1000.0}]
if {[llength $::failed]} {
    foreach f $::failed { puts stderr "cons_interp: point [lindex $pts [lindex $f 0]] failed: [lindex $f 1] [lindex $f 2]" }
    unlock; exit 2
}

# ---- compare
set tsv [open [file join $work points.tsv] w]
puts $tsv "table\twhere\tD_or_CK_slew\tCK_slew\tinterp_ns\tdirect_ns\terr_ps\ttol_ps\tsims"
set nbad 0; set nsim 0; set OUTS {}
array set W {}
for {set k 0} {$k < [llength $pts]} {incr k} {
    lassign [lindex $pts $k] tn where x y v
    set d [dict get $::RES($k) value]
    incr nsim [dict get $::RES($k) n]
    set err [expr {$v - $d}]
    set tol [expr {max($REL*abs($d), $ABS)}]
    set ratio [expr {abs($err)/$tol}]
    if {$ratio > 1.0} {
        incr nbad
        lappend OUTS [format "| %s %s | %s | %s | %.4f | %.4f | %+.2f | %.2f | %.2f |" [lindex $tn 0] [lindex $tn 1] $where \
            [expr {$y eq "" ? [format %.6g $x] : "[format %.6g $x], [format %.6g $y]"}] $v $d [expr {$err*1e3}] [expr {$tol*1e3}] $ratio]
    }
    puts $tsv [join [list $tn $where [format %.6g $x] [expr {$y eq "" ? "" : [format %.6g $y]}] [format %.5f $v] [format %.5f $d] [format %.2f [expr {$err*1e3}]] [format %.2f [expr {$tol*1e3}]] [dict get $::RES($k) n]] \t]
    if {![info exists W($tn)] || $ratio > [lindex $W($tn) 0]} { set W($tn) [list $ratio $where $x $y $v $d $err $tol] }
    lappend N($tn) $ratio
    # worst ratio per interval of each direction (which intervals would need another index)
    set t [dict get $tables $tn]
    switch $where {
        mid - midD - centre { set ki "D:[ival [dict get $t index_1] $x]" }
        midCK { set ki "CK:[ival [dict get $t index_2] $y]" }
    }
    if {$where eq "centre"} { set kj "CK:[ival [dict get $t index_2] $y]" } else { set kj "" }
    if {[lindex $tn 0] eq "mpw"} { set ki "CK:[ival [dict get $t index_1] $x]" }
    foreach kk [list $ki $kj] {
        if {$kk eq ""} continue
        if {![info exists IV($tn,$kk)] || $ratio > $IV($tn,$kk)} { set IV($tn,$kk) $ratio }
    }
}
close $tsv

set consd [spec::get char_cons_slews_d]; set consk [spec::get char_cons_slews_ck]
set md "# Interpolation of the constraint and pulse-width tables (issue 6 item 3)\n\n"
append md "Command: `make cons_interp` (scripts/cons_interp.tcl, -jobs $jobs; [llength $pts] points, $nsim simulations of about 1 s each;\n"
append md "[expr {[llength $pts]-$nreuse}] points simulated in this run, [format %.0f $secs] s; the others taken from earlier runs with the same key).\n"
append md "Liberty: [string map [list $REPO/ {}] $libf], netlist [string map [list $REPO/ {}] $netlist], $corner $temp C.\n\n"
append md "Indices of the setup_rising / hold_rising tables: index_1 = D transition, spec `char_cons_slews_d` = {$consd} ns;\n"
append md "index_2 = CK transition and the min_pulse_width tables' index, spec `char_cons_slews_ck` = {$consk} ns.\n\n"
append md "Method: at the midpoint between consecutive indices in each direction (at every index of the\n"
append md "other) and at every cell centre, the value is simulated directly with the Liberty's own bench\n"
append md "and search (same decks, criterion, resolution [expr {[spec::get char_cons_res_ns]*1e3}] ps) and compared with the\n"
append md "bilinear interpolation of the written table (what OpenSTA does inside a table). Limit: spec\n"
append md "resim_tol_rel [expr {$REL*100}] % of the direct value or resim_tol_abs_ns [expr {$ABS*1e3}] ps, whichever is larger.\n\n"
append md "| table | points | worst \\|interp - direct\\| / limit | at (D, CK slew ns) | interp ns | direct ns | error ps | limit ps |\n"
append md "|---|---|---|---|---|---|---|---|\n"
foreach tn [dict keys $tables] {
    lassign $W($tn) ratio where x y v d err tol
    set lbl [expr {[lindex $tn 0] eq "mpw" ? "min_pulse_width [lindex $tn 1]" : "[lindex $tn 0]_rising D [lindex $tn 1]"}]
    set at [expr {$y eq "" ? "CK [format %.6g $x] ($where)" : "[format %.6g $x], [format %.6g $y] ($where)"}]
    append md "| $lbl | [llength $N($tn)] | [format %.2f $ratio] | $at | [format %.4f $v] | [format %.4f $d] | [format %+.2f [expr {$err*1e3}]] | [format %.2f [expr {$tol*1e3}]] |\n"
}
append md "\nWorst |interp - direct| / limit per index interval (D: midpoints along D and centres; CK:\n"
append md "midpoints along CK and centres; a value above 1 is outside the limit):\n\n"
foreach tn [dict keys $tables] {
    set lbl [expr {[lindex $tn 0] eq "mpw" ? "min_pulse_width [lindex $tn 1]" : "[lindex $tn 0]_rising D [lindex $tn 1]"}]
    set parts {}
    foreach dir {D CK} {
        set l {}
        set ks [lmap k [array names IV "$tn,$dir:*"] { list [lindex [split [lindex [split $k :] end] -] 0] $k }]
        foreach k [lsort -real -index 0 $ks] { set k [lindex $k 1]; lappend l "[lindex [split $k :] end] [format %.2f $IV($k)]" }
        if {[llength $l]} { lappend parts "$dir: [join $l {, }]" }
    }
    append md "- $lbl: [join $parts {; }]\n"
}
if {$nbad} {
    append md "\nPoints outside the limit:\n\n| table | where | D, CK slew ns | interp ns | direct ns | error ps | limit ps | ratio |\n|---|---|---|---|---|---|---|---|\n"
    append md "[join $OUTS \n]\n"
}
append md "\nResult: [llength $pts] points, $nbad outside the limit ([expr {$nbad ? "FAIL" : "PASS"}]); $nsim simulations.\n"
append md "Every point: build/cons_interp/points.tsv.\n"
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $md; close $fh
puts $md
puts "cons_interp: wrote $out ([format %.1f $secs] s)"
unlock
exit [expr {$nbad ? 1 : 0}]
