#!/usr/bin/env tclsh
# One-page datasheet of ret_msff from the build outputs (nothing is simulated here).
#   tclsh scripts/datasheet.tcl ?-out FILE?     default build/datasheet/ret_msff/datasheet.md
#   tclsh scripts/datasheet.tcl -compare A B    compare two datasheets: text equal apart from numbers;
#                                               integers equal; other numbers within 1 % or, when
#                                               followed by " mV", within 1 mV (" ps": within spec
#                                               lib_tol_abs_ns, as the Liberty gate). exit 0 same, 1 differ
# Sources: cells/ret_msff/ret_msff.lef (pins, SIZE), build/lib/<lib>__tt_027C_1v80.lib (function,
# CK->Q / setup / hold at the report slew and load) and its .char.tcl (energy), build/retention/run/
# results.tcl (nominal DRV by both methods, leakage), build/spread/spread.tcl (mismatch spread),
# build/sweep/results.tcl (`make sweep`: DRV at the 15 PVT points, both clock levels, VRET per point,
# the tt 27 C droop rates, the standby leakage per point; issue 7 item 3).
# `make datasheet` writes it; `make datasheet_commit` copies it to cells/ret_msff/datasheet.md.
set REPO [file dirname [file dirname [file normalize [info script]]]]
source [file join $REPO spec.tcl]
source [file join $REPO scripts liberty.tcl]
source [file join $REPO scripts sweep_lib.tcl]

proc readf {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
# vret (V) by the spec's rule (vret_guard_mv, vret_round_mv) over a list of DRV lists (V)
proc ds_vret_rule {drvs} {
    set w [tcl::mathfunc::max {*}[concat {*}$drvs]]
    set r [spec::get vret_round_mv]
    return [expr {ceil(($w*1000.0 + [spec::get vret_guard_mv] - 1e-6)/$r)*$r/1000.0}]
}
# one page: the datasheet's line count (trailing newlines not counted) and whether it is within
# spec ds_max_lines
proc ds_one_page {text} {
    set n [llength [split [string trimright $text \n] \n]]
    return [list $n [expr {$n <= [spec::get ds_max_lines]}]]
}

# ---------------------------------------------------------------- compare
# returns a list of differences (empty = same)
proc ds_compare {a b} {
    set la [split [string trimright [readf $a] \n] \n]; set lb [split [string trimright [readf $b] \n] \n]
    set why {}
    if {[llength $la] != [llength $lb]} { lappend why "line count [llength $la] vs [llength $lb]" }
    set numre {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    foreach x $la y $lb {
        regsub -all -- $numre $x # tx; regsub -all -- $numre $y # ty
        if {$tx ne $ty} { lappend why "text differs: `$x` vs `$y`"; continue }
        set nx [regexp -all -inline -indices -- $numre $x]; set ny [regexp -all -inline -indices -- $numre $y]
        foreach ix $nx iy $ny {
            set vx [string range $x {*}$ix]; set vy [string range $y {*}$iy]
            set unit [string range $x [expr {[lindex $ix 1]+1}] [expr {[lindex $ix 1]+3}]]
            set abs [expr {$unit eq " mV" ? 1.0 : $unit eq " ps" ? [spec::get lib_tol_abs_ns]*1000.0 : 0.0}]
            if {![string match {*[.eE]*} $vx] && ![string match {*[.eE]*} $vy]} {
                if {$vx ne $vy} { lappend why "integer $vx vs $vy in `$x`" }
                continue
            }
            set d [expr {abs($vx - $vy)}]
            set ok [expr {$d <= 0.01*max(abs($vx),abs($vy)) + 1e-12 || $d <= $abs + 1e-9}]
            if {!$ok} { lappend why "number $vx vs $vy in `$x`" }
        }
    }
    return $why
}
# Judge of a spread (build/spread/spread.tcl dict): sample count, mismatch really applied (every
# sample its own draw, DRVs differ), DRV0 and DRV1 of a sample on the same draw, and the method-2
# re-check of the same draw within ret_agree_mv (recomputed here from the two DRVs). A state that
# method 1 kept down to the sweep's bottom (vbot) agrees when method 2 keeps it at vbot or lower.
# Sections and sample counts: spec spread_n (every section it names must be there, each with its
# count); nexp (a dict section -> count) replaces it (damage tests only).
# returns dict {ok 0|1 lines {FIGURE ...} why {...}}
proc spread_judge {S {nexp ""}} {
    set agr [spec::get ret_agree_mv]
    set ok 1; set lines {}; set why {}
    set vbot [dict get $S params vbot]
    set NE [expr {$nexp eq "" ? [spec::get spread_n] : $nexp}]
    foreach sec [dict keys $NE] {
        if {$sec ni [dict get $S sections]} { set ok 0; lappend why "$sec: section missing from the spread (spec spread_n)" }
    }
    foreach sec [dict get $S sections] {
        if {![dict exists $NE $sec]} { set ok 0; lappend why "$sec: not a section of spec spread_n"; continue }
        set nexp [dict get $NE $sec]
        set smp [dict get $S $sec samples]
        set N [llength $smp]
        lappend lines "FIGURE ${sec}_samples = $N count (limit = $nexp, none lost at vtop)"
        if {$N != $nexp || [llength [dict get $S $sec not_found]]} { set ok 0; lappend why "$sec: $N samples of $nexp, not kept at vtop: [dict get $S $sec not_found]" }
        foreach q {drv0 drv1 worst} k {2 3 4} {
            set xs [lmap x $smp {lindex $x $k}]
            set m [expr {[tcl::mathop::+ 0.0 {*}$xs]/max(1,$N)}]
            set sd 0.0; foreach x $xs { set sd [expr {$sd + ($x-$m)**2}] }
            set sd [expr {$N > 1 ? sqrt($sd/($N-1)) : 0.0}]
            lappend lines [format "FIGURE %s_%s_mean = %.1f mV (report only)" $sec $q [expr {$m*1000}]]
            lappend lines [format "FIGURE %s_%s_sigma = %.1f mV (limit > 1 mV: mismatch applied)" $sec $q [expr {$sd*1000}]]
            lappend lines [format "FIGURE %s_%s_max = %.1f mV (report only)" $sec $q [expr {[tcl::mathfunc::max {*}$xs]*1000}]]
            if {!($sd*1000 > 1.0)} { set ok 0; lappend why "$sec $q: sigma [format %.2f [expr {$sd*1000}]] mV, the samples do not differ (mismatch not applied?)" }
        }
        set nd [dict get $S $sec distinct_draws]
        lappend lines "FIGURE ${sec}_distinct_draws = $nd count (limit = $N)"
        if {$nd != $N} { set ok 0; lappend why "$sec: $nd distinct draws for $N samples" }
        if {![dict get $S $sec same_draw_all]} { set ok 0; lappend why "$sec: DRV0 and DRV1 of a sample came from different draws" }
        if {![dict exists $S $sec recheck] || [llength [dict get $S $sec recheck]] < 2} { set ok 0; lappend why "$sec: no method-2 re-check"; continue }
        foreach r [dict get $S $sec recheck] {
            set tag "$sec [dict get $r seed][dict get $r pos] ([dict get $r why]) DRV[dict get $r state]"
            set m1 [dict get $r m1]; set m2 [dict get $r m2]
            if {$m2 eq ""} { set ok 0; lappend why "$tag: method 2 found no DRV"; continue }
            if {[dict get $r censored]} {
                set d [expr {max(0.0, $m2 - $vbot)*1000.0}]
            } elseif {![dict get $r bracket]} {
                set ok 0; lappend why "$tag: method 2 outside its window"; continue
            } else { set d [expr {abs($m2 - $m1)*1000.0}] }
            lappend lines [format "FIGURE %s_recheck_%s%s_drv%d = %.2f mV (limit <= %g; m1 %.1f m2 %.1f)" $sec [dict get $r seed] [dict get $r pos] [dict get $r state] $d $agr [expr {$m1*1000}] [expr {$m2*1000}]]
            if {!($d <= $agr)} { set ok 0; lappend why [format "%s: methods differ by %.2f mV > %g mV" $tag $d $agr] }
            if {![dict get $r same_draw]} { set ok 0; lappend why "$tag: method 2 ran on another draw" }
        }
    }
    return [dict create ok $ok lines $lines why $why]
}
# The Liberty's figures at the report point (spec report_slew on CK and D, in the Liberty's own slew
# thresholds, which must be the spec's slew_lo/slew_hi; Q load report_load), by this script's own
# bilinear interpolation (lib::interp2). Returns a dict: cell_rise cell_fall setup,rise setup,fall
# hold,rise hold,fall (ns), area (um2), leak (cell_leakage_power, the library's leakage unit),
# leak_unit, thresholds ("10-90 %"), ff (next_state, clocked_on). Used by the datasheet and by
# gate 08_figures on the committed Liberty.
proc ds_lib_point {libfile {cellname ret_msff}} {
    set st [lib::parse [readf $libfile]]
    set libg [lindex [lib::groups $st library] 0]
    set A {}
    foreach s [lindex $libg 3] { if {[lindex $s 0] eq "attr"} { dict set A [lindex $s 1] [lib::unq [lindex $s 2]] } }
    set thr {}
    foreach e {rise fall} {
        foreach b {lower upper} {
            if {![dict exists $A slew_${b}_threshold_pct_$e]} { error "$libfile: no slew_${b}_threshold_pct_$e" }
        }
        lappend thr "[dict get $A slew_lower_threshold_pct_$e]-[dict get $A slew_upper_threshold_pct_$e]"
    }
    set thr [lsort -unique $thr]
    foreach e {rise fall} {
        if {abs([dict get $A slew_lower_threshold_pct_$e] - 100.0*[spec::get slew_lo]) > 1e-9 ||
            abs([dict get $A slew_upper_threshold_pct_$e] - 100.0*[spec::get slew_hi]) > 1e-9} {
            error "$libfile: slew thresholds [join $thr /] % are not spec slew_lo/slew_hi, so report_slew is not its slew"
        }
    }
    set cell ""
    foreach c [lib::groups [lindex $libg 3] cell] { if {[lindex $c 2 0] eq $cellname} { set cell $c } }
    if {$cell eq ""} { error "$libfile: no cell $cellname" }
    foreach p [lib::groups [lindex $cell 3] pin] { set PIN([lindex $p 2 0]) $p }
    set r [dict create thresholds "[join $thr /] %" leak_unit [dict get $A leakage_power_unit]]
    set ff [lindex [lib::groups [lindex $cell 3] ff] 0]
    set FF {}
    foreach s [lindex $ff 3] { if {[lindex $s 0] eq "attr"} { dict set FF [lindex $s 1] [lib::unq [lindex $s 2]] } }
    dict set r ff $FF
    foreach s [lindex $cell 3] {
        if {[lindex $s 0] eq "attr" && [lindex $s 1] in {area cell_leakage_power}} { dict set r [lindex $s 1] [lindex $s 2] }
    }
    set rs [spec::get report_slew]; set rl [spec::get report_load]
    set arc [lindex [lib::groups [lindex $PIN(Q) 3] timing timing_type rising_edge] 0]
    foreach k {cell_rise cell_fall} { dict set r $k [lib::interp2 [lib::table [lindex [lib::groups [lindex $arc 3] $k] 0]] $rs $rl] }
    foreach kind {setup hold} {
        set arc [lindex [lib::groups [lindex $PIN(D) 3] timing timing_type ${kind}_rising] 0]
        # constraint tables: index_1 = D transition, index_2 = CK transition (both report_slew)
        foreach e {rise fall} { dict set r $kind,$e [lib::interp2 [lib::table [lindex [lib::groups [lindex $arc 3] ${e}_constraint] 0]] $rs $rs] }
    }
    return $r
}
# main only when run as a script (the gates source this file for ds_compare and spread_judge)
if {[file normalize $::argv0] ne [file normalize [info script]]} { return }
if {[lindex $argv 0] eq "-compare"} {
    set why [ds_compare [lindex $argv 1] [lindex $argv 2]]
    if {[llength $why]} { puts [join $why \n]; exit 1 }
    puts "datasheet: same (numbers within 1 % or 1 mV)"; exit 0
}

set out [file join $REPO build datasheet ret_msff datasheet.md]
if {[lindex $argv 0] eq "-out"} { set out [file normalize [lindex $argv 1]] }
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
set libn [spec::get lib_name]__[spec::get lib_corner_ci]
set F(lef) [file join $REPO cells ret_msff ret_msff.lef]
set F(lib) [file join $REPO build lib $libn.lib]
set F(char) $F(lib).char.tcl
set F(ret) [file join $REPO build retention run results.tcl]
set F(spread) [file join $REPO build spread spread.tcl]
set F(sweep) [file join $REPO build sweep results.tcl]
foreach k [array names F] { if {![file exists $F($k)]} { puts stderr "datasheet: $F($k) missing (make datasheet builds it)"; exit 1 } }

# ---- LEF: size and pins
set lef [readf $F(lef)]
regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $lef -> W H
set pins {}
foreach {m p body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1} $lef] {
    set dir [expr {[regexp {DIRECTION (\S+)} $body -> d] ? [string tolower $d] : "-"}]
    set use [expr {[regexp {USE (\S+)} $body -> u] ? [string tolower $u] : "-"}]
    lappend pins $p $dir $use
}
# ---- Liberty: function, CK->Q, setup, hold at the report point
set LP [ds_lib_point $F(lib)]
array set FF [dict get $LP ff]
set rs [spec::get report_slew]; set rl [spec::get report_load]
foreach k {cell_rise cell_fall} { set T($k) [dict get $LP $k] }
foreach kind {setup hold} { foreach e {rise fall} { set T($kind,$e) [dict get $LP $kind,$e] } }
set E [dict get [readf $F(char)] energy_report]
# ---- retention (nominal) and spread
set R [readf $F(ret)]
set S [readf $F(spread)]
set vret [spec::get vret]; set agr [spec::get ret_agree_mv]
proc mv {v} { format "%.1f mV" [expr {$v*1000.0}] }
proc ps {v} { format "%.1f ps" [expr {$v*1000.0}] }
proc fj {v} { format "%.1f fJ" [expr {$v*1000.0}] }

set md "# ret_msff datasheet (estray-canary, [spec::get kit])\n\n"
append md "Generated by `make datasheet` (scripts/datasheet.tcl) from build outputs; each figure names its command.\n\n"
append md "## Function, pins, size\n\n"
append md "Positive-edge D flip-flop: Q = D captured at CK rise (Liberty ff: next_state \"$FF(next_state)\", clocked_on \"$FF(clocked_on)\").\n"
# issue 17: the restore the figures assume, and what a fast one does (make retention's m2f)
set RP [dict get $R params]
set vf [ds_vret_rule [lmap c [dict get $R corners] {list [dict get $R $c m1 drv0] [dict get $R $c m1 drv1] [dict get $R $c m2 drv0] [dict get $R $c m2 drv1] [dict get $R $c m2f drv0] [dict get $R $c m2f drv1]}]]
append md "Retention: the whole cell runs from [spec::get vret_pin] (spec `vret_pin`); hold CK at its hold level (CK = [spec::get vret_pin]) and lower [spec::get vret_pin] to vret = [format %.2f $vret] V (spec `vret`, set at tt and ss 27 C; each PVT point's VRET is below).\n"
# the slow restore in words, from the parameters make retention ran with
set ret::TQ [dict get $RP tq]; set ret::TR [dict get $RP tr]; set ret::VQ [dict get $RP vq]; set ret::RESTORE [dict get $RP restore]
append md "Restore: method-2 DRVs are given for the slow restore [ret::restore_text] and for a fast one (V -> 1.8 V in [format %g [expr {[dict get $RP restore_fast]*1e6}]] us, spec `ret_restore_fast_s`), which loses a stored 0 higher (table below); method 1 is a DC limit. vret guards both (the rule over both restores: [format %.2f $vf] V).\n\n"
append md "Pins (direction, use): [join [lmap {p d u} $pins {set _ "$p $d $u"}] {; }].\n"
append md "Size [format %.3f $W] x [format %.3f $H] um = [format %.2f [expr {$W*$H}]] um2, site [spec::get site] (`make lef`, cells/ret_msff/ret_msff.lef).\n\n"
append md "## Retention voltage, nominal ([join [dict get $R corners] {, }], [dict get $R temp] C, D opposite, CK = VPWR)\n\n"
set rf "[format %g [expr {[dict get $RP restore_fast]*1e6}]] us restore"
# the fast restore's columns last (reports/figures.md reads the first four: scripts/report_figures.tcl)
append md "| corner | DRV0 method 1 | DRV0 method 2 | DRV1 method 1 | DRV1 method 2 | DRV0 method 2, $rf | DRV1 method 2, $rf |\n| --- | --- | --- | --- | --- | --- | --- |\n"
foreach c [dict get $R corners] {
    append md "| $c | [mv [dict get $R $c m1 drv0]] | [mv [dict get $R $c m2 drv0]] | [mv [dict get $R $c m1 drv1]] | [mv [dict get $R $c m2 drv1]] | [mv [dict get $R $c m2f drv0]] | [mv [dict get $R $c m2f drv1]] |\n"
}
append md "\nExtracted R+C netlist, for both methods with its wire resistors merged (every capacitor kept; gate 08_sweep holds both methods to the untouched R+C netlist at tt 27 C); method 1 loop-cut DC (1 mV steps), method 2 transient (10 s hold) bisection, supply [ret::_get $RP profile_m2]; with the fast restore: [ret::_get $RP profile_m2f]; `make retention` (build/retention/run/results.tcl).\n"
append md "Solver gmin [dict get $R gmin] S (spec `ret_gmin`) for every retention and leakage figure on this page; each is the same at gmin [spec::get ret_gmin_lo] within its resolution (gate 08_gmin, `make gmin_check`).\n\n"
# ---- the 15-point sweep (issue 7 item 3): both clock levels, VRET per point, droop rates at tt 27 C
set W [readf $F(sweep)]
set lv [spec::get sweep_levels]
set lvname [dict create high "CK high" low "CK low"]
# leakage per point in the same table (issue 7 item 3): the worse state's VPWR + VPB power at vdd and
# at the point's VRET, standby level (make sweep's loop-cut fixed point)
append md "## Retention voltage and leakage at [llength [sweep::points]] PVT points (method 1, D opposite, DRV0 / DRV1 in mV; leakage: VPWR + VPB, CK = VPWR, worse state in brackets)\n\n"
set hdr "| corner |"; set sep "| --- |"
foreach l $lv { foreach t [spec::get temps] { append hdr " $t C, [dict get $lvname $l] |"; append sep " --- |" } }
foreach t [spec::get temps] { append hdr " $t C, leakage [format %.1f [spec::get vdd]] V / VRET |"; append sep " --- |" }
append md "$hdr\n$sep\n"
set vr {}
foreach c [spec::get corners] {
    set row "| $c |"; set vrc {}
    foreach l $lv {
        foreach t [spec::get temps] {
            set d [sweep::m1 $W $l [list $c $t]]
            append row " [sweep::_cell $d 0] / [sweep::_cell $d 1] |"
            if {$l eq [lindex $lv 0]} {
                # VRET by the spec's rule (vret_guard_mv, vret_round_mv) from the point's worst hold-level DRV
                lappend vrc [format %.0f [expr {[sweep::vret $d]*1000.0}]]
            }
        }
    }
    foreach t [spec::get temps] {
        set cl {}
        foreach lab {vdd vret} { lassign [sweep::leak_worse $W [list $c $t] $lab] p st; lappend cl "$p ($st)" }
        append row " [join $cl { / }] |"
    }
    append md "$row\n"
    lappend vr "$c [join $vrc /]"
}
set nvalid 0; set notvalid {}
foreach pt [sweep::points] {
    if {[ret::_get $W m2 $pt valid] eq "1"} { incr nvalid } else { lappend notvalid "[join $pt { }] C" }
}
append md "\n[dict get $lvname [lindex $lv 0]] (= VPWR, the master loop holds) is the standby level; [dict get $lvname [lindex $lv 1]]: the slave loop holds. \"<=1\": kept down to 1 mV (the latch's preferred state).\n"
append md "Method 2 (transient, [format %.0f [spec::get sweep_hold_s]] s hold) confirms the worst standby-level state within [format %.0f $agr] mV at the $nvalid of [llength [sweep::points]] points where its storage nodes settle (not: [join $notvalid {, }]).\n"
append md "VRET per point (worst standby DRV + [format %.0f [spec::get vret_guard_mv]] mV, rounded up to [format %.0f [spec::get vret_round_mv]] mV), [join [spec::get temps] /] C: [join $vr {; }] mV.\n"
set bl {}; set blf {}
foreach l $lv {
    set pr {}
    foreach dr {fast slow} { lappend pr "[sweep::_mv [ret::_get $W bis ${l}_$dr drv0] %.0f]/[sweep::_mv [ret::_get $W bis ${l}_$dr drv1] %.0f]" }
    lappend bl "[dict get $lvname $l] [join $pr { and }]"
    lappend blf "[dict get $lvname $l] [sweep::_mv [ret::_get $W bis ${l}_rfast drv0] %.0f]/[sweep::_mv [ret::_get $W bis ${l}_rfast drv1] %.0f]"
}
append md "tt 27 C, method 2 bisection, droop 1.8 V -> V in [format %g [expr {[spec::get ret_droop_fast_s]*1e6}]] us and [format %g [expr {[spec::get ret_droop_slow_s]*1e6}]] us, slow restore, DRV0/DRV1: [join $bl {; }] mV;\n"
append md "droop [format %g [expr {[spec::get ret_droop_fast_s]*1e6}]] us and restore V -> 1.8 V in [format %g [expr {[spec::get ret_restore_fast_s]*1e6}]] us: [join $blf {; }] mV. `make sweep` (reports/sweep.md).\n"
# leakage: how it is measured, and make retention's closed-loop figures at the CI points beside it
set xl {}
foreach c [dict get $R corners] {
    set pt [list $c [dict get $R temp]]
    set a {}; set b {}
    foreach {lab rk vk} {vdd i18_A v18_V spec iret_A vret_V} {
        lappend a "[join [lmap s {0 1} {sweep::pw [dict get $R $c leak $s $rk] [dict get $R $c leak $s $vk]}] { / }]"
        lappend b "[join [lmap s {0 1} {sweep::pw [ret::_get $W leak $pt $lab $s i_A] [ret::_get $W leak $pt $lab v]}] { / }]"
    }
    lappend xl "$c [lindex $a 0] and [lindex $a 1] (sweep [lindex $b 0] and [lindex $b 1])"
}
append md "Leakage: each state at its operating point (the loop-cut cell at its own fixed point), `make sweep`. Cross-check, `make retention` (closed-loop DC continuation from a written state), state 0 / 1 at [format %.1f [spec::get vdd]] V and vret [format %.2f $vret] V, [dict get $R temp] C:\n"
append md "[join $xl {; }]; limit [format %g [expr {[spec::get sweep_leak_xc_rel]*100}]] % (spec `sweep_leak_xc_rel`, gate 08_sweep).\n\n"
# the failure spread: one section, the mismatch sections side by side (the same fixed seeds)
set secs [dict get $S sections]
set P [dict get $S params]
set seeds [dict get $S seeds]
append md "## Failure spread, local mismatch ([dict get $S temp] C, method 1; [join [lmap sec $secs {set _ "$sec [dict get $S $sec stats worst n] samples"}] {, }])\n\n"
set hdr "| figure |"; set sep "| --- |"
foreach sec $secs { append hdr " $sec mean | sigma | min | max |"; append sep " --- | --- | --- | --- |" }
append md "$hdr\n$sep\n"
foreach q {drv0 drv1 worst} lab {DRV0 DRV1 {worst of DRV0, DRV1}} {
    set row "| $lab |"
    foreach sec $secs {
        set t [dict get $S $sec stats $q]
        append row " [mv [dict get $t mean]] | [mv [dict get $t sigma]] | [mv [dict get $t min]] | [mv [dict get $t max]] |"
    }
    append md "$row\n"
}
append md "\nSamples with worst DRV >= vret: [join [lmap sec $secs {set _ "$sec [dict get $S $sec above_vret] of [dict get $S $sec stats worst n]"}] {, }]. States kept down to [mv [dict get $P vbot]] (sweep bottom, counted there): [join [lmap sec $secs {set _ "$sec DRV0 [dict get $S $sec censored0], DRV1 [dict get $S $sec censored1]"}] {; }].\n"
set kr {}
foreach sec $secs {
    set ns [expr {[dict exists $S $sec seeds] ? [llength [dict get $S $sec seeds]] : [llength $seeds]}]
    lappend kr "$sec k = 0..[expr {$ns-1}]"
}
append md "Seeds [lindex $seeds 0] + k * [dict get $P seedstep], two cells per seed (`.option seed`, kit AGAUSS Vth mismatch): [join $kr {, }] (spec `spread_n`);\n"
append md "method 1 per sample from [mv [dict get $P vtop]] down, 1 mV steps, extraction with its resistors merged (method 2 too), devices in canonical order.\n"
foreach sec $secs {
    if {![dict exists $S $sec recheck]} continue
    append md "Method-2 re-check, $sec, same draw, method 1 / method 2 (limit [format %.1f $agr] mV, spec `ret_agree_mv`):"
    set rc {}
    foreach r [dict get $S $sec recheck] {
        set m2 [dict get $r m2]
        lappend rc "[dict get $r seed][dict get $r pos] ([dict get $r why]) DRV[dict get $r state] [mv [dict get $r m1]] / [expr {$m2 eq "" ? "none" : [mv $m2]}]"
    }
    append md " [join $rc {; }].\n"
}
append md "Command: `make spread` (scripts/ret_spread.tcl, build/spread/spread.tcl).\n\n"
append md "## Timing and energy (tt 27 C 1.8 V, CK and D slew [format %.2f $rs] ns at [dict get $LP thresholds] of VPWR, Q load [format %.3f $rl] pF)\n\n"
append md "CK->Q rise [ps $T(cell_rise)], fall [ps $T(cell_fall)]; setup D rise [ps $T(setup,rise)], fall [ps $T(setup,fall)]; hold D rise [ps $T(hold,rise)], fall [ps $T(hold,fall)].\n"
append md "Energy: CK rise with Q rise [fj [dict get $E e4]], Q fall [fj [dict get $E e9]], Q unchanged [fj [dict get $E e6]]; CK fall [fj [dict get $E e5]].\n"
append md "Command: `make lib` (build/lib/$libn.lib and .char.tcl; the slew in the Liberty's own thresholds, as reports/figures.md).\n"
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f $md; close $f
puts "datasheet: $out ([llength [split [string trimright $md \n] \n]] lines)"
