#!/usr/bin/env tclsh
# A retention case taken from elsewhere (tests/fixtures/<case>/README.md, e.g. c-drv-restore, issue 17):
# its rows run as transient benches with the stimulus its README gives, on the netlist it names, and
# judged with the readings it gives. The bench is the case's own (written from the README, sharing no
# deck code with method 2, ret::tran_deck); it takes the project's models, solver options (ret::OPTS)
# and max step (ret::TMAX) so that it follows them.
#   ret_case::parse README       {stim {...} rows {{vhold trest q_expect} ...}} read from the text
#   ret_case::deck ...           one row's deck
#   ret_case::judge RES CASE     {ok lines why}: rows, stimulus, netlist, written, reading
# Usage: tclsh scripts/ret_case.tcl -case tests/fixtures/<case>/README.md -out DIR
#   (make retention_case: build/retention/case/<case>/results.tcl; gate 08_retention judges it)
# Internal: tclsh scripts/ret_case.tcl job ROW ... (one ngspice run per row, JOBS at a time)
source [file join [file dirname [file normalize [info script]]] ret_lib.tcl]
namespace eval ret_case {}

# a number with its unit (ns us ms s, mV V, fF) in base units
proc ret_case::_si {x u} {
    set f [dict get {ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1 mV 1e-3 V 1 fF 1e-15} $u]
    return [expr {double($x)*$f}]
}
# Read the stimulus and the rows from the README (whitespace folded). Every item must be found: a
# README that says something else is an error, never a default.
proc ret_case::parse {path} {
    set f [open $path]; set txt [read $f]; close $f
    regsub -all {\s+} $txt " " t
    set N {([0-9.]+)}
    set pats [list \
        cell    "Cell: (\\S+), netlist (\\S+) \\(make ext\\), models (\\S+), $N C\\." \
        load    "$N fF on Q" \
        write   "Supply at $N V\\. Write a (\[01\]): D = (\[01\]), CK rises at $N ns \\($N ps edge\\) and stays high" \
        dopp    "D goes to (the supply|0 V) \\(opposite to the state\\) at $N ns and (?:follows the supply|stays there) from then on; CK follows the supply" \
        droop   "At $N ns the supply ramps linearly from $N V to V_HOLD in $N us, stays at V_HOLD for $N s, then ramps linearly back to $N V in T_RESTORE" \
        read    "Q is read $N us after $N V is reached"]
    set st [dict create]
    foreach {k re} $pats {
        if {![regexp $re $t m a b c d e f]} { error "ret_case: $path: no '$k' item (pattern: $re)" }
        switch -- $k {
            cell  { dict set st cell $a; dict set st netlist $b; dict set st corner $c; dict set st temp $d }
            load  { dict set st cload [_si $a fF] }
            write { dict set st vdd $a; dict set st state $b; dict set st d_write $c; dict set st t_ck [_si $d ns]; dict set st edge [_si $e ps] }
            dopp  { dict set st d_opp [expr {$a eq "0 V" ? 0 : 1}]; dict set st t_d [_si $b ns] }
            droop { dict set st t_droop [_si $a ns]; dict set st v_from $b; dict set st droop [_si $c us]; dict set st hold $d; dict set st v_back $e }
            read  { dict set st t_read [_si $a us]; dict set st v_read $b }
        }
    }
    if {[dict get $st state] != [dict get $st d_write]} { error "ret_case: $path: writes state [dict get $st state] with D = [dict get $st d_write]" }
    if {[dict get $st d_opp] == [dict get $st state]} { error "ret_case: $path: D after the write is not opposite to state [dict get $st state]" }
    foreach k {v_from v_back v_read} { if {[dict get $st $k] != [dict get $st vdd]} { error "ret_case: $path: $k [dict get $st $k] V is not the supply [dict get $st vdd] V" } }
    # the table: | V_HOLD | T_RESTORE | Q read back ... | meaning |
    set rows {}
    foreach l [split $txt \n] {
        if {[regexp {^\|\s*([0-9.]+)\s*(mV|V)\s*\|\s*([0-9.]+)\s*(ns|us|ms|s)\s*\|\s*([0-9.]+)\s*V\M} $l -> v vu tr tu q]} {
            lappend rows [list [format %.6g [_si $v $vu]] [format %.6g [_si $tr $tu]] [format %.6g $q] "$v $vu / $tr $tu"]
        }
    }
    if {![llength $rows]} { error "ret_case: $path: no rows (| V_HOLD | T_RESTORE | Q read back |)" }
    return [dict create stim $st rows $rows]
}

# one row's deck: returns {deck-text t_written t_read t_end}
proc ret_case::deck {stim nlpath row} {
    lassign $row vh tr
    dict with stim {}
    set n 50                                   ;# PWL corners per ramp (toolchain.md: every ramp/50)
    set sup [list 0 $vdd $t_droop $vdd]
    for {set k 1} {$k <= $n} {incr k} { lappend sup [expr {$t_droop + $droop*$k/double($n)}] [expr {$vdd + ($vh - $vdd)*$k/double($n)}] }
    set t2 [expr {$t_droop + $droop + $hold}]
    lappend sup $t2 $vh
    for {set k 1} {$k <= $n} {incr k} { lappend sup [expr {$t2 + $tr*$k/double($n)}] [expr {$vh + ($vdd - $vh)*$k/double($n)}] }
    set tread [expr {$t2 + $tr + $t_read}]
    lappend sup $tread $vdd
    # CK rises once (the write) and then follows the supply; D (the README gives no edge for it: the
    # CK edge) goes opposite to the state: to the supply and follows it (state 0), or to 0 V (state 1).
    # Both before the droop, on the flat supply.
    set dw [expr {$d_write ? $vdd : 0}]
    set ck [list 0 0 $t_ck 0 [expr {$t_ck + $edge}] $vdd]
    set dd [list 0 $dw $t_d $dw [expr {$t_d + $edge}] [expr {$d_opp ? $vdd : 0}]]
    foreach {t v} $sup { if {$t > $t_d + $edge} { lappend ck $t $v; if {$d_opp} { lappend dd $t $v } } }
    set d "* case row V_HOLD [format %g $vh] V, T_RESTORE [format %g $tr] s: $cell $corner $temp C\n"
    append d ".include \"[ret::models $corner [mdl::slurp $nlpath]]\"\n.include \"$nlpath\"\n.temp $temp\n$ret::OPTS\n"
    append d "VP vp 0 PWL([ret::_pwl_fmt $sup])\nVC ck 0 PWL([ret::_pwl_fmt $ck])\nVD d 0 PWL([ret::_pwl_fmt $dd])\n"
    append d "X1 ck d q 0 0 vp vp $cell\nCQ q 0 [format %g $cload]\n"
    append d ".control\nset noaskquit\ntran 1n [format %.12g $tread] 0 [format %g $ret::TMAX]\n"
    append d "let tlast = time\[length(time)-1\]\nif tlast ge [format %.12g [expr {$tread - 1e-9}]]\n echo SIMOK\nend\n"
    # the state written: Q just before the droop; the reading: Q at the read time
    append d "meas tran qw find v(q) at=[format %.12g $t_droop]\nmeas tran qr find v(q) at=[format %.12g $tread]\n"
    append d "echo CASEQ \$&qw \$&qr\nquit\n.endc\n.end\n"
    return [list $d $t_droop $tread]
}
# the pins of the subckt in the netlist must be the cell's (the deck's X line assumes this order)
proc ret_case::check_pins {nlpath cell} {
    set nl [ret::load_netlist $nlpath $cell]
    if {[dict get $nl ports] ne {CK D Q VGND VNB VPB VPWR}} { error "ret_case: $nlpath: $cell pins [dict get $nl ports], not CK D Q VGND VNB VPB VPWR" }
}

# ---------------------------------------------------------------- judge
# res: results.tcl of a run; casefile: the README (parsed again: the run must be the README's).
# A reason reads "<check>: row <V_HOLD / T_RESTORE>: <detail>" ("all" where it spans the rows).
#   rows      every row of the README run once, none extra
#   stimulus  the stimulus the run used = the README's
#   netlist   the netlist the README names (repository-relative path)
#   written   Q just before the droop on the written state's side (else no state was stored)
#   reading   Q read back on the side the README gives (half the supply between: the logic reading
#             of ret::m2_judge); the meaning (kept / lost) follows from the written state
proc ret_case::judge {res casefile} {
    set L {}; set W {}
    set c [parse $casefile]
    set st [dict get $c stim]
    set vdd [dict get $st vdd]; set s [dict get $st state]
    set half [expr {$vdd/2.0}]
    set rst [ret::_get $res stim]
    set diff {}
    dict for {k v} $st { if {![dict exists $rst $k] || [dict get $rst $k] ne $v} { lappend diff "$k '[ret::_get $rst $k]' (README '$v')" } }
    foreach k [dict keys $rst] { if {![dict exists $st $k]} { lappend diff "$k not in the README" } }
    lappend L "FIGURE case_stimulus_diffs = [llength $diff] count (limit = 0: the run's stimulus is the README's)"
    if {[llength $diff]} { lappend W "stimulus: row all: [join $diff {; }]" }
    set nr [ret::_get $res netlist_rel]
    lappend L "FIGURE case_netlist = $nr (limit = the README's [dict get $st netlist])"
    if {$nr ne [dict get $st netlist]} { lappend W "netlist: row all: ran on '$nr', the README names [dict get $st netlist]" }
    set want [dict get $c rows]
    set have [ret::_get $res rows]
    lappend L "FIGURE case_rows = [llength $have] count (limit = [llength $want]: the README's rows)"
    foreach r $have {
        if {[lsearch -exact [lmap w $want {lrange $w 0 1}] [lrange [ret::_get $r row] 0 1]] < 0} { lappend W "rows: row [lindex [ret::_get $r row] 3]: not a row of the README ([lrange [ret::_get $r row] 0 1])" }
    }
    foreach w $want {
        set lab [lindex $w 3]
        set hits [lsearch -all -exact [lmap r $have {lrange [ret::_get $r row] 0 1}] [lrange $w 0 1]]
        if {[llength $hits] != 1} { lappend W "rows: row $lab: run [llength $hits] times (limit 1)"; continue }
        set r [lindex $have [lindex $hits 0]]
        set qw [ret::_get $r q_written]; set qr [ret::_get $r q_read]
        set qe [lindex $w 2]
        set ws [expr {$s ? $vdd : 0.0}]
        lappend L "FIGURE case_[string map {{ } {} / _} $lab]_q_written = [ret::_mv $qw %.4f 1] V (limit: within $half V of the written state's [format %g $ws] V)"
        if {![ret::_num $qw]} { lappend W "written: row $lab: no Q before the droop ('$qw')" } elseif {!(abs($qw - $ws) < $half)} { lappend W "written: row $lab: Q [format %.4g $qw] V before the droop, state $s was not written" }
        set keptq [expr {$s ? $vdd : 0.0}]
        set mean [expr {abs($qe - $keptq) < $half ? "kept" : "lost"}]
        if {![ret::_num $qr]} { lappend W "reading: row $lab: no Q read back ('$qr')"; continue }
        set got [expr {abs($qr - $keptq) < $half ? "kept" : "lost"}]
        lappend L "FIGURE case_[string map {{ } {} / _} $lab]_q_read = [format %.4f $qr] V, $got (limit: the README's [format %g $qe] V, $mean: within $half V)"
        if {!(abs($qr - $qe) < $half)} { lappend W "reading: row $lab: Q read [format %.4g $qr] V ($got), the README gives [format %g $qe] V ($mean)" }
    }
    return [dict create ok [expr {![llength $W]}] lines $L why $W]
}

# ---------------------------------------------------------------- main
proc ret_case::job {casefile nlpath i dir outfile} {
    set c [parse $casefile]
    set row [lindex [dict get $c rows] $i]
    ret::spiceinit $dir
    lassign [deck [dict get $c stim] $nlpath $row] d tw tr
    set fn [file join $dir row$i.cir]
    set f [open $fn w]; puts -nonewline $f $d; close $f
    set t0 [clock milliseconds]
    set log [ret::ngspice $dir $fn]
    if {![regexp -line {^SIMOK} $log] || ![regexp -line {^CASEQ (\S+) (\S+)} $log -> qw qr]} { error "ret_case: row $i did not complete ([file rootname $fn].log)" }
    set f [open $outfile w]
    puts $f [dict create row $row q_written $qw q_read $qr t_written $tw t_read $tr secs [expr {([clock milliseconds]-$t0)/1000.0}]]
    close $f
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "job"} { ret_case::job {*}[lrange $argv 1 end]; exit 0 }
    set casefile ""; set out ""
    foreach {k v} $argv {
        switch -- $k { -case { set casefile [file normalize $v] } -out { set out [file normalize $v] } default { puts stderr "ret_case: unknown option $k"; exit 2 } }
    }
    if {$casefile eq "" || $out eq ""} { puts stderr "usage: tclsh scripts/ret_case.tcl -case README -out DIR"; exit 2 }
    set c [ret_case::parse $casefile]
    set st [dict get $c stim]
    set nlpath [file join $ret::REPO [dict get $st netlist]]
    if {![file exists $nlpath]} { puts stderr "ret_case: netlist $nlpath not found (make ext)"; exit 1 }
    ret_case::check_pins $nlpath [dict get $st cell]
    ret::models [dict get $st corner]
    file delete -force $out; file mkdir $out
    set njobs [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0 ? $::env(JOBS) : 2}]
    set t0 [clock milliseconds]
    set jobs {}
    set i 0
    foreach r [dict get $c rows] { lappend jobs [list $casefile $nlpath $i [file join $out row$i] [file join $out row$i.res]]; incr i }
    set failed [ret::run_jobs [info script] $jobs $njobs]
    if {[llength $failed]} { puts stderr "ret_case: [join $failed \n]"; exit 1 }
    set rows {}
    for {set k 0} {$k < $i} {incr k} { set f [open [file join $out row$k.res]]; lappend rows [read $f]; close $f }
    set res [dict create case [file tail [file dirname $casefile]] stim $st netlist_rel [dict get $st netlist] \
        netlist_cksum [lindex [exec cksum $nlpath] 0] rows $rows secs [expr {([clock milliseconds]-$t0)/1000.0}] jobs $njobs]
    set f [open [file join $out results.tcl] w]; puts $f $res; close $f
    set j [ret_case::judge $res $casefile]
    foreach r $rows { puts [format "ret_case: row %s: Q written %.4g V, read %.4g V (%.1f s)" [lindex [dict get $r row] 3] [dict get $r q_written] [dict get $r q_read] [dict get $r secs]] }
    puts "ret_case: [dict get $res case]: [expr {[dict get $j ok] ? "as the README" : "NOT as the README: [join [dict get $j why] {; }]"}] ([format %.0f [dict get $res secs]] s, $njobs at a time)"
}
