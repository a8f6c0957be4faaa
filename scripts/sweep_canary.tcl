#!/usr/bin/env tclsh
# make sweep, the canaries (issue 7 item 6, use case 1): each canary of spec ret_cells after the core
# (spec canary_cells), on its own Magic R+C extraction, against the core's sweep (build/sweep):
#   m1     method 1 of scripts/sweep.tcl (loop-cut DC, ret::sweep_dc on ret::dc_netlist) at the hold
#          level (CK = VPWR, the standby level) at the 15 PVT points, with the core's settings (spec
#          sweep_*); the points are split over JOBS ngspice sessions (each point is its own circuit of
#          a session: the grouping does not change a result)
#   m1u    issue 23: the uncut canary (ret::cont_drv: supply stepped down from each stored state) at
#          the hold level and the 15 points; canary::judge holds method 1 to it (spec sweep_uncut_mv)
#   order  method 2 (the core's transient bench: write, droop, 10 s hold, restore, read; ret::tran_deck)
#          at the supply halfway between the core's and the canary's method-1 DRV in the canary's
#          state, at every point where the core's own method 2 was valid: one run of the core and one
#          of the canary, each with the storage nodes' drift over the end of the hold (settle rule)
# Only the hold level and only the canary's own state: that is what a canary is for (a second clock
# level and the full two-method sweep of a second cell would double `make sweep`).
# Judged by canary::judge (scripts/canary_lib.tcl) in gate 14_canary.
# Usage: tclsh scripts/sweep_canary.tcl -cell C ?-core DIR? ?-out DIR? ?-jobs N?
#   -core  the core's sweep folder (default build/sweep: results.tcl of `make sweep`)
#   -out   default build/sweep/<C>
# Output: OUT/results.tcl (Tcl dict), OUT/canary.txt (the judge's lines)
set HERE [file dirname [file normalize [info script]]]
source [file join $HERE canary_lib.tcl]
set REPO $ret::REPO
# method 2's waveform constants as scripts/sweep.tcl
set ret::TQ [spec::get ret_ramp_slow_s]; set ret::TR [spec::get ret_ramp_fast_s]; set ret::TMAX 1e-3
proc readfile {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
proc writefile {fn txt} { set f [open $fn w]; puts -nonewline $f $txt; close $f }

# ---------------------------------------------------------------- workers
proc job_m1 {nlpath cell i0 i1 outfile dir} {
    set nl [ret::dc_netlist [ret::load_netlist $nlpath $cell]]
    set pts [lrange [sweep::points] $i0 $i1]
    set t0 [clock milliseconds]
    set r [ret::sweep_dc $nl $pts high $dir [spec::get sweep_vtop] [spec::get sweep_vbot] \
        [expr {[spec::get sweep_coarse_mv]/1000.0}] [expr {[spec::get sweep_fine_mv]/1000.0}] [spec::get sweep_nx]]
    set out [dict create]
    set i 0
    foreach pt $pts { dict set out $pt [dict get $r $i]; incr i }
    writefile $outfile [dict create secs [expr {([clock milliseconds]-$t0)/1000.0}] results $out]
}
# issue 23: the uncut canary at the hold level, all points (ret::cont_drv, as scripts/sweep.tcl m1u)
proc job_m1u {nlpath cell outfile dir} {
    set nl [ret::dc_netlist [ret::load_netlist $nlpath $cell]]
    set r [ret::cont_drv $nl [sweep::points] high $dir [spec::get sweep_vtop] [spec::get sweep_vbot] [expr {[spec::get sweep_fine_mv]/1000.0}]]
    set out [dict create]
    set i 0
    foreach pt [sweep::points] { dict set out $pt [dict get $r $i]; incr i }
    writefile $outfile [dict create results $out]
}
# one method-2 run of state s at supply v (as scripts/sweep.tcl m2_run): {kept q n1 n2 drift_uv v}
proc job_m2 {nlpath cell corner temp s v outfile dir} {
    set nl [ret::load_netlist $nlpath $cell]
    ret::spiceinit $dir
    set ret::SETTLE_S [spec::get sweep_settle_s]
    set fn [ret::tran_deck $nl $corner $temp $dir m2o [dict create $s $v] [spec::get sweep_hold_s]]
    set log [ret::ngspice_retry $dir $fn {^SIMOK}]
    if {![regexp -line {^SIMOK} $log]} { error "method 2: transient did not complete ([file rootname $fn].log)" }
    set r [dict get [ret::tran_parse $log [list $s] [file rootname $fn].log] $s]
    if {![regexp -line "^HOLDPRE $s (\\S+) (\\S+)" $log -> p1 p2] || ![string is double -strict $p1] || ![string is double -strict $p2]} {
        error "method 2: no settle values for state $s in [file rootname $fn].log"
    }
    dict set r drift_uv [expr {(([dict get $r n1] - [dict get $r n2]) - ($p1 - $p2))*1e6}]
    dict set r v $v
    writefile $outfile $r
}
if {[lindex $argv 0] eq "job"} {
    set a [lrange $argv 1 end]
    switch -- [lindex $a 0] {
        m1 { job_m1 {*}[lrange $a 1 end] }
        m2 { job_m2 {*}[lrange $a 1 end] }
        m1u { job_m1u {*}[lrange $a 1 end] }
        default { error "unknown job [lindex $a 0]" }
    }
    exit 0
}

# ---------------------------------------------------------------- scheduler: N at a time, one folder each
proc run_jobs {jobs n} {
    set script [file normalize [info script]]
    set running {}; set failed {}
    while {[llength $jobs] || [llength $running]} {
        while {[llength $running] < $n && [llength $jobs]} {
            set j [lindex $jobs 0]; set jobs [lrange $jobs 1 end]
            lappend running [list [open "|tclsh $script job $j 2>@1"] $j]
        }
        lassign [lindex $running 0] ch j; set running [lrange $running 1 end]
        set txt [read $ch]
        if {[catch {close $ch} e]} { lappend failed "[lrange $j 0 5]: $txt $e" }
    }
    return $failed
}

# ---------------------------------------------------------------- main
set cell ""; set coredir [file join $REPO build sweep]; set out ""
set jobs [expr {[info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : 2}]
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -cell { set cell [lindex $argv [incr i]] }
        -core { set coredir [file normalize [lindex $argv [incr i]]] }
        -out  { set out [file normalize [lindex $argv [incr i]]] }
        -jobs { set jobs [lindex $argv [incr i]] }
        default { puts stderr "sweep_canary: unknown option [lindex $argv $i]"; exit 2 }
    }
}
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
if {$cell ni [spec::get canary_cells] || $cell ni [spec::get ret_cells]} { puts stderr "sweep_canary: '$cell' is not in spec canary_cells and ret_cells"; exit 2 }
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "sweep_canary: JOBS '$jobs' is not a positive integer"; exit 2 }
if {$out eq ""} { set out [file join $coredir $cell] }
set st [spec::canary_state $cell]
set core [spec::get canary_core]
set netlist [file join $REPO build cells $cell $cell.pex.spice]
set corenl [file join $REPO build cells $core $core.pex.spice]
foreach f [list $netlist $corenl [file join $coredir results.tcl]] { if {![file exists $f]} { puts stderr "sweep_canary: $f not found (make ext / make sweep)"; exit 1 } }
set CR [readfile [file join $coredir results.tcl]]
if {[ret::_get $CR cell] ne $core} { puts stderr "sweep_canary: [file join $coredir results.tcl] is of '[ret::_get $CR cell]', not the core $core"; exit 1 }
file delete -force $out
file mkdir $out
foreach c [spec::get corners] { ret::models $c }
# identify first: fails early on a netlist that is not this flip-flop
ret::identify [ret::load_netlist $netlist $cell]
set t0 [clock milliseconds]
# phase 1: method 1, the points in `jobs` contiguous groups
set np [llength [sweep::points]]
set ng [expr {min($jobs, $np)}]
set J {}
for {set g 0} {$g < $ng} {incr g} {
    set i0 [expr {$g*$np/$ng}]; set i1 [expr {($g+1)*$np/$ng - 1}]
    lappend J [list m1 $netlist $cell $i0 $i1 [file join $out m1_$g.res] [file join $out m1_$g]]
}
lappend J [list m1u $netlist $cell [file join $out m1u.res] [file join $out m1u]]
set failed [run_jobs $J $jobs]
if {[llength $failed]} { puts stderr "sweep_canary: method 1 failed:\n[join $failed \n]"; exit 1 }
set res [dict create gmin [ret::gmin] cell $cell state $st core $core netlist_rel [string map [list $REPO/ {}] $netlist] netlist_cksum [lindex [exec cksum $netlist] 0] \
    core_netlist_cksum [lindex [exec cksum $corenl] 0]]
dict set res params [dict create vtop [spec::get sweep_vtop] vbot [spec::get sweep_vbot] coarse [expr {[spec::get sweep_coarse_mv]/1000.0}] \
    fine [expr {[spec::get sweep_fine_mv]/1000.0}] nx [spec::get sweep_nx] hold [spec::get sweep_hold_s] settle_s [spec::get sweep_settle_s] settle_uv [spec::get sweep_settle_uv]]
set m1secs 0.0
for {set g 0} {$g < $ng} {incr g} {
    set r [readfile [file join $out m1_$g.res]]
    dict for {pt d} [dict get $r results] { dict set res m1 high $pt $d }
    set m1secs [expr {$m1secs + [dict get $r secs]}]
}
dict set res m1u high [dict get [readfile [file join $out m1u.res]] results]
# phase 2: the order check where the core's method 2 was valid
set J {}; set i 0; set opts {}
foreach pt [sweep::points] {
    if {[ret::_get $CR m2 $pt valid] ne "1"} continue
    set dc [canary::drv $CR $pt $st]; set dk [canary::drv $res $pt $st]
    if {!([ret::_num $dc] && [ret::_num $dk] && $dk > $dc)} { puts "sweep_canary: no order check at $pt (core [sweep::_mv $dc], canary [sweep::_mv $dk] mV)"; continue }
    set v [format %.4f [expr {($dc + $dk)/2.0}]]
    lassign $pt c t
    lappend opts [list $pt $i $v]
    foreach {who nl cn} [list core $corenl $core canary $netlist $cell] {
        lappend J [list m2 $nl $cn $c $t $st $v [file join $out o${i}_$who.res] [file join $out o${i}_$who]]
    }
    incr i
}
set failed [run_jobs $J $jobs]
if {[llength $failed]} { puts stderr "sweep_canary: method 2 failed:\n[join $failed \n]"; exit 1 }
foreach o $opts {
    lassign $o pt i v
    dict set res order $pt v $v
    foreach who {core canary} { dict set res order $pt $who [readfile [file join $out o${i}_$who.res]] }
}
set secs [expr {([clock milliseconds]-$t0)/1000.0}]
dict set res ngspice_runs [expr {$ng + 2*[llength [sweep::points]] + 2*[llength $opts]}]
dict set res secs_total $secs
dict set res m1_core_secs $m1secs
dict set res jobs $jobs
set j [canary::judge $CR $res]
dict set res figures [dict get $j figures]
writefile [file join $out results.tcl] $res
writefile [file join $out canary.txt] "[join [dict get $j lines] \n]\n[join [lmap w [dict get $j why] {set _ "BAD  $w"}] \n]\n"
puts [join [dict get $j lines] \n]
foreach w [dict get $j why] { puts "BAD  $w" }
puts "sweep_canary: $cell (hold-$st) vs $core: smallest gap [dict get $j figures gap_min] mV at [dict get $j figures gap_min_at]; results $out/results.tcl"
puts "sweep_canary: [dict get $res ngspice_runs] ngspice runs ($ng method-1 sessions, [llength $opts] order points x 2), [format %.0f $secs] s with JOBS=$jobs (information only)"
