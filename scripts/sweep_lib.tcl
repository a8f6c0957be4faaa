# The 15-point retention sweep (issue 7): judge, figures, report and plot from a results dict of
# scripts/sweep.tcl (build/sweep/results.tcl). Sourced by scripts/sweep.tcl, tests/08_sweep.tcl and
# tests/12_damage_sweep.tcl, so the gate and its damage cases run the same code.
#  sweep::judge RES ?OVER?   every check of gate 08_sweep -> {ok lines why}
#  sweep::figures RES        {worst imbalance_tt tt27_any ...} in mV
#  sweep::report RES         the text of reports/sweep.md
#  sweep::svg RES            the plot build/sweep/drv.svg
# A reason ("why") reads "<check>: point <c> <t>, level <l>, state <s>: <detail>" ("all" where a
# check spans them). Checks: points found resolution bracket state agreement validity verify
# simplify bisection.
source [file join [file dirname [file normalize [info script]]] ret_lib.tcl]
namespace eval sweep { variable EPS_MV 1e-6 }

proc sweep::_why {check pt l s detail} { return "$check: point $pt, level $l, state $s: $detail" }
proc sweep::_t {s} { return [expr {[ret::_num $s] ? [ret::_t $s] : "n/a"}] }
proc sweep::_mv {v {fmt %.1f}} { if {![ret::_num $v]} { return none }; return [format $fmt [expr {$v*1000.0}]] }
# the spec's 15 points, in order
proc sweep::points {} {
    set p {}
    foreach c [spec::get corners] { foreach t [spec::get temps] { lappend p [list $c $t] } }
    return $p
}
# a point's record of one method-1 level: the result dict under m1 LEVEL "c t"
proc sweep::m1 {res l pt} { return [ret::_get $res m1 $l $pt] }
# VRET of a point (V) by the spec's rule: its worst hold-level DRV + vret_guard_mv, rounded up to a
# multiple of vret_round_mv ("" when a DRV is missing). d: the point's method-1 record at the hold level
proc sweep::vret {d} {
    set a [ret::_get $d drv0]; set b [ret::_get $d drv1]
    if {![ret::_num $a] || ![ret::_num $b]} { return "" }
    set w [expr {max($a, $b)*1000.0 + [spec::get vret_guard_mv]}]
    set r [spec::get vret_round_mv]
    return [format %.3f [expr {ceil($w/$r - 1e-9)*$r/1000.0}]]
}
# worst state at a point and level: the state with the higher DRV (state 1 on a tie)
proc sweep::worst_state {d} {
    set a [ret::_get $d drv0]; set b [ret::_get $d drv1]
    if {![ret::_num $a] || ![ret::_num $b]} { return "" }
    return [expr {$a > $b ? 0 : 1}]
}
# lowest kept above the highest lost of a trace {{V kept} ...}: {drv fail} as the search should
# have reported them (fail 0.0 when nothing lost: the 0 V assumption)
proc sweep::trace_drv {tr} {
    set lost 0.0; set haslost 0
    foreach p $tr { lassign $p v k; if {!$k && $v > $lost} { set lost $v; set haslost 1 } }
    set drv ""
    foreach p $tr { lassign $p v k; if {$k && $v > $lost && ($drv eq "" || $v < $drv)} { set drv $v } }
    return [list $drv $lost $haslost]
}

proc sweep::figures {res} {
    set w ""; set wat ""
    foreach pt [points] {
        set d [m1 $res high $pt]
        foreach s {0 1} {
            set v [ret::_get $d drv$s]
            if {[ret::_num $v] && ($w eq "" || $v > $w)} { set w $v; set wat "[join $pt { }] C DRV$s" }
        }
    }
    set imb ""; set imbat ""
    foreach t {-40 125} {
        set d [m1 $res high [list tt $t]]
        set a [ret::_get $d drv0]; set b [ret::_get $d drv1]
        if {[ret::_num $a] && [ret::_num $b]} {
            set x [expr {abs($b-$a)}]
            if {$imb eq "" || $x > $imb} { set imb $x; set imbat "tt $t C" }
        }
    }
    set any ""; set anyat ""
    foreach l [spec::get sweep_levels] {
        foreach dr {fast slow} {
            foreach s {0 1} {
                set v [ret::_get $res bis ${l}_$dr drv$s]
                if {[ret::_num $v] && ($any eq "" || $v > $any)} { set any $v; set anyat "CK $l, $dr droop, DRV$s" }
            }
        }
    }
    set f [dict create]
    foreach {k v} [list worst $w imbalance_tt $imb tt27_any $any] {
        dict set f $k [expr {$v eq "" ? "" : [format %.1f [expr {$v*1000.0}]]}]
    }
    dict set f worst_at $wat; dict set f imbalance_tt_at $imbat; dict set f tt27_any_at $anyat
    return $f
}

# over: spec keys replacing the spec's values (damage tests only; the gate passes none)
# ret: make retention's results (build/retention/run/results.tcl), the leakage cross-check
# the largest |method 1 - uncut cell| DRV difference (mV) over points, levels, states (both found)
proc sweep::uncut_max {res} {
    set d 0.0
    foreach l [spec::get sweep_levels] { foreach pt [points] { foreach s {0 1} {
        set a [ret::_get [m1 $res $l $pt] drv$s]; set b [ret::_get $res m1u $l $pt drv$s]
        if {[ret::_get [m1 $res $l $pt] assumed$s] eq "1" || [ret::_get $res m1u $l $pt assumed$s] eq "1"} continue
        if {[ret::_num $a] && [ret::_num $b]} { set d [expr {max($d, abs($a-$b)*1000.0)}] }
    } } }
    return $d
}
# the largest storage-node difference (uV) between the m2ref runs (untouched R+C) and method 2's
# tt 27 C runs (DC netlist); "" when either is missing
proc sweep::m2ref_uv {res} {
    set ra [ret::_get $res m2ref]; set rb [ret::_get $res m2 {tt 27}]
    if {$ra eq "" || $rb eq ""} { return "" }
    set d 0.0
    foreach k {keep lose} { foreach n {n1 n2} {
        set a [ret::_get $ra $k $n]; set b [ret::_get $rb $k $n]
        if {[ret::_num $a] && [ret::_num $b]} { set d [expr {max($d, abs($a-$b)*1e6)}] }
    } }
    return $d
}
proc sweep::judge {res {over {}} {ret ""}} {
    variable EPS_MV
    foreach k {ret_res_mv ret_agree_mv sweep_fine_mv sweep_settle_uv sweep_settle_s sweep_levels sweep_leak_fp_uv sweep_leak_xc_rel sweep_m2ref_uv sweep_uncut_mv} {
        set S($k) [expr {[dict exists $over $k] ? [dict get $over $k] : [spec::get $k]}]
    }
    set L {}; set W {}
    if {[catch {dict size $res}]} { return [dict create ok 0 lines {} why [list [_why points all all all "results are not a dict"]]] }
    set P [ret::_get $res params]
    # ---- resolution of method 1 (what it can achieve) and of the bisection
    set fine [ret::_get $P fine]
    if {[ret::_num $fine]} {
        set r [expr {$fine*1000.0}]
        lappend L [format "FIGURE m1_resolution = %.2f mV (limit <= %g ret_res_mv)" $r $S(ret_res_mv)]
        if {!($r > 0 && $r <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why resolution all m1 all [format "fine step %.2f mV not in (0, %g] mV" $r $S(ret_res_mv)]] }
    } else { lappend W [_why resolution all m1 all "params fine missing ('$fine')"] }
    set blo [ret::_get $P bis_lo]; set bhi [ret::_get $P bis_hi]; set bns [ret::_get $P bis_nstep]
    if {[ret::_num $blo] && [ret::_num $bhi] && [string is integer -strict $bns] && $bns >= 0} {
        set r [expr {($bhi-$blo)/pow(2,$bns)*1000.0}]
        lappend L [format "FIGURE m2_bisection_resolution = %.2f mV (limit <= %g ret_res_mv; (hi-lo)/2^nstep)" $r $S(ret_res_mv)]
        if {!($r > 0 && $r <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why resolution all bisection all [format "(hi-lo)/2^nstep %.2f mV not in (0, %g] mV" $r $S(ret_res_mv)]] }
    } else { lappend W [_why resolution all bisection all "params bis_lo/bis_hi/bis_nstep missing"] }
    # ---- points x levels x states present, found, bracket, trace consistency (state)
    set have {}
    foreach l [list {*}[dict keys [ret::_get $res m1]]] { foreach k [dict keys [ret::_get $res m1 $l]] { lappend have "$l $k" } }
    set want {}
    foreach l $S(sweep_levels) { foreach pt [points] { lappend want "$l $pt" } }
    set extra [lmap x $have {expr {$x in $want ? [continue] : $x}}]
    lappend L "FIGURE points = [llength $have] count (limit = [llength $want]: spec corners x temps x levels [join $S(sweep_levels) /])"
    if {[llength $extra]} { lappend W [_why points [join $extra {, }] all all "not a point of the spec"] }
    foreach l $S(sweep_levels) {
        foreach pt [points] {
            set d [m1 $res $l $pt]
            foreach s {0 1} {
                set v [ret::_get $d drv$s]; set f [ret::_get $d fail$s]; set tr [ret::_get $d trace$s]
                if {$d eq "" || ![dict exists $d drv$s]} { lappend W [_why points $pt $l $s "missing"]; continue }
                lappend L "FIGURE m1_[join $pt _]C_${l}_drv$s = [_mv $v] mV (limit found[expr {[ret::_get $d assumed$s] eq "1" ? "; kept down to [_mv $v] mV: lost only at 0 V (assumed)" : ""}])"
                if {![ret::_num $v]} { lappend W [_why found $pt $l $s "DRV not found ('$v')"]; continue }
                if {![ret::_num $f]} { lappend W [_why bracket $pt $l $s "no failing supply"]; continue }
                set br [expr {($v-$f)*1000.0}]
                if {!($br > 0 && $br <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why bracket $pt $l $s [format "lowest kept - highest lost %.2f mV not in (0, %g] mV" $br $S(ret_res_mv)]] }
                # the DRV and failure must be what the point's own trace says (a state swapped between
                # the records, or a DRV edited, disagrees with the supplies simulated)
                lassign [trace_drv $tr] tdrv tfail hl
                if {!([ret::_num $tdrv] && abs($tdrv - $v) < 1e-7 && abs($tfail - $f) < 1e-7)} {
                    lappend W [_why state $pt $l $s "DRV [_mv $v] / fail [_mv $f] mV are not its trace's [_mv $tdrv] / [_mv $tfail] mV"]
                }
            }
            set a [ret::_get $d drv0]; set b [ret::_get $d drv1]
            if {[ret::_num $a] && [ret::_num $b]} {
                lappend L [format "FIGURE m1_%s_%s_imbalance = %.1f mV (report only; DRV1-DRV0 %+.1f)" [join $pt _]C $l [expr {abs($b-$a)*1000.0}] [expr {($b-$a)*1000.0}]]
            }
        }
    }
    # ---- method 2 at the hold level: the worst state re-checked at DRV +- ret_agree_mv; valid per the
    # settle rule; at a valid point both runs must agree
    set agr $S(ret_agree_mv); set nvalid 0; set ninv 0
    foreach pt [points] {
        set d [m1 $res high $pt]
        set e [ret::_get $res m2 $pt]
        if {$e eq ""} { lappend W [_why agreement $pt high all "method 2 missing"]; continue }
        set ws [worst_state $d]
        set s [ret::_get $e state]; set dm [ret::_get $e drv_m1]
        if {$ws ne "" && $s ne $ws} { lappend W [_why state $pt high $s "method 2 checked state $s, the worst state by method 1 is $ws"] }
        if {$s in {0 1} && [ret::_num $dm] && [ret::_num [ret::_get $d drv$s]] && abs($dm - [ret::_get $d drv$s]) > 1e-7} {
            lappend W [_why state $pt high $s "method 2 took DRV [_mv $dm] mV, method 1 says [_mv [ret::_get $d drv$s]] mV"]
        }
        set vk [ret::_get $e vkeep]; set vl [ret::_get $e vlose]
        set kk [ret::_get $e keep kept]; set lk [ret::_get $e lose kept]
        # validity: recomputed from the drifts (a point cannot be declared invalid to hide a result)
        set dk [ret::_get $e keep drift_uv]; set dl [ret::_get $e lose drift_uv]
        set valid 1; set vwhy {}
        foreach {nm dr} [list keep $dk lose $dl] {
            if {$nm eq "lose" && $vl eq ""} continue
            if {![ret::_num $dr]} { lappend W [_why validity $pt high $s "$nm run: no drift measured"]; set valid 0; continue }
            if {abs($dr) > $S(sweep_settle_uv) + 1e-9} { set valid 0; lappend vwhy [format "%s run: nodes moved %.4g uV in the last %g s (> %g uV)" $nm $dr $S(sweep_settle_s) $S(sweep_settle_uv)] }
        }
        set cv [ret::_get $e valid]
        if {$cv ne $valid} { lappend W [_why validity $pt high $s "recorded valid '$cv', the settle rule gives $valid"] }
        lappend L "FIGURE m2_[join $pt _]C_valid = $valid bool (settle rule: |drift| <= $S(sweep_settle_uv) uV over the last $S(sweep_settle_s) s of the hold[expr {[llength $vwhy] ? "; [join $vwhy {; }]" : ""}])"
        if {!$valid} { incr ninv; continue }
        incr nvalid
        if {!([ret::_num $vk] && [ret::_num $dm])} { lappend W [_why agreement $pt high $s "keep run supply '$vk' / DRV '$dm' missing"]; continue }
        set up [expr {($vk - $dm)*1000.0}]
        lappend L [format "FIGURE m2_%sC_keep = %s at DRV%d + %.2f mV (limit kept, offset <= %g ret_agree_mv)" [join $pt _] [expr {$kk eq "1" ? "kept" : "LOST"}] $s $up $agr]
        if {$up > $agr + $EPS_MV || $up < -$EPS_MV} { lappend W [_why agreement $pt high $s [format "keep run at DRV + %.2f mV, not within \[0, %g\] mV of method 1" $up $agr]] }
        if {$kk ne "1"} { lappend W [_why agreement $pt high $s [format "method 2 lost the state at DRV + %.2f mV" $up]] }
        if {$vl eq ""} {
            if {!([ret::_num $dm] && $dm - $agr/1000.0 <= 1e-9)} { lappend W [_why agreement $pt high $s "no lose run although DRV - [format %g $agr] mV > 0"] }
            continue
        }
        set dn [expr {($dm - $vl)*1000.0}]
        lappend L [format "FIGURE m2_%sC_lose = %s at DRV%d - %.2f mV (limit lost, offset <= %g ret_agree_mv)" [join $pt _] [expr {$lk eq "0" ? "lost" : "KEPT"}] $s $dn $agr]
        if {$dn > $agr + $EPS_MV || $dn < -$EPS_MV} { lappend W [_why agreement $pt high $s [format "lose run at DRV - %.2f mV, not within \[0, %g\] mV of method 1" $dn $agr]] }
        if {$lk ne "0"} { lappend W [_why agreement $pt high $s [format "method 2 kept the state at DRV - %.2f mV" $dn]] }
    }
    lappend L "FIGURE m2_valid_points = $nvalid count (invalid $ninv; method 1 covers the invalid ones)"
    # ---- the closed loops hold at the supply (the cuts are on the loops that hold)
    foreach l $S(sweep_levels) {
        foreach s {0 1} {
            set k [ret::_get $res verify $l $s]
            lappend L "FIGURE verify_${l}_state$s = [expr {$k eq "" ? "none" : $k}] bool (limit = 1: the uncut cell keeps the state at spec vdd, CK $l)"
            if {$k ne "1"} { lappend W [_why verify "tt 27" $l $s "the closed loop did not keep the state at vdd ('$k')"] }
        }
    }
    # ---- the DC netlist (merged R, nrd = nrs = 0) against the untouched R+C netlist, tt 27 C, hold level
    foreach s {0 1} {
        set a [ret::_get $res m1ref drv$s]; set b [ret::_get [m1 $res high {tt 27}] drv$s]
        if {!([ret::_num $a] && [ret::_num $b])} { lappend W [_why simplify "tt 27" high $s "reference '$a' / sweep '$b' missing"]; continue }
        set df [expr {abs($a-$b)*1000.0}]
        lappend L [format "FIGURE simplify_drv%d = %.2f mV (limit <= %g sweep_fine_mv; untouched R+C %s vs sweep netlist %s mV)" $s $df $S(sweep_fine_mv) [_mv $a] [_mv $b]]
        if {$df > $S(sweep_fine_mv) + $EPS_MV} { lappend W [_why simplify "tt 27" high $s [format "untouched R+C netlist %s mV, the sweep's DC netlist %s mV" [_mv $a] [_mv $b]]] }
    }
    # ---- method 1 against the uncut cell (issue 23, m1u: ret::cont_drv, the supply stepped down from
    # each stored state) at every point, level and state: the same DRV within sweep_uncut_mv, both
    # kept down to the sweep's bottom or neither, no jump of the continuation (gmin/source stepping)
    set umax 0.0; set uat none; set nu 0
    foreach l $S(sweep_levels) {
        foreach pt [points] {
            set u [ret::_get $res m1u $l $pt]; set m [m1 $res $l $pt]
            foreach s {0 1} {
                if {$u eq "" || [ret::_get $u drv$s] eq "" && [ret::_get $u assumed$s] eq ""} { lappend W [_why uncut $pt $l $s "the uncut cell's result missing"]; continue }
                incr nu
                if {[ret::_get $u stepping$s] ne "" && [ret::_get $u stepping$s] > 0} { lappend W [_why uncut $pt $l $s "the uncut cell's continuation jumped ([ret::_get $u stepping$s] gmin/source stepping)"] }
                set ua [ret::_get $u assumed$s]; set ma [ret::_get $m assumed$s]
                if {$ua eq "1" || $ma eq "1"} {
                    if {$ua ne $ma} { lappend W [_why uncut $pt $l $s "kept down to the sweep's bottom: method 1 '$ma', the uncut cell '$ua' (DRV [_mv [ret::_get $m drv$s]] / [_mv [ret::_get $u drv$s]] mV)"] }
                    continue
                }
                set a [ret::_get $m drv$s]; set b [ret::_get $u drv$s]
                if {!([ret::_num $a] && [ret::_num $b])} { lappend W [_why uncut $pt $l $s "DRV method 1 '$a', the uncut cell '$b'"]; continue }
                set d [expr {abs($a - $b)*1000.0}]
                if {$d > $umax} { set umax $d; set uat "[join $pt { }] C, $l, state $s" }
                if {$d > $S(sweep_uncut_mv) + $EPS_MV} { lappend W [_why uncut $pt $l $s [format "method 1 %s mV, the uncut cell %s mV (%.1f mV > %g mV sweep_uncut_mv)" [_mv $a] [_mv $b] $d $S(sweep_uncut_mv)]] }
            }
        }
    }
    lappend L [format "FIGURE uncut_drv_max = %.1f mV (limit <= %g sweep_uncut_mv; method 1 against the uncut cell, %d DRVs; at %s)" $umax $S(sweep_uncut_mv) $nu $uat]
    # ---- method 2's DC netlist against the untouched R+C netlist (issue 22): the tt 27 C pair of
    # method-2 runs again on the R+C netlist (m2ref): the same verdicts, storage nodes within
    # spec sweep_m2ref_uv at the end of the hold
    set ra [ret::_get $res m2ref]; set rb [ret::_get $res m2 {tt 27}]
    set s [ret::_get $rb state]
    if {$ra eq "" || $rb eq ""} {
        lappend W [_why simplify "tt 27" high $s "method-2 reference on the R+C netlist '[expr {$ra eq "" ? "missing" : "ok"}]' / sweep '[expr {$rb eq "" ? "missing" : "ok"}]'"]
    } else {
        if {[ret::_get $ra state] ne $s || [ret::_get $ra vkeep] ne [ret::_get $rb vkeep] || [ret::_get $ra vlose] ne [ret::_get $rb vlose]} {
            lappend W [_why simplify "tt 27" high $s "method-2 reference ran state [ret::_get $ra state] at [ret::_get $ra vkeep] / [ret::_get $ra vlose] V, the sweep state $s at [ret::_get $rb vkeep] / [ret::_get $rb vlose] V"]
        }
        set dmax 0.0
        foreach k {keep lose} {
            if {![dict exists $rb $k] && ![dict exists $ra $k]} continue
            set ka [ret::_get $ra $k kept]; set kb [ret::_get $rb $k kept]
            lappend L "FIGURE simplify_m2_$k = [expr {$ka eq $kb ? "same" : "DIFFERENT"}] verdict (limit same; untouched R+C '$ka', the DC netlist '$kb')"
            if {$ka ne $kb} { lappend W [_why simplify "tt 27" high $s "method 2 at the $k supply: untouched R+C netlist kept '$ka', the DC netlist '$kb'"] }
            foreach n {n1 n2} {
                set a [ret::_get $ra $k $n]; set b [ret::_get $rb $k $n]
                if {!([ret::_num $a] && [ret::_num $b])} { lappend W [_why simplify "tt 27" high $s "method 2 at the $k supply: $n '$a' / '$b' not a number"]; continue }
                set d [expr {abs($a-$b)*1e6}]
                if {$d > $dmax} { set dmax $d }
                if {$d > $S(sweep_m2ref_uv) + 1e-9} { lappend W [_why simplify "tt 27" high $s [format "method 2 at the %s supply: %s %.6f V on the untouched R+C netlist, %.6f V on the DC netlist (%.1f uV > %g uV)" $k $n $a $b $d $S(sweep_m2ref_uv)]] }
            }
        }
        lappend L [format "FIGURE simplify_m2_nodes = %.2f uV (limit <= %g sweep_m2ref_uv; storage nodes at the end of the hold, untouched R+C vs DC netlist)" $dmax $S(sweep_m2ref_uv)]
    }
    # ---- tt 27 C bisections: both levels, both droops (slow restore), and the fast droop with the
    # fast restore (rfast, issue 17)
    foreach l $S(sweep_levels) {
        foreach dr {fast slow rfast} {
            set b [ret::_get $res bis ${l}_$dr]
            foreach s {0 1} {
                set v [ret::_get $b drv$s]; set f [ret::_get $b fail$s]
                lappend L "FIGURE bis_${l}_${dr}_drv$s = [_mv $v] mV (limit found; fail [_mv $f] mV)"
                if {$b eq ""} { lappend W [_why bisection "tt 27" "$l $dr" $s "missing"]; continue }
                if {![ret::_num $v]} { lappend W [_why bisection "tt 27" "$l $dr" $s "DRV not found (lost at hi)"]; continue }
                if {!([ret::_num $f] && $f < $v && ($v - $f)*1000.0 <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why bisection "tt 27" "$l $dr" $s "bracket [_mv $f]..[_mv $v] mV wider than $S(ret_res_mv) mV"] }
            }
        }
    }
    leak_judge $res $ret [array get S] L W
    set F [figures $res]
    foreach k {worst imbalance_tt tt27_any} { lappend L "FIGURE sweep_$k = [dict get $F $k] mV (report; [dict get $F ${k}_at]; targets on the unmet list)" }
    return [dict create ok [expr {![llength $W]}] lines $L why $W]
}
# ---- standby leakage (issue 7 item 3), check `leakage`: at every point both states at vdd and at the
# point's VRET (the rule's value from method 1), positive, the stored state kept (recomputed from the
# node voltages), the loop-cut fixed point reached (|V(N1) - V(XC)| <= sweep_leak_fp_uv); at the CI
# points the same current as make retention's closed-loop DC continuation at vdd and spec vret,
# within sweep_leak_xc_rel, state by state (a x2, a /2 or swapped states fail it)
proc sweep::leak_judge {res ret SL Lv Wv} {
    upvar $Lv L $Wv W
    array set S $SL
    foreach pt [points] {
        set e [ret::_get $res leak $pt]
        if {$e eq ""} { lappend W [_why leakage $pt high all "missing"]; continue }
        set want [vret [m1 $res high $pt]]
        set sups [list vdd [spec::get vdd] vret $want]
        if {[lindex $pt 0] in [spec::get ci_corners] && [lindex $pt 1] == [spec::get ci_temp]} { lappend sups spec [spec::get vret] }
        foreach {lab v} $sups {
            set r [ret::_get $e $lab]
            set rv [ret::_get $r v]
            if {!([ret::_num $rv] && [ret::_num $v] && abs($rv - $v) < 1e-7)} {
                lappend W [_why leakage $pt high all "$lab supply '$rv' V, expected [expr {$v eq "" ? "none (no method-1 DRV at the hold level)" : "$v V"}][expr {$lab eq "vret" ? " (the point's VRET by the spec's rule)" : ""}]"]; continue
            }
            foreach s {0 1} {
                set x [ret::_get $r $s]
                set i [ret::_get $x i_A]; set ru [ret::_get $x resid_uv]
                if {!([ret::_num $i] && $i > 0)} { lappend W [_why leakage $pt high $s "$lab: current '$i' A not a positive number"]; continue }
                lappend L [format "FIGURE leak_%sC_%s_state%d = %.4g A (report; at %.3f V; fixed point %.3g uV, limit <= %g sweep_leak_fp_uv)" [join $pt _] $lab $s $i $rv $ru $S(sweep_leak_fp_uv)]
                set kept [ret::leak_kept $s $rv [ret::_get $x q] [ret::_get $x n1] [ret::_get $x n2]]
                if {![ret::_num [ret::_get $x q]] || !$kept} { lappend W [_why leakage $pt high $s "$lab: the operating point is not the stored state (Q [ret::_get $x q], N1 [ret::_get $x n1], N2 [ret::_get $x n2] at $rv V)"] }
                if {[ret::_get $x ok] ne $kept} { lappend W [_why leakage $pt high $s "$lab: recorded state ok '[ret::_get $x ok]', the node voltages give $kept"] }
                if {!([ret::_num $ru] && abs($ru) <= $S(sweep_leak_fp_uv) + 1e-9)} { lappend W [_why leakage $pt high $s [format "%s: fixed point not reached, |V(N1) - V(XC)| = %s uV > %g uV" $lab [expr {[ret::_num $ru] ? abs($ru) : "'$ru'"}] $S(sweep_leak_fp_uv)]] }
            }
        }
        # cross-check at the CI points: make retention, state by state, at vdd and spec vret
        if {[lindex $pt 0] ni [spec::get ci_corners] || [lindex $pt 1] != [spec::get ci_temp]} continue
        set c [lindex $pt 0]
        if {[ret::_get $ret $c leak] eq ""} { lappend W [_why leakage $pt high all "make retention's leakage missing (build/retention/run/results.tcl): no cross-check"]; continue }
        foreach {lab rk} {vdd i18_A spec iret_A} {
            foreach s {0 1} {
                set a [ret::_get $res leak $pt $lab $s i_A]; set b [ret::_get $ret $c leak $s $rk]
                set bv [ret::_get $ret $c leak $s [expr {$lab eq "vdd" ? "v18_V" : "vret_V"}]]
                set av [ret::_get $res leak $pt $lab v]
                if {!([ret::_num $a] && [ret::_num $b] && $b > 0 && [ret::_num $bv] && [ret::_num $av])} { lappend W [_why leakage $pt high $s "$lab: cross-check values '$a' / '$b' A missing"]; continue }
                if {abs($bv - $av) > 1e-6} { lappend W [_why leakage $pt high $s "$lab: make retention measured at $bv V, the sweep at $av V"]; continue }
                set rel [expr {$a/$b - 1.0}]
                lappend L [format "FIGURE leak_xc_%sC_%s_state%d = %+.2f %% (limit <= %g %% sweep_leak_xc_rel; sweep %.4g A, make retention %.4g A at %.3f V)" [join $pt _] $lab $s [expr {$rel*100}] [expr {$S(sweep_leak_xc_rel)*100}] $a $b $av]
                if {abs($rel) > $S(sweep_leak_xc_rel) + 1e-12} { lappend W [_why leakage $pt high $s [format "%s: sweep %.4g A vs make retention %.4g A (%+.1f %%, limit %g %%)" $lab $a $b [expr {$rel*100}] [expr {$S(sweep_leak_xc_rel)*100}]]] }
            }
        }
    }
}
# a current in A and a supply in V as a power with an SI prefix, 3 significant digits ("n/a" if missing)
proc sweep::pw {i v} {
    if {![ret::_num $i] || ![ret::_num $v]} { return n/a }
    set p [expr {$i*$v}]
    foreach {f u} {1e-9 nW 1e-12 pW 1e-15 fW 1e-18 aW 1e-21 zW} {
        if {abs($p) >= $f || $u eq "zW"} {
            set x [expr {$p/$f}]
            return "[format [expr {abs($x) >= 100 ? "%.0f" : (abs($x) >= 10 ? "%.1f" : "%.2f")}] $x] $u"
        }
    }
}
# a point's leakage at a supply label: {power-text worse-state}; the worse state draws more current
proc sweep::leak_worse {res pt lab} {
    set e [ret::_get $res leak $pt $lab]
    set a [ret::_get $e 0 i_A]; set b [ret::_get $e 1 i_A]
    if {![ret::_num $a] || ![ret::_num $b]} { return {n/a ?} }
    set s [expr {$b >= $a ? 1 : 0}]
    return [list [pw [ret::_get $e $s i_A] [ret::_get $e v]] $s]
}

# ---------------------------------------------------------------- report
proc sweep::report {res} {
    set P [ret::_get $res params]
    set F [figures $res]
    set agr [spec::get ret_agree_mv]
    set md "# [ret::_get $res cell]: data-retention voltage at 15 PVT points (issue 7)\n\n"
    append md "Command: `make sweep` (= `tclsh scripts/sweep.tcl -out build/sweep -cell [ret::_get $res cell]`, JOBS runs at a time; gate `tests/08_sweep.tcl`;\n"
    append md "`make sweep_commit` copies build/sweep/sweep.md here). Netlist: `[ret::_get $res netlist_rel]` (cksum [ret::_get $res netlist_cksum]). Plot: `build/sweep/drv.svg`.\n"
    append md "D opposite to the state; DRV = lowest supply that keeps it (mV). Hold level = CK high (the master loop holds,\n"
    append md "the standby level); other level = CK low (the slave loop holds).\n"
    append md "Solver: gmin [ret::_get $res gmin] S, abstol [spec::get ret_abstol] A (spec ret_gmin, ret_abstol) in every bench below; gate `tests/08_gmin.tcl`\n"
    append md "reruns them all at gmin [spec::get ret_gmin_lo] (`make gmin_check`): no DRV moves by more than its resolution, no current by more than [expr {[spec::get ret_gmin_leak_rel]*100}] %.\n\n"
    append md "Method 1 (m1): loop-cut stability (hold level: I1's gate cut; CK low: I4's gate cut), one ngspice session per level for\n"
    append md "all 15 points, supply from [_mv [dict get $P vtop] %.0f] mV down in [_mv [dict get $P coarse] %.0f] mV steps, then bisection to [_mv [dict get $P fine] %.0f] mV. DC netlist: the R+C\n"
    append md "extraction with every resistor merged and the devices' nrd = nrs = 0 (at DC both only drop R x I; unmerged, one sweep at\n"
    append md "-40 C took 5-17 s of gmin stepping instead of 0.1 s); at tt 27 C the untouched R+C netlist gives DRV0/DRV1 [_mv [ret::_get $res m1ref drv0] %.0f]/[_mv [ret::_get $res m1ref drv1] %.0f] mV.\n"
    append md "Each state's x sweep starts on its own stored side (state 0 from x = 0 up, state 1 from x = V down, Q set to the state's side), the first\n"
    append md "failure re-checked on a [spec::get sweep_nx_fine]-point x grid (issue 23); every DRV is held to the uncut cell (the supply stepped down from the stored\n"
    append md "state in [_mv [expr {[spec::get sweep_fine_mv]/1000.0}] %.0f] mV steps, each point from the previous solution): largest difference [format %.1f [uncut_max $res]] mV over the 15 points, both levels and states.\n"
    append md "Method 2 (m2, the same DC netlist: wire RC constants are picoseconds; at tt 27 C the pair of runs on the untouched R+C netlist gives the same verdicts, storage nodes within [format %.1f [m2ref_uv $res]] uV): transient write / droop / [dict get $P hold] s hold / restore / read (supply: [ret::_get $P profile_m2]) of the worst state at\n"
    append md "DRV_m1 + $agr mV (must keep) and DRV_m1 - $agr mV (must lose; ret_agree_mv). Valid where the storage nodes settled: their\n"
    append md "difference moved by <= [dict get $P settle_uv] uV over the last [dict get $P settle_s] s of the hold in both runs (at -40 C aA leakage leaves a latch\n"
    append md "that lost bistability holding its charge; there method 1 alone decides). \"<=1\" = kept down to 1 mV (lost only at 0 V,\n"
    append md "assumed): the latch's preferred state, not retention.\n\n"
    append md "| point | m1 DRV0 | m1 DRV1 | imbalance | CK low DRV0 | CK low DRV1 | m2 state | m2 at +$agr / -$agr mV | m2 valid |\n"
    append md "| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
    foreach pt [points] {
        set d [m1 $res high $pt]; set o [m1 $res low $pt]; set e [ret::_get $res m2 $pt]
        set c {}
        foreach x [list $d $d] s {0 1} { lappend c [_cell $x $s] }
        set a [ret::_get $d drv0]; set b [ret::_get $d drv1]
        lappend c [expr {[ret::_num $a] && [ret::_num $b] ? [format %.0f [expr {abs($b-$a)*1000}]] : "n/a"}]
        lappend c [_cell $o 0] [_cell $o 1]
        set s [ret::_get $e state]
        lappend c [expr {$s eq "" ? "n/a" : "hold-$s"}]
        set kk [ret::_get $e keep kept]; set lk [ret::_get $e lose kept]
        lappend c "[expr {$kk eq "1" ? "kept" : ($kk eq "0" ? "LOST" : "n/a")}] / [expr {[ret::_get $e vlose] eq "" ? "(<= 0 V)" : ($lk eq "0" ? "lost" : ($lk eq "1" ? "KEPT" : "n/a"))}]"
        set v [ret::_get $e valid]
        lappend c [expr {$v eq "1" ? "yes" : "no: drift [format %.1f [ret::_get $e keep drift_uv]] / [expr {[ret::_get $e vlose] eq "" ? "-" : [format %.1f [ret::_get $e lose drift_uv]]}] uV"}]
        append md "| [lindex $pt 0] [lindex $pt 1] C | [join $c { | }] |\n"
    }
    append md "\nWorst point (hold level, worst state): [dict get $F worst] mV at [dict get $F worst_at]. Largest imbalance at tt -40/125 C: [dict get $F imbalance_tt] mV ([dict get $F imbalance_tt_at]).\n\n"
    append md "## tt 27 C: both clock levels, both droop rates, both restores (method 2 bisection)\n\n"
    append md "Supply 1.8 V -> V in the droop time, hold [dict get $P hold] s, restore slow ([ret::_get $P restore]) or fast (V -> 1.8 V in [_t [ret::_get $P restore_fast]], spec ret_restore_fast_s); [dict get $P bis_nstep]-step bisection on \[[_mv [dict get $P bis_lo] %.0f], [_mv [dict get $P bis_hi] %.0f]\] mV\n"
    append md "([format %.0f [expr {([dict get $P bis_hi]-[dict get $P bis_lo])/pow(2,[dict get $P bis_nstep])*1000}]] mV; lowest kept supply).\n\n"
    append md "| clock level | droop | restore | DRV0 | DRV1 |\n| --- | --- | --- | --- | --- |\n"
    foreach l [spec::get sweep_levels] {
        foreach dr {fast slow rfast} {
            set b [ret::_get $res bis ${l}_$dr]
            set d [expr {$dr eq "rfast" ? "fast" : $dr}]
            append md "| [expr {$l eq "high" ? "CK high (hold)" : "CK low"}] | $d ([format %g [expr {[dict get $P droop_$d]*1e6}]] us) | [expr {$dr eq "rfast" ? "fast ([_t [ret::_get $P restore_fast]])" : "slow"}] | [_mv [ret::_get $b drv0] %.0f] | [_mv [ret::_get $b drv1] %.0f] |\n"
        }
    }
    append md "\nDRV tt 27 C, worst of both clock levels and droops (slow restore): [dict get $F tt27_any] mV ([dict get $F tt27_any_at]).\n\n"
    append md "## Standby leakage at the hold level (VPWR + VPB, CK = VPWR, D opposite)\n\n"
    append md "Operating point of the loop-cut cell (DC netlist as method 1) with I1's cut gate iterated onto its own fixed point\n"
    append md "(|V(N1) - V(XC)| <= [spec::get sweep_leak_fp_uv] uV, at most [spec::get sweep_leak_iter] ops): the closed cell in the stored state, one ngspice session per corner.\n"
    append md "VRET = worst hold-level DRV + [format %.0f [spec::get vret_guard_mv]] mV rounded up to [format %.0f [spec::get vret_round_mv]] mV. Power = current x supply.\n\n"
    append md "| point | VRET | state 0 at [format %.1f [spec::get vdd]] V | state 1 at [format %.1f [spec::get vdd]] V | state 0 at VRET | state 1 at VRET |\n| --- | --- | --- | --- | --- | --- |\n"
    foreach pt [points] {
        set e [ret::_get $res leak $pt]
        set c {}
        foreach lab {vdd vret} { foreach s {0 1} { lappend c [pw [ret::_get $e $lab $s i_A] [ret::_get $e $lab v]] } }
        append md "| [lindex $pt 0] [lindex $pt 1] C | [_mv [ret::_get $e vret v] %.0f] mV | [join $c { | }] |\n"
    }
    set xl {}
    foreach c [spec::get ci_corners] {
        set e [ret::_get $res leak [list $c [spec::get ci_temp]] spec]
        lappend xl "$c [join [lmap s {0 1} {pw [ret::_get $e $s i_A] [ret::_get $e v]}] { / }]"
    }
    append md "\nAt spec vret [format %.2f [spec::get vret]] V, [spec::get ci_temp] C, state 0 / 1: [join $xl {; }] (gate 08_sweep compares them and the [format %.1f [spec::get vdd]] V values with\n"
    append md "`make retention`'s closed-loop DC continuation, within [format %g [expr {[spec::get sweep_leak_xc_rel]*100}]] %, spec sweep_leak_xc_rel).\n\n"
    append md "Cost: [ret::_get $res ngspice_runs] ngspice runs ([ret::_get $res runs_text]).\n"
    append md "Run time: [format %.0f [ret::_get $res secs_total]] s with JOBS=[ret::_get $res jobs] (printed only: gate 08_sweep compares every other line).\n"
    return $md
}
# lines of two report texts that differ, the run-time line left out (wall-clock times are printed,
# never compared); empty = equal
proc sweep::report_diff {a b} {
    set la [lsearch -all -inline -not -regexp [split $a \n] {^Run time: }]
    set lb [lsearch -all -inline -not -regexp [split $b \n] {^Run time: }]
    set d {}
    for {set i 0} {$i < max([llength $la],[llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { lappend d "line [expr {$i+1}]: '[lindex $la $i]' vs '[lindex $lb $i]'" }
    }
    return $d
}
proc sweep::_cell {d s} {
    set v [ret::_get $d drv$s]
    if {![ret::_num $v]} { return "n/a" }
    if {[ret::_get $d assumed$s] eq "1"} { return "<=[format %.0f [expr {$v*1000}]]" }
    return [format %.0f [expr {$v*1000}]]
}

# ---------------------------------------------------------------- plot (SVG, no plotting library)
# x: the 15 points grouped by corner (temperatures -40 27 125 inside each group); y: DRV in mV.
# Four series: DRV0/DRV1 at the hold level (solid), at CK low (dashed); "<=" values drawn at 0.
proc sweep::svg {res} {
    set pts [points]
    set W 900; set H 460; set x0 70; set y0 400; set pw 800; set ph 340
    set ymax 0.0
    foreach l [spec::get sweep_levels] { foreach pt $pts { foreach s {0 1} {
        set v [ret::_get [m1 $res $l $pt] drv$s]; if {[ret::_num $v] && $v > $ymax} { set ymax $v } } } }
    set ymax [expr {ceil($ymax*1000.0/50.0)*50.0}]
    if {$ymax <= 0} { set ymax 50.0 }
    set n [llength $pts]
    set o "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"sans-serif\" font-size=\"12\">\n"
    append o "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>\n"
    append o "<text x=\"[expr {$W/2}]\" y=\"22\" text-anchor=\"middle\" font-size=\"15\">[ret::_get $res cell]: DRV by loop-cut (method 1), D opposite, 15 PVT points</text>\n"
    for {set m 0} {$m <= $ymax + 1e-9} {set m [expr {$m + 50}]} {
        set y [expr {$y0 - $m/$ymax*$ph}]
        append o "<line x1=\"$x0\" y1=\"$y\" x2=\"[expr {$x0+$pw}]\" y2=\"$y\" stroke=\"#ddd\"/><text x=\"[expr {$x0-6}]\" y=\"[expr {$y+4}]\" text-anchor=\"end\">[format %.0f $m]</text>\n"
    }
    append o "<text x=\"18\" y=\"[expr {$y0-$ph/2}]\" transform=\"rotate(-90 18 [expr {$y0-$ph/2}])\" text-anchor=\"middle\">DRV (mV)</text>\n"
    set dx [expr {double($pw)/$n}]
    set i 0
    foreach pt $pts {
        set x [expr {$x0 + ($i+0.5)*$dx}]
        append o "<text x=\"$x\" y=\"[expr {$y0+16}]\" text-anchor=\"middle\">[lindex $pt 1]</text>\n"
        if {$i % 3 == 0} {
            append o "<text x=\"[expr {$x+$dx}]\" y=\"[expr {$y0+34}]\" text-anchor=\"middle\" font-weight=\"bold\">[lindex $pt 0]</text>\n"
            if {$i} { append o "<line x1=\"[expr {$x-0.5*$dx}]\" y1=\"[expr {$y0-$ph}]\" x2=\"[expr {$x-0.5*$dx}]\" y2=\"$y0\" stroke=\"#999\"/>\n" }
        }
        incr i
    }
    append o "<text x=\"[expr {$x0+$pw/2}]\" y=\"[expr {$y0+52}]\" text-anchor=\"middle\">process corner / temperature (C)</text>\n"
    append o "<rect x=\"$x0\" y=\"[expr {$y0-$ph}]\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>\n"
    set style {high,0 {#1f5fbf {} DRV0 CK high (hold)} high,1 {#c0392b {} DRV1 CK high (hold)} low,0 {#1f5fbf {6,4} DRV0 CK low} low,1 {#c0392b {6,4} DRV1 CK low}}
    set li 0
    foreach l [spec::get sweep_levels] {
        foreach s {0 1} {
            lassign [dict get $style $l,$s] col dash lab
            set lab [lrange [dict get $style $l,$s] 2 end]
            array unset grp
            set i 0
            foreach pt $pts {
                set v [ret::_get [m1 $res $l $pt] drv$s]
                if {[ret::_num $v]} {
                    set x [expr {$x0 + ($i+0.5)*$dx + ($l eq "high" ? -3 : 3)}]
                    set vv [expr {[ret::_get [m1 $res $l $pt] assumed$s] eq "1" ? 0.0 : $v*1000.0}]
                    set y [expr {$y0 - $vv/$ymax*$ph}]
                    # one line per corner group (temperatures are joined, corners are not)
                    lappend grp([expr {$i / 3}]) "[format %.1f $x],[format %.1f $y]"
                    if {$l eq "high"} {
                        append o "<circle cx=\"[format %.1f $x]\" cy=\"[format %.1f $y]\" r=\"4\" fill=\"$col\" stroke=\"$col\"/>\n"
                    } else {
                        append o "<rect x=\"[format %.1f [expr {$x-3}]]\" y=\"[format %.1f [expr {$y-3}]]\" width=\"6\" height=\"6\" fill=\"$col\" fill-opacity=\"0.45\" stroke=\"$col\"/>\n"
                    }
                }
                incr i
            }
            foreach g [lsort -integer [array names grp]] {
                append o "<polyline points=\"[join $grp($g) { }]\" fill=\"none\" stroke=\"$col\" stroke-width=\"1.5\"[expr {$dash ne "" ? " stroke-dasharray=\"$dash\"" : ""}]/>\n"
            }
            array unset grp
            set ly [expr {50 + 16*$li}]
            append o [expr {$l eq "high" ? "<circle cx=\"[expr {$x0+25}]\" cy=\"$ly\" r=\"4\" fill=\"$col\"/>" : "<rect x=\"[expr {$x0+22}]\" y=\"[expr {$ly-3}]\" width=\"6\" height=\"6\" fill=\"$col\" fill-opacity=\"0.45\" stroke=\"$col\"/>"}]\n
            append o "<line x1=\"[expr {$x0+10}]\" y1=\"$ly\" x2=\"[expr {$x0+40}]\" y2=\"$ly\" stroke=\"$col\" stroke-width=\"1.5\"[expr {$dash ne "" ? " stroke-dasharray=\"$dash\"" : ""}]/><text x=\"[expr {$x0+46}]\" y=\"[expr {$ly+4}]\">[join $lab { }]</text>\n"
            incr li
        }
    }
    append o "<text x=\"[expr {$x0+$pw-4}]\" y=\"54\" text-anchor=\"end\" fill=\"#555\">points at 0: kept down to 1 mV (preferred state); circles CK high, squares CK low</text>\n"
    append o "</svg>\n"
    return $o
}

# ---------------------------------------------------------------- the case c-drv-branch (issue 23)
# sweep::branch_parse README -> dict: row1 {v {mV...} n1 {V...} n2 {V...}}, row2 {{mV hold_s n1 n2 held|lost} ...},
# row3 {{V x Q n2 g_mV} ...}, table {wc_fs27 old_fs27_100 old_fs27_1000 wc_fs125 old_fs125}, holds
# {{mV hold_s n1 n2} ...}, canary {cell corner mV hold_s n1_mV n2_mV m1_drv0}. Every item must be
# found: a README that says something else is an error, never a default.
proc sweep::branch_parse {path} {
    set f [open $path]; set txt [read $f]; close $f
    set P [dict create]
    set N {(-?[0-9.]+)}
    # row 1 table
    foreach {k lab} {v {V \(mV\)} n1 {N1 \(V\)} n2 {N2 \(V\)}} {
        if {![regexp -line "^\\|\\s*$lab\\s*\\|(.*)\\|\\s*$" $txt -> cells]} { error "branch case $path: row 1 line '$lab' not found" }
        dict set P row1 $k [lmap c [split $cells |] { if {![regexp {(-?[0-9.]+)} $c -> x]} { error "branch case $path: row 1 '$lab' cell '$c' holds no number" }; set x }]
    }
    # row 2: held at ... (N1, N2) and lost at ... (N1, N2), the hold length
    regsub -all {\s+} $txt " " t
    if {![regexp "10\\^(\\d+) s of hold: the 1 is still held at V = $N mV \\(N1 $N V, N2 $N V at the end\\) and lost at $N mV \\(N1 $N V, N2 $N V\\)" $t -> e v1 a1 b1 v2 a2 b2]} { error "branch case $path: row 2 sentence not found" }
    dict set P row2 [list [list $v1 [expr {10.0**$e}] $a1 $b1 held] [list $v2 [expr {10.0**$e}] $a2 $b2 lost]]
    # row 3 table: | V | x | Q | N2 | V(N1) - x | ... |
    set r3 {}
    foreach {m v x q n2 g} [regexp -all -line -inline "^\\|\\s*$N V\\s*\\|\\s*$N V\\s*\\|\\s*$N V\[^|\]*\\|\\s*$N V\\s*\\|\\s*$N mV\\s*\\|" $txt] { lappend r3 [list $v $x $q $n2 $g] }
    if {[llength $r3] != 2} { error "branch case $path: row 3 table: [llength $r3] rows, 2 expected" }
    dict set P row3 $r3
    # the last table
    set T [dict create]
    if {![regexp "DRV1, fs 27 C, hold level, whole cell \\(rows 1 and 2\\) \\| $N mV" $t -> x]} { error "branch case $path: table row 'whole cell fs 27' not found" }
    dict set T wc_fs27 $x
    if {![regexp "\\(method 1, (\\d+) points of x\\) \\| $N mV" $t -> n x]} { error "branch case $path: table row 'method 1, points of x' not found" }
    dict set T old_nx $n; dict set T old_fs27 $x
    if {![regexp "the same method with (\\d+) or (\\d+) points of x \\| $N mV" $t -> n1 n2 x]} { error "branch case $path: table row 'the same method with' not found" }
    dict set T old_nx_fine [list $n1 $n2]; dict set T old_fs27_fine $x
    if {![regexp "DRV1, fs 125 C, hold level: whole cell \\(row 1's bench\\) / method 1 \\| $N / $N mV" $t -> a b]} { error "branch case $path: table row 'fs 125' not found" }
    dict set T wc_fs125 $a; dict set T old_fs125 $b
    dict set P table $T
    if {![regexp "state 1 held 10\\^(\\d+) s at $N and $N mV \\(row 2's bench\\) \\| held \\(N1 $N / $N V, N2 $N / $N V\\)" $t -> e va vb na nb ma mb]} { error "branch case $path: table row 'held 10^N s' not found" }
    dict set P holds [list [list $va [expr {10.0**$e}] $na $ma] [list $vb [expr {10.0**$e}] $nb $mb]]
    if {![regexp "(canary\\S+), (\\S+) 27 C, hold level, state 0 \\(D = VPWR\\): row 2's bench, 10\\^(\\d+) s at $N mV \\| held \\(N1 $N mV, N2 $N mV\\); method 1 gives DRV0 $N mV" $t -> c cc e v n1 n2 d0]} { error "branch case $path: table row 'canary' not found" }
    dict set P canary [list $c $cc $v [expr {10.0**$e}] $n1 $n2 $d0]
    return $P
}
# sweep::branch_judge RESULTS README -> {ok lines why}: every row and figure of the case against the
# README (node voltages within spec case_node_mv, a supply within sweep_fine_mv, V(N1) - x within
# case_g_mv), and the mended figure: make sweep's method-1 DRV1 at fs 27 C and fs 125 C equal to the
# whole cell's within sweep_fine_mv. The README's own figures of the old method (252 / 249 / 328 mV)
# are reproduced with ret::M1_UPONLY. canary0_c2 at ss 27 C: method 1's DRV0 as the README gives
# it, and the uncut cell's DC verdict at the hold's supply (kept only above that DRV0) must be the
# transient's (the README's transient kept the 0 at 194 mV for 10^6 s; this bench loses it: see
# the README of the project). A reason reads "branch case: <row>: <detail>".
proc sweep::branch_judge {R path} {
    set P [branch_parse $path]
    set tn [spec::get case_node_mv]; set tg [spec::get case_g_mv]; set tv [spec::get sweep_fine_mv]
    set L {}; set W {}
    set near {{a b tol} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= $tol + 1e-9} }}
    # row 1
    set r1 [ret::_get $R row1]
    foreach vv [dict get $P row1 v] n1 [dict get $P row1 n1] n2 [dict get $P row1 n2] {
        set e [lsearch -inline -index 0 [ret::_get $r1 at] $vv]
        set a [lindex $e 1]; set b [lindex $e 2]
        set ok [expr {[apply $near [expr {$a*1000}] [expr {$n1*1000}] $tn] && [apply $near [expr {$b*1000}] [expr {$n2*1000}] $tn]}]
        lappend L [format "FIGURE case_row1_%s = N1 %s N2 %s V (README %s / %s; limit %g mV)" $vv $a $b $n1 $n2 $tn]
        if {!$ok} { lappend W "branch case: row 1: at $vv mV N1 / N2 $a / $b V, the README $n1 / $n2 V" }
    }
    set wc [ret::_get $r1 drv]
    if {[ret::_get $r1 stepping] ne "0"} { lappend W "branch case: row 1: the continuation jumped ([ret::_get $r1 stepping] gmin/source stepping)" }
    # row 2
    foreach e [dict get $P row2] r [ret::_get $R row2] {
        lassign $e vmv th n1 n2 word
        set got [expr {[ret::_get $r held] eq "1" ? "held" : "lost"}]
        set ok [expr {$got eq $word && abs([ret::_get $r v]*1000 - $vmv) < 1e-6 && [apply $near [expr {[ret::_get $r n1]*1000}] [expr {$n1*1000}] $tn] && [apply $near [expr {[ret::_get $r n2]*1000}] [expr {$n2*1000}] $tn]}]
        lappend L "FIGURE case_row2_$vmv = $got (N1 [ret::_get $r n1], N2 [ret::_get $r n2] V after [ret::_get $r hold_s] s; README $word, $n1 / $n2 V)"
        if {!$ok} { lappend W "branch case: row 2: at $vmv mV $got (N1 / N2 [ret::_get $r n1] / [ret::_get $r n2] V), the README $word ($n1 / $n2 V)" }
    }
    # row 3
    foreach e [dict get $P row3] r [ret::_get $R row3] {
        lassign $e vv xx q n2 g
        set ok [expr {[apply $near [expr {[ret::_get $r q]*1000}] [expr {$q*1000}] $tn] && [apply $near [expr {[ret::_get $r n2]*1000}] [expr {$n2*1000}] $tn] && [apply $near [ret::_get $r g_mv] $g $tg]}]
        lappend L [format "FIGURE case_row3_q%s = V(N1) - x %.4f mV (Q %s, N2 %s V; README %s mV, Q %s, N2 %s V)" $q [ret::_get $r g_mv] [ret::_get $r q] [ret::_get $r n2] $g $q $n2]
        if {!$ok} { lappend W "branch case: row 3: Q $q V: V(N1) - x [ret::_get $r g_mv] mV, Q [ret::_get $r q], N2 [ret::_get $r n2] V, the README $g mV, $q, $n2 V" }
    }
    # the last table
    set T [dict get $P table]; set RT [ret::_get $R table]
    foreach {k lab exp} [list wc_fs27 "DRV1 fs 27 C, the whole cell" [dict get $T wc_fs27] wc_fs125 "DRV1 fs 125 C, the whole cell" [dict get $T wc_fs125] \
                              old_fs27_[dict get $T old_nx] "DRV1 fs 27 C, method 1 before issue 23, [dict get $T old_nx] points" [dict get $T old_fs27] \
                              old_fs27_[lindex [dict get $T old_nx_fine] 0] "DRV1 fs 27 C, method 1 before issue 23, [lindex [dict get $T old_nx_fine] 0] points" [dict get $T old_fs27_fine] \
                              old_fs125_[dict get $T old_nx] "DRV1 fs 125 C, method 1 before issue 23" [dict get $T old_fs125]] {
        set v [ret::_get $RT $k]
        set ok [apply $near [expr {[string is double -strict $v] ? $v*1000 : "x"}] $exp $tv]
        lappend L "FIGURE case_$k = [sweep::_mv $v %.0f] mV (README $exp mV; $lab)"
        if {!$ok} { lappend W "branch case: table: $lab [sweep::_mv $v %.0f] mV, the README $exp mV" }
    }
    foreach k {fs27 fs125} {
        set a [ret::_get $RT sweep_$k]; set b [ret::_get $RT wc_$k]
        set ok [apply $near [expr {[string is double -strict $a] ? $a*1000 : "x"}] [expr {[string is double -strict $b] ? $b*1000 : "y"}] $tv]
        lappend L "FIGURE case_sweep_$k = [sweep::_mv $a %.0f] mV (limit = the whole cell's [sweep::_mv $b %.0f] mV within $tv mV: make sweep's method 1, the mended figure)"
        if {!$ok} { lappend W "branch case: table: make sweep's DRV1 at [string range $k 2 end] C [sweep::_mv $a %.0f] mV, the whole cell [sweep::_mv $b %.0f] mV" }
    }
    foreach e [dict get $P holds] r [ret::_get $R holds] {
        lassign $e vmv th n1 n2
        set ok [expr {[ret::_get $r held] eq "1" && [apply $near [expr {[ret::_get $r n1]*1000}] [expr {$n1*1000}] $tn] && [apply $near [expr {[ret::_get $r n2]*1000}] [expr {$n2*1000}] $tn]}]
        lappend L "FIGURE case_hold_$vmv = [expr {[ret::_get $r held] eq "1" ? "held" : "lost"}] (N1 [ret::_get $r n1], N2 [ret::_get $r n2] V after [ret::_get $r hold_s] s; README held, $n1 / $n2 V)"
        if {!$ok} { lappend W "branch case: table: state 1 at $vmv mV for $th s: [expr {[ret::_get $r held] eq "1" ? "held" : "lost"}] (N1 / N2 [ret::_get $r n1] / [ret::_get $r n2] V), the README held ($n1 / $n2 V)" }
    }
    lassign [dict get $P canary] cc ccor cv cth cn1 cn2 cd0
    set rc [ret::_get $R canary]
    set m1 [ret::_get $rc m1_drv0]
    set ok [apply $near [expr {[string is double -strict $m1] ? $m1*1000 : "x"}] $cd0 $tv]
    lappend L "FIGURE case_canary_m1 = [sweep::_mv $m1 %.0f] mV ($cc $ccor 27 C DRV0, make sweep's canary method 1; README $cd0 mV)"
    if {!$ok} { lappend W "branch case: table: $cc DRV0 at $ccor 27 C [sweep::_mv $m1 %.0f] mV, the README $cd0 mV" }
    set dcheld [expr {[string is double -strict $m1] && $cv/1000.0 >= $m1 - 1e-9}]
    set th [expr {[ret::_get $rc held] eq "1"}]
    lappend L "FIGURE case_canary_hold = [expr {$th ? "held" : "lost"}] at $cv mV after [ret::_get $rc hold_s] s (N1 [ret::_get $rc n1], N2 [ret::_get $rc n2] V; the uncut cell's DC: [expr {$dcheld ? "kept" : "no state-0 equilibrium"}] there; README held, N1 $cn1 / N2 $cn2 mV: not reproduced)"
    if {$th != $dcheld} { lappend W "branch case: table: $cc at $cv mV: the transient [expr {$th ? "held" : "lost"}] the 0, the DC says [expr {$dcheld ? "kept" : "lost"}]" }
    return [dict create ok [expr {![llength $W]}] lines $L why $W]
}
