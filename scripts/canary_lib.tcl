# The canary check (issue 7 item 6, use case 1 "canary above core"): judge a canary's sweep results
# (scripts/sweep_canary.tcl, build/sweep/<canary>/results.tcl) against the core's (`make sweep`,
# build/sweep/results.tcl). Sourced by scripts/sweep_canary.tcl, tests/14_canary.tcl and
# tests/12_damage_canary.tcl, so the gate and its damage cases run the same code.
#  canary::judge CORE CAN ?OVER?   -> {ok lines why figures}
#  canary::cdl_judge CORETXT CANTXT CORE CELL   -> {ok lines why}: the canary's CDL is the core's with
#             only XI1N/XI1P w= changed (besides the subckt name and comment lines), and I1's P/N
#             moved the cell's way (down for canary0_*, up for canary1_*: the paper, section IV-A)
# A reason ("why") reads "<check>: point <c> <t>: <detail>" ("all" where a check spans the points).
# Checks:
#   cell      the canary is in spec canary_cells, its recorded state is spec::canary_state, the core
#             results are spec canary_core's
#   points    the 15 points of the spec in both results (method 1, hold level)
#   settings  method 1 of the canary ran with the core's settings (vtop vbot coarse fine nx), and its
#             resolution is <= ret_res_mv
#   found     the canary's DRV in its own state found at every point, bracket (lowest kept - highest
#             lost) in (0, ret_res_mv], equal to what its own trace says
#   margin    DRV_s(canary) - DRV_s(core) >= spec canary_margin_mv at every point (s = its state)
#   order     method 2 (transient, 10 s hold, the core's sweep bench) at the supply halfway between
#             the two method-1 DRVs, at every point where the core's own method 2 was valid: the
#             core keeps state s and the canary loses it there, wherever both runs settled (the
#             settle rule of gate 08, recomputed from the drifts); at least one such point
source [file join [file dirname [file normalize [info script]]] sweep_lib.tcl]
namespace eval canary { variable EPS_MV 1e-6 }

proc canary::_why {check pt detail} { return "$check: point $pt: $detail" }
# DRV of state s at a point of a results dict (method 1, hold level), V; a state kept down to the
# sweep's bottom (assumed lost at 0 V) counts with its lowest kept supply (<= 1 mV)
proc canary::drv {res pt s} { return [ret::_get $res m1 high $pt drv$s] }

proc canary::judge {core can {over {}}} {
    variable EPS_MV
    foreach k {canary_margin_mv ret_res_mv sweep_settle_uv sweep_settle_s canary_cells canary_core sweep_uncut_mv} {
        set S($k) [expr {[dict exists $over $k] ? [dict get $over $k] : [spec::get $k]}]
    }
    set L {}; set W {}; set F [dict create gap_min "" gap_min_at ""]
    foreach {nm d} [list core $core canary $can] {
        if {[catch {dict size $d}]} { return [dict create ok 0 lines {} why [list [_why cell all "$nm results are not a dict"]] figures $F] }
    }
    set cell [ret::_get $can cell]
    if {$cell ni $S(canary_cells)} { lappend W [_why cell all "'$cell' is not in spec canary_cells ($S(canary_cells))"] }
    if {[catch {spec::canary_state $cell} st]} { lappend W [_why cell all $st]; set st [ret::_get $can state] }
    if {[ret::_get $can state] ne $st} { lappend W [_why cell all "recorded state '[ret::_get $can state]', the name says $st"] }
    if {[ret::_get $core cell] ne $S(canary_core)} { lappend W [_why cell all "core results are of '[ret::_get $core cell]', spec canary_core is $S(canary_core)"] }
    if {$st ni {0 1}} { return [dict create ok 0 lines $L why $W figures $F] }
    lappend L "FIGURE canary_cell = $cell (hold-$st canary; core [ret::_get $core cell])"
    # ---- settings: the canary's method 1 as the core's
    set pc [ret::_get $core params]; set pk [ret::_get $can params]
    foreach k {vtop vbot coarse fine nx} {
        set a [ret::_get $pc $k]; set b [ret::_get $pk $k]
        if {!([ret::_num $a] && [ret::_num $b] && abs($a-$b) < 1e-9)} { lappend W [_why settings all "method 1 $k: canary '$b', core '$a'"] }
    }
    set fine [ret::_get $pk fine]
    if {[ret::_num $fine]} {
        set r [expr {$fine*1000.0}]
        lappend L [format "FIGURE canary_m1_resolution = %.2f mV (limit <= %g ret_res_mv)" $r $S(ret_res_mv)]
        if {!($r > 0 && $r <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why settings all [format "method 1 step %.2f mV not in (0, %g] mV" $r $S(ret_res_mv)]] }
    }
    # ---- per point: found, bracket, trace, margin
    set gmin ""; set gat ""; set np 0
    foreach pt [sweep::points] {
        set ptn [join $pt { }]
        set d [ret::_get $can m1 high $pt]
        set dc [drv $core $pt $st]; set dk [drv $can $pt $st]
        if {$d eq "" || ![dict exists $d drv$st]} { lappend W [_why points $ptn "canary method 1 missing"]; continue }
        if {![ret::_num $dc]} { lappend W [_why points $ptn "core DRV$st missing ('$dc')"]; continue }
        incr np
        if {![ret::_num $dk]} { lappend W [_why found $ptn "canary DRV$st not found ('$dk': lost already at the sweep's top)"]; continue }
        set f [ret::_get $d fail$st]
        if {![ret::_num $f]} { lappend W [_why found $ptn "canary DRV$st: no failing supply"]; continue }
        set br [expr {($dk-$f)*1000.0}]
        if {!($br > 0 && $br <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why found $ptn [format "canary DRV%d bracket %.2f mV not in (0, %g] mV" $st $br $S(ret_res_mv)]] }
        lassign [sweep::trace_drv [ret::_get $d trace$st]] tdrv tfail
        if {!([ret::_num $tdrv] && abs($tdrv - $dk) < 1e-7 && abs($tfail - $f) < 1e-7)} {
            lappend W [_why found $ptn "canary DRV$st [sweep::_mv $dk] / fail [sweep::_mv $f] mV are not its trace's [sweep::_mv $tdrv] / [sweep::_mv $tfail] mV"]
        }
        set g [expr {($dk - $dc)*1000.0}]
        lappend L [format "FIGURE canary_gap_%sC = %.1f mV (limit >= %g canary_margin_mv; DRV%d %s: canary %s, core %s%s)" [join $pt _] $g $S(canary_margin_mv) $st $ptn [sweep::_mv $dk %.0f] [sweep::_mv $dc %.0f] [expr {[ret::_get $core m1 high $pt assumed$st] eq "1" ? " (kept down to the bottom)" : ""}]]
        if {$g < $S(canary_margin_mv) - $EPS_MV} { lappend W [_why margin $ptn [format "DRV%d canary %s mV - core %s mV = %.1f mV < %g mV" $st [sweep::_mv $dk %.0f] [sweep::_mv $dc %.0f] $g $S(canary_margin_mv)]] }
        if {$gmin eq "" || $g < $gmin} { set gmin $g; set gat $ptn }
    }
    if {$gmin ne ""} { dict set F gap_min [format %.1f $gmin]; dict set F gap_min_at "$gat C" }
    # ---- issue 23: the canary's method 1 against the uncut canary (m1u, ret::cont_drv) in its state
    set umax 0.0; set uat none
    foreach pt [sweep::points] {
        set ptn [join $pt { }]
        set u [ret::_get $can m1u high $pt]; set d [ret::_get $can m1 high $pt]
        if {$u eq ""} { lappend W [_why uncut $ptn "the uncut canary's result missing"]; continue }
        if {[ret::_get $u stepping$st] ne "" && [ret::_get $u stepping$st] > 0} { lappend W [_why uncut $ptn "the uncut canary's continuation jumped ([ret::_get $u stepping$st] gmin/source stepping)"] }
        set ua [ret::_get $u assumed$st]; set ma [ret::_get $d assumed$st]
        if {$ua eq "1" || $ma eq "1"} {
            if {$ua ne $ma} { lappend W [_why uncut $ptn "DRV$st kept down to the sweep's bottom: method 1 '$ma', the uncut canary '$ua'"] }
            continue
        }
        set a [ret::_get $d drv$st]; set b [ret::_get $u drv$st]
        if {!([ret::_num $a] && [ret::_num $b])} { lappend W [_why uncut $ptn "DRV$st method 1 '$a', the uncut canary '$b'"]; continue }
        set df [expr {abs($a - $b)*1000.0}]
        if {$df > $umax} { set umax $df; set uat "$ptn C" }
        if {$df > $S(sweep_uncut_mv) + $EPS_MV} { lappend W [_why uncut $ptn [format "DRV%d method 1 %s mV, the uncut canary %s mV (%.1f mV > %g mV sweep_uncut_mv)" $st [sweep::_mv $a] [sweep::_mv $b] $df $S(sweep_uncut_mv)]] }
    }
    lappend L [format "FIGURE canary_uncut_drv_max = %.1f mV (limit <= %g sweep_uncut_mv; method 1 against the uncut canary, DRV%d at the 15 points; at %s)" $umax $S(sweep_uncut_mv) $st $uat]
    lappend L "FIGURE canary_gap_min = [expr {$gmin eq "" ? "none" : [format %.1f $gmin]}] mV (limit >= $S(canary_margin_mv) canary_margin_mv; at [expr {$gat eq "" ? "none" : "$gat C"}]; $np of [llength [sweep::points]] points)"
    # ---- order by method 2 at the points where the core's own method 2 was valid
    set nval 0; set nrun 0
    foreach pt [sweep::points] {
        set ptn [join $pt { }]
        if {[ret::_get $core m2 $pt valid] ne "1"} continue
        set o [ret::_get $can order $pt]
        if {$o eq ""} { lappend W [_why order $ptn "method-2 order check missing (the core's method 2 is valid here)"]; continue }
        incr nrun
        set dc [drv $core $pt $st]; set dk [drv $can $pt $st]; set v [ret::_get $o v]
        if {!([ret::_num $v] && [ret::_num $dc] && [ret::_num $dk] && $v > $dc + 1e-9 && $v < $dk - 1e-9)} {
            lappend W [_why order $ptn "supply '$v' not strictly between the core's [sweep::_mv $dc] and the canary's [sweep::_mv $dk] mV"]; continue
        }
        set valid 1; set vw {}
        foreach who {core canary} {
            set dr [ret::_get $o $who drift_uv]
            if {![ret::_num $dr]} { lappend W [_why order $ptn "$who run: no drift measured"]; set valid 0; continue }
            if {abs($dr) > $S(sweep_settle_uv) + 1e-9} { set valid 0; lappend vw [format "%s moved %.4g uV" $who $dr] }
        }
        set kc [ret::_get $o core kept]; set kk [ret::_get $o canary kept]
        lappend L [format "FIGURE canary_order_%sC = %s (at %s mV: core %s, canary %s; settle rule: %s)" [join $pt _] \
            [expr {!$valid ? "invalid" : ($kc eq "1" && $kk eq "0" ? "ordered" : "WRONG")}] [sweep::_mv $v] \
            [expr {$kc eq "1" ? "kept" : "lost"}] [expr {$kk eq "1" ? "kept" : "lost"}] [expr {$valid ? "settled" : [join $vw {, }]}]]
        if {!$valid} continue
        incr nval
        if {$kc ne "1"} { lappend W [_why order $ptn "method 2: the core lost state $st at [sweep::_mv $v] mV (method 1: [sweep::_mv $dc] mV)"] }
        if {$kk ne "0"} { lappend W [_why order $ptn "method 2: the canary kept state $st at [sweep::_mv $v] mV (method 1: [sweep::_mv $dk] mV)"] }
    }
    lappend L "FIGURE canary_order_valid = $nval count (limit >= 1; $nrun points checked: where the core's method 2 is valid)"
    if {$nval < 1} { lappend W [_why order all "no point where the method-2 order check is valid ($nrun run)"] }
    return [dict create ok [expr {![llength $W]}] lines $L why $W figures $F]
}

# ---------------------------------------------------------------- the CDL: only I1 changed
proc canary::_cdl_lines {txt} {
    set out {}
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {$l eq "" || [string match {\**} $l]} continue
        lappend out $l
    }
    return $out
}
proc canary::_pn {lines} {
    foreach l $lines { if {[regexp {^XI1([NP]) .*\mw=([0-9.]+)} $l -> t w]} { set W($t) $w } }
    if {![info exists W(N)] || ![info exists W(P)] || $W(N) <= 0} { return "" }
    return [expr {$W(P)/$W(N)}]
}
proc canary::cdl_judge {coretxt cantxt core cell} {
    set L {}; set W {}
    set a [_cdl_lines $coretxt]; set b [_cdl_lines $cantxt]
    set diff {}
    foreach x $a y $b {
        set x2 [regsub -nocase "^(\\.subckt|\\.ends)\\s+${core}\\M" $x {\1 CELL}]
        set y2 [regsub -nocase "^(\\.subckt|\\.ends)\\s+${cell}\\M" $y {\1 CELL}]
        if {[regexp {^XI1[NP] } $x2] && [regexp {^XI1[NP] } $y2]} { set x2 [regsub {\mw=[0-9.]+} $x2 w=W]; set y2 [regsub {\mw=[0-9.]+} $y2 w=W] }
        if {$x2 ne $y2} { lappend diff "'$x' / '$y'" }
    }
    lappend L "FIGURE canary_cdl_other_differences_$cell = [llength $diff] lines (limit = 0: every line but I1's widths, the name and comments as $core's)"
    if {[llength $diff]} { lappend W "cdl: $cell differs from $core beyond I1's widths: [join [lrange $diff 0 2] {; }]" }
    if {[catch {spec::canary_state $cell} st]} { lappend W "cdl: $st"; return [dict create ok 0 lines $L why $W] }
    set r0 [_pn $a]; set r1 [_pn $b]
    lappend L "FIGURE canary_i1_pn_$cell = [expr {$r1 eq "" ? "none" : [format %.3f $r1]}] ratio (limit [expr {$st ? ">" : "<"}] $core's [expr {$r0 eq "" ? "none" : [format %.3f $r0]}]: the hold-$st bank [expr {$st ? "raises" : "lowers"}] I1's P/N)"
    if {!($r0 ne "" && $r1 ne "" && ($st ? $r1 > $r0 : $r1 < $r0))} { lappend W "cdl: I1 P/N of $cell ([expr {$r1 eq "" ? "none" : [format %.3f $r1]}]) not [expr {$st ? "above" : "below"}] $core's ([expr {$r0 eq "" ? "none" : [format %.3f $r0]}])" }
    return [dict create ok [expr {![llength $W]}] lines $L why $W]
}

# ---------------------------------------------------------------- the sizing report (issue 25)
# canary::report_judge TEXT CORERES CANRES -> {ok lines why}: reports/canary_sizing.md (written by
# scripts/canary_sizing.tcl; not regenerated in CI) must be what its command gives today, as far as
# make sweep measures the same things: in every section (one per cell swept), the Settings line is
# the one the script writes now (gmin = spec ret_gmin, the method-1 version), and the row at the
# core's I1 widths equals make sweep's core DRV (the section's state) at every point; the row at a
# built canary's widths (CANRES: cell -> its make sweep results) equals that canary's. A reason
# reads "report: <cell> section: <detail>".
proc canary::_i1 {cdltxt} {
    set n ""; set p ""
    foreach l [split $cdltxt \n] {
        if {[regexp {^XI1N\s.*\mw=([0-9.]+)} $l -> w]} { set n $w }
        if {[regexp {^XI1P\s.*\mw=([0-9.]+)} $l -> w]} { set p $w }
    }
    return [list $n $p]
}
proc canary::report_settings {} {
    return "Settings: gmin [spec::get ret_gmin] S (spec ret_gmin), method 1 with each state's sweep from its own stored side and the first failure re-checked on [spec::get sweep_nx_fine] points (issue 23)."
}
proc canary::report_judge {txt core can} {
    set L {}; set W {}
    set coren [spec::get canary_core]
    lassign [_i1 [sweep_read [file join $ret::REPO cells $coren $coren.cdl]]] cn cp
    set secs [regexp -all -inline -line {^#+ (\S+): I1 sizing sweep.*$} $txt]
    if {![llength $secs]} { return [dict create ok 0 lines {} why [list "report: no sizing section (## <cell>: I1 sizing sweep)"]] }
    set parts [regexp -all -inline -indices -line {^#+ (\S+): I1 sizing sweep.*$} $txt]
    set starts {}
    foreach {m c} $parts { lappend starts [lindex $m 0] }
    lappend starts [string length $txt]
    set i 0
    foreach {m c} $parts {
        set cell [string range $txt {*}$c]
        set body [string range $txt [lindex $starts $i] [expr {[lindex $starts [expr {$i+1}]] - 1}]]
        incr i
        if {[catch {spec::canary_state $cell} st]} { lappend W "report: $cell section: $st"; continue }
        set want [report_settings]
        if {[string first $want $body] < 0} {
            regexp -line {^Settings:.*$} $body got
            lappend W "report: $cell section: settings '[expr {[info exists got] ? $got : "none"}]', not the ones it runs with now: '$want'"
            unset -nocomplain got
        }
        set rows [dict create core [list $cn $cp $core]]
        if {[dict exists $can $cell]} { dict set rows $cell [list {*}[_i1 [sweep_read [file join $ret::REPO cells $cell $cell.cdl]]] [dict get $can $cell]] }
        dict for {who r} $rows {
            lassign $r n p res
            set pat [format {^\|\s*%.2f / %.2f \([0-9.]+\)\s*\|(.*)$} $n $p]
            if {![regexp -line $pat $body -> cells]} { lappend W "report: $cell section: no row at I1N / I1P [format %.2f $n] / [format %.2f $p] ($who)"; continue }
            set vals [lrange [lmap x [split $cells |] { string trim $x }] 0 14]
            set nd 0
            foreach pt [sweep::points] v $vals {
                set d [ret::_get $res m1 high $pt]
                set exp [expr {[ret::_get $d assumed$st] eq "1" ? "<=1" : [sweep::_mv [ret::_get $d drv$st] %.0f]}]
                if {$v ne $exp} { lappend W "report: $cell section: the $who row at [join $pt { }] C reads DRV$st $v mV, make sweep $exp mV"; incr nd }
            }
            lappend L "FIGURE canary_report_${cell}_$who = [expr {15 - $nd}] of 15 points equal to make sweep (DRV$st, I1N / I1P [format %.2f $n] / [format %.2f $p])"
        }
    }
    return [dict create ok [expr {![llength $W]}] lines $L why $W]
}
proc canary::sweep_read {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
