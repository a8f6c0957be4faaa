# The gmin convergence judge (issue 14): every retention figure the project reports must be the same
# (within its resolution) when the solver's gmin (= abstol, ret::OPTS) is ten times lower. Sourced by
# tests/08_gmin.tcl and tests/12_damage_gmin.tcl, so the gate and its damage cases run the same code.
#  gmin::judge A B ?OVER?  -> {ok lines why figures}
#    A = the results at spec ret_gmin, B = the same benches rerun at ret_gmin / ret_gmin_check
#    (`make gmin_check`, RET_GMIN in the environment): dicts with the keys
#      sweep      build/sweep/results.tcl            (make sweep: method 1 both levels, 15 points;
#                 method 2 checks; tt 27 C bisections; closed-loop check; leakage per point)
#      canary     dict cell -> build/sweep/<cell>/results.tcl (method 1 hold level; order check)
#      retention  build/retention/run/results.tcl    (make retention: CI corners, both methods, leakage)
#      spread     build/spread/spread.tcl            (make spread: method 1 per sample, method-2 re-check)
# A reason ("why") reads "gmin: <bench> <what>, point <corner> <temp> C, [level L,] state S: <detail>"
# ("gmin: setting: ..." for the recorded gmin). Checks:
#   setting    A ran at spec ret_gmin, B at <= ret_gmin / ret_gmin_check (each results file records it)
#   drv        every DRV moves by at most its resolution: method 1 sweep_fine_mv (the sweeps, the canary,
#              the spread) or the bench's own fine step (make retention); a bisection (hi - lo) / 2^nstep;
#              a DRV found at one gmin only, or "kept down to the sweep's bottom" at one only, fails
#   verdict    every kept/lost verdict of method 2 (sweep checks at DRV +- ret_agree_mv, validity,
#              the canary's order runs, make retention's long-hold check, the closed-loop check) equal
#   leakage    every standby current (per point, supply and state) within ret_gmin_leak_rel, at the
#              same supply (a point's VRET moved by its DRV is named as such)
source [file join [file dirname [file normalize [info script]]] sweep_lib.tcl]
namespace eval gmin { variable EPS_MV 1e-6 }

proc gmin::_pt {pt} { return "[lindex $pt 0] [lindex $pt 1] C" }
# one DRV pair (V) with tolerance tol_mv; where: "<bench> <what>, point ..., state s"
proc gmin::_drv {where a b tol_mv ga gb lv wv mv} {
    variable EPS_MV
    upvar $lv L $wv W $mv M
    set na [ret::_num $a]; set nb [ret::_num $b]
    incr M(n)
    if {!$na && !$nb} return
    if {$na != $nb} {
        lappend W "gmin: $where: DRV [sweep::_mv $a] mV at gmin $ga, [sweep::_mv $b] mV at $gb (found at one gmin only)"
        return
    }
    set d [expr {abs($b - $a)*1000.0}]
    if {$d > $M(drv)} { set M(drv) $d; set M(drv_at) $where }
    if {$d > $tol_mv + $EPS_MV} {
        lappend W [format "gmin: %s: DRV %s mV at gmin %s, %s mV at %s (moved %.1f mV > %g mV resolution)" $where [sweep::_mv $a] $ga [sweep::_mv $b] $gb $d $tol_mv]
    }
}
proc gmin::_flag {where what a b ga gb wv mv} {
    upvar $wv W $mv M
    incr M(n)
    if {$a ne $b} { lappend W "gmin: $where: $what '$a' at gmin $ga, '$b' at $gb" }
}
proc gmin::_leak {where a b tol ga gb wv mv} {
    upvar $wv W $mv M
    incr M(n)
    if {![ret::_num $a] || ![ret::_num $b] || $a == 0} {
        lappend W "gmin: $where: current '$a' A at gmin $ga, '$b' A at $gb (not a number)"
        return
    }
    set r [expr {abs($b - $a)/abs($a)}]
    if {$r > $M(leak)} { set M(leak) $r; set M(leak_at) $where }
    if {$r > $tol * (1 + 1e-9)} {
        lappend W [format "gmin: %s: current %.4g A at gmin %s, %.4g A at %s (moved %.2f %% > %.2f %%)" $where $a $ga $b $gb [expr {$r*100}] [expr {$tol*100}]]
    }
}

# method 1 of make sweep (sweep::m1 records) at the given levels and points
proc gmin::_m1 {ra rb levels points fine ga gb lv wv mv} {
    upvar $lv L $wv W $mv M
    foreach l $levels {
        foreach pt $points {
            set da [sweep::m1 $ra $l $pt]; set db [sweep::m1 $rb $l $pt]
            foreach s {0 1} {
                set w "sweep method 1, point [_pt $pt], level $l, state $s"
                _drv $w [ret::_get $da drv$s] [ret::_get $db drv$s] $fine $ga $gb L W M
                _flag $w "kept down to the sweep's bottom" [ret::_get $da assumed$s] [ret::_get $db assumed$s] $ga $gb W M
            }
        }
    }
}
# the same check alone, for a results pair that holds only some points (the case c-drv-gmin):
# RA, RB = {gmin G m1 {LEVEL {POINT record ...}}} -> {ok lines why}
proc gmin::judge_m1 {ra rb levels points} {
    set L {}; set W {}
    array set M {n 0 drv 0.0 drv_at none leak 0.0 leak_at none}
    _m1 $ra $rb $levels $points [spec::get sweep_fine_mv] [ret::_get $ra gmin] [ret::_get $rb gmin] L W M
    lappend L [format "FIGURE gmin_drv_moved_max = %.1f mV (limit <= %g mV sweep_fine_mv; at %s)" $M(drv) [spec::get sweep_fine_mv] $M(drv_at)]
    return [dict create ok [expr {![llength $W]}] lines $L why $W]
}

proc gmin::judge {A B {over {}}} {
    variable EPS_MV
    foreach k {ret_gmin ret_gmin_check ret_gmin_leak_rel sweep_fine_mv sweep_levels} {
        set S($k) [expr {[dict exists $over $k] ? [dict get $over $k] : [spec::get $k]}]
    }
    set L {}; set W {}
    array set M {n 0 drv 0.0 drv_at none leak 0.0 leak_at none}
    set gref $S(ret_gmin); set glo [expr {$S(ret_gmin) / $S(ret_gmin_check)}]
    # ---- setting: what each results file says it ran with
    set parts {}
    foreach k {sweep retention spread} {
        if {![dict exists $A $k] || ![dict exists $B $k]} { lappend W "gmin: setting: $k results missing ([expr {[dict exists $A $k] ? "" : "at ret_gmin "}][expr {[dict exists $B $k] ? "" : "at the lower gmin"}])"; continue }
        lappend parts $k [dict get $A $k] [dict get $B $k]
    }
    set ca [ret::_get $A canary]; set cb [ret::_get $B canary]
    foreach c [lsort [dict keys $ca]] {
        if {![dict exists $cb $c]} { lappend W "gmin: setting: canary $c results missing at the lower gmin"; continue }
        lappend parts "canary $c" [dict get $ca $c] [dict get $cb $c]
    }
    foreach c [dict keys $cb] { if {![dict exists $ca $c]} { lappend W "gmin: setting: canary $c results missing at ret_gmin" } }
    set ga ""; set gb ""
    foreach {k ra rb} $parts {
        set a [ret::_get $ra gmin]; set b [ret::_get $rb gmin]
        if {![ret::_num $a] || abs($a - $gref) > 1e-6*$gref} { lappend W "gmin: setting: $k ran at gmin '$a', not spec ret_gmin $gref" }
        if {![ret::_num $b] || $b > $glo*(1 + 1e-6)} { lappend W "gmin: setting: $k check ran at gmin '$b', not <= ret_gmin / ret_gmin_check = [format %.6g $glo]" }
        if {$ga eq ""} { set ga $a; set gb $b }
    }
    set fine $S(sweep_fine_mv)
    # ---- make sweep
    if {[dict exists $A sweep] && [dict exists $B sweep]} {
        set ra [dict get $A sweep]; set rb [dict get $B sweep]
        _m1 $ra $rb $S(sweep_levels) [sweep::points] $fine $ga $gb L W M
        foreach s {0 1} {
            _drv "sweep method 1 on the untouched R+C netlist, point tt 27 C, level high, state $s" \
                [ret::_get $ra m1ref drv$s] [ret::_get $rb m1ref drv$s] $fine $ga $gb L W M
        }
        set p [ret::_get $ra params]
        set bstep [expr {([ret::_get $p bis_hi] - [ret::_get $p bis_lo]) / 2.0**[ret::_get $p bis_nstep] * 1000.0}]
        # every bisection the results hold (level_droop: fast, slow; rfast: fast droop and restore)
        set bk [lsort -unique [concat [dict keys [ret::_get $ra bis]] [dict keys [ret::_get $rb bis]]]]
        foreach k $bk {
            lassign [split $k _] l dr
            foreach s {0 1} {
                _drv "sweep bisection (method 2), point tt 27 C, level $l, droop $dr, state $s" \
                    [ret::_get $ra bis $k drv$s] [ret::_get $rb bis $k drv$s] $bstep $ga $gb L W M
            }
        }
        foreach l $S(sweep_levels) {
            foreach s {0 1} {
                _flag "sweep closed-loop check at vdd, level $l, state $s" kept [ret::_get $ra verify $l $s] [ret::_get $rb verify $l $s] $ga $gb W M
            }
        }
        foreach pt [sweep::points] {
            set ea [ret::_get $ra m2 $pt]; set eb [ret::_get $rb m2 $pt]
            set st [ret::_get $ea state]
            set w "sweep method 2, point [_pt $pt], level high, state $st"
            _flag $w "checked state" $st [ret::_get $eb state] $ga $gb W M
            _flag $w "kept at DRV + ret_agree_mv" [ret::_get $ea keep kept] [ret::_get $eb keep kept] $ga $gb W M
            _flag $w "kept at DRV - ret_agree_mv" [ret::_get $ea lose kept] [ret::_get $eb lose kept] $ga $gb W M
            _flag $w "valid (settled)" [ret::_get $ea valid] [ret::_get $eb valid] $ga $gb W M
            foreach lab {vdd vret spec} {
                set la [ret::_get $ra leak $pt $lab]; set lb [ret::_get $rb leak $pt $lab]
                if {$la eq "" && $lb eq ""} continue
                set wl "sweep leakage, point [_pt $pt], supply $lab"
                if {[ret::_get $la v] ne [ret::_get $lb v]} {
                    lappend W "gmin: $wl: supply [ret::_get $la v] V at gmin $ga, [ret::_get $lb v] V at $gb (the point's VRET moved)"
                    incr M(n)
                    continue
                }
                foreach s {0 1} {
                    _leak "$wl [ret::_get $la v] V, state $s" [ret::_get $la $s i_A] [ret::_get $lb $s i_A] $S(ret_gmin_leak_rel) $ga $gb W M
                    _flag "$wl [ret::_get $la v] V, state $s" "state kept" [ret::_get $la $s ok] [ret::_get $lb $s ok] $ga $gb W M
                }
            }
        }
    }
    # ---- the canaries: method 1 at the hold level, the order runs
    foreach c [lsort [dict keys $ca]] {
        if {![dict exists $cb $c]} continue
        set ra [dict get $ca $c]; set rb [dict get $cb $c]
        foreach pt [sweep::points] {
            foreach s {0 1} {
                set w "canary $c method 1, point [_pt $pt], level high, state $s"
                _drv $w [canary_drv $ra $pt $s] [canary_drv $rb $pt $s] $fine $ga $gb L W M
                _flag $w "kept down to the sweep's bottom" [ret::_get $ra m1 high $pt assumed$s] [ret::_get $rb m1 high $pt assumed$s] $ga $gb W M
            }
            foreach who {core canary} {
                set a [ret::_get $ra order $pt $who kept]; set b [ret::_get $rb order $pt $who kept]
                if {$a eq "" && $b eq ""} continue
                _flag "canary $c order run ($who), point [_pt $pt], state [ret::_get $ra state]" kept $a $b $ga $gb W M
            }
        }
    }
    # ---- make retention: CI corners
    if {[dict exists $A retention] && [dict exists $B retention]} {
        set ra [dict get $A retention]; set rb [dict get $B retention]
        set p [ret::_get $ra params]
        set f1 [expr {[ret::_get $p fine]*1000.0}]
        set b2 [expr {([ret::_get $p hi] - [ret::_get $p lo]) / 2.0**[ret::_get $p nstep] * 1000.0}]
        set t [ret::_get $ra temp]
        foreach c [ret::_get $ra corners] {
            # every method the results hold: m1 (DC, fine step), m2 and m2f (bisections: slow and fast restore)
            set ms [lsort -unique [concat [lsearch -all -inline -regexp [dict keys [ret::_get $ra $c]] {^m\d}] \
                                         [lsearch -all -inline -regexp [dict keys [ret::_get $rb $c]] {^m\d}]]]
            foreach s {0 1} {
                foreach m $ms {
                    _drv "retention method $m, point $c $t C, level high, state $s" [ret::_get $ra $c $m drv$s] [ret::_get $rb $c $m drv$s] \
                        [expr {$m eq "m1" ? $f1 : $b2}] $ga $gb L W M
                    if {$m eq "m1"} continue
                    _flag "retention method $m long hold, point $c $t C, state $s" kept [ret::_get $ra $c $m holdlong_kept$s] [ret::_get $rb $c $m holdlong_kept$s] $ga $gb W M
                }
                foreach k {i18_A iret_A} {
                    _leak "retention leakage $k, point $c $t C, state $s" [ret::_get $ra $c leak $s $k] [ret::_get $rb $c leak $s $k] $S(ret_gmin_leak_rel) $ga $gb W M
                }
            }
        }
    }
    # ---- make spread: every sample's DRVs, the method-2 re-check
    if {[dict exists $A spread] && [dict exists $B spread]} {
        set ra [dict get $A spread]; set rb [dict get $B spread]
        set t [ret::_get $ra temp]
        foreach sec [ret::_get $ra sections] {
            set sa [ret::_get $ra $sec samples]; set sb [ret::_get $rb $sec samples]
            if {[llength $sa] != [llength $sb] || ![llength $sa]} {
                lappend W "gmin: spread $sec: [llength $sa] samples at gmin $ga, [llength $sb] at $gb"
                continue
            }
            foreach x $sa y $sb {
                lassign $x sd pos a0 a1; lassign $y sdb posb b0 b1
                if {"$sd $pos" ne "$sdb $posb"} { lappend W "gmin: spread $sec: sample seed $sd $pos at gmin $ga against seed $sdb $posb at $gb (order differs)"; continue }
                foreach s {0 1} a [list $a0 $a1] b [list $b0 $b1] k {6 7} {
                    set w "spread $sec sample seed $sd $pos method 1, point $sec $t C, level high, state $s"
                    _drv $w $a $b $fine $ga $gb L W M
                    _flag $w "kept down to the sweep's bottom" [lindex $x $k] [lindex $y $k] $ga $gb W M
                }
            }
            set p [ret::_get $ra params]
            set r2 [expr {2.0*[ret::_get $p m2win] / 2.0**[ret::_get $p m2step] * 1000.0}]
            foreach x [ret::_get $ra $sec recheck] y [ret::_get $rb $sec recheck] {
                set w "spread $sec re-check seed [ret::_get $x seed] [ret::_get $x pos] ([ret::_get $x why]) method 2, point $sec $t C, level high, state [ret::_get $x state]"
                if {[list [ret::_get $x seed] [ret::_get $x pos] [ret::_get $x state]] ne [list [ret::_get $y seed] [ret::_get $y pos] [ret::_get $y state]]} {
                    lappend W "gmin: $w: re-checked sample differs at $gb (seed [ret::_get $y seed] [ret::_get $y pos] state [ret::_get $y state])"
                    incr M(n)
                    continue
                }
                _drv $w [ret::_get $x m2] [ret::_get $y m2] $r2 $ga $gb L W M
            }
        }
    }
    lappend L "FIGURE gmin_figures_compared = $M(n) count (every DRV, verdict and current of make sweep, the canaries, make retention, make spread; at gmin $ga and $gb)"
    lappend L [format "FIGURE gmin_drv_moved_max = %.1f mV (limit <= the figure's resolution: %g mV method 1; at %s)" $M(drv) $fine $M(drv_at)]
    lappend L [format "FIGURE gmin_leak_moved_max = %.3f %% (limit <= %.2f %% ret_gmin_leak_rel; at %s)" [expr {$M(leak)*100}] [expr {$S(ret_gmin_leak_rel)*100}] $M(leak_at)]
    return [dict create ok [expr {![llength $W]}] lines $L why $W figures [dict create compared $M(n) drv_max $M(drv) leak_max $M(leak)]]
}
# the results of one gmin for gmin::judge: SWEEP/results.tcl (make sweep), SWEEP/<canary>/results.tcl
# for each canary of spec canary_cells in ret_cells, RET (make retention), SPREAD (make spread)
proc gmin::results_at {sweep ret spread} {
    set r [dict create sweep [_readf $sweep/results.tcl] retention [_readf $ret] spread [_readf $spread]]
    foreach c [spec::get canary_cells] {
        if {$c in [spec::get ret_cells]} { dict set r canary $c [_readf $sweep/$c/results.tcl] }
    }
    return $r
}
proc gmin::_readf {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
# a canary's method-1 DRV (the canary's results have the same layout as the core's hold level)
proc gmin::canary_drv {res pt s} { return [ret::_get $res m1 high $pt drv$s] }
