#!/usr/bin/env tclsh
# make sweep (issue 7): DRV0/DRV1 of each retention cell (spec ret_cells) at the 15 PVT points (spec
# corners x temps), D opposite to the state, at both clock levels, by two methods:
#   m1   loop-cut stability (ret::sweep_dc), ONE ngspice session per clock level for all 15 points,
#        1 mV (spec sweep_fine_mv), on the R+C netlist merged for DC (ret::dc_netlist); one more
#        session on the untouched R+C netlist at tt 27 C checks that simplification
#   m2   transient write / droop / hold / restore / read (ret::tran_run) of the worst state of every
#        point at the hold level, at DRV_m1 + ret_agree_mv (must keep) and DRV_m1 - ret_agree_mv (must
#        lose), with the storage nodes' drift over the end of the hold (validity, spec sweep_settle_*);
#        every method-2 run (also bis, verify) on the DC netlist (ret::m2_netlist, issue 22); m2ref: the
#        tt 27 C pair again on the untouched R+C netlist (gate 08_sweep holds the two equal)
#   bis  at tt 27 C: bisection (ret::tran_drv) at both clock levels and both droop rates, and with
#        the fast droop and the fast restore (issue 17)
#   verify  the uncut cell keeps each state at vdd at each clock level (the cut loops are the ones
#        that hold)
#   m1u  issue 23: the uncut cell, supply stepped down from each stored state (ret::cont_drv), at
#        every point and both levels: gate 08_sweep holds method 1 to it (spec sweep_uncut_mv)
#   leak    standby leakage of both states at the hold level at vdd and each point's VRET (spec rule
#        from method 1's worst DRV), and at spec vret at the CI points: one DC session per corner,
#        the loop-cut cell at its own fixed point (job_leak); gate 08_sweep compares the CI points with
#        make retention
# Jobs run `tclsh scripts/sweep.tcl job ...`, JOBS at a time (one ngspice thread each, one folder each).
# Usage: tclsh scripts/sweep.tcl ?-out DIR? ?-jobs N? ?-netlist PATH? ?-cell C?
#        tclsh scripts/sweep.tcl -rewrite DIR   (DIR/sweep.md and drv.svg again from DIR/results.tcl)
# Output: DIR/results.tcl (Tcl dict, key `figures` in mV), DIR/results.json, DIR/drv.svg, DIR/sweep.md
# (`make sweep_commit` copies it to reports/sweep.md; gate 08_sweep holds the two equal).
set HERE [file dirname [file normalize [info script]]]
source [file join $HERE sweep_lib.tcl]
set REPO $ret::REPO

# method 2's waveform constants as scripts/retention.tcl (slow ramps TQ near V, TR above: spec ret_ramp_*; max step)
set ret::TQ [spec::get ret_ramp_slow_s]; set ret::TR [spec::get ret_ramp_fast_s]; set ret::TMAX 1e-3
proc cellname {} { return [expr {[info exists ::env(SWEEP_CELL)] ? $::env(SWEEP_CELL) : [lindex [spec::get ret_cells] 0]}] }
proc readdict {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
proc writefile {fn txt} { set f [open $fn w]; puts -nonewline $f $txt; close $f }
proc points {} { return [sweep::points] }

# ---------------------------------------------------------------- workers
proc job_m1 {nlpath level outfile dir {ref 0}} {
    set nl [ret::load_netlist $nlpath [cellname]]
    set nl [expr {$ref ? $nl : [ret::dc_netlist $nl]}]
    set pts [expr {$ref ? {{tt 27}} : [points]}]
    set t0 [clock milliseconds]
    set r [ret::sweep_dc $nl $pts $level $dir [spec::get sweep_vtop] [spec::get sweep_vbot] \
        [expr {[spec::get sweep_coarse_mv]/1000.0}] [expr {[spec::get sweep_fine_mv]/1000.0}] [spec::get sweep_nx]]
    set out [dict create]
    set i 0
    foreach pt $pts { dict set out $pt [dict get $r $i]; incr i }
    writefile $outfile [dict create secs [expr {([clock milliseconds]-$t0)/1000.0}] results $out]
}
# issue 23: the uncut cell at every point of one level (ret::cont_drv on the same DC netlist):
# method 1's check (gate 08_sweep, spec sweep_uncut_mv)
proc job_m1u {nlpath level outfile dir} {
    set nl [ret::dc_netlist [ret::load_netlist $nlpath [cellname]]]
    set t0 [clock milliseconds]
    set r [ret::cont_drv $nl [points] $level $dir [spec::get sweep_vtop] [spec::get sweep_vbot] [expr {[spec::get sweep_fine_mv]/1000.0}]]
    set out [dict create]
    set i 0
    foreach pt [points] { dict set out $pt [dict get $r $i]; incr i }
    writefile $outfile [dict create secs [expr {([clock milliseconds]-$t0)/1000.0}] results $out]
}
# one method-2 run of state s at supply v: {kept q n1 n2 n1p n2p drift_uv}
proc m2_run {nl corner temp dir name s v} {
    set ret::SETTLE_S [spec::get sweep_settle_s]
    set fn [ret::tran_deck $nl $corner $temp $dir $name [dict create $s $v] [spec::get sweep_hold_s]]
    set log [ret::ngspice_retry $dir $fn {^SIMOK}]
    if {![regexp -line {^SIMOK} $log]} { error "method 2: transient did not complete ([file rootname $fn].log)" }
    set r [dict get [ret::tran_parse $log [list $s] [file rootname $fn].log] $s]
    if {![regexp -line "^HOLDPRE $s (\\S+) (\\S+)" $log -> p1 p2] || ![string is double -strict $p1] || ![string is double -strict $p2]} {
        error "method 2: no settle values for state $s in [file rootname $fn].log"
    }
    # drift of the stored difference (PN1 - PN2) over the last settle_s of the hold, uV
    dict set r drift_uv [expr {(([dict get $r n1] - [dict get $r n2]) - ($p1 - $p2))*1e6}]
    dict set r v $v
    return $r
}
# ref 1: on the untouched R+C netlist (ret::M2_RC; the m2ref job: method 2's DC netlist held to it)
proc job_m2 {nlpath corner temp s drv outfile dir {ref 0}} {
    if {$ref} { set ret::M2_RC 1 }
    set nl [ret::load_netlist $nlpath [cellname]]
    ret::spiceinit $dir
    set agr [expr {[spec::get ret_agree_mv]/1000.0}]
    set vk [expr {$drv + $agr}]; set vl [expr {$drv - $agr}]
    set res [dict create state $s drv_m1 $drv vkeep [format %.4f $vk] vlose [expr {$vl > 1e-9 ? [format %.4f $vl] : ""}]]
    # one folder per ngspice run
    foreach k {keep lose} { ret::spiceinit [file join $dir $k] }
    dict set res keep [m2_run $nl $corner $temp [file join $dir keep] m2k $s [dict get $res vkeep]]
    if {[dict get $res vlose] ne ""} { dict set res lose [m2_run $nl $corner $temp [file join $dir lose] m2l $s [dict get $res vlose]] }
    set valid 1
    foreach k {keep lose} {
        if {[dict exists $res $k] && abs([dict get $res $k drift_uv]) > [spec::get sweep_settle_uv]} { set valid 0 }
    }
    dict set res valid $valid
    writefile $outfile $res
}
# droop fast / slow (spec ret_droop_*_s) with the slow restore; rfast: the fast droop with the fast
# restore (spec ret_restore_fast_s, issue 17: the stimulus of tests/fixtures/c-drv-restore)
proc job_bis {nlpath level droop outfile dir} {
    set nl [ret::load_netlist $nlpath [cellname]]
    set ret::LEVEL $level
    set ret::DROOP [spec::get ret_droop_[expr {$droop eq "rfast" ? "fast" : $droop}]_s]
    if {$droop eq "rfast"} { set ret::RESTORE [spec::get ret_restore_fast_s] }
    set t0 [clock milliseconds]
    # make gmin_check (issue 22): the bisection starts from its answer at ret_gmin (ret::HINT)
    set ret::HINT [ret::hint_from bis ${level}_$droop]
    set r [ret::tran_drv $nl tt 27 $dir [spec::get sweep_hold_s] [spec::get sweep_bis_lo] [spec::get sweep_bis_hi] [spec::get sweep_bis_nstep] b_${level}_$droop]
    set res [dict create secs [expr {([clock milliseconds]-$t0)/1000.0}] droop_s $ret::DROOP restore_s $ret::RESTORE profile [ret::profile_text]]
    foreach s {0 1} { foreach k {drv fail steps} { dict set res $k$s [dict get $r $s $k] } }
    dict set res runs [expr {[llength [dict get $r 0 steps]] > [llength [dict get $r 1 steps]] ? [llength [dict get $r 0 steps]] : [llength [dict get $r 1 steps]]}]
    writefile $outfile $res
}
# Standby leakage (issue 7 item 3): ONE ngspice session per process corner, its three temperatures.
# The hold level (CK = VPWR), D opposite, both states (own supply ammeter each: VPWR + VPB, as make
# retention), on the sweep's DC netlist, master loop cut at I1's gate (XC): an op with XC at the
# stored rail, then XC moved onto V(N1) of the last op until |V(N1) - V(XC)| <= sweep_leak_fp_uv
# (at most sweep_leak_iter ops): at that fixed point the cut cell is the closed cell, in the stored
# state, with no write transient and no continuation (make retention's method). XC = rail + d with d
# a separate source: ngspice's $& prints 6 digits, so d (mV or less) keeps the precision.
# supplies: list of {label V} per temperature (vdd, the point's VRET, spec vret at the CI points).
proc job_leak {nlpath corner plan outfile dir} {
    set nl [ret::dc_netlist [ret::load_netlist $nlpath [cellname]]]
    ret::spiceinit $dir
    set dir [file normalize $dir]
    set v [ret::variant $nl lk_cut {cut I1 probes {n1 n2}}]
    set tol [expr {[spec::get sweep_leak_fp_uv]*1e-6}]
    set nit [spec::get sweep_leak_iter]
    set ctl "* standby leakage, $corner, loop-cut fixed point\n.control\nset noaskquit\n"
    foreach {t sups} $plan {
        set d "* leakage $corner $t C\n.include \"[ret::models $corner [dict get $v text]]\"\n[dict get $v text]\n.temp $t\n$ret::OPTS\n"
        append d "VS vs 0 1.8\nVR0 xm0 0 0\nVD0 xc0 xm0 0\nVR1 xm1 0 1.8\nVD1 xc1 xm1 0\n"
        foreach s {0 1} {
            append d "VA$s vs vp$s 0\n"
            append d "[ret::inst X$s lk_cut [dict get $v ports] [dict create CK vs D [expr {$s ? 0 : "vs"}] Q q$s VGND 0 VNB 0 VPB vp$s VPWR vp$s XC xc$s PN1 a$s PN2 b$s]]\n"
        }
        append d ".end\n"
        set fn [file join $dir leak_${corner}_$t.cir]
        writefile $fn $d
        append ctl "source [file tail $fn]\n"
        foreach {lab vs} $sups {
            set vs [format %.4f $vs]
            append ctl "alter vs dc = $vs\nalter vr1 dc = $vs\nalter vd0 dc = 0\nalter vd1 dc = 0\nset go = 1\nset kk = 0\n"
            append ctl "while \$go eq 1\n op\n let kv = \$kk + 1\n set kk = \"\$&kv\"\n"
            append ctl " let r0 = v(a0) - v(xc0)\n let r1 = v(a1) - v(xc1)\n let dn = ((abs(r0) le $tol) and (abs(r1) le $tol)) or (kv ge $nit)\n"
            append ctl " if dn > 0\n  let i0 = i(va0)\n  let i1 = i(va1)\n  let ix0 = i(vd0)\n  let ix1 = i(vd1)\n"
            append ctl "  let q0 = v(q0)\n  let n10 = v(a0)\n  let n20 = v(b0)\n  let q1 = v(q1)\n  let n11 = v(a1)\n  let n21 = v(b1)\n"
            append ctl "  echo LK $t $lab $vs \$&kv \$&i0 \$&i1 \$&r0 \$&r1 \$&q0 \$&n10 \$&n20 \$&q1 \$&n11 \$&n21 \$&ix0 \$&ix1\n  set go = 0\n"
            append ctl " else\n  let d0 = v(a0)\n  let d1 = v(a1) - $vs\n  set d0s = \"\$&d0\"\n  set d1s = \"\$&d1\"\n  alter vd0 dc = \$d0s\n  alter vd1 dc = \$d1s\n end\n destroy all\nend\n"
        }
        append ctl "remcirc\n"
    }
    append ctl "quit\n.endc\n.end\n"
    set fn [file join $dir leak_$corner.sp]
    writefile $fn $ctl
    set log [ret::ngspice $dir $fn]
    if {[regexp -line {^.*(Error|aborted|no such vector).*$} $log m]} { error "leakage ($corner): ngspice reported `$m` (see [file rootname $fn].log)" }
    set res [dict create]
    foreach {t sups} $plan {
        foreach {lab vs} $sups {
            set vs [format %.4f $vs]
            if {![regexp -line "^LK $t $lab $vs (.*)\$" $log -> rest] || [llength $rest] != 13} { error "leakage ($corner): no result at $t C, $lab $vs V (see [file rootname $fn].log)" }
            lassign $rest it i0 i1 r0 r1 q0 a0 b0 q1 a1 b1 ix0 ix1
            dict set res $t $lab v $vs
            dict set res $t $lab iter [expr {round($it)}]
            foreach s {0 1} {
                set q [set q$s]; set n1 [set a$s]; set n2 [set b$s]
                dict set res $t $lab $s [dict create i_A [set i$s] resid_uv [format %.4g [expr {[set r$s]*1e6}]] ixc_A [set ix$s] \
                    ok [ret::leak_kept $s $vs $q $n1 $n2] q $q n1 $n1 n2 $n2]
            }
        }
    }
    writefile $outfile $res
}
# the uncut cell holds each state at vdd for 1 us at each clock level (write, D opposite): one run
proc job_verify {nlpath outfile dir} {
    set nl [ret::load_netlist $nlpath [cellname]]
    ret::spiceinit $dir
    set res [dict create]
    foreach l [spec::get sweep_levels] {
        set ret::LEVEL $l
        ret::spiceinit [file join $dir $l]
        set vdd [spec::get vdd]
        # a hold at vdd: the supply stays at vdd (V = vdd), 1 us
        set ret::TQ 1e-6; set ret::TR 1e-6
        set r [ret::tran_run $nl tt 27 [file join $dir $l] v_$l [dict create 0 $vdd 1 $vdd] 1e-6]
        foreach s {0 1} { dict set res $l $s [dict get $r $s kept] }
    }
    writefile $outfile $res
}

# ---------------------------------------------------------------- scheduler
# jobs: list of {name deps args}; a job starts when its deps have finished, at most N at a time.
# Returns the failed jobs with their output.
proc run_sched {script jobs n} {
    global DONE FAILED RUNNING
    set DONE {}; set FAILED {}; set RUNNING 0
    set pending $jobs
    while {[llength $pending] || $RUNNING} {
        set next {}
        foreach j $pending {
            lassign $j name deps args
            set ready 1
            foreach d $deps { if {$d ni $DONE} { set ready 0 } ; if {[lsearch -index 0 $FAILED $d] >= 0} { set ready -1 } }
            if {$ready == -1} { lappend FAILED [list $name "dependency failed"]; continue }
            if {$ready && $RUNNING < $n} {
                set ch [open "|tclsh $script job $args 2>@1"]
                fconfigure $ch -blocking 0
                incr RUNNING
                fileevent $ch readable [list sched_read $ch $name]
                set ::OUT($name) ""
                puts "sweep: start $name"
            } else { lappend next $j }
        }
        set pending $next
        if {$RUNNING} { vwait ::SCHED_EVENT }
    }
    return $FAILED
}
proc sched_read {ch name} {
    global DONE FAILED RUNNING
    append ::OUT($name) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        if {[catch {close $ch} e]} { lappend FAILED [list $name "$::OUT($name) $e"] } else { lappend DONE $name }
        incr RUNNING -1
        puts "sweep: done  $name"
        set ::SCHED_EVENT 1
    }
}

# ---------------------------------------------------------------- outputs
proc write_outputs {res out} {
    global REPO
    writefile [file join $out results.tcl] $res
    set F [dict get $res figures]
    set js {}
    foreach k {worst imbalance_tt tt27_any} { lappend js "\"$k\": [expr {[dict get $F $k] eq "" ? "null" : [dict get $F $k]}]" }
    set pj {}
    foreach l [spec::get sweep_levels] {
        foreach pt [points] {
            set d [sweep::m1 $res $l $pt]
            foreach s {0 1} { set v [ret::_get $d drv$s]; lappend pj "\"[join $pt _]C_${l}_drv$s\": [expr {[ret::_num $v] ? $v : "null"}]" }
        }
    }
    set lj {}
    foreach pt [points] {
        foreach lab {vdd vret spec} {
            if {[ret::_get $res leak $pt $lab] eq ""} continue
            lappend lj "\"[join $pt _]C_${lab}_V\": [ret::_get $res leak $pt $lab v]"
            foreach s {0 1} { lappend lj "\"[join $pt _]C_${lab}_state${s}_A\": [ret::_get $res leak $pt $lab $s i_A]" }
        }
    }
    writefile [file join $out results.json] "{\"cell\": \"[dict get $res cell]\", \"figures_mV\": {[join $js {, }]},\n \"m1_V\": {\n  [join $pj ",\n  "]},\n \"leak\": {\n  [join $lj ",\n  "]}\n}\n"
    writefile [file join $out drv.svg] [sweep::svg $res]
    # the report goes to DIR; `make sweep_commit` copies it to reports/sweep.md (gate 08_sweep
    # compares the committed copy with this one)
    writefile [file join $out sweep.md] [sweep::report $res]
}

# ---------------------------------------------------------------- main
if {[lindex $argv 0] eq "job"} {
    set a [lrange $argv 1 end]
    switch -- [lindex $a 0] {
        m1 { job_m1 {*}[lrange $a 1 end] }
        m2 { job_m2 {*}[lrange $a 1 end] }
        m1u { job_m1u {*}[lrange $a 1 end] }
        bis { job_bis {*}[lrange $a 1 end] }
        verify { job_verify {*}[lrange $a 1 end] }
        leak { job_leak {*}[lrange $a 1 end] }
        default { error "unknown job [lindex $a 0]" }
    }
    exit 0
}
set out [file join $REPO build sweep]
set jobs [expr {[info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : 2}]
set cell [lindex [spec::get ret_cells] 0]
set netlist ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -out     { set out [file normalize [lindex $argv [incr i]]] }
        -jobs    { set jobs [lindex $argv [incr i]] }
        -netlist { set netlist [file normalize [lindex $argv [incr i]]] }
        -cell    { set cell [lindex $argv [incr i]] }
        -rewrite { set rw [file normalize [lindex $argv [incr i]]]
                   set res [readdict [file join $rw results.tcl]]
                   write_outputs $res $rw; puts "sweep: $rw/sweep.md and drv.svg rewritten"; exit 0 }
        default  { puts stderr "sweep: unknown option [lindex $argv $i]"; exit 2 }
    }
}
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
if {$cell ni [spec::get ret_cells]} { puts stderr "sweep: cell $cell is not in spec ret_cells"; exit 2 }
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "sweep: JOBS '$jobs' is not a positive integer"; exit 2 }
if {$netlist eq ""} { set netlist [file join $REPO build cells $cell $cell.pex.spice] }
if {![file exists $netlist]} { puts stderr "sweep: netlist $netlist not found (make ext)"; exit 1 }
set ::env(SWEEP_CELL) $cell
file delete -force $out
file mkdir $out
foreach c [spec::get corners] { ret::models $c }
# identify first: fails early on a netlist that is not this flip-flop (both loops)
set nl [ret::load_netlist $netlist $cell]
ret::identify $nl
set t0 [clock milliseconds]
set script [file normalize [info script]]
# phase 1: the tt 27 C bisections (longest first), method 1 (both levels, the reference), verify
set J {}
foreach l [spec::get sweep_levels] { foreach dr {fast slow rfast} { lappend J [list bis_${l}_$dr {} [list bis $netlist $l $dr [file join $out bis_${l}_$dr.res] [file join $out bis_${l}_$dr]]] } }
foreach l [spec::get sweep_levels] { lappend J [list m1_$l {} [list m1 $netlist $l [file join $out m1_$l.res] [file join $out m1_$l]]] }
lappend J [list m1ref {} [list m1 $netlist high [file join $out m1ref.res] [file join $out m1ref] 1]]
foreach l [spec::get sweep_levels] { lappend J [list m1u_$l {} [list m1u $netlist $l [file join $out m1u_$l.res] [file join $out m1u_$l]]] }
lappend J [list verify {} [list verify $netlist [file join $out verify.res] [file join $out verify]]]
set failed [run_sched $script $J $jobs]
if {[llength $failed]} { foreach f $failed { puts stderr "sweep: job [lindex $f 0] failed:\n[lindex $f 1]" }; exit 1 }
# phase 2: method 2 at every point (needs method 1's worst state and DRV)
set m1h [dict get [readdict [file join $out m1_high.res]] results]
set J {}
set i 0
foreach pt [points] {
    set d [dict get $m1h $pt]
    set s [sweep::worst_state $d]
    if {$s eq ""} { puts stderr "sweep: no method-1 DRV at $pt"; exit 1 }
    lassign $pt c t
    lappend J [list m2_$i {} [list m2 $netlist $c $t $s [dict get $d drv$s] [file join $out m2_$i.res] [file join $out m2_$i]]]
    # issue 22: the same runs at tt 27 C on the untouched R+C netlist (method 2 runs on the DC netlist)
    if {$pt eq {tt 27}} {
        lappend J [list m2ref {} [list m2 $netlist $c $t $s [dict get $d drv$s] [file join $out m2ref.res] [file join $out m2ref] 1]]
    }
    incr i
}
# standby leakage: one session per process corner, at vdd and each point's VRET (needs method 1's
# DRVs), and at spec vret at the CI points (the cross-check with make retention)
foreach c [spec::get corners] {
    set plan {}
    foreach t [spec::get temps] {
        set sup [list vdd [spec::get vdd] vret [sweep::vret [dict get $m1h [list $c $t]]]]
        if {$c in [spec::get ci_corners] && $t == [spec::get ci_temp]} { lappend sup spec [spec::get vret] }
        lappend plan $t $sup
    }
    lappend J [list leak_$c {} [list leak $netlist $c $plan [file join $out leak_$c.res] [file join $out leak_$c]]]
}
set failed [run_sched $script $J $jobs]
if {[llength $failed]} { foreach f $failed { puts stderr "sweep: job [lindex $f 0] failed:\n[lindex $f 1]" }; exit 1 }
set secs [expr {([clock milliseconds]-$t0)/1000.0}]
# ---- collect
set res [dict create gmin [ret::gmin] cell $cell netlist $netlist netlist_rel [string map [list $REPO/ {}] $netlist] netlist_cksum [lindex [exec cksum $netlist] 0]]
dict set res points [points]
dict set res params [dict create vtop [spec::get sweep_vtop] vbot [spec::get sweep_vbot] coarse [expr {[spec::get sweep_coarse_mv]/1000.0}] \
    fine [expr {[spec::get sweep_fine_mv]/1000.0}] nx [spec::get sweep_nx] hold [spec::get sweep_hold_s] settle_s [spec::get sweep_settle_s] \
    settle_uv [spec::get sweep_settle_uv] droop_fast [spec::get ret_droop_fast_s] droop_slow [spec::get ret_droop_slow_s] \
    bis_lo [spec::get sweep_bis_lo] bis_hi [spec::get sweep_bis_hi] bis_nstep [spec::get sweep_bis_nstep] agree_mv [spec::get ret_agree_mv] \
    profile_m2 [ret::profile_text] restore [ret::restore_text] restore_fast [spec::get ret_restore_fast_s]]
set nrun 0; set rt {}
foreach l [spec::get sweep_levels] {
    set r [readdict [file join $out m1_$l.res]]
    dict set res m1 $l [dict get $r results]
    incr nrun
}
set r [readdict [file join $out m1ref.res]]
foreach s {0 1} { dict set res m1ref drv$s [dict get $r results {tt 27} drv$s] }
incr nrun
lappend rt "method 1: [expr {[llength [spec::get sweep_levels]]}] sessions + 1 reference"
set nu 0
foreach l [spec::get sweep_levels] {
    set r [readdict [file join $out m1u_$l.res]]
    dict set res m1u $l [dict get $r results]
    incr nu [expr {2*[llength [points]]}]
}
incr nrun $nu; lappend rt "the uncut cell: $nu"
set nb 0
foreach l [spec::get sweep_levels] {
    foreach dr {fast slow rfast} {
        set r [readdict [file join $out bis_${l}_$dr.res]]
        dict set res bis ${l}_$dr $r
        incr nb [dict get $r runs]
    }
}
incr nrun $nb; lappend rt "tt 27 C bisections: $nb"
set r [readdict [file join $out verify.res]]
dict set res verify $r
set nv [llength [spec::get sweep_levels]]
incr nrun $nv; lappend rt "closed-loop check: $nv"
set i 0; set n2 0
foreach pt [points] {
    set r [readdict [file join $out m2_$i.res]]
    dict set res m2 $pt $r
    incr n2 [expr {[dict exists $r lose] ? 2 : 1}]
    incr i
}
incr nrun $n2; lappend rt "method-2 checks: $n2"
set r [readdict [file join $out m2ref.res]]
dict set res m2ref $r
set nr [expr {[dict exists $r lose] ? 2 : 1}]
incr nrun $nr; lappend rt "method-2 reference on the R+C netlist: $nr"
foreach c [spec::get corners] {
    set r [readdict [file join $out leak_$c.res]]
    foreach t [spec::get temps] { dict set res leak [list $c $t] [dict get $r $t] }
}
set nl [llength [spec::get corners]]
incr nrun $nl; lappend rt "leakage: $nl"
dict set res ngspice_runs $nrun
dict set res runs_text [join $rt {, }]
dict set res secs_total $secs
dict set res jobs $jobs
dict set res figures [sweep::figures $res]
write_outputs $res $out
set F [dict get $res figures]
puts "sweep: $cell, results in $out/results.tcl, report $out/sweep.md (make sweep_commit copies it to reports/), plot $out/drv.svg"
puts [format "sweep: worst %s mV (%s), imbalance tt -40/125 %s mV, tt 27 C any level/droop %s mV" [dict get $F worst] [dict get $F worst_at] [dict get $F imbalance_tt] [dict get $F tt27_any]]
puts "sweep: $nrun ngspice runs ([dict get $res runs_text]), [format %.0f $secs] s with JOBS=$jobs (information only)"
