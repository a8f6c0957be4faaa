# Damage cases for gate 08 (retention). A case counts as caught only when the judge fails FOR THE
# REASON the case names (its "why" text: check, corner, method, state); every other reason the judge
# gives must be one the case allows (a cascade, e.g. no vret rule without a DRV). A judge that throws
# is a TEST ERROR, never "caught". The judge is the gate's own (scripts/ret_lib.tcl).
#
# A. ret::judge_results (the whole gate 08) on damaged copies of the REAL results dict
#    (build/retention/run/results.tcl, `make retention`), one defect each, just past the limit (must
#    FAIL) and just inside (must PASS); the undamaged copy must PASS:
#    imb_<c>_<m>_<d1gt|d0gt>_<over|under>  |DRV1-DRV0| = ret_balance_mv +/- 0.5 mV, either sign, per
#        corner and method (the other method follows at half the imbalance and the corner is shifted so
#        that its worst DRV stays put: agreement and the vret rule are untouched)
#    agr_<c>_<s>_<m2hi|m2lo>_<over|under>  m2 DRV = m1 DRV +/- (ret_agree_mv +/- 0.5 mV), each state
#    vret_rule_*   every DRV shifted so that the worst is just above a rounding step (rule: vret + 50:
#        FAIL), exactly at it (PASS), at the step below (rule: vret - 50: FAIL), just above it (PASS);
#        spec vret (with the bench's) at +/-0.5 mV and +/-50 mV of the rule (FAIL)
#    hold_*        long hold lost in each corner/state, not run (FAIL); holdlong_dv ret_res_mv + 0.5 mV
#        (FAIL) / ret_res_mv (PASS), -0.5 mV (FAIL) / 0 (PASS); holdlong = hold (FAIL) / + 0.5 s (PASS)
#    res_*         each method's resolution ret_res_mv + 0.5 mV (FAIL) / ret_res_mv (PASS); the bracket
#        (lowest kept - highest lost) of each corner/method/state likewise
#    corners_*     corner set empty, one missing, listed without results, results not listed, one
#        extra, repeated (FAIL); equal, reordered (PASS); temp ci_temp +/- 1 (FAIL)
#    found_*, range_*  a DRV not found (each corner/method/state); m1 no failure down to vbot; m2
#        failure only at lo (assumed); vtop/hi at the worst DRV (FAIL) / 0.5 mV above (PASS); vbot /
#        lo at the lowest failure (FAIL for vbot + 0.5 mV and lo) / (PASS for vbot, lo - 0.5 mV)
#    leak_*        state lost at vret, leakage 0 / negative (FAIL), 1e-30 A (PASS), no leakage result,
#        bench at spec vret + 0.5 mV (FAIL); the DC continuation: a point off the stored state in each
#        corner/state or the count missing (FAIL), 0 (PASS); step ret_leak_step_mv + 0.5 mV or 0 (FAIL),
#        at the limit (PASS); ended at vret +/- 0.5 mV or started at vdd - 0.5 mV (FAIL), at vdd (PASS);
#        merged resistors drop ret_leak_rdrop_uv + 0.5 uV or unknown (FAIL), at the limit (PASS)
# B. ret::judge (DRVs only) on made-up figures: |DRV1-DRV0| ret_balance_mv +/- 0.5 mV, methods
#    apart by ret_agree_mv + 0.5 mV, a DRV not found, corner set empty / missing / extra
# C. method 2's verdict (ret::m2_judge, no simulation):
#   m2_flip_*        a step whose Q reads the stored
#                    value after the restore but whose storage nodes had crossed at the end of the hold
#                    (N1 > N2 for hold-0, N1 < N2 for hold-1) must count as LOST, and the old Q-only
#                    criterion must have passed it (else the case shows nothing). Records of ss_mm sample
#                    1209461a (build/spread_ss, hold-0, Q = 0 = the cell's power-up preference), fed as a
#                    step record (ret::step_kept) and as ngspice log lines (ret::tran_parse, tran_run's path)
#   m2_flip_drv      the same sample's seven steps (45..13 mV): lowest kept supply by the Q-only criterion
#                    13 mV (16 mV from method 1's 29 mV, over ret_agree_mv), by the new one 29 mV  must agree
#   m2_q_wrong       nodes still on the stored side but Q read wrong (tt/ss gate record)      must be LOST
#   m2_both_right    nodes on the stored side and Q right                                    must be KEPT
#   m2_noise_floor   nodes on the stored side by 1e-16 V only (a 0 V hold), Q right         must be LOST
#                    (ret::NODE_RES: a difference below 1 uV is not resolved by the solver)
#   m2_no_nodes      a log without the hold-node line must be an error, not a verdict
# D. unbalanced    a copy of the netlist with I1 P 0.42 um / N 1.00 um (ad/as/pd/ps scaled with w),
#                  simulated by method 1 (loop-cut sweep, every CI corner, one ngspice session);
#                  the judge must fail on imbalance                                      must FAIL
#                  (method 2 is not re-run here for run time: its figures are set to method 1's)
# A (issue 17) also: m2f (the fast restore) missing at a corner, run with another restore (x2, +0.1 %,
#    none: FAIL; the spec's: PASS), its long hold lost / not run, its range, its bracket
# E. each retention case of spec ret_restore_cases (c-drv-restore): ret_case::judge on damaged copies of the
#    real run: a row reading the other way (100 mV / 1 us read "kept"), just past / just inside half
#    the supply, state not written, row missing / twice / not the README's, stimulus or netlist changed
# Run: tclsh tests/12_damage_retention.tcl   (netlist: RET_NETLIST or the extracted one)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/ret_lib.tcl
source $::REPO/scripts/ret_case.tcl
set bal [spec::get ret_balance_mv]; set agr [spec::get ret_agree_mv]; set rmv [spec::get ret_res_mv]
set corners [spec::get ci_corners]

proc jcase {name judge data want {pat ""} {also {}}} { judge_case $name $judge $data $want $pat $also }

# ==== A. the whole gate on damaged copies of the real results
make_target retention
set f [open $::REPO/build/retention/run/results.tcl]; set REAL [read $f]; close $f
set J {ret::judge_results}
# DRV (mV) of corner c, method m, state s
proc dmv {res c m s} { return [expr {[dict get $res $c $m drv$s]*1000.0}] }
# set a DRV (mV); its highest lost supply moves with it (the bracket is kept)
proc setdrv {resv c m s mv} {
    upvar $resv R
    set v [dict get $R $c $m drv$s]; set f [dict get $R $c $m fail$s]
    set nv [expr {$mv/1000.0}]
    dict set R $c $m drv$s $nv
    dict set R $c $m fail$s [expr {$nv - ($v - $f)}]
}
# the methods of a corner: m1, m2 (slow restore) and m2f (fast restore, issue 17); the vret rule's:
# m1, m2 and m2f (vret must guard the fast restore too)
set METHODS {m1 m2 m2f}
proc cmax {res c} {
    set x ""
    foreach m $::METHODS { foreach s {0 1} { set v [dmv $res $c $m $s]; if {$x eq "" || $v > $x} { set x $v } } }
    return $x
}
# shift every DRV (and failure) of a corner by d mV
proc shiftc {resv c d} {
    upvar $resv R
    foreach m $::METHODS { foreach s {0 1} { setdrv R $c $m $s [expr {[dmv $R $c $m $s] + $d}] } }
}
# keep corner c's worst DRV where it was (vret rule untouched by a case about something else)
proc keepmax {resv c mx} { upvar $resv R; shiftc R $c [expr {$mx - [cmax $R $c]}] }
proc other {m} { return [expr {$m eq "m1" ? "m2" : "m1"}] }

jcase real_undamaged $J $REAL PASS

# ---- imbalance, both signs, each corner and method, just over / just under
foreach c $corners {
    foreach m {m1 m2} {
        foreach {sg sname} {1 d1gt -1 d0gt} {
            foreach {T tn want} [list [expr {$bal + 0.5}] over FAIL [expr {$bal - 0.5}] under PASS] {
                set R $REAL
                set mx [cmax $R $c]
                set o [other $m]
                set mu [expr {([dmv $R $c $m 0] + [dmv $R $c $m 1])/2.0}]
                set mo [expr {([dmv $R $c $o 0] + [dmv $R $c $o 1])/2.0}]
                setdrv R $c $m 0 [expr {$mu - $sg*$T/2.0}]; setdrv R $c $m 1 [expr {$mu + $sg*$T/2.0}]
                setdrv R $c $o 0 [expr {$mo - $sg*$T/4.0}]; setdrv R $c $o 1 [expr {$mo + $sg*$T/4.0}]
                keepmax R $c $mx
                set side [expr {$sg > 0 ? "DRV1 above DRV0" : "DRV0 above DRV1"}]
                jcase imb_${c}_${m}_${sname}_$tn $J $R $want "imbalance: corner $c, method $m, state DRV1-DRV0: * ($side)"
            }
        }
    }
}
# ---- agreement, m2 above and below m1, each corner and state, just over / just under
foreach c $corners {
    foreach s {0 1} {
        foreach {dir dn} {1 m2hi -1 m2lo} {
            foreach {A tn want} [list [expr {$agr + 0.5}] over FAIL [expr {$agr - 0.5}] under PASS] {
                set R $REAL
                set mx [cmax $R $c]
                setdrv R $c m2 $s [expr {[dmv $R $c m1 $s] + $dir*$A}]
                keepmax R $c $mx
                set side [expr {$dir > 0 ? "m2 above m1" : "m2 below m1"}]
                jcase agr_${c}_${s}_${dn}_$tn $J $R $want "agreement: corner $c, method m1 vs m2, state $s: * ($side)"
            }
        }
    }
}
# ---- the vret rule: every DRV shifted so that the worst lands where the case needs it
set vret_mv [expr {[spec::get vret]*1000.0}]
set step_hi [expr {$vret_mv - [spec::get vret_guard_mv]}]          ;# worst above this: rule = vret + round
set step_lo [expr {$step_hi - [spec::get vret_round_mv]}]          ;# worst at or below: rule = vret - round
set w0 ""; foreach c $corners { set x [cmax $REAL $c]; if {$w0 eq "" || $x > $w0} { set w0 $x } }
proc shiftall {res d} { foreach c [spec::get ci_corners] { shiftc res $c $d }; return $res }
jcase vret_rule_worst_above_step $J [shiftall $REAL [expr {$step_hi + 0.5 - $w0}]] FAIL "vret: corner all, method all, state all: * too low for the rule's*"
jcase vret_rule_worst_at_step    $J [shiftall $REAL [expr {$step_hi - $w0}]] PASS
jcase vret_rule_worst_at_lower   $J [shiftall $REAL [expr {$step_lo - $w0}]] FAIL "vret: corner all, method all, state all: * too high for the rule's*"
jcase vret_rule_worst_above_lower $J [shiftall $REAL [expr {$step_lo + 0.5 - $w0}]] PASS
# spec vret itself off the rule (the leakage bench ran at the same vret: only the rule is at stake)
proc judge_over {over res} { return [ret::judge_results $res $over] }
foreach {dv dn pat} [list 0.5 hi05 "too high for" -0.5 lo05 "too low for" [spec::get vret_round_mv] hi_step "too high for" \
                         [expr {-[spec::get vret_round_mv]}] lo_step "too low for"] {
    set v [expr {($vret_mv + $dv)/1000.0}]
    set R [dict replace $REAL vret $v]
    foreach c $corners { foreach s {0 1} { dict set R $c leak $s vret_V $v } }
    jcase vret_spec_$dn [list judge_over [dict create vret $v]] $R FAIL \
        "vret: corner all, method all, state all: * $pat the rule's*"
}
# ---- hold-time convergence
set PR [dict get $REAL params]
foreach c $corners {
    foreach s {0 1} {
        jcase hold_lost_${c}_$s $J [dict replace $REAL $c [dict replace [dict get $REAL $c] m2 [dict replace [dict get $REAL $c m2] holdlong_kept$s 0]]] FAIL \
            "holdlong: corner $c, method m2, state $s: * lost the state*"
    }
}
set R $REAL; dict unset R [lindex $corners 0] m2 holdlong_kept1
jcase hold_not_run_[lindex $corners 0]_1 $J $R FAIL "holdlong: corner [lindex $corners 0], method m2, state 1: long hold not run"
# the same for the fast restore's long hold
foreach c $corners {
    foreach s {0 1} {
        set R $REAL; dict set R $c m2f holdlong_kept$s 0
        jcase hold_lost_m2f_${c}_$s $J $R FAIL "holdlong: corner $c, method m2f, state $s: * lost the state*"
    }
}
set R $REAL; dict unset R [lindex $corners end] m2f holdlong_kept0
jcase hold_not_run_m2f_[lindex $corners end]_0 $J $R FAIL "holdlong: corner [lindex $corners end], method m2f, state 0: long hold not run"
proc withp {res args} { set P [dict get $res params]; foreach {k v} $args { dict set P $k $v }; return [dict replace $res params $P] }
jcase hold_dv_over     $J [withp $REAL holdlong_dv [expr {($rmv + 0.5)/1000.0}]] FAIL "holdlong_dv: corner all, method m2, state all:*"
jcase hold_dv_at_limit $J [withp $REAL holdlong_dv [expr {$rmv/1000.0}]] PASS
jcase hold_dv_below0   $J [withp $REAL holdlong_dv -0.0005] FAIL "holdlong_dv: corner all, method m2, state all:*"
jcase hold_dv_zero     $J [withp $REAL holdlong_dv 0.0] PASS
jcase hold_len_equal   $J [withp $REAL holdlong [dict get $PR hold]] FAIL "holdlong_len: corner all, method m2, state all:*"
jcase hold_len_longer  $J [withp $REAL holdlong [expr {[dict get $PR hold] + 0.5}]] PASS
# ---- resolution of each method (parameters) and the bracket each search reached
jcase res_m1_over     $J [withp $REAL fine [expr {($rmv + 0.5)/1000.0}]] FAIL "resolution: corner all, method m1, state all:*"
jcase res_m1_at_limit $J [withp $REAL fine [expr {$rmv/1000.0}]] PASS
set n2 [expr {pow(2,[dict get $PR nstep])}]
jcase res_m2_over     $J [withp $REAL hi [expr {[dict get $PR lo] + ($rmv + 0.5)/1000.0*$n2}]] FAIL "resolution: corner all, method m2, state all:*"
jcase res_m2_at_limit $J [withp $REAL hi [expr {[dict get $PR lo] + $rmv/1000.0*$n2}]] PASS
foreach c $corners {
    foreach m $METHODS {
        foreach s {0 1} {
            foreach {x tn want} [list [expr {$rmv + 0.5}] over FAIL $rmv at_limit PASS] {
                set R $REAL
                dict set R $c $m fail$s [expr {[dict get $R $c $m drv$s] - $x/1000.0}]
                jcase bracket_${c}_${m}_${s}_$tn $J $R $want "bracket: corner $c, method $m, state $s:*"
            }
        }
    }
}
# ---- corner set and temperature
set R $REAL; foreach c $corners { dict unset R $c }; dict set R corners {}
jcase corners_empty $J $R FAIL "corners: corner all, method all, state all:*" {{vret: *}}
foreach c $corners {
    set R $REAL; dict unset R $c; dict set R corners [lsearch -all -inline -not -exact $corners $c]
    jcase corners_missing_$c $J $R FAIL "corners: corner all, method all, state all:*" {{vret: *}}
}
set last [lindex $corners end]
set R $REAL; dict unset R $last
jcase corners_listed_no_results $J $R FAIL "corners: corner all, method all, state all:*" {{vret: *}}
set R $REAL; dict set R corners [lrange $corners 0 end-1]
jcase corners_results_not_listed $J $R FAIL "corners: corner all, method all, state all:*"
# a corner of the spec that is not a CI corner (spec corners minus ci_corners), with results
set xc [lindex [lmap c [spec::get corners] {expr {$c in $corners ? [continue] : $c}}] 0]
set R $REAL; dict set R $xc [dict get $REAL [lindex $corners 0]]; dict set R corners [concat $corners $xc]
jcase corners_extra_$xc $J $R FAIL "corners: corner all, method all, state all:*"
set R $REAL; dict set R corners [concat $corners $last]
jcase corners_repeated $J $R FAIL "corners: corner all, method all, state all:*"
jcase corners_equal $J $REAL PASS
jcase corners_reordered $J [dict replace $REAL corners [lreverse $corners]] PASS
set t [spec::get ci_temp]
jcase temp_plus1  $J [dict replace $REAL temp [expr {$t + 1}]] FAIL "temp: corner all, method all, state all:*"
jcase temp_minus1 $J [dict replace $REAL temp [expr {$t - 1}]] FAIL "temp: corner all, method all, state all:*"
# ---- every DRV found and inside its search range
foreach c $corners {
    foreach m $METHODS {
        foreach s {0 1} {
            set R $REAL; dict set R $c $m drv$s ""
            jcase found_${c}_${m}_$s $J $R FAIL "found: corner $c, method $m, state $s:*" {{vret: *}}
        }
    }
}
set c0 [lindex $corners 0]
set R $REAL; dict set R $c0 m1 fail0 ""
jcase range_m1_no_failure $J $R FAIL "range: corner $c0, method m1, state 0: no failing supply*"
set R $REAL; dict set R $c0 m2 fail0 [dict get $PR lo]
jcase range_m2_failure_only_assumed $J $R FAIL "range: corner $c0, method m2, state 0: *not above lo*"
# the fast restore's range: no failure above lo (only assumed lost)
set R $REAL; dict set R $c0 m2f fail1 [dict get $PR lo]
jcase range_m2f_failure_only_assumed $J $R FAIL "range: corner $c0, method m2f, state 1: *not above lo*"
# top and bottom of each method's range moved onto the DRVs / failures (and 0.5 mV clear of them);
# m2 and m2f share their bisection's lo and hi
foreach {m ms} {m1 m1 m2 {m2 m2f}} {
    set top [expr {$m eq "m1" ? "vtop" : "hi"}]; set bot [expr {$m eq "m1" ? "vbot" : "lo"}]
    set vmax ""; set wc ""; set fmin ""; set fc ""
    foreach c $corners {
        foreach mm $ms {
            foreach s {0 1} {
                set v [dict get $REAL $c $mm drv$s]; set f [dict get $REAL $c $mm fail$s]
                if {$vmax eq "" || $v > $vmax} { set vmax $v; set wc "$c, method $mm" }
                if {$fmin eq "" || $f < $fmin} { set fmin $f; set fc "$c, method $mm" }
            }
        }
    }
    jcase range_${m}_${top}_at_drv   $J [withp $REAL $top $vmax] FAIL "range: corner $wc, state *: *not below $top*"
    jcase range_${m}_${top}_above    $J [withp $REAL $top [expr {$vmax + 0.0005}]] PASS
    if {$m eq "m1"} {
        jcase range_m1_vbot_above_fail $J [withp $REAL vbot [expr {$fmin + 0.0005}]] FAIL "range: corner $fc, state *: *below vbot*"
        jcase range_m1_vbot_at_fail    $J [withp $REAL vbot $fmin] PASS
    } else {
        jcase range_m2_lo_at_fail      $J [withp $REAL lo $fmin] FAIL "range: corner $fc, state *: *not above lo*"
        jcase range_m2_lo_below_fail   $J [withp $REAL lo [expr {$fmin - 0.0005}]] PASS
    }
}
# ---- the fast restore (issue 17): missing at a corner; run with another restore than the spec's
foreach c $corners {
    set R $REAL; dict unset R $c m2f
    jcase m2f_missing_$c $J $R FAIL "found: corner $c, method m2f, state ?: DRV? not found*" \
        [list "restore: corner $c, method m2f, *" "holdlong: corner $c, method m2f, *" "vret: *"]
}
set rf [spec::get ret_restore_fast_s]
foreach {x tn want} [list [expr {$rf*2}] x2 FAIL [expr {$rf*1.001}] over_0.1pct FAIL "" none FAIL $rf at PASS] {
    set R $REAL; dict set R $c0 m2f restore_s $x
    jcase m2f_restore_$tn $J $R $want "restore: corner $c0, method m2f, state all: *"
}

# ---- leakage bench
foreach c $corners {
    foreach s {0 1} {
        set R $REAL; dict set R $c leak $s state_ok 0
        jcase leak_state_lost_${c}_$s $J $R FAIL "leakage: corner $c, method all, state $s: state not held*"
    }
}
set R $REAL; dict set R $c0 leak 0 iret_A 0.0
jcase leak_vret_zero $J $R FAIL "leakage: corner $c0, method all, state 0: leakage at vret*"
set R $REAL; dict set R $c0 leak 0 iret_A 1e-30
jcase leak_vret_tiny_positive $J $R PASS
set R $REAL; dict set R $last leak 1 i18_A -1e-15
jcase leak_1v80_negative $J $R FAIL "leakage: corner $last, method all, state 1: leakage at 1.8 V*"
set R $REAL; dict unset R $last leak
jcase leak_missing_$last $J $R FAIL "leakage: corner $last, method all, state *: no leakage result"
jcase leak_bench_vret_off_05mV $J [dict replace $REAL vret [expr {[spec::get vret] + 0.0005}]] FAIL "leakage: corner all, method all, state all: leakage bench at vret*"
# the leakage bench's DC continuation (vdd -> vret): a point off the stored state (a jump), its
# ends, its step (limit ret_leak_step_mv), the drop of the resistors it merged (ret_leak_rdrop_uv)
foreach c $corners {
    foreach s {0 1} {
        set R $REAL; dict set R $c leak $s off 1
        jcase leak_jump_${c}_$s $J $R FAIL "leakage: corner $c, method all, state $s: continuation: '1' of*"
    }
}
set R $REAL; dict unset R $c0 leak 0 off
jcase leak_off_missing $J $R FAIL "leakage: corner $c0, method all, state 0: continuation: '' of*"
set R $REAL; dict set R $c0 leak 0 off 0
jcase leak_off_zero $J $R PASS
set lstep [spec::get ret_leak_step_mv]; set ldrop [spec::get ret_leak_rdrop_uv]
foreach {x tn want} [list [expr {$lstep + 0.5}] over FAIL $lstep at_limit PASS 0.0 zero FAIL] {
    set R $REAL; dict set R $last leak 1 step_V [expr {$x/1000.0}]
    jcase leak_step_$tn $J $R $want "leakage: corner $last, method all, state 1: continuation step*"
}
foreach {k dv tn want} [list vret_V 0.0005 vret_hi FAIL vret_V -0.0005 vret_lo FAIL v18_V -0.0005 vdd_lo FAIL v18_V 0.0 vdd_at PASS] {
    set R $REAL; dict set R $c0 leak 1 $k [expr {[dict get $REAL $c0 leak 1 $k] + $dv}]
    jcase leak_ends_$tn $J $R $want "leakage: corner $c0, method all, state 1: continuation from*"
}
foreach {du tn want} [list [expr {$ldrop + 0.5}] over FAIL $ldrop at_limit PASS] {
    set R $REAL
    set i18 [dict get $REAL $c0 leak 0 i18_A]
    dict set R $c0 leak 0 rsum_ohm [expr {$du*1e-6/$i18}]
    jcase leak_rdrop_$tn $J $R $want "leakage: corner $c0, method all, state 0: merged resistors drop*"
}
set R $REAL; dict unset R $c0 leak 0 rsum_ohm
jcase leak_rdrop_missing $J $R FAIL "leakage: corner $c0, method all, state 0: merged resistance*"

# ==== B. the DRV-only judge (ret::judge) on made-up figures
proc figs_from {spec} {
    # spec: corner -> {m1d0 m1d1 m2d0 m2d1} in mV
    set figs [dict create]
    dict for {c v} $spec {
        lassign $v a b x y
        foreach m {m1 m2} p [list [list $a $b] [list $x $y]] {
            lassign $p d0 d1
            dict set figs $c $m drv0 [expr {$d0 eq "" ? "" : $d0/1000.0}]
            dict set figs $c $m drv1 [expr {$d1 eq "" ? "" : $d1/1000.0}]
        }
    }
    return $figs
}
set base [dict create]
foreach c $corners { dict set base $c {120.0 120.0 120.0 120.0} }
foreach c $corners {
    set o [expr {120.0 + $bal + 0.5}]; set u [expr {120.0 + $bal - 0.5}]
    jcase bal_over_$c   ret::judge [figs_from [dict replace $base $c [list 120.0 $o 120.0 $o]]] FAIL "imbalance: corner $c, method m?, state DRV1-DRV0:*"
    jcase bal_under_$c  ret::judge [figs_from [dict replace $base $c [list 120.0 $u 120.0 $u]]] PASS
    jcase agree_over_$c ret::judge [figs_from [dict replace $base $c [list 120.0 120.0 [expr {120.0 + $agr + 0.5}] 120.0]]] FAIL "agreement: corner $c, method m1 vs m2, state 0:*"
    jcase missing_$c    ret::judge [figs_from [dict replace $base $c [list 120.0 {} 120.0 120.0]]] FAIL "found: corner $c, method m1, state 1:*"
}
jcase judge_empty ret::judge [dict create] FAIL "corners: corner all, method all, state all:*"
jcase judge_missing_corner ret::judge [figs_from [dict remove $base $last]] FAIL "corners: corner all, method all, state all:*"
jcase judge_extra_corner ret::judge [figs_from [dict replace $base $xc {120.0 120.0 120.0 120.0}]] FAIL "corners: corner all, method all, state all:*"
jcase judge_base ret::judge [figs_from $base] PASS

# ==== C.
# ---- method 2 verdict: storage nodes at the end of the hold AND Q after the restore
proc m2case {name s rec want} {
    # rec: {V kept(as recorded by the old run) n1 n2 q}; want: kept 0|1 under the new criterion
    lassign [ret::m2_judge $s [lindex $rec 4] [lindex $rec 2] [lindex $rec 3]] kept nodes_ok q_ok
    set sk [ret::step_kept $s $rec]
    puts "case $name (hold-$s, [lindex $rec 0] V, N1 [lindex $rec 2] N2 [lindex $rec 3] Q [lindex $rec 4]): kept $kept (nodes $nodes_ok, Q $q_ok)"
    set ok [expr {$kept == $want && $sk == $want}]
    figure damage_$name [expr {$ok ? 1 : 0}] bool "= 1 (must be [expr {$want ? "kept" : "lost"}])"
    check $ok "$name: method 2 verdict [expr {$kept ? "kept" : "lost"}], must be [expr {$want ? "kept" : "lost"}]"
    return $q_ok
}
# ss_mm sample 1209461a, hold-0, 10 s hold (build/spread_ss/ss_mm/m2_s1209461a/m2_0_*.log): Q read 0
# at every step, the nodes crossed from 28 mV down (21 mV: N1 9.518 mV > N2 9.426 mV)
set flip0 {0.02100 1 0.00951825 0.00942591 -2.89563E-08}
set qold [m2case m2_flip_hold0 0 $flip0 0]
figure damage_m2_flip_hold0_old_q_only $qold bool "= 1 (the Q-only criterion passed it: the case matters)"
check $qold "m2_flip_hold0: the old Q-only criterion would have counted it kept"
# the mirror for hold-1: Q reads 1 after the restore, N1 < N2 at the end of the hold
set flip1 {0.02100 1 0.00942591 0.00951825 1.8}
set qold [m2case m2_flip_hold1 1 $flip1 0]
check $qold "m2_flip_hold1: the old Q-only criterion would have counted it kept"
# tran_run's path: the same values as ngspice log lines
set r [ret::tran_parse "QEND 0 -2.89563E-08\nHOLDNODES 0 0.00951825 0.00942591\nQEND 1 1.8\nHOLDNODES 1 0.00942591 0.00951825\n" {0 1} synthetic]
set ok [expr {![dict get $r 0 kept] && ![dict get $r 1 kept] && [dict get $r 0 q_ok] && [dict get $r 1 q_ok]}]
figure damage_m2_flip_log [expr {$ok ? 1 : 0}] bool "= 1 (log with Q right, nodes crossed: both states lost)"
check $ok "m2_flip_log: tran_parse counts Q-right / nodes-crossed as lost ([dict get $r 0 kept] [dict get $r 1 kept])"
# the whole bisection of that sample: lowest kept supply, old vs new criterion, against method 1 (29 mV)
set steps {{0.04500 1 0.018978 0.0197753 2.0268E-08} {0.02900 1 0.0129153 0.0129198 -3.7059E-08}
           {0.02100 1 0.00951825 0.00942591 -2.89563E-08} {0.01700 1 0.0077605 0.00765891 2.1617E-08}
           {0.01500 1 0.00686961 0.00677015 2.1648E-08} {0.01400 1 0.0064221 0.00632445 2.42769E-08}
           {0.01300 1 0.00597216 0.00587813 -2.76866E-08}}
set m1drv 0.029
set lold ""; set lnew ""
foreach st $steps {
    set v [lindex $st 0]
    if {[lindex [ret::m2_judge 0 [lindex $st 4] [lindex $st 2] [lindex $st 3]] 2] && ($lold eq "" || $v < $lold)} { set lold $v }
    if {[ret::step_kept 0 $st] && ($lnew eq "" || $v < $lnew)} { set lnew $v }
}
set dold [expr {abs($lold - $m1drv)*1000}]; set dnew [expr {abs($lnew - $m1drv)*1000}]
puts [format "case m2_flip_drv: lowest kept Q-only %.1f mV (|m1-m2| %.1f), Q and nodes %.1f mV (|m1-m2| %.1f); method 1 %.1f mV" \
          [expr {$lold*1000}] $dold [expr {$lnew*1000}] $dnew [expr {$m1drv*1000}]]
figure damage_m2_flip_drv_old [format %.1f $dold] mV "> $agr (the Q-only criterion disagreed with method 1)"
figure damage_m2_flip_drv_new [format %.1f $dnew] mV "<= $agr"
check [expr {$dold > $agr && $dnew <= $agr}] "m2_flip_drv: new criterion agrees with method 1 ([format %.1f $dnew] mV), Q-only did not ([format %.1f $dold] mV)"
# nodes still on the stored side, Q read wrong (ss hold-0 at 145.31 mV of the gate run): lost
m2case m2_q_wrong 0 {0.14531 0 0.0496613 0.0576314 1.8} 0
# both right (tt hold-1 at 98.44 mV of the gate run): kept
m2case m2_both_right 1 {0.09844 1 0.058921 0.00912929 1.8} 1
# a 0 V hold (tt_mm sample 2466209b hold-1 reads Q = 1, its power-up preference): nodes 1e-16 V apart
m2case m2_noise_floor 1 {0.00000 1 -3.52973E-17 -4.63115E-17 1.8} 0
# no hold-node line: an error, never a verdict
set rc [catch {ret::tran_parse "QEND 0 -2.89563E-08\n" {0} synthetic} e]
figure damage_m2_no_nodes $rc bool "= 1 (missing hold nodes must be an error)"
check $rc "m2_no_nodes: a log without HOLDNODES is an error ($e)"
# ==== E. the retention cases taken from elsewhere (spec ret_restore_cases; issue 17): ret_case::judge (the
# gate's own) on damaged copies of the real run (build/retention/case/<case>/results.tcl). For each
# case: undamaged PASS; each row's reading moved to the other side (a lost row reading "kept", e.g.
# c-drv-restore's 100 mV / 1 us, and a kept row reading "lost") FAIL; each row's reading just past
# half the supply from the README's value (FAIL) and just inside (PASS); a row whose state was not
# written (Q before the droop on the other side) FAIL; a row missing, run twice, or not the README's
# (FAIL); the stimulus changed (a T_RESTORE, the hold) or another netlist (FAIL).
make_target retention_case
proc cjudge {casefile res} { return [ret_case::judge $res $casefile] }
foreach k [spec::get ret_restore_cases] {
    set cf $::REPO/tests/fixtures/$k/README.md
    set f [open $::REPO/build/retention/case/$k/results.tcl]; set CR [read $f]; close $f
    set CJ [list cjudge $cf]
    set vdd [dict get [ret_case::parse $cf] stim vdd]; set half [expr {$vdd/2.0}]
    set st [dict get [ret_case::parse $cf] stim state]
    jcase case_${k}_undamaged $CJ $CR PASS
    set rows [dict get $CR rows]
    set i 0
    foreach r $rows {
        lassign [dict get $r row] vh tr qe lab
        set tag [string map {{ } {} / _} $lab]
        set other [expr {abs($qe) < $half ? $vdd : 0.0}]
        set toward [expr {$other > $qe ? 1 : -1}]
        set meaning [expr {abs($qe - ($st ? $vdd : 0.0)) < $half ? "kept" : "lost"}]
        set R $CR; lset rows $i [dict replace $r q_read $other]; dict set R rows $rows; set rows [dict get $CR rows]
        jcase case_${k}_${tag}_reads_[expr {$meaning eq "kept" ? "lost" : "kept"}] $CJ $R FAIL "reading: row $lab: *the README gives*"
        foreach {dq tn want} [list 0.001 just_past FAIL -0.001 just_inside PASS] {
            set R $CR; lset rows $i [dict replace $r q_read [expr {$qe + $toward*($half + $dq)}]]; dict set R rows $rows; set rows [dict get $CR rows]
            jcase case_${k}_${tag}_read_$tn $CJ $R $want "reading: row $lab: *"
        }
        set R $CR; lset rows $i [dict replace $r q_written [expr {$st ? 0.0 : $vdd}]]; dict set R rows $rows; set rows [dict get $CR rows]
        jcase case_${k}_${tag}_not_written $CJ $R FAIL "written: row $lab: *not written*"
        set R $CR; dict set R rows [lreplace $rows $i $i]
        jcase case_${k}_${tag}_missing $CJ $R FAIL "rows: row $lab: run 0 times*"
        set R $CR; dict set R rows [linsert $rows $i $r]
        jcase case_${k}_${tag}_twice $CJ $R FAIL "rows: row $lab: run 2 times*"
        incr i
    }
    # a row that is not the README's (its T_RESTORE 1 ms longer)
    set r [lindex $rows 0]; set rr [dict get $r row]; lset rr 1 [format %.6g [expr {[lindex $rr 1] + 1e-3}]]
    set R $CR; dict set R rows [lreplace $rows 0 0 [dict replace $r row $rr]]
    jcase case_${k}_row_not_readme $CJ $R FAIL "rows: row *" {}
    # the run's stimulus or netlist is not the README's
    set R $CR; dict set R stim hold [expr {[dict get $CR stim hold]/10.0}]
    jcase case_${k}_stim_hold $CJ $R FAIL "stimulus: row all: hold *"
    set R $CR; dict set R stim droop [expr {[dict get $CR stim droop]*100}]
    jcase case_${k}_stim_droop $CJ $R FAIL "stimulus: row all: droop *"
    set R $CR; dict set R netlist_rel build/cells/ret_msff/ret_msff.lvs.spice
    jcase case_${k}_netlist $CJ $R FAIL "netlist: row all: *"
}

# ==== D. real simulation of an unbalanced copy (a tool error is a test error, never "caught")
set nlpath [expr {[info exists ::env(RET_NETLIST)] && $::env(RET_NETLIST) ne "" ? $::env(RET_NETLIST) : "$::REPO/build/cells/ret_msff/ret_msff.pex.spice"}]
if {![file exists $nlpath]} { make_target $nlpath }
set D $::REPO/build/damage/retention/run_[pid]
file delete -force $D; file mkdir $D
set nl [ret::load_netlist $nlpath]
set v [ret::variant $nl ret_msff {junctions 1 probes 0 cut 0 widths {I1P 0.42 I1N 1.00}}]
set f [open $D/ret_msff_unbal.spice w]; puts -nonewline $f [dict get $v text]; close $f
# method 1 on make sweep's DC netlist of the copy (resistors merged, nrd = nrs = 0; gate 08_sweep holds
# it equal to the R+C netlist within 1 mV): the unmerged R+C copy needed 623 gmin/source steppings and
# 540 s at spec ret_gmin 1e-24, the DC netlist 3 s
set nlu [ret::dc_netlist [ret::load_netlist $D/ret_msff_unbal.spice]]
puts "unbalanced copy: $D/ret_msff_unbal.spice widths [ret::widths $nlu]"
if {[catch {ret::dc_drv $nlu $corners [spec::get ci_temp] $D/m1 unbal} r1]} {
    figure damage_unbalanced 0 bool "= 1 (method 1 did not run: test error)"
    check 0 "unbalanced: TEST ERROR: method 1 did not run ($r1)"
} else {
    set figs [dict create]
    foreach c $corners {
        foreach s {0 1} {
            dict set figs $c m1 drv$s [dict get $r1 $c drv$s]
            dict set figs $c m2 drv$s [dict get $r1 $c drv$s]
        }
    }
    jcase unbalanced ret::judge $figs FAIL "imbalance: corner *, method m?, state DRV1-DRV0:*"
}
finish
