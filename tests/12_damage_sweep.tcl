# Damage cases for gate 08_sweep (issue 7). A case counts as caught only when sweep::judge (the
# gate's own judge, scripts/sweep_lib.tcl) fails FOR THE REASON the case names (its check and point);
# every other reason must be one the case allows (a cascade). A judge that throws is a TEST ERROR,
# never "caught". Each case damages a copy of the REAL results (build/sweep/results.tcl, make sweep):
#   undamaged                                                                      must PASS
#   agr_keep_over/_at   the keep run's supply DRV + ret_agree_mv + 0.5 mV (FAIL) / + ret_agree_mv (PASS),
#                       at the first valid point; agr_lose_over/_at likewise below DRV
#   agr_keep_below/_atdrv, agr_lose_above/_atdrv  the other side: 0.5 mV beyond method 1's DRV (FAIL) /
#                       at it (PASS)
#   agr_keep_lost       the keep run lost the state; agr_lose_kept: the lose run kept it   (FAIL)
#   miss_high/_low      a point missing from method 1 at each level; miss_m2: method 2 missing (FAIL)
#   swap_m1             DRV0/DRV1 (and failures) swapped at a point, traces left      (FAIL state)
#   swap_m2             method 2's state swapped                                     (FAIL state)
#   res_m1_over/_at     method 1 step ret_res_mv + 0.5 mV (FAIL) / ret_res_mv (PASS)
#   res_bis_over/_at    bisection (hi-lo)/2^nstep ret_res_mv + 0.5 mV (FAIL) / ret_res_mv (PASS)
#   res_m1_zero         method 1 step 0 (FAIL)
#   bracket_over/_at    a DRV's highest lost supply moved down so that the bracket is ret_res_mv +
#                       0.5 mV (FAIL) / ret_res_mv (PASS), its trace edited to match; bracket_zero: the
#                       failure at the DRV itself (FAIL; its trace then disagrees too: state allowed)
#   valid_hide          a valid point recorded invalid (FAIL validity); valid_claim: an invalid point
#                       recorded valid (FAIL validity, when the results have one)
#   drift_over/_at      the keep run's drift +-(sweep_settle_uv + 0.5 uV) with the point still valid
#                       (FAIL validity) / +-sweep_settle_uv (PASS)
#   verify_lost         the closed loop lost a state at CK low                        (FAIL verify)
#   simplify_over/_at   the untouched netlist's DRV0 +-(sweep_fine_mv + 0.5 mV) away (FAIL) / +-sweep_fine_mv (PASS)
#   simplify_m2_<run>_over/_at  method 2's reference on the untouched R+C netlist (m2ref, issue 22): a
#                       storage node +-(sweep_m2ref_uv + 0.5 uV) from the DC netlist's (FAIL) / +-sweep_m2ref_uv
#                       (PASS); simplify_m2_verdict: its keep run lost; _supply: run at another supply;
#                       _missing: no reference (FAIL simplify)
#   bis_rfast_missing_<level>  the tt 27 C bisection with the fast restore missing     (FAIL bisection)
#   uncut_<level>_over/_at     issue 23: the uncut cell's DRV at fs 27 C +-(sweep_uncut_mv + 0.5 mV) from
#                       method 1's (FAIL) / +-sweep_uncut_mv (PASS); _jump: its continuation stepped;
#                       _bottom: kept to the bottom by it alone; uncut_missing (FAIL uncut)
#   branch_*            the case c-drv-branch (make sweep_case) judged by sweep::branch_judge: undamaged
#                       PASS; row 1 N1 +1.5 mV FAIL / +0.9 mV PASS; row 2's verdict, row 3's V(N1) - x,
#                       make sweep's DRV1 at fs 27 C back at 252 mV, the old method's figure, a long
#                       hold lost, the canary's transient "held" against its DC (each FAIL naming it)
#   report_stale        the committed report with one DRV changed: sweep::report_diff finds it; the
#                       run-time line changed only: equal (times are never compared)
#   leakage (check `leakage`; the CI points against make retention, build/retention/run/results.tcl):
#   leak_x2 / leak_half the sweep's tt 27 C state-0 current at vdd x2 / ss 27 C state-1 at spec vret /2 (FAIL)
#   leak_swap_tt/_ss    the two states' currents swapped at tt / ss 27 C (vdd and spec vret)      (FAIL)
#   leak_ret_x2         make retention's tt state-0 current at vret x2                          (FAIL)
#   leak_band_over/_at  the sweep's current at make retention's x (1 +- (sweep_leak_xc_rel + 0.1 %)) (FAIL)
#                       / x (1 +- (sweep_leak_xc_rel - 0.1 %)) (PASS)
#   leak_fp_over/_at    the fixed-point residual sweep_leak_fp_uv + 0.5 uV (FAIL) / sweep_leak_fp_uv (PASS)
#   leak_vret_wrong     a point's VRET supply 50 mV off the spec rule's (FAIL); leak_state_flag: a
#                       recorded state flag that the node voltages contradict (FAIL); leak_not_kept:
#                       the state's nodes swapped (FAIL); leak_missing: a point missing (FAIL);
#                       leak_no_ret: make retention's leakage missing (FAIL)
# Run: tclsh tests/12_damage_sweep.tcl   (needs build/sweep/results.tcl and build/retention/run/results.tcl)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/sweep_lib.tcl
make_target sweep retention sweep_case
set f [open $::REPO/build/sweep/results.tcl]; set R [read $f]; close $f
set f [open $::REPO/build/retention/run/results.tcl]; set RET [read $f]; close $f
# the gate's judge with make retention's results (the leakage cross-check); ret: another copy
proc jret {ret res} { return [sweep::judge $res {} $ret] }
set agr [spec::get ret_agree_mv]; set rmv [spec::get ret_res_mv]; set fine [spec::get sweep_fine_mv]
set suv [spec::get sweep_settle_uv]

proc jcase {name data want {pat ""} {also {}} {ret ""}} {
    judge_case $name [list jret [expr {$ret eq "" ? $::RET : $ret}]] $data $want $pat $also
}

jcase undamaged $R PASS
# a valid point with a lose run, and an invalid one (if any); not tt 27 C, where method 2's
# reference on the R+C netlist (m2ref, issue 22) is compared with the point's runs
set vp ""; set ip ""
foreach pt [sweep::points] {
    if {$pt eq {tt 27}} continue
    set e [dict get $R m2 $pt]
    if {[dict get $e valid] == 1 && [dict get $e vlose] ne "" && $vp eq ""} { set vp $pt }
    if {[dict get $e valid] == 0 && $ip eq ""} { set ip $pt }
}
if {$vp eq ""} { check 0 "the results have no valid method-2 point with a lose run (nothing to damage)"; finish }
puts "damaging method 2 at point {$vp} (valid); invalid point: {$ip}"
set e [dict get $R m2 $vp]; set dm [dict get $e drv_m1]
foreach {nm off want} [list over [expr {$agr + 0.5}] FAIL at $agr PASS] {
    set D $R; dict set D m2 $vp vkeep [expr {$dm + $off/1000.0}]
    jcase agr_keep_$nm $D $want "agreement: point $vp, *"
    set D $R; dict set D m2 $vp vlose [expr {$dm - $off/1000.0}]
    jcase agr_lose_$nm $D $want "agreement: point $vp, *"
}
# the other side: a keep run below method 1's DRV, a lose run above it (0.5 mV) / exactly at it
foreach {nm off want} {below 0.5 FAIL atdrv 0.0 PASS} {
    set D $R; dict set D m2 $vp vkeep [expr {$dm - $off/1000.0}]
    jcase agr_keep_$nm $D $want "agreement: point $vp, *"
    set D $R; dict set D m2 $vp vlose [expr {$dm + $off/1000.0}]
    jcase agr_lose_[string map {below above} $nm] $D $want "agreement: point $vp, *"
}
set D $R; dict set D m2 $vp keep kept 0; jcase agr_keep_lost $D FAIL "agreement: point $vp, *"
set D $R; dict set D m2 $vp lose kept 1; jcase agr_lose_kept $D FAIL "agreement: point $vp, *"
# missing points
set D $R; dict unset D m1 high {tt 27}
jcase miss_high $D FAIL "points: point tt 27, level high, *" {"agreement: point tt 27,*" "state: point tt 27,*" "simplify: *" "validity: point tt 27,*" "leakage: point tt 27, level high, state all: vret supply *" "uncut: point tt 27, level high, *"}
set D $R; dict unset D m1 low {sf 125}
jcase miss_low $D FAIL "points: point sf 125, level low, *" {"uncut: point sf 125, level low, *"}
set D $R; dict unset D m2 $vp
jcase miss_m2 $D FAIL "agreement: point $vp, level high, state all: method 2 missing"
# a state swapped
set pt {ss 27}
set D $R
foreach k {drv fail assumed} {
    dict set D m1 high $pt ${k}0 [dict get $R m1 high $pt ${k}1]
    dict set D m1 high $pt ${k}1 [dict get $R m1 high $pt ${k}0]
}
if {[dict get $R m1 high $pt drv0] == [dict get $R m1 high $pt drv1]} { set pt {sf 27}; set D $R
    foreach k {drv fail assumed} { dict set D m1 high $pt ${k}0 [dict get $R m1 high $pt ${k}1]; dict set D m1 high $pt ${k}1 [dict get $R m1 high $pt ${k}0] } }
jcase swap_m1 $D FAIL "state: point $pt, level high, *" [list "uncut: point $pt, level high, *"]
set D $R; dict set D m2 $vp state [expr {1 - [dict get $R m2 $vp state]}]
jcase swap_m2 $D FAIL "state: point $vp, level high, *"
# resolution
foreach {nm mv want} [list over [expr {$rmv + 0.5}] FAIL at $rmv PASS] {
    set D $R; dict set D params fine [expr {$mv/1000.0}]
    jcase res_m1_$nm $D $want "resolution: point all, level m1, *"
    set D $R; set lo [dict get $R params bis_lo]
    dict set D params bis_hi [expr {$lo + $mv/1000.0*pow(2,[dict get $R params bis_nstep])}]
    jcase res_bis_$nm $D $want "resolution: point all, level bisection, *"
}
set D $R; dict set D params fine 0.0
jcase res_m1_zero $D FAIL "resolution: point all, level m1, *"
# bracket: the highest lost supply of hold-1 at tt 27 C moved down, its trace edited to match
# (zero: the failure at the DRV itself)
foreach {nm mv want} [list over [expr {$rmv + 0.5}] FAIL at $rmv PASS zero 0.0 FAIL] {
    set D $R
    set d [dict get $R m1 high {tt 27}]
    set nf [expr {[dict get $d drv1] - $mv/1000.0}]
    set tr {}
    foreach p [dict get $d trace1] { lassign $p v k; if {!$k && $v > $nf + 1e-9} continue; if {$k && abs($v - $nf) < 1e-9} continue; lappend tr $p }
    lappend tr [list [format %.4f $nf] 0]
    dict set D m1 high {tt 27} fail1 [format %.4f $nf]
    dict set D m1 high {tt 27} trace1 [lsort -real -decreasing -index 0 $tr]
    jcase bracket_$nm $D $want "bracket: point tt 27, level high, state 1: *" {"state: point tt 27, level high, state 1: *"}
}
# validity
set D $R; dict set D m2 $vp valid 0
jcase valid_hide $D FAIL "validity: point $vp, *"
if {$ip ne ""} {
    set D $R; dict set D m2 $ip valid 1
    jcase valid_claim $D FAIL "validity: point $ip, *" [list "agreement: point $ip, *"]
} else { puts "valid_claim: no invalid point in these results (case not applicable)" }
foreach {nm uv want} [list over [expr {$suv + 0.5}] FAIL at $suv PASS neg_over [expr {-$suv - 0.5}] FAIL neg_at [expr {-$suv}] PASS] {
    set D $R; dict set D m2 $vp keep drift_uv $uv
    jcase drift_$nm $D $want "validity: point $vp, *"
}
# the closed loop, the DC netlist
set D $R; dict set D verify low 1 0
jcase verify_lost $D FAIL "verify: point tt 27, level low, state 1: *"
foreach {nm mv want} [list over [expr {$fine + 0.5}] FAIL at $fine PASS neg_over [expr {-$fine - 0.5}] FAIL neg_at [expr {-$fine}] PASS] {
    set D $R; dict set D m1ref drv0 [expr {[dict get $R m1ref drv0] + $mv/1000.0}]
    jcase simplify_$nm $D $want "simplify: point tt 27, level high, state 0: *"
}
# method 2 on the DC netlist against the untouched R+C netlist (issue 22, m2ref): a storage node of
# the reference moved by +-(sweep_m2ref_uv + 0.5 uV) (FAIL) / +-sweep_m2ref_uv (PASS) from the
# DC netlist's; the reference's verdict flipped; the reference run at another supply; missing
set m2u [spec::get sweep_m2ref_uv]
set s27 [dict get $R m2 {tt 27} state]
foreach {nm uv want} [list over [expr {$m2u + 0.5}] FAIL at $m2u PASS neg_over [expr {-$m2u - 0.5}] FAIL neg_at [expr {-$m2u}] PASS] {
    foreach k {keep lose} {
        if {![dict exists $R m2ref $k]} continue
        set D $R; dict set D m2ref $k n1 [expr {[dict get $R m2 {tt 27} $k n1] + $uv*1e-6}]
        jcase simplify_m2_${k}_$nm $D $want "simplify: point tt 27, level high, state $s27: method 2 at the $k supply: n1 *"
    }
}
set D $R; dict set D m2ref keep kept 0
jcase simplify_m2_verdict $D FAIL "simplify: point tt 27, level high, state $s27: method 2 at the keep supply: untouched R+C netlist kept '0'*"
set D $R; dict set D m2ref vkeep [format %.4f [expr {[dict get $R m2ref vkeep] + 0.001}]]
jcase simplify_m2_supply $D FAIL "simplify: point tt 27, level high, state $s27: method-2 reference ran *"
set D $R; dict unset D m2ref
jcase simplify_m2_missing $D FAIL "simplify: point tt 27, level high, state *: method-2 reference on the R+C netlist 'missing'*"
# method 1 against the uncut cell (issue 23): one level/point/state's uncut DRV moved by
# +-(sweep_uncut_mv + 0.5 mV) (FAIL) / +-sweep_uncut_mv (PASS); a jump of the continuation; a state
# kept down to the bottom by one of the two only; missing
set um [spec::get sweep_uncut_mv]
set upt {fs 27}
foreach l [spec::get sweep_levels] {
    set s [expr {[dict get $R m1 $l $upt assumed1] eq "1" ? 0 : 1}]
    set b [dict get $R m1 $l $upt drv$s]
    foreach {nm mv want} [list over [expr {$um + 0.5}] FAIL at $um PASS neg_over [expr {-$um - 0.5}] FAIL neg_at [expr {-$um}] PASS] {
        set D $R; dict set D m1u $l $upt drv$s [format %.4f [expr {$b + $mv/1000.0}]]
        jcase uncut_${l}_$nm $D $want "uncut: point $upt, level $l, state $s: method 1 *"
    }
    set D $R; dict set D m1u $l $upt stepping$s 1
    jcase uncut_${l}_jump $D FAIL "uncut: point $upt, level $l, state $s: the uncut cell's continuation jumped*"
    set D $R; dict set D m1u $l $upt assumed$s 1
    jcase uncut_${l}_bottom $D FAIL "uncut: point $upt, level $l, state $s: kept down to the sweep's bottom*"
}
set D $R; dict unset D m1u high
jcase uncut_missing $D FAIL "uncut: point *, level high, state ?: the uncut cell's result missing"
# the case c-drv-branch (issue 23): make sweep_case's results with one figure moved must fail naming it
set cfn $::REPO/build/sweepcase/c-drv-branch/results.tcl
set crd $::REPO/tests/fixtures/c-drv-branch/README.md
if {![file exists $cfn]} { check 0 "case c-drv-branch: $cfn missing (make sweep_case)" } else {
    set f [open $cfn]; set CR [read $f]; close $f
    proc bj {r} { return [sweep::branch_judge $r $::crd] }
    judge_case branch_undamaged bj $CR PASS
    # row 1: N1 at 245 mV 1.5 mV off (FAIL) / 0.9 mV (PASS); the branch's end one step lower
    set at [dict get $CR row1 at]
    set i [lsearch -index 0 $at 245]
    foreach {nm dv want} {over 0.0015 FAIL at 0.0009 PASS} {
        set e [lindex $at $i]; lset e 1 [expr {[lindex $e 1] + $dv}]
        set D $CR; dict set D row1 at [lreplace $at $i $i $e]
        judge_case branch_row1_$nm bj $D $want "branch case: row 1: at 245 mV *"
    }
    set D $CR; dict set D row2 [lreplace [dict get $CR row2] 0 0 [dict merge [lindex [dict get $CR row2] 0] {held 0}]]
    judge_case branch_row2_verdict bj $D FAIL "branch case: row 2: at 238.3 mV lost*"
    set D $CR; dict set D row3 [lreplace [dict get $CR row3] 1 1 [dict merge [lindex [dict get $CR row3] 1] {g_mv -8.40}]]
    judge_case branch_row3_g bj $D FAIL "branch case: row 3: Q 0.0268 V:*"
    # the mended figure: make sweep's DRV1 at fs 27 C back at the old method's 252 mV
    set D $CR; dict set D table sweep_fs27 0.252
    judge_case branch_sweep_fs27 bj $D FAIL "branch case: table: make sweep's DRV1 at 27 C *"
    set D $CR; dict set D table old_fs27_100 0.240
    judge_case branch_old_fs27 bj $D FAIL "branch case: table: DRV1 fs 27 C, method 1 before issue 23, 100 points *"
    set D $CR; dict set D holds [lreplace [dict get $CR holds] 1 1 [dict merge [lindex [dict get $CR holds] 1] {held 0}]]
    judge_case branch_hold_240 bj $D FAIL "branch case: table: state 1 at 240 mV *"
    set D $CR; dict set D canary held 1
    judge_case branch_canary_ghost bj $D FAIL "branch case: table: canary0_c2 at 194 mV: the transient held the 0, the DC says lost"
}
# the tt 27 C bisection with the fast droop and the fast restore (issue 17) missing at a level
foreach l [spec::get sweep_levels] {
    set D $R; dict unset D bis ${l}_rfast
    jcase bis_rfast_missing_$l $D FAIL "bisection: point tt 27, level $l rfast, state ?: missing"
}
# ---- standby leakage
set xr [spec::get sweep_leak_xc_rel]; set fpu [spec::get sweep_leak_fp_uv]
set D $R; dict set D leak {tt 27} vdd 0 i_A [expr {2.0*[dict get $R leak {tt 27} vdd 0 i_A]}]
jcase leak_x2 $D FAIL "leakage: point tt 27, level high, state 0: vdd: sweep * vs make retention *"
set D $R; dict set D leak {ss 27} spec 1 i_A [expr {0.5*[dict get $R leak {ss 27} spec 1 i_A]}]
jcase leak_half $D FAIL "leakage: point ss 27, level high, state 1: spec: sweep * vs make retention *"
foreach c {tt ss} {
    set D $R
    foreach lab {vdd spec} {
        dict set D leak [list $c 27] $lab 0 i_A [dict get $R leak [list $c 27] $lab 1 i_A]
        dict set D leak [list $c 27] $lab 1 i_A [dict get $R leak [list $c 27] $lab 0 i_A]
    }
    jcase leak_swap_$c $D FAIL "leakage: point $c 27, level high, state ?: *: sweep * vs make retention *"
}
set RT $RET; dict set RT tt leak 0 iret_A [expr {2.0*[dict get $RET tt leak 0 iret_A]}]
jcase leak_ret_x2 $R FAIL "leakage: point tt 27, level high, state 0: spec: sweep * vs make retention *" {} $RT
foreach {nm f want} [list over_up [expr {1 + $xr + 0.001}] FAIL at_up [expr {1 + $xr - 0.001}] PASS \
                         over_down [expr {1 - $xr - 0.001}] FAIL at_down [expr {1 - $xr + 0.001}] PASS] {
    set D $R; dict set D leak {tt 27} vdd 1 i_A [expr {$f*[dict get $RET tt leak 1 i18_A]}]
    jcase leak_band_$nm $D $want "leakage: point tt 27, level high, state 1: vdd: sweep * vs make retention *"
}
foreach {nm uv want} [list over [expr {$fpu + 0.5}] FAIL at $fpu PASS neg_over [expr {-$fpu - 0.5}] FAIL] {
    set D $R; dict set D leak {fs 125} vret 0 resid_uv $uv
    jcase leak_fp_$nm $D $want "leakage: point fs 125, level high, state 0: vret: fixed point not reached*"
}
set D $R; dict set D leak {sf -40} vret v [format %.4f [expr {[dict get $R leak {sf -40} vret v] + 0.05}]]
jcase leak_vret_wrong $D FAIL "leakage: point sf -40, level high, state all: vret supply *"
set D $R; dict set D leak {ff 27} vdd 1 ok 0
jcase leak_state_flag $D FAIL "leakage: point ff 27, level high, state 1: vdd: recorded state ok *"
set D $R
dict set D leak {ff 27} vret 1 n1 [dict get $R leak {ff 27} vret 1 n2]
dict set D leak {ff 27} vret 1 n2 [dict get $R leak {ff 27} vret 1 n1]
jcase leak_not_kept $D FAIL "leakage: point ff 27, level high, state 1: vret: *" 
set D $R; dict unset D leak {fs -40}
jcase leak_missing $D FAIL "leakage: point fs -40, level high, state all: missing"
set RT $RET; dict unset RT ss leak
jcase leak_no_ret $R FAIL "leakage: point ss 27, level high, state all: make retention's leakage missing*" {} $RT
# the committed report goes stale when one number changes; a changed run time alone is no change
set rep [sweep::report $R]
set d0 [dict get $R m1 high {tt 27} drv0]
set stale [string map [list "| tt 27 C | [format %.0f [expr {$d0*1000}]] |" "| tt 27 C | [format %.0f [expr {$d0*1000+1}]] |"] $rep]
set n [llength [sweep::report_diff $rep $stale]]
figure damage_report_stale $n count "= 1 differing line (one DRV changed by 1 mV)"
check [expr {$n == 1}] "report_stale: a DRV changed by 1 mV in the committed report is found ($n line)"
set tm [regsub -line {^Run time: .*$} $rep "Run time: 99999 s with JOBS=7 (printed only)"]
set n [llength [sweep::report_diff $rep $tm]]
figure damage_report_time $n count "= 0 (only the run time changed: not compared)"
check [expr {$n == 0 && $tm ne $rep}] "report_time: a different run time is no difference"
finish
