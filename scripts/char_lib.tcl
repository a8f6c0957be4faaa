#!/usr/bin/env tclsh
# Characterise ret_msff with ngspice and write the Liberty view of the library
# (ret_msff + tap_slice + fill_slice).
#
# Usage (from anywhere):
#   tclsh scripts/char_lib.tcl -corner tt -temp 27 -netlist PATH -out build/lib/<lib>.lib [-jobs 2]
#     -netlist: the DUT netlist (.subckt ret_msff CK D Q VGND VNB VPB VPWR): the extracted R+C
#               netlist build/cells/ret_msff/ret_msff.pex.spice (default; an error if missing).
#   Run folders: build/char/<corner>_<temp>C/<task>/ (one per task; a table or row task has one
#   sub-folder per point; the simulations of one task run one after another; .spiceinit
#   num_threads=1 in each).
#   At most -jobs ngspice processes at a time (default 2). -reuse 1 (make uses it) takes a task's
#   result left in its run folder when its key (netlist content, bench code, models, corner,
#   temperature, spec values used) equals the current one; -reuse 0 simulates everything.
#   Besides the Liberty, writes <out>.char.tcl: the raw figures (a Tcl dict) for reports/tests.
#
# Internal: tclsh scripts/char_lib.tcl -task TYPE ARGS... runs one task and prints "RESULT <dict>".
#
# Methods (stated in the Liberty header too):
#   CK->Q: one transient per (CK slew, load) point, 12 phases (see char_bench.tcl cb::ckq);
#     delay CK 50 % -> Q 50 %, transition 10-90 %, max step = window/300, trtol=1 reltol=1e-4.
#   setup/hold: search of the D-to-CK offset until the pass/fail bracket is below char_cons_res_ns
#     (cb::search: bracket first within +-char_cons_bracket_ns of the value the computed
#     neighbours extrapolate to, widened x4 until it brackets; then ITP steps, never more than
#     plain bisection + 1); criterion: Q right and CK->Q not pushed out by more than char_degrade (10 %)
#     over the reference (D far away). Q load char_cons_load. Reported value = smallest passing
#     offset (upper end of the bracket). One task per table (kind, D edge), see cb::cons_table.
#   min_pulse_width on CK: the same criterion and search over the CK pulse width (50 %-50 %), down
#     to char_mpw_min_ns; pulses narrower than the ramp time are runts with the ramp's slopes, so
#     the width is measured, not floored at the bench's ramp. An entry for which even
#     char_mpw_min_ns passes is an upper bound and the Liberty says so in a comment.
#   constraint tables use their own indices, spec char_cons_slews_d (D) and char_cons_slews_ck (CK;
#     also the min_pulse_width tables) (chosen by the
#     interpolation study, make cons_interp -> reports/cons_interp.md).
#   pin capacitance: charge into the pin over a full transition / vdd (CK: edges where Q does not
#     change; D: with CK low, master transparent), at CK/D slew report_slew, load char_loads[0].
#   leakage: per state (CK, D, IQ), total power delivered by all sources, mean over the last 100 ns
#     of a 300 ns quiet hold,
#     method=gear gmin=1e-15 abstol=1e-18 chgtol=1e-18; cell_leakage_power = mean of the 8 states.
#   internal power (pJ per transition; energies = integral of VPWR+VPB current x vdd over a phase):
#     CK pin rise_power = mean(CK^ with D=Q=0, CK^ with D=Q=1); fall_power = mean(CKv, D=0 / D=1);
#     Q (related CK) rise_power = E(CK^, Q rises) - C_load*vdd^2 - CK rise_power(same slew);
#     Q fall_power = E(CK^, Q falls) - CK rise_power(same slew);
#     D pin rise/fall_power = E(D edge, CK low) (D slew = index). Leakage inside a phase (< 1e-5 pJ)
#     is not subtracted.

set SCRIPT [file normalize [info script]]
set REPO [file dirname [file dirname $SCRIPT]]
source [file join $REPO spec.tcl]
source [file join $REPO scripts char_bench.tcl]

proc opt {name default} {
    set i [lsearch -exact $::argv $name]
    if {$i < 0} { return $default }
    return [lindex $::argv [expr {$i+1}]]
}

set corner  [opt -corner tt]
set temp    [opt -temp [spec::get ci_temp]]
set netlist [opt -netlist ""]
if {$netlist eq ""} {
    set pex [file join $REPO build cells ret_msff ret_msff.pex.spice]
    if {![file exists $pex]} { error "char_lib: no extracted netlist $pex (make ext first)" }
    set netlist $pex
}
set netlist [file normalize $netlist]
set tag [format "%s_%03dC" $corner $temp]
set rundir [file join $REPO build char $tag]

# canonical form of a netlist: comments dropped, R/C/X element names dropped, lines sorted
# (Magic renumbers and reorders R/C lines on every extraction; the order does not change the
# simulation: tested to 6 digits on CK->Q)
proc canon_text {nl} {
    set f [open $nl]; set txt [read $f]; close $f
    set lines {}
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s+\*\*FLOATING$} $l {} l
        if {[regexp -nocase {^\.end$} $l]} continue
        if {[regexp -nocase {^[rcx]\S*\s+(.*)$} $l -> rest]} { set l "[string index $l 0] $rest" }
        lappend lines $l
    }
    return "[join [lsort $lines] \n]\n"
}
proc crc {s} { return "[zlib crc32 $s]/[string length $s]" }
proc filecrc {fn} { set f [open $fn rb]; set d [read $f]; close $f; return [crc $d] }

# Key of a task result: everything the simulation depends on (netlist content, bench code,
# model file, corner, temperature, the spec values the bench uses). With -reuse 1 a task whose
# stored key equals the current one is not simulated again (a LEF/area change or a Liberty
# writer change then costs seconds, not a re-characterisation).
# A study point (conspt, mpwpt) does not depend on the table grids: its key leaves them out.
proc taskkey {{study 0}} {
    if {![info exists ::TASKKEY($study)]} {
        set k [list $::corner $::temp [crc [canon_text $::netlist]]  [filecrc [file join $::REPO scripts char_bench.tcl]]  [filecrc [file join $::REPO build models $::corner.spice]]]
        set keys {vdd slew_lo slew_hi delay_th char_cons_load char_degrade char_cons_res_ns char_cons_bracket_ns char_mpw_min_ns}
        if {!$study} { lappend keys char_slews char_loads char_cons_slews_d char_cons_slews_ck report_slew }
        foreach s $keys { lappend k $s [spec::get $s] }
        set ::TASKKEY($study) $k
    }
    return $::TASKKEY($study)
}

# Search hints (issue 22): the committed Liberty's constraint and min_pulse_width tables start each
# point's search at its committed value (cb::cons / cb::mpw: both ends of the bracket [value - 0.999
# res, value] simulated; a value that is not the edge within res is searched again from there, so
# the result is the edge of the current netlist whatever the file says). The master writes them to
# <rundir>/hints.tcl: dict {cons setup rise} rows, {mpw high} list; a task's key holds its own
# part, so a changed committed value re-runs that task. -hints none: every search from its
# neighbours' answers (the first characterisation; a table whose indices differ from the spec's
# gets none).
proc hints_read {path} {
    if {$path eq "none" || ![file exists $path]} { return {} }
    uplevel #0 [list source [file join $::REPO scripts liberty.tcl]]
    set f [open $path]; set t [read $f]; close $f
    if {[catch {lib::flatten [lib::parse $t]} fl]} { return {} }
    set H [dict create]
    set pre ""
    foreach {k v} $fl {
        if {[regexp {/cell\(ret_msff\)/pin\((D|CK)\)/(timing\(\)(?:#\d+)?)/timing_type$} $k -> pin tg]} { set TT($pin,$tg) $v }
    }
    foreach {k v} $fl {
        if {![regexp {/cell\(ret_msff\)/pin\((D|CK)\)/(timing\(\)(?:#\d+)?)/(rise|fall)_constraint\([^)]*\)/values$} $k -> pin tg e]} continue
        if {![info exists TT($pin,$tg)]} continue
        set base [string range $k 0 end-7]
        set i1 [expr {[dict exists $fl $base/index_1] ? [dict get $fl $base/index_1] : ""}]
        set i2 [expr {[dict exists $fl $base/index_2] ? [dict get $fl $base/index_2] : ""}]
        switch -- $TT($pin,$tg) {
            setup_rising - hold_rising {
                set kind [expr {$TT($pin,$tg) eq "setup_rising" ? "setup" : "hold"}]
                set nd [llength $::consd]; set nk [llength $::consk]
                if {![same_idx $i1 $::consd] || ![same_idx $i2 $::consk] || [llength $v] != $nd*$nk} continue
                set rows {}
                for {set i 0} {$i < $nd} {incr i} { lappend rows [lrange $v [expr {$i*$nk}] [expr {$i*$nk + $nk - 1}]] }
                dict set H [list cons $kind $e] $rows
            }
            min_pulse_width {
                if {![same_idx $i1 $::consk] || [llength $v] != [llength $::consk]} continue
                dict set H [list mpw [expr {$e eq "rise" ? "high" : "low"}]] $v
            }
        }
    }
    return $H
}
proc same_idx {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {![string is double -strict $x] || abs($x - $y) > 1e-9*max(1.0, abs($y))} { return 0 } }
    return 1
}
# a task's part of the hints (in its key)
proc task_hints {task} {
    set hf [file join $::rundir hints.tcl]
    if {![file exists $hf]} { return "" }
    set f [open $hf]; set H [read $f]; close $f
    return [expr {[dict exists $H $task] ? [dict get $H $task] : ""}]
}

# ---------------------------------------------------------------------------------------------
# canon mode: tclsh char_lib.tcl -canon NETLIST STAMP
# Writes STAMP = path + canonical netlist, only when that differs from STAMP's content, so that a
# re-extraction of an unchanged layout does not make the Liberty out of date (make re-checks the
# stamp's time after its recipe).
set ci [lsearch -exact $argv -canon]
if {$ci >= 0} {
    lassign [lrange $argv [expr {$ci+1}] end] nl stamp
    set new "[file normalize $nl]\n[canon_text $nl]"
    set old ""
    if {[file exists $stamp]} { set f [open $stamp]; set old [read $f]; close $f }
    if {$old ne $new} {
        file mkdir [file dirname $stamp]
        set f [open $stamp.tmp w]; puts -nonewline $f $new; close $f
        file rename -force $stamp.tmp $stamp
        puts "char_lib: netlist content changed: $stamp"
    }
    exit 0
}

# key mode: tclsh char_lib.tcl -corner C -temp T -netlist NL -printkey   prints the key of a study
# point (scripts/cons_interp.tcl reuses a point's stored result only when it equals)
if {[lsearch -exact $argv -printkey] >= 0} { puts [taskkey 1]; exit 0 }

# ---------------------------------------------------------------------------------------------
# task mode
set ti [lsearch -exact $argv -task]
if {$ti >= 0} {
    if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
    set task [lrange $argv [expr {$ti+1}] end]
    # the task's words end at the next option (a word like -rundir; a negative number is a word)
    set oi [lsearch -regexp $task {^-[a-z]}]
    set task [lrange $task 0 [expr {$oi < 0 ? "end" : $oi-1}]]
    # -rundir: another root for the task folders (the interpolation study, scripts/cons_interp.tcl)
    set rundir [file normalize [opt -rundir $rundir]]
    cb::init $REPO $netlist $corner $temp $rundir
    # a study point's folder is named without its search start (the last word), so that the study
    # finds its earlier result for the same point
    set dname [expr {[lindex $task 0] in {conspt mpwpt} ? [lrange $task 0 end-1] : $task}]
    set dir [file join $rundir [join $dname _]]
    file delete -force $dir
    set slews [spec::get char_slews]; set loads [spec::get char_loads]
    set consd [spec::get char_cons_slews_d]; set consk [spec::get char_cons_slews_ck]
    set deg   [spec::get char_degrade]; set res [spec::get char_cons_res_ns]
    set cl    [spec::get char_cons_load]; set brk [spec::get char_cons_bracket_ns]
    if {[catch {
        switch -- [lindex $task 0] {
            ckq    { lassign $task - i j; set r [cb::ckq $dir [lindex $slews $i] [lindex $loads $j]] }
            cons   { lassign $task - kind e; set r [cb::cons_table $dir $kind $e $consd $consk $cl $deg $res $brk [task_hints $task]] }
            mpw    { lassign $task - lvl; set r [cb::mpw_row $dir $lvl $consk $cl $deg $res $brk [spec::get char_mpw_min_ns] [task_hints $task]] }
            conspt { lassign $task - kind e sd sc pred; set r [cb::cons $dir $kind $e $sd $sc $cl $deg $res $pred $brk] }
            mpwpt  { lassign $task - lvl sc pred; set r [cb::mpw $dir $lvl $sc $cl $deg $res $pred $brk [spec::get char_mpw_min_ns]] }
            leak   { lassign $task - ck d q; set r [cb::leak $dir $ck $d $q] }
            default { error "unknown task $task" }
        }
    } err]} {
        puts "TASKERROR $err"
        exit 1
    }
    set cost [list $::cb::nsim [expr {$::cb::sim_ms/1000.0}]]
    set f [open [file join $dir result.tcl] w]; puts $f [list [concat [taskkey [expr {[lindex $task 0] in {conspt mpwpt}}]] [list hints [task_hints $task]]] $r $cost]; close $f
    puts "COST $cost"
    puts "RESULT [list $r]"
    exit 0
}

# ---------------------------------------------------------------------------------------------
# master mode
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
set out  [file normalize [opt -out [file join $REPO build lib "[spec::get lib_name]__${corner}_[format %03d $temp]C_1v80.lib"]]]
set jobs [opt -jobs 2]
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "char_lib: -jobs must be a positive integer, got '$jobs'"; exit 2 }
set vdd [spec::get vdd]
if {abs($vdd - 1.8) > 1e-9} { error "library name assumes 1v80" }
set libname [file rootname [file tail $out]]

# One characterisation per corner at a time: two runs (e.g. a gate's `make lib` while another
# `make lib` runs) would share the run folders and double the process count. Wait for the lock;
# a lock whose process is gone is taken over. After waiting, skip if the output became up to date.
file mkdir [file join $REPO build char]
set lock [file join $REPO build char $tag.lock]
set waited 0
while {[catch {open $lock {WRONLY CREAT EXCL}} lf]} {
    set owner ""
    catch { set h [open $lock]; set owner [string trim [read $h]]; close $h }
    if {$owner ne "" && ![file exists /proc/$owner]} { file delete -force $lock; continue }
    if {!$waited} { puts "char_lib: $lock held by process $owner; waiting" }
    set waited 1
    after 5000
}
puts $lf [pid]; close $lf
proc unlock {} { catch { file delete -force $::lock } }
if {$waited && [file exists $out]} {
    set newest 0
    foreach d [list $netlist [file join $REPO scripts char_lib.tcl] [file join $REPO scripts char_bench.tcl] \
                   [file join $REPO spec.tcl] [file join $REPO build models $corner.spice]] {
        if {[file exists $d] && [file mtime $d] > $newest} { set newest [file mtime $d] }
    }
    if {[file mtime $out] >= $newest} { puts "char_lib: $out is up to date (made while waiting)"; unlock; exit 0 }
}
set t_start [clock milliseconds]
cb::init $REPO $netlist $corner $temp $rundir

set slews [spec::get char_slews]; set loads [spec::get char_loads]
set consd [spec::get char_cons_slews_d]; set consk [spec::get char_cons_slews_ck]
# the longest tasks first: the constraint tables (one kind and D edge each; every point's search
# bracketed from its neighbours' answers), the pulse-width rows (one level, every CK slew), then
# the CK->Q points and the leakage states
set tasks {}
foreach kind {setup hold} { foreach e {rise fall} { lappend tasks [list cons $kind $e] } }
foreach lvl {high low} { lappend tasks [list mpw $lvl] }
for {set i 0} {$i < [llength $slews]} {incr i} { for {set j 0} {$j < [llength $loads]} {incr j} {
    lappend tasks [list ckq $i $j] } }
foreach ck {0 1} { foreach d {0 1} { foreach q {0 1} { lappend tasks [list leak $ck $d $q] } } }

# a row task's result: its points, stored by the table's indices
proc rowpoints {task} {
    switch [lindex $task 0] {
        cons { lassign $task - k e; foreach p $::R($task) { lassign $p i j r; set ::R([list cons $k $e $i $j]) $r } }
        mpw  { lassign $task - l; set i 0; foreach p $::R($task) { set ::R([list mpw $l $i]) $p; incr i } }
    }
}
# --- pool of at most $jobs worker processes
set ::running 0; set ::failed {}; array set ::R {}; array set ::COST {}
proc launch {task} {
    set cmd [list [info nameofexecutable] $::SCRIPT -corner $::corner -temp $::temp -netlist $::netlist -task {*}$task]
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0
    set ::buf($ch) ""
    fileevent $ch readable [list onread $ch $task]
    incr ::running
}
proc onread {ch task} {
    append ::buf($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err]
    if {[regexp -line {^RESULT (.*)$} $::buf($ch) -> r] && !$rc} {
        set ::R($task) [lindex $r 0]
        if {[regexp -line {^COST (\S+) (\S+)$} $::buf($ch) -> n s]} { set ::COST($task) [list $n $s] }
        rowpoints $task
    } else {
        lappend ::failed [list $task [string trim $::buf($ch)] $err]
    }
    unset ::buf($ch)
    incr ::running -1
    set ::tick 1
}
# the committed Liberty of this corner gives the searches their first brackets (hints_read)
set hsrc [opt -hints [file join $REPO lib $libname.lib]]
set H [hints_read $hsrc]
file mkdir $rundir
set f [open [file join $rundir hints.tcl.tmp] w]; puts $f $H; close $f
file rename -force [file join $rundir hints.tcl.tmp] [file join $rundir hints.tcl]
puts "char_lib: search hints from [expr {[dict size $H] ? $hsrc : "none"}] ([dict size $H] of 6 tables)"
set queue {}
set reuse [opt -reuse 0]
foreach task $tasks {
    set rf [file join $rundir [join $task _] result.tcl]
    if {$reuse && [file exists $rf]} {
        set f [open $rf]; set kr [read $f]; close $f
        if {[lindex $kr 0] eq [concat [taskkey] [list hints [task_hints $task]]]} {
            set ::R($task) [lindex $kr 1]; rowpoints $task
            if {[llength $kr] > 2} { set ::COST($task) [lindex $kr 2] }
            continue
        }
    }
    lappend queue $task
}
while {[llength $queue] || $::running} {
    while {$::running < $jobs && [llength $queue]} {
        launch [lindex $queue 0]; set queue [lrange $queue 1 end]
    }
    vwait ::tick
}
if {[llength $::failed]} {
    foreach f $::failed { puts stderr "char_lib: task [lindex $f 0] failed: [lindex $f 1] [lindex $f 2]" }
    unlock; exit 1
}

# ---------------------------------------------------------------------------------------------
# figures
proc f6 {x} { format %.6g $x }
set ns [llength $slews]; set nl [llength $loads]; set nd [llength $consd]; set nk [llength $consk]
set V $vdd
foreach k {cell_rise cell_fall rise_transition fall_transition q_rise_power q_fall_power} { set T($k) {} }
set ck_rise {}; set ck_fall {}; set d_rise {}; set d_fall {}
for {set i 0} {$i < $ns} {incr i} {
    array unset rw; foreach k {cr cf tr tf pr pf} { set rw($k) {} }
    for {set j 0} {$j < $nl} {incr j} {
        set r $R([list ckq $i $j]); set c [lindex $loads $j]
        lappend rw(cr) [dict get $r d_rise]; lappend rw(cf) [dict get $r d_fall]
        lappend rw(tr) [dict get $r t_rise]; lappend rw(tf) [dict get $r t_fall]
        set ckr [expr {([dict get $r e6] + [dict get $r e11])/2.0}]
        lappend rw(pr) [expr {[dict get $r e4] - $c*$V*$V - $ckr}]
        lappend rw(pf) [expr {[dict get $r e9] - $ckr}]
        if {$j == 0} {
            lappend ck_rise $ckr
            lappend ck_fall [expr {([dict get $r e7] + [dict get $r e12])/2.0}]
            lappend d_rise [dict get $r e3]; lappend d_fall [dict get $r e8]
        }
    }
    lappend T(cell_rise) $rw(cr); lappend T(cell_fall) $rw(cf)
    lappend T(rise_transition) $rw(tr); lappend T(fall_transition) $rw(tf)
    lappend T(q_rise_power) $rw(pr); lappend T(q_fall_power) $rw(pf)
}
# pin caps at report_slew (must be a char_slews entry), load index 0
set icap [lsearch -exact -real $slews [spec::get report_slew]]
if {$icap < 0} { error "report_slew not in char_slews" }
set r $R([list ckq $icap 0])
set cap(CK,rise) [expr {([dict get $r qck6] + [dict get $r qck11])/2.0/$V}]
set cap(CK,fall) [expr {-([dict get $r qck7] + [dict get $r qck12])/2.0/$V}]
set cap(D,rise)  [expr {[dict get $r qd3]/$V}]
set cap(D,fall)  [expr {-[dict get $r qd8]/$V}]
foreach p {CK D} { set cap($p) [expr {($cap($p,rise) + $cap($p,fall))/2.0}] }
# constraints: table[i][j] = i: D slew, j: CK slew
foreach kind {setup hold} { foreach e {rise fall} {
    set tb {}
    for {set i 0} {$i < $nd} {incr i} {
        set row {}
        for {set j 0} {$j < $nk} {incr j} { lappend row [dict get $R([list cons $kind $e $i $j]) value] }
        lappend tb $row
    }
    set CT($kind,$e) $tb
} }
foreach lvl {high low} {
    set MPW($lvl) {}
    set MPWB($lvl) {}
    for {set i 0} {$i < $nk} {incr i} {
        set r $R([list mpw $lvl $i])
        lappend MPW($lvl) [dict get $r value]
        if {[dict get $r bound]} { lappend MPWB($lvl) [lindex $consk $i] }
    }
}
set leaks {}; set lsum 0.0
foreach ck {0 1} { foreach d {0 1} { foreach q {0 1} {
    set p [dict get $R([list leak $ck $d $q]) p]
    lappend leaks [list $ck $d $q $p]; set lsum [expr {$lsum + $p}]
} } }
set leak_mean [expr {$lsum/8.0}]

# ---------------------------------------------------------------------------------------------
# areas: LEF SIZE (regenerated, else committed), else spec (ret_msff pitch_x x site_h; tap/fill one site)
proc lef_area {cell} {
    foreach f [list [file join $::REPO build cells $cell $cell.lef] [file join $::REPO cells $cell $cell.lef]] {
        if {![file exists $f]} continue
        set h [open $f]; set t [read $h]; close $h
        if {[regexp "MACRO\\s+$cell\\M.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)" $t -> w hh]} {
            return [list [expr {$w*$hh}] "LEF [string map [list $::REPO/ {}] $f] SIZE $w x $hh"]
        }
    }
    if {$cell eq "ret_msff"} {
        set w [spec::get pitch_x]
    } else { set w [spec::get site_w] }
    set hh [spec::get site_h]
    return [list [expr {$w*$hh}] "spec $w x $hh (no LEF yet)"]
}

# ---------------------------------------------------------------------------------------------
# Liberty text
proc idx {l} { return "\"[join [lmap x $l {f6 $x}] {, }]\"" }
proc tbl {ind name tmpl i1 i2 rows} {
    set s "$ind$name (\"$tmpl\") {\n$ind    index_1([idx $i1]);\n"
    if {$i2 ne ""} { append s "$ind    index_2([idx $i2]);\n" }
    set rr [lmap row $rows { idx $row }]
    append s "$ind    values([join $rr ", \\\n$ind           "]);\n$ind}\n"
    return $s
}
set corner_name [string range $libname [string length "[spec::get lib_name]__"] end]
set relnet [string map [list "$REPO/" ""] $netlist]
set L ""
append L "/* $libname: Liberty view of [spec::get lib_name] ([spec::get kit]), corner $corner, $temp C, $vdd V.\n"
append L "   Generated by scripts/char_lib.tcl (ngspice, models build/models/$corner.spice) from $relnet.\n"
append L "   Do not edit: regenerate with `make lib`. Units: time ns, capacitance pF, voltage V, current mA,\n"
append L "   leakage nW, internal power pJ per transition (energy = integral of VPWR+VPB current x vdd).\n"
append L "   setup/hold/min_pulse_width: search (bracketed from the neighbouring entry, ITP bisection) of the offset /\n"
append L "   pulse width to a bracket of [expr {[spec::get char_cons_res_ns]*1000}] ps; the value is the bracket's passing end;\n"
append L "   criterion: CK->Q pushed out by [expr {round([spec::get char_degrade]*100)}] % over the reference (or Q wrong), Q load [spec::get char_cons_load] pF.\n"
append L "   Constraint tables: index_1 = D transition, index_2 = CK transition; they and the min_pulse_width tables\n"
append L "   (CK transition) have their own indices (spec char_cons_slews_d, char_cons_slews_ck; interpolation study: reports/cons_interp.md).\n"
append L "   min_pulse_width: measured down to [f6 [spec::get char_mpw_min_ns]] ns (runt pulses below the ramp time, see the comment at the table). */\n"
append L "library (\"$libname\") {\n"
append L "    technology (\"cmos\");\n"
append L "    delay_model : \"table_lookup\";\n"
append L "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
append L "    pulling_resistance_unit : \"1kohm\";\n    leakage_power_unit : \"1nW\";\n"
append L "    capacitive_load_unit (1, \"pf\");\n"
append L "    revision : 1;\n"
append L "    nom_process : 1;\n    nom_temperature : [f6 $temp];\n    nom_voltage : [f6 $vdd];\n"
append L "    operating_conditions (\"$corner_name\") {\n        process : 1;\n        temperature : [f6 $temp];\n        voltage : [f6 $vdd];\n        tree_type : \"balanced_tree\";\n    }\n"
append L "    default_operating_conditions : \"$corner_name\";\n"
set lo [f6 [expr {[spec::get slew_lo]*100}]]; set hi [f6 [expr {[spec::get slew_hi]*100}]]; set th [f6 [expr {[spec::get delay_th]*100}]]
foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} { append L "    $a : $th;\n" }
append L "    slew_lower_threshold_pct_rise : $lo;\n    slew_lower_threshold_pct_fall : $lo;\n"
append L "    slew_upper_threshold_pct_rise : $hi;\n    slew_upper_threshold_pct_fall : $hi;\n"
append L "    slew_derate_from_library : 1;\n"
append L "    default_max_transition : [f6 [spec::get max_transition]];\n"
append L "    default_fanout_load : 1;\n    default_input_pin_cap : 0;\n    default_output_pin_cap : 0;\n    default_inout_pin_cap : 0;\n"
append L "    default_cell_leakage_power : 0;\n    default_leakage_power_density : 0;\n"
append L "    voltage_map (\"VPWR\", [f6 $vdd]);\n    voltage_map (\"VPB\", [f6 $vdd]);\n    voltage_map (\"VGND\", 0);\n    voltage_map (\"VNB\", 0);\n"
append L "    lu_table_template (\"del_7x7\") {\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n        index_1([idx $slews]);\n        index_2([idx $loads]);\n    }\n"
# constraint and pulse-width tables: their own indices (spec char_cons_slews_d / _ck), named by their sizes
set tcons "cons_${nd}x${nk}"; set tmpw "mpw_${nk}"
append L "    lu_table_template (\"$tcons\") {\n        variable_1 : constrained_pin_transition;\n        variable_2 : related_pin_transition;\n        index_1([idx $consd]);\n        index_2([idx $consk]);\n    }\n"
append L "    lu_table_template (\"$tmpw\") {\n        variable_1 : related_pin_transition;\n        index_1([idx $consk]);\n    }\n"
append L "    power_lut_template (\"pwr_7x7\") {\n        variable_1 : input_transition_time;\n        variable_2 : total_output_net_capacitance;\n        index_1([idx $slews]);\n        index_2([idx $loads]);\n    }\n"
append L "    power_lut_template (\"pwr_7\") {\n        variable_1 : input_transition_time;\n        index_1([idx $slews]);\n    }\n"

proc pgpins {ind} {
    set s ""
    append s "${ind}pg_pin (\"VPWR\") {\n$ind    pg_type : \"primary_power\";\n$ind    voltage_name : \"VPWR\";\n$ind    related_bias_pin : \"VPB\";\n$ind}\n"
    append s "${ind}pg_pin (\"VGND\") {\n$ind    pg_type : \"primary_ground\";\n$ind    voltage_name : \"VGND\";\n$ind    related_bias_pin : \"VNB\";\n$ind}\n"
    append s "${ind}pg_pin (\"VPB\") {\n$ind    pg_type : \"nwell\";\n$ind    physical_connection : \"device_layer\";\n$ind    voltage_name : \"VPB\";\n$ind}\n"
    append s "${ind}pg_pin (\"VNB\") {\n$ind    pg_type : \"pwell\";\n$ind    physical_connection : \"device_layer\";\n$ind    voltage_name : \"VNB\";\n$ind}\n"
    return $s
}
set I "        "; set I2 "            "; set I3 "                "
lassign [lef_area ret_msff] area asrc
append L "\n    /* ret_msff: area from $asrc */\n"
append L "    cell (\"ret_msff\") {\n"
append L "${I}area : [f6 $area];\n${I}cell_footprint : \"ret_msff\";\n"
append L "${I}cell_leakage_power : [f6 $leak_mean];\n"
foreach l $leaks {
    lassign $l ck d q p
    set w [join [list [expr {$ck ? "CK" : "!CK"}] [expr {$d ? "D" : "!D"}] [expr {$q ? "IQ" : "!IQ"}]] &]
    append L "${I}leakage_power () {\n${I2}when : \"$w\";\n${I2}value : [f6 $p];\n${I}}\n"
}
append L [pgpins $I]
append L "${I}ff (\"IQ\", \"IQN\") {\n${I2}next_state : \"D\";\n${I2}clocked_on : \"CK\";\n${I}}\n"
# CK
append L "${I}pin (\"CK\") {\n${I2}direction : \"input\";\n${I2}clock : \"true\";\n"
append L "${I2}related_power_pin : \"VPWR\";\n${I2}related_ground_pin : \"VGND\";\n"
append L "${I2}capacitance : [f6 $cap(CK)];\n${I2}rise_capacitance : [f6 $cap(CK,rise)];\n${I2}fall_capacitance : [f6 $cap(CK,fall)];\n"
append L "${I2}max_transition : [f6 [spec::get max_transition]];\n"
append L "${I2}internal_power () {\n"
append L [tbl $I3 rise_power pwr_7 $slews "" [list $ck_rise]]
append L [tbl $I3 fall_power pwr_7 $slews "" [list $ck_fall]]
append L "${I2}}\n"
append L "${I2}timing () {\n${I3}related_pin : \"CK\";\n${I3}timing_type : \"min_pulse_width\";\n"
# every entry is a measured width; one that is only a bound (the narrowest pulse tried,
# char_mpw_min_ns, still worked) is named here in a fixed form: "min_pulse_width bound: <table> at
# CK transition <slew> ns"
append L "${I3}/* min_pulse_width: measured (shortest CK pulse, 50 % to 50 %, after which Q is right and CK->Q\n"
append L "${I3}   within [expr {round([spec::get char_degrade]*100)}] % of a long pulse's); edges of the table's slope; a pulse narrower than\n"
append L "${I3}   the ramp time (slew / [f6 [expr {[spec::get slew_hi]-[spec::get slew_lo]}]]) is a runt with those slopes. */\n"
foreach {tb lvl} {rise_constraint high fall_constraint low} {
    foreach sc $MPWB($lvl) {
        append L "${I3}/* min_pulse_width bound: $tb at CK transition [f6 $sc] ns (upper bound: the narrowest pulse\n"
        append L "${I3}   simulated, [f6 [spec::get char_mpw_min_ns]] ns, still captures) */\n"
    }
}
append L [tbl $I3 rise_constraint $tmpw $consk "" [list $MPW(high)]]
append L [tbl $I3 fall_constraint $tmpw $consk "" [list $MPW(low)]]
append L "${I2}}\n${I}}\n"
# D
append L "${I}pin (\"D\") {\n${I2}direction : \"input\";\n"
append L "${I2}related_power_pin : \"VPWR\";\n${I2}related_ground_pin : \"VGND\";\n"
append L "${I2}capacitance : [f6 $cap(D)];\n${I2}rise_capacitance : [f6 $cap(D,rise)];\n${I2}fall_capacitance : [f6 $cap(D,fall)];\n"
append L "${I2}max_transition : [f6 [spec::get max_transition]];\n"
append L "${I2}internal_power () {\n"
append L [tbl $I3 rise_power pwr_7 $slews "" [list $d_rise]]
append L [tbl $I3 fall_power pwr_7 $slews "" [list $d_fall]]
append L "${I2}}\n"
foreach kind {setup hold} {
    append L "${I2}timing () {\n${I3}related_pin : \"CK\";\n${I3}timing_type : \"${kind}_rising\";\n"
    append L [tbl $I3 rise_constraint $tcons $consd $consk $CT($kind,rise)]
    append L [tbl $I3 fall_constraint $tcons $consd $consk $CT($kind,fall)]
    append L "${I2}}\n"
}
append L "${I}}\n"
# Q
append L "${I}pin (\"Q\") {\n${I2}direction : \"output\";\n${I2}function : \"IQ\";\n"
append L "${I2}related_power_pin : \"VPWR\";\n${I2}related_ground_pin : \"VGND\";\n"
append L "${I2}max_capacitance : [f6 [lindex $loads end]];\n${I2}max_transition : [f6 [spec::get max_transition]];\n"
append L "${I2}internal_power () {\n${I3}related_pin : \"CK\";\n"
append L [tbl $I3 rise_power pwr_7x7 $slews $loads $T(q_rise_power)]
append L [tbl $I3 fall_power pwr_7x7 $slews $loads $T(q_fall_power)]
append L "${I2}}\n"
append L "${I2}timing () {\n${I3}related_pin : \"CK\";\n${I3}timing_type : \"rising_edge\";\n${I3}timing_sense : \"non_unate\";\n"
foreach k {cell_rise rise_transition cell_fall fall_transition} {
    append L [tbl $I3 $k del_7x7 $slews $loads $T($k)]
}
append L "${I2}}\n${I}}\n    }\n"
foreach cell {tap_slice fill_slice} {
    lassign [lef_area $cell] area asrc
    append L "\n    /* $cell: physical only (no logic); area from $asrc */\n"
    append L "    cell (\"$cell\") {\n${I}area : [f6 $area];\n${I}dont_touch : true;\n${I}dont_use : true;\n"
    append L "${I}cell_footprint : \"$cell\";\n${I}cell_leakage_power : 0;\n"
    append L [pgpins $I]
    append L "    }\n"
}
append L "}\n"

file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $L; close $f
file rename -force $out.tmp $out

# raw figures for reports / tests
set secs [expr {([clock milliseconds] - $t_start)/1000.0}]
set rs [lsearch -exact -real $slews [spec::get report_slew]]; set rl [lsearch -exact -real $loads [spec::get report_load]]
set raw [dict create netlist $relnet corner $corner temp $temp seconds $secs \
    ckq_report [dict create d_rise [lindex $T(cell_rise) $rs $rl] d_fall [lindex $T(cell_fall) $rs $rl] \
        t_rise [lindex $T(rise_transition) $rs $rl] t_fall [lindex $T(fall_transition) $rs $rl]] \
    energy_report [dict get $R([list ckq $rs $rl])] \
    cap [array get cap] leak $leaks leak_mean $leak_mean \
    setup_rise $CT(setup,rise) setup_fall $CT(setup,fall) hold_rise $CT(hold,rise) hold_fall $CT(hold,fall) \
    mpw_high $MPW(high) mpw_low $MPW(low) mpw_high_bound $MPWB(high) mpw_low_bound $MPWB(low) \
    cons_runs [lmap t [lsort -dictionary [array names R]] { if {!([lindex $t 0] eq "cons" && [llength $t] == 5) && !([lindex $t 0] eq "mpw" && [llength $t] == 3)} continue; list $t $R($t) }]]
# what the Liberty cost (issue 7 item 7): ngspice runs and core-seconds of every task (a task taken
# from an earlier run with the same key counts with the cost it had then)
set nrun 0; set csec 0.0; set ncost 0
foreach t $tasks { if {[info exists ::COST($t)]} { lassign $::COST($t) n s; incr nrun $n; set csec [expr {$csec + $s}]; incr ncost } }
dict set raw cost [dict create ngspice_runs $nrun core_s [format %.1f $csec] tasks [llength $tasks] tasks_costed $ncost]
set f [open $out.char.tcl w]; puts $f $raw; close $f
puts "char_lib: wrote $out ([format %.1f $secs] s, netlist $relnet; $nrun ngspice runs, [format %.1f $csec] core-s over $ncost of [llength $tasks] tasks)"
unlock
