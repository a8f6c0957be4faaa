# Damage cases for gate 08_gmin (issue 14). A case counts as caught only when gmin::judge (the gate's
# own judge, scripts/gmin_lib.tcl) fails FOR THE REASON the case names (bench, point, state); a judge
# that throws is a TEST ERROR. Each case damages a copy of the REAL results pair (make sweep /
# retention / spread at spec ret_gmin, and make gmin_check at ret_gmin / ret_gmin_check), one item:
#   undamaged                                                                         must PASS
#   m1_<level>_up/_down_over/_at  one method-1 DRV of make sweep at the check gmin moved by
#                       sweep_fine_mv + 0.5 mV (FAIL, naming point, level and state) / by sweep_fine_mv (PASS)
#   m1_lost / m1_bottom a DRV found at one gmin only / "kept down to the sweep's bottom" at one only (FAIL)
#   m1ref, bis_over/_at, bis_<level>_<droop> (each bisection), verify, m2_keep, m2_lose, m2_valid,
#                       m2_state   the other sweep figures (FAIL; a bisection by its step + 0.5 mV FAIL,
#                       by its step PASS)
#   leak_up/_down_over/_at   a standby current at a -40 C point x (1 +- (ret_gmin_leak_rel + 0.1 %)) (FAIL)
#                       / x (1 +- (ret_gmin_leak_rel - 0.1 %)) (PASS); leak_vret: the point's VRET moved (FAIL)
#   canary_m1, canary_order   the canary's DRV moved past the resolution / an order run flipped (FAIL)
#   ret_m1, ret_m2, ret_hold, ret_m2f, ret_hold_m2f (the fast restore), ret_leak   make retention's figures (FAIL)
#   spread_m1, spread_recheck, spread_missing   make spread's figures (FAIL)
#   set_ref             the results at "spec gmin" ran at 1e-18 (FAIL setting)
#   set_lo_9 / set_lo_same   the check ran at ret_gmin / 9 or at ret_gmin itself (FAIL setting)
#   hint_true / hint_up_one_step (issue 22: make gmin_check's bisections start from their answer at
#                       ret_gmin): make sweep's tt 27 C bisection (hold level, slow droop) from its own
#                       bracket: two runs, the same bracket; from the bracket one step up: the whole
#                       bisection, the same bracket (a hint never becomes the answer); spread_hint gives
#                       the re-check's bracket on its grid and nothing off it
# The case c-drv-gmin (tests/fixtures/c-drv-gmin/README.md, from shared/cases): ret_msff, ss -40 C,
# the hold level, method 1 of make sweep (ret::sweep_dc on ret::dc_netlist, spec sweep_* settings)
# at each gmin of its table and at spec ret_gmin and ret_gmin_lo: every figure the README gives is
# reproduced (within sweep_fine_mv), the pair 1e-18 / 1e-19 fails the judge for point ss -40 C state 0,
# and spec ret_gmin / ret_gmin_lo passes it.
# Run: tclsh tests/12_damage_gmin.tcl   (builds through make sweep, retention, spread, gmin_check)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/gmin_lib.tcl
make_target sweep retention spread gmin_check
proc readf {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
set B $::REPO/build
set A [gmin::results_at $B/sweep $B/retention/run/results.tcl $B/spread/spread.tcl]
set L [gmin::results_at $B/gmin/sweep $B/gmin/retention/results.tcl $B/gmin/spread/spread.tcl]
proc jlow {a b} { return [gmin::judge $a $b] }
# damage the check run's copy (L) unless told to damage A
proc jcase {name data want {pat ""} {also {}}} { judge_case $name [list jlow $::A] $data $want $pat $also }
proc jcase_a {name data want {pat ""} {also {}}} { judge_case $name [list apply {{l a} { gmin::judge $a $l }} $::L] $data $want $pat $also }
set fine [spec::get sweep_fine_mv]; set tol [spec::get ret_gmin_leak_rel]

jcase undamaged $L PASS
# ---- make sweep, method 1: one DRV at one point, each level, each side
foreach l [spec::get sweep_levels] pt {{ss -40} {sf -40}} {
    set s [expr {[ret::_num [dict get $L sweep m1 $l $pt drv0]] ? 0 : 1}]
    set v [dict get $L sweep m1 $l $pt drv$s]
    foreach {nm off want} [list up_over [expr {$fine + 0.5}] FAIL up_at $fine PASS down_over [expr {-$fine - 0.5}] FAIL down_at [expr {-$fine}] PASS] {
        set D $L; dict set D sweep m1 $l $pt drv$s [expr {$v + $off/1000.0}]
        jcase m1_${l}_$nm $D $want "gmin: sweep method 1, point [gmin::_pt $pt], level $l, state $s: *"
    }
}
set D $L; dict set D sweep m1 high {tt 27} drv1 ""
jcase m1_lost $D FAIL "gmin: sweep method 1, point tt 27 C, level high, state 1: *found at one gmin only*"
set D $L; dict set D sweep m1 high {tt 27} assumed0 [expr {1 - [dict get $L sweep m1 high {tt 27} assumed0]}]
jcase m1_bottom $D FAIL "gmin: sweep method 1, point tt 27 C, level high, state 0: kept down to the sweep's bottom *"
set D $L; dict set D sweep m1ref drv0 [expr {[dict get $L sweep m1ref drv0] + ($fine + 0.5)/1000.0}]
jcase m1ref $D FAIL "gmin: sweep method 1 on the untouched R+C netlist, point tt 27 C, level high, state 0: *"
set p [dict get $L sweep params]
set bstep [expr {([dict get $p bis_hi] - [dict get $p bis_lo]) / 2.0**[dict get $p bis_nstep] * 1000.0}]
foreach {nm off want} [list over [expr {$bstep + 0.5}] FAIL at $bstep PASS] {
    set D $L; dict set D sweep bis low_fast drv1 [expr {[dict get $L sweep bis low_fast drv1] - $off/1000.0}]
    jcase bis_$nm $D $want "gmin: sweep bisection (method 2), point tt 27 C, level low, droop fast, state 1: *"
}
# every bisection of the results, e.g. the fast droop and restore (rfast): one moved past its step
foreach k [dict keys [dict get $L sweep bis]] {
    lassign [split $k _] l dr
    set D $L; dict set D sweep bis $k drv0 [expr {[dict get $L sweep bis $k drv0] + ($bstep + 0.5)/1000.0}]
    jcase bis_${k} $D FAIL "gmin: sweep bisection (method 2), point tt 27 C, level $l, droop $dr, state 0: *"
}
set D $L; dict set D sweep verify high 0 [expr {1 - [dict get $L sweep verify high 0]}]
jcase verify $D FAIL "gmin: sweep closed-loop check at vdd, level high, state 0: *"
# method 2 at a point where it has a lose run
set vp ""
foreach pt [sweep::points] { if {[ret::_get $L sweep m2 $pt vlose] ne "" && $vp eq ""} { set vp $pt } }
set st [dict get $L sweep m2 $vp state]
set pat "gmin: sweep method 2, point [gmin::_pt $vp], level high, state $st:"
set D $L; dict set D sweep m2 $vp keep kept [expr {1 - [dict get $L sweep m2 $vp keep kept]}]
jcase m2_keep $D FAIL "$pat kept at DRV + *"
set D $L; dict set D sweep m2 $vp lose kept [expr {1 - [dict get $L sweep m2 $vp lose kept]}]
jcase m2_lose $D FAIL "$pat kept at DRV - *"
set D $L; dict set D sweep m2 $vp valid [expr {1 - [dict get $L sweep m2 $vp valid]}]
jcase m2_valid $D FAIL "$pat valid *"
set D $L; dict set D sweep m2 $vp state [expr {1 - $st}]
jcase m2_state $D FAIL "$pat checked state *"
# ---- standby leakage at a -40 C point (where gmin matters most), both sides of the band
set lp {tt -40}
set i0 [dict get $L sweep leak $lp vret 0 i_A]
set v0 [dict get $L sweep leak $lp vret v]
set ia [dict get $A sweep leak $lp vret 0 i_A]
foreach {nm f want} [list up_over [expr {1 + $tol + 0.001}] FAIL up_at [expr {1 + $tol - 0.001}] PASS \
                         down_over [expr {1 - $tol - 0.001}] FAIL down_at [expr {1 - $tol + 0.001}] PASS] {
    set D $L; dict set D sweep leak $lp vret 0 i_A [expr {$ia * $f}]
    jcase leak_$nm $D $want "gmin: sweep leakage, point [gmin::_pt $lp], supply vret $v0 V, state 0: *"
}
set D $L; dict set D sweep leak $lp vret v [format %.4f [expr {$v0 + 0.05}]]
jcase leak_vret $D FAIL "gmin: sweep leakage, point [gmin::_pt $lp], supply vret: *VRET moved*"
# ---- the canaries
foreach c [dict keys [dict get $L canary]] {
    set cs [spec::canary_state $c]
    set D $L; dict set D canary $c m1 high {ss -40} drv$cs [expr {[dict get $L canary $c m1 high {ss -40} drv$cs] + ($fine + 0.5)/1000.0}]
    jcase canary_m1_$c $D FAIL "gmin: canary $c method 1, point ss -40 C, level high, state $cs: *"
    set op [lindex [dict keys [ret::_get $L canary $c order]] 0]
    if {$op ne ""} {
        set D $L; dict set D canary $c order $op canary kept [expr {1 - [dict get $L canary $c order $op canary kept]}]
        jcase canary_order_$c $D FAIL "gmin: canary $c order run (canary), point [gmin::_pt $op], *"
    }
}
# ---- make retention (CI corners)
set rc [lindex [dict get $L retention corners] end]; set rt [dict get $L retention temp]
set D $L; dict set D retention $rc m1 drv0 [expr {[dict get $L retention $rc m1 drv0] + ($fine + 0.5)/1000.0}]
jcase ret_m1 $D FAIL "gmin: retention method m1, point $rc $rt C, level high, state 0: *"
set D $L; dict set D retention $rc m2 drv1 [expr {[dict get $L retention $rc m2 drv1] - 0.0015}]
jcase ret_m2 $D FAIL "gmin: retention method m2, point $rc $rt C, level high, state 1: *"
set D $L; dict set D retention $rc m2 holdlong_kept1 [expr {1 - [dict get $L retention $rc m2 holdlong_kept1]}]
jcase ret_hold $D FAIL "gmin: retention method m2 long hold, point $rc $rt C, state 1: *"
# the fast restore (issue 17): its bisection and long hold
if {[dict exists $L retention $rc m2f]} {
    set D $L; dict set D retention $rc m2f drv0 [expr {[dict get $L retention $rc m2f drv0] + 0.0015}]
    jcase ret_m2f $D FAIL "gmin: retention method m2f, point $rc $rt C, level high, state 0: *"
    set D $L; dict set D retention $rc m2f holdlong_kept0 [expr {1 - [dict get $L retention $rc m2f holdlong_kept0]}]
    jcase ret_hold_m2f $D FAIL "gmin: retention method m2f long hold, point $rc $rt C, state 0: *"
} else { check 0 "make retention's results carry the fast restore (m2f) at $rc" }
set D $L; dict set D retention $rc leak 0 iret_A [expr {[dict get $A retention $rc leak 0 iret_A] * (1 + $tol + 0.001)}]
jcase ret_leak $D FAIL "gmin: retention leakage iret_A, point $rc $rt C, state 0: *"
# ---- make spread
set sec [lindex [dict get $L spread sections] end]
set smp [dict get $L spread $sec samples]
set x [lindex $smp 3]
lset x 3 [expr {[lindex $x 3] + ($fine + 0.5)/1000.0}]
set D $L; dict set D spread $sec samples [lreplace $smp 3 3 $x]
jcase spread_m1 $D FAIL "gmin: spread $sec sample seed [lindex $x 0] [lindex $x 1] method 1, point $sec * C, level high, state 1: *"
set rcl [dict get $L spread $sec recheck]
if {[llength $rcl]} {
    set y [lindex $rcl 0]; dict set y m2 [expr {[dict get $y m2] + 0.0015}]
    set D $L; dict set D spread $sec recheck [lreplace $rcl 0 0 $y]
    jcase spread_recheck $D FAIL "gmin: spread $sec re-check seed * method 2, point $sec * C, level high, state [dict get $y state]: *"
}
set D $L; dict set D spread $sec samples [lrange $smp 0 end-1]
jcase spread_missing $D FAIL "gmin: spread $sec: * samples at gmin *"
# ---- the recorded settings
set D $A; dict set D sweep gmin 1e-18
jcase_a set_ref $D FAIL "gmin: setting: sweep ran at gmin '1e-18', not spec ret_gmin *"
set D $L; dict set D retention gmin [expr {[spec::get ret_gmin] / 9.0}]
jcase set_lo_9 $D FAIL "gmin: setting: retention check ran at gmin *, not <= ret_gmin / ret_gmin_check *"
set D $L; dict set D spread gmin [spec::get ret_gmin]
jcase set_lo_same $D FAIL "gmin: setting: spread check ran at gmin *, not <= ret_gmin / ret_gmin_check *"

# ---- the case c-drv-gmin: the project's method 1 at ss -40 C, the hold level, at each gmin
set fx $::REPO/tests/fixtures/c-drv-gmin/README.md
set rows {}
foreach line [split [readf $fx] \n] {
    # | ss -40 C | 1e-19 | 124 | <=1 |
    if {[regexp {^\|\s*ss -40 C\s*\|\s*(1e-\d+)[^|]*\|\s*(<=1|\d+)\s*\|\s*(<=1|\d+)\s*\|} $line -> g d0 d1]} { lappend rows $g [list $d0 $d1] }
}
figure case_rows [expr {[llength $rows]/2}] count ">= 5 (ss -40 C rows of tests/fixtures/c-drv-gmin/README.md)"
check [expr {[llength $rows]/2 >= 5}] "c-drv-gmin: the README's ss -40 C rows are read"
set pt {ss -40}
set nl [ret::dc_netlist [ret::load_netlist $B/cells/ret_msff/ret_msff.pex.spice ret_msff]]
set gl [lsort -unique -real [concat [dict keys $rows] [spec::get ret_gmin] [spec::get ret_gmin_lo]]]
set R [dict create]
foreach g $gl {
    ret::set_gmin $g
    set dir $B/damage/gmin/case_$g
    file delete -force $dir; file mkdir $dir
    set r [ret::sweep_dc $nl [list $pt] high $dir [spec::get sweep_vtop] [spec::get sweep_vbot] \
        [expr {[spec::get sweep_coarse_mv]/1000.0}] [expr {$fine/1000.0}] [spec::get sweep_nx]]
    dict set R $g [dict create gmin $g m1 [dict create high [dict create $pt [dict get $r 0]]]]
    set got {}
    foreach s {0 1} { lappend got [expr {[dict get $r 0 assumed$s] ? "<=1" : [format %.0f [expr {[dict get $r 0 drv$s]*1000}]]}] }
    puts "c-drv-gmin: ss -40 C, gmin $g: DRV0 / DRV1 [join $got { / }] mV[expr {[dict exists $rows $g] ? " (README: [join [dict get $rows $g] { / }])" : ""}]"
    if {[dict exists $rows $g]} {
        foreach s {0 1} w [dict get $rows $g] x $got {
            set same [expr {$w eq $x || ($w ne "<=1" && $x ne "<=1" && abs($w - $x) <= $fine)}]
            check $same "c-drv-gmin: gmin $g state $s: $x mV, README $w mV"
        }
    }
}
ret::set_gmin [spec::get ret_gmin]

# ---- issue 22: make gmin_check starts each method-2 bisection from its answer at ret_gmin
# (ret::HINT, RET_HINT_FROM). A hint that is not the answer must not become it: make sweep's
# bisection (tt 27 C, hold level, slow droop), at spec ret_gmin, from its bracket moved one step up
# (the lose run at the true drv keeps the state): the whole bisection runs and gives make sweep's
# bracket; from the true bracket: two runs, the same bracket. spread_hint (make spread's re-check)
# gives no hint off its grid.
set ret::LEVEL high; set ret::DROOP [spec::get ret_droop_slow_s]; set ret::RESTORE ""
set ret::TQ [spec::get ret_ramp_slow_s]; set ret::TR [spec::get ret_ramp_fast_s]; set ret::TMAX 1e-3
set bref [dict get $A sweep bis high_slow]
set bp [dict get $A sweep params]
set blo [dict get $bp bis_lo]; set bhi [dict get $bp bis_hi]; set bn [dict get $bp bis_nstep]
set bst [expr {($bhi - $blo)/2.0**$bn}]
set nlb [ret::load_netlist $B/cells/ret_msff/ret_msff.pex.spice ret_msff]
foreach {nm up wantruns} [list true 0 2 up_one_step 1 [expr {$bn + 1}]] {
    set h [dict create]
    foreach st {0 1} { dict set h $st [dict create drv [expr {[dict get $bref drv$st] + $up*$bst}] fail [expr {[dict get $bref fail$st] + $up*$bst}]] }
    set dir $B/damage/gmin/hint_$nm
    file delete -force $dir; file mkdir $dir
    set ret::HINT $h
    set r [ret::tran_drv $nlb tt 27 $dir [spec::get sweep_hold_s] $blo $bhi $bn hint]
    set ok 1; set txt {}
    foreach st {0 1} {
        set same [expr {abs([dict get $r $st drv] - [dict get $bref drv$st]) < 1e-9 && abs([dict get $r $st fail] - [dict get $bref fail$st]) < 1e-9}]
        set nrun [llength [dict get $r $st steps]]
        lappend txt "state $st: [format %.5f [dict get $r $st drv]] / [format %.5f [dict get $r $st fail]] V in $nrun runs (make sweep: [format %.5f [dict get $bref drv$st]] / [format %.5f [dict get $bref fail$st]])"
        if {!$same} { set ok 0 }
    }
    set hinted [dict exists $r 0 hinted]
    puts "hint $nm: [join $txt {; }][expr {$hinted ? " (the hint held)" : " (the whole bisection ran)"}]"
    figure hint_$nm [expr {$ok && $hinted == ($up == 0)}] bool "= 1 (the bracket of make sweep's bisection; [expr {$up ? "the whole bisection" : "two runs"}])"
    check [expr {$ok && $hinted == ($up == 0)}] "hint $nm: [join $txt {; }]"
}
set ::env(RET_HINT_FROM) $B/spread/spread.tcl
namespace eval ::sp {}
proc readdict {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
# spread_hint alone (scripts/ret_spread.tcl's proc, read from the file: its main body is not run)
set body ""
foreach line [split [readf $::REPO/scripts/ret_spread.tcl] \n] {
    if {$body eq "" && ![string match "proc spread_hint *" $line]} continue
    append body $line \n
    if {[info complete $body]} break
}
if {$body eq ""} { check 0 "spread_hint not found in scripts/ret_spread.tcl" } else {
    eval $body
    set e [lindex [dict get $A spread tt_mm recheck] 0]
    set sp [dict get $A spread params]
    set c [dict get $e m1]; set lo [expr {$c - [dict get $sp m2win]}]; set hi [expr {$c + [dict get $sp m2win]}]
    set h1 [spread_hint tt_mm [dict get $e seed] [dict get $e pos] [dict get $e state] $lo $hi [dict get $sp m2step]]
    set h2 [spread_hint tt_mm [dict get $e seed] [dict get $e pos] [dict get $e state] [expr {$lo + 0.0003}] [expr {$hi + 0.0003}] [dict get $sp m2step]]
    puts "spread_hint: on the grid '$h1', the grid moved 0.3 mV '$h2'"
    check [expr {[llength $h1] == 2 && abs([lindex $h1 0] - [dict get $e m2]) < 1e-9}] "spread_hint: the re-check's own grid gives its bracket ('$h1')"
    check [expr {$h2 eq ""}] "spread_hint: a grid 0.3 mV off gives no hint ('$h2')"
}
unset ::env(RET_HINT_FROM)
set g18 [lindex [lsort -real [dict keys $rows]] end]
set g19 [lindex [lsort -real [dict keys $rows]] end-1]
judge_case case_${g18}_vs_$g19 [list apply {{a b} { gmin::judge_m1 $a $b high [list {ss -40}] }} [dict get $R $g18]] [dict get $R $g19] FAIL \
    "gmin: sweep method 1, point ss -40 C, level high, state 0: *" {"gmin: sweep method 1, point ss -40 C, level high, state 1: *"}
judge_case case_spec [list apply {{a b} { gmin::judge_m1 $a $b high [list {ss -40}] }} [dict get $R [spec::get ret_gmin]]] [dict get $R [spec::get ret_gmin_lo]] PASS
finish
