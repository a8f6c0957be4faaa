# Damage cases for gate 14_canary (issue 7 item 6, use case 1). A case counts as caught only when
# canary::judge (the gate's own judge, scripts/canary_lib.tcl) fails FOR THE REASON the case names
# (its check and point); every other reason must be one the case allows (a cascade). A judge that
# throws is a TEST ERROR, never "caught". Each case damages a copy of the REAL results (`make sweep`:
# build/sweep/results.tcl, build/sweep/<canary>/results.tcl) of the first canary of spec canary_cells:
#   undamaged                                                                       must PASS
#   margin_over / margin_at / margin_under   the spec margin set to the smallest measured gap + 0.5 mV
#                       (FAIL margin at that point; other points of the same gap allowed) / = the
#                       gap (PASS) / - 0.5 mV (PASS)
#   gap_below / gap_at  the canary's DRV at the smallest-gap point moved so that the gap is the spec
#                       margin - 0.5 mV (FAIL margin there; the order supply then lies outside the
#                       DRVs: order allowed) / exactly the margin (PASS); its trace edited to match
#   below_core          the canary's DRV at tt 27 C 10 mV BELOW the core's (FAIL margin naming tt 27)
#   core_above          the core's DRV at ss 27 C raised 1 mV above the canary's (FAIL margin ss 27)
#   miss_point          a point missing from the canary's method 1 (FAIL points)
#   not_found           the canary lost its state already at the sweep's top at sf -40 C (FAIL found)
#   bracket_over        the canary's highest lost supply ret_res_mv + 0.5 mV below its DRV (FAIL found)
#   state_flip          the recorded state flipped (FAIL cell); not_canary: the cell renamed (FAIL cell)
#   core_wrong          the core results of another cell (FAIL cell)
#   settings            the canary's method-1 step twice the core's (FAIL settings)
#   order_canary_kept / order_core_lost   method 2 at one valid point: the canary kept the state /
#                       the core lost it (FAIL order naming the point)
#   order_missing       the order check of one point dropped (FAIL order)
#   order_unsettled     every order run drifted past sweep_settle_uv (FAIL order all: none valid)
#   uncut_over/_at/_jump  issue 23: the uncut canary's DRV at tt 27 C +-(sweep_uncut_mv + 0.5 mV) from
#                       method 1's (FAIL uncut) / +-sweep_uncut_mv (PASS); its continuation jumped (FAIL)
#                       (the cases above that move the canary's method-1 DRV move the uncut one with it)
#   report_*            issue 25: reports/canary_sizing.md (canary::report_judge): undamaged PASS; the core
#                       row at ss -40 C at the old solver's 164 mV, the canary's row 1 mV off at fs 27 C,
#                       the settings line of gmin 1e-18 (FAIL, naming section, row and point)
#   cdl_*               the CDL judge: undamaged (PASS); I3N's width or T1P's length changed (FAIL:
#                       more than I1 differs); I1's P/N 0.005 um past the core's on the wrong side,
#                       and equal to the core's (FAIL: not the paper's way)
# Run: tclsh tests/12_damage_canary.tcl   (needs make sweep)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/canary_lib.tcl
make_target sweep
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
set can [lindex [spec::get canary_cells] 0]
set CR [slurp $::REPO/build/sweep/results.tcl]
set R [slurp $::REPO/build/sweep/$can/results.tcl]
set st [spec::canary_state $can]
set marg [spec::get canary_margin_mv]; set rmv [spec::get ret_res_mv]; set suv [spec::get sweep_settle_uv]
# judges: the canary's results damaged (JK OVER DATA), the core's damaged (JC DATA)
proc JK {over data} { canary::judge $::CR $data $over }
proc JC {data} { canary::judge $data $::R }
# a case that moves the canary's method-1 DRV moves the uncut canary's with it (issue 23: both
# benches see the damaged canary), so that only the check the case names fails
proc ksync {data} {
    foreach pt [sweep::points] {
        if {![dict exists $data m1 high $pt drv$::st] || ![dict exists $::R m1 high $pt drv$::st] || ![dict exists $data m1u high $pt]} continue
        set a [dict get $data m1 high $pt drv$::st]
        if {$a ne [dict get $::R m1 high $pt drv$::st] && [string is double -strict $a]} { dict set data m1u high $pt drv$::st $a }
    }
    return $data
}
proc kcase {name data want {pat ""} {also {}}} {
    # a point whose method-1 DRV the case removed has no number to compare with the uncut canary: that
    # cascade is allowed
    foreach pt [sweep::points] {
        set a [expr {[dict exists $data m1 high $pt drv$::st] ? [dict get $data m1 high $pt drv$::st] : ""}]
        if {![string is double -strict $a]} { lappend also "uncut: point [join $pt { }]: *" }
    }
    judge_case $name [list JK {}] [ksync $data] $want $pat $also
}
# the canary's DRV at a point set to v (V), its failure 1 mV below, the trace edited to match
proc setdrv {d pt v} {
    global st
    set f [expr {$v - 0.001}]
    set tr {}
    foreach p [dict get $d m1 high $pt trace$st] { lassign $p x k; if {abs($x - $v) < 1e-9 || abs($x - $f) < 1e-9} continue; if {$k && $x < $v} continue; if {!$k && $x > $f} continue; lappend tr $p }
    lappend tr [list [format %.4f $v] 1] [list [format %.4f $f] 0]
    dict set d m1 high $pt drv$st [format %.4f $v]
    dict set d m1 high $pt fail$st [format %.4f $f]
    dict set d m1 high $pt trace$st [lsort -real -decreasing -index 0 $tr]
    return $d
}
kcase undamaged $R PASS
set j [canary::judge $CR $R]
set gmin [dict get $j figures gap_min]; set gat [string range [dict get $j figures gap_min_at] 0 end-2]
puts "smallest gap $gmin mV at $gat"
set gpt [split $gat { }]
# the spec margin just past the smallest gap, at it, below it
# (other points with the same smallest gap fail with it: allowed)
set tie {}
foreach pt [sweep::points] {
    if {abs(([canary::drv $R $pt $st] - [canary::drv $CR $pt $st])*1000.0 - $gmin) < 1e-6 && [join $pt { }] ne $gat} { lappend tie "margin: point [join $pt { }]: *" }
}
foreach {nm m want} [list over [expr {$gmin + 0.5}] FAIL at $gmin PASS under [expr {$gmin - 0.5}] PASS] {
    judge_case margin_$nm [list JK [dict create canary_margin_mv $m]] $R $want "margin: point $gat: *" $tie
}
# the data: the gap at that point just below the spec margin / at it
set dc [canary::drv $CR $gpt $st]
foreach {nm g want} [list below [expr {$marg - 0.5}] FAIL at $marg PASS] {
    kcase gap_$nm [setdrv $R $gpt [expr {$dc + $g/1000.0}]] $want "margin: point $gat: *" [list "order: point $gat: *"]
}
# a canary below the core at one point: named
set D [setdrv $R {tt 27} [expr {[canary::drv $CR {tt 27} $st] - 0.010}]]
kcase below_core $D FAIL "margin: point tt 27: *" {"order: point tt 27: *"}
set D $CR; dict set D m1 high {ss 27} drv$st [expr {[canary::drv $R {ss 27} $st] + 0.001}]
judge_case core_above [list JC] $D FAIL "margin: point ss 27: *" {"order: point ss 27: *"}
# structure
set D $R; dict unset D m1 high {ff 125}
kcase miss_point $D FAIL "points: point ff 125: *" {"order: point ff 125: *"}
set D $R; dict set D m1 high {sf -40} drv$st ""
kcase not_found $D FAIL "found: point sf -40: *"
set D $R; set v [dict get $R m1 high {tt 125} drv$st]; set f [expr {$v - ($rmv + 0.5)/1000.0}]
dict set D m1 high {tt 125} fail$st [format %.4f $f]
dict set D m1 high {tt 125} trace$st [lsort -real -decreasing -index 0 [concat [lmap p [dict get $R m1 high {tt 125} trace$st] { expr {[lindex $p 1] == 0 ? [continue] : $p} }] [list [list [format %.4f $f] 0]]]]
kcase bracket_over $D FAIL "found: point tt 125: *"
set D $R; dict set D state [expr {1 - $st}]
kcase state_flip $D FAIL "cell: point all: *"
set D $R; dict set D cell ret_msff
kcase not_canary $D FAIL "cell: point all: *"
set D $CR; dict set D cell $can
judge_case core_wrong [list JC] $D FAIL "cell: point all: *"
set D $R; dict set D params fine [expr {2*[dict get $R params fine]}]
kcase settings $D FAIL "settings: point all: *"
# the CDL (canary::cdl_judge, also gate 14_canary): only I1 may differ, and the paper's way
set coretxt [slurp $::REPO/cells/[spec::get canary_core]/[spec::get canary_core].cdl]
set cantxt [slurp $::REPO/cells/$can/$can.cdl]
proc JD {txt} { canary::cdl_judge $::coretxt $txt [spec::get canary_core] $::can }
# issue 23: the canary's method 1 against the uncut canary at tt 27 C: the uncut DRV moved by
# +-(sweep_uncut_mv + 0.5 mV) (FAIL uncut) / +-sweep_uncut_mv (PASS); its continuation jumped (FAIL)
set um [spec::get sweep_uncut_mv]
set ub [dict get $R m1 high {tt 27} drv$st]
foreach {nm mv want} [list over [expr {$um + 0.5}] FAIL at $um PASS neg_over [expr {-$um - 0.5}] FAIL neg_at [expr {-$um}] PASS] {
    set D $R; dict set D m1u high {tt 27} drv$st [format %.4f [expr {$ub + $mv/1000.0}]]
    judge_case uncut_$nm [list JK {}] $D $want "uncut: point tt 27: DRV$st method 1 *"
}
set D $R; dict set D m1u high {tt 27} stepping$st 2
judge_case uncut_jump [list JK {}] $D FAIL "uncut: point tt 27: the uncut canary's continuation jumped*"
# issue 25: reports/canary_sizing.md judged by canary::report_judge (gate 14_canary): undamaged PASS;
# the core row at ss -40 C back at the figure of the old solver settings (164 mV, the case filed),
# the canary's row at fs 27 C 1 mV off, the settings line of gmin 1e-18: each FAIL naming it
set RT [slurp $::REPO/reports/canary_sizing.md]
set CAN [dict create $can $R]
proc JR {txt} { canary::report_judge $txt $::CR $::CAN }
judge_case report_undamaged JR $RT PASS
proc rowedit {txt n p pt v} {
    # the row at I1N / I1P n / p: its cell at point pt set to v (first section of the report)
    set pat [format {^\|\s*%.2f / %.2f \([0-9.]+\)\s*\|.*$} $n $p]
    if {![regexp -line -indices $pat $txt idx]} { error "rowedit: no row $n / $p" }
    set line [string range $txt {*}$idx]
    set cells [split $line |]
    set k [expr {[lsearch -exact [sweep::points] $pt] + 2}]
    lset cells $k " $v "
    return [string replace $txt {*}$idx [join $cells |]]
}
lassign [canary::_i1 [slurp $::REPO/cells/[spec::get canary_core]/[spec::get canary_core].cdl]] cn cp
lassign [canary::_i1 [slurp $::REPO/cells/$can/$can.cdl]] kn kp
judge_case report_core_stale JR [rowedit $RT $cn $cp {ss -40} 164] FAIL "report: $can section: the core row at ss -40 C reads DRV$st 164 mV, make sweep *"
set kv [sweep::_mv [dict get $R m1 high {fs 27} drv$st] %.0f]
judge_case report_canary_1mv JR [rowedit $RT $kn $kp {fs 27} [expr {$kv + 1}]] FAIL "report: $can section: the $can row at fs 27 C reads *"
judge_case report_settings_old JR [string map [list "gmin [spec::get ret_gmin] S" "gmin 1e-18 S"] $RT] FAIL "report: * section: settings *" {"report: * section: settings *"}
judge_case cdl_undamaged [list JD] $cantxt PASS
set D [regsub -line {^(XI3N .*\mw=)([0-9.]+)} $cantxt {\10.43}]
judge_case cdl_i3_changed [list JD] $D FAIL "cdl: $can differs from *"
set D [regsub -line {^(XT1P .*\ml=)([0-9.]+)} $cantxt {\10.18}]
judge_case cdl_t1_length [list JD] $D FAIL "cdl: $can differs from *"
# I1 moved the other way: P/N just past the core's on the wrong side / equal to it
regexp -line {^XI1P .*\mw=([0-9.]+)} $coretxt -> p0; regexp -line {^XI1N .*\mw=([0-9.]+)} $coretxt -> n0
set pw [expr {$st ? $p0 : $p0 + 0.005}]; set nw [expr {$st ? $n0 + 0.005 : $n0}]
set D [regsub -line {^(XI1N .*\mw=)([0-9.]+)} $cantxt "\\1$nw"]; set D [regsub -line {^(XI1P .*\mw=)([0-9.]+)} $D "\\1$pw"]
judge_case cdl_i1_wrong_way [list JD] $D FAIL "cdl: I1 P/N of $can *"
set D [regsub -line {^(XI1N .*\mw=)([0-9.]+)} $cantxt "\\1$n0"]; set D [regsub -line {^(XI1P .*\mw=)([0-9.]+)} $D "\\1$p0"]
judge_case cdl_i1_as_core [list JD] $D FAIL "cdl: I1 P/N of $can *"
# method 2 order: one valid point
set op ""
foreach pt [sweep::points] { if {[ret::_get $R order $pt] ne "" && $op eq ""} { set op $pt } }
if {$op eq ""} { check 0 "the results have no method-2 order point (nothing to damage)"; finish }
set opn [join $op { }]
set D $R; dict set D order $op canary kept 1
kcase order_canary_kept $D FAIL "order: point $opn: *"
set D $R; dict set D order $op core kept 0
kcase order_core_lost $D FAIL "order: point $opn: *"
set D $R; dict unset D order $op
kcase order_missing $D FAIL "order: point $opn: *"
set D $R
foreach pt [dict keys [dict get $R order]] { foreach who {core canary} { dict set D order $pt $who drift_uv [expr {$suv + 0.5}] } }
kcase order_unsettled $D FAIL "order: point all: *"
finish
