# Damage cases for gate 02 (DRC): copies of a real layout (ctx_tap_slice, flattened) with test
# shapes added one grid step (0.005 um) past a rule limit must fail in Magic drc(full) AND in the
# KLayout deck ON THE RULE THEY BREAK; the same shapes exactly at the limit must pass in both (so
# the checkers are neither blind nor over-strict). Kinds (Magic rule / KLayout rule):
#   li1 spacing 0.17 (li.3/li.3)   li1 width 0.17 (li.1/li.1)   met1 spacing 0.14 (met1.2/m1.2)
#   met1 width 0.14 (met1.1/m1.1)  poly spacing 0.21 (poly.2/poly.2)  met2 spacing 0.14 (met2.2/m2.2)
# Caught means: the tool ran and gave a verdict (its count line, exit status and per-rule listing
# agree), the rule broken is in its report, and the errors the copy ADDS over the undamaged
# flattened copy (case dmg_base_tap, which must be clean in both tools) are that rule only. Magic's
# rule text carries the kit rule name in parentheses ("Metal1 spacing < 0.14um (met1.2)"); the
# deck's report names its category ("m1.2"). The shapes are placed in empty space right of the
# row and read back from each saved copy: width and spacing must be exactly what the case says.
# Plus: a flip-flop row (ctx_ret_msff) without its taps must fail Magic on the tap / latch-up rules
# (nwell.4, LU.*) and add no other rule over the undamaged copy dmg_base_ff (the KLayout deck has
# no such rules, so it is not asked). A tool that did not run is a test error, never "caught".
# All copies in build/damage/drc/run_<pid>.
# Plus the gate's verdict over arrays, tools and cells (drcj::judge, scripts/drc_judge.tcl, the
# proc tests/02_drc.tcl calls) on the gate's own outputs (build/arrays/drc_results.tcl, measured
# again when missing or older than the arrays) with one value changed: for each array alone one
# Magic error, one KLayout item, a tool without its count line, one GDS instance missing; one
# array left out; one array given the counts this test's tools found on a damaged copy (li1
# spacing, met1 width one grid step past: FAIL; at the limit: PASS) and the tapless row's; each
# cell's nwell bottom one grid step up or down, or missing; arr_abut / arr_abut_<canary> with 3
# orientations, the canary array without the core. Each must fail naming that array or cell alone.
# Plus the block's abutment failure mode (implant/Vt layers stopping short of the cell edge, seen
# only with plain cell GDS instances): a copy of build/cells/ret_msff/ret_msff.gds with hvtp (or
# psdm, nsdm) clipped 0.06 um inside the cell box, assembled into arr_abut by scripts/arrays_gds.py
# exactly as `make arrays`, must fail the KLayout deck with that layer's spacing rule; the same
# procedure clipped to the layer's drawn extent must pass (hvtp: the cell box; nsdm/psdm: 0.19 past
# the bottom/top edge, as in every cell of the row; clipped at the edge itself they fail nsdm.2/
# psdm.2 next to the taps' 0.38 strips, 3-4 items, so the 0.19 overhang is required).
# Run: tclsh tests/12_damage_drc.tcl
source [file join [file dirname [info script]] views_lib.tcl]
source [file join $::REPO tools magflat.tcl]
make_targets arrays
# own run folder (tests may run concurrently); removed again when the test passes
set D $::REPO/build/damage/drc/run_[pid]
file delete -force $D; file mkdir $D
set grid 0.005   ;# the kit's manufacturing grid: "just past" a limit is one grid step
# kind layer space|width limit magic-rule klayout-rule: a pair of 1.0 um long shapes (space) or
# a single shape (width)
set cases {
    li_space    locali space 0.17 li.3   li.3
    li_width    locali width 0.17 li.1   li.1
    m1_space    metal1 space 0.14 met1.2 m1.2
    m1_width    metal1 width 0.14 met1.1 m1.1
    poly_space  poly   space 0.21 poly.2 poly.2
    m2_space    metal2 space 0.14 met2.2 m2.2
}
set wmin {locali 0.17 metal1 0.14 poly 0.15 metal2 0.14}
set X0 2.0; set Y0 1.2   ;# right of the row (its box ends at x 1.57): nothing else there
# Magic script writing every copy
set s "source \$::REPO/spec.tcl\n"
append s "addpath $::REPO/build/arrays\n"
foreach d [glob -type d $::REPO/build/cells/*] { append s "addpath $d\n" }
proc um {x} { format %.3fum $x }
# names: copy tag kind; expect(copy): {layer what v} of the added shapes
set names {}
append s "load ctx_tap_slice\nflatten dmg_base_tap\nload dmg_base_tap\nselect clear\nsave $D/dmg_base_tap\n"
lappend names dmg_base_tap base base_tap
foreach {kind layer what lim mrule krule} $cases {
    set brk($kind) [list $mrule $krule]
    foreach {tag v} [list bad [expr {$lim - $grid}] ok $lim] {
        set n dmg_${kind}_$tag
        lappend names $n $tag $kind
        append s "load ctx_tap_slice\nflatten $n\nload $n\n"
        set w [expr {$what eq "width" ? $v : 2 * [dict get $wmin $layer]}]
        set expect($n) [list $layer $what $v $w]
        append s "box [um $X0] [um $Y0] [um [expr {$X0 + $w}]] [um [expr {$Y0 + 1.0}]]\npaint $layer\n"
        if {$what eq "space"} {
            set x1 [expr {$X0 + $w + $v}]
            append s "box [um $x1] [um $Y0] [um [expr {$x1 + $w}]] [um [expr {$Y0 + 1.0}]]\npaint $layer\n"
        }
        append s "select clear\nsave $D/$n\n"
    }
}
# a flip-flop (or whatever ctx_ret_msff holds) with its taps erased: nwell without tap
set TAPS {nsubdiffcont psubdiffcont nsubdiff psubdiff}
set ff [expr {"ret_msff" in $::CELLS ? "ctx_ret_msff" : ""}]
if {$ff ne ""} {
    append s "load ctx_ret_msff\nflatten dmg_base_ff\nload dmg_base_ff\nselect clear\nsave $D/dmg_base_ff\n"
    lappend names dmg_base_ff base base_ff
    append s "load ctx_ret_msff\nflatten dmg_notap_bad\nload dmg_notap_bad\nselect clear\nsave $D/dmg_notap_bad\n"
    lappend names dmg_notap_bad bad notap
}
set f [open $D/make_damage.tcl w]; puts $f $s; close $f
lassign [magic $D/make_damage.tcl] rc out
if {$rc} { puts $out; puts "FAIL: could not build the damaged copies"; exit 1 }
if {$ff ne ""} {
    # the taps out of the flattened row (ret_msff has none inside, so none is left): tap diffusion
    # dropped, tap contacts turned into plain li1, so the li1 and met1 rails stay whole and only the
    # tap / latch-up rules can break (erasing the contacts in Magic left li1 slivers: li.1, li.c1)
    set f [open $D/dmg_notap_bad.mag]; set lines [split [read $f] \n]; close $f
    set out {}; set sec ""
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> sec]} {
            if {$sec in {nsubdiffcont psubdiffcont}} { set l "<< locali >>" }
        }
        if {$sec in {nsubdiff psubdiff}} continue
        lappend out $l
    }
    set f [open $D/dmg_notap_bad.mag w]; puts -nonewline $f [join $out \n]; close $f
}
set fails {}

# ---- each copy holds what its case says (read back from the saved .mag) ----------------------
foreach {n tag kind} $names {
    set M [mf::read $D/$n.mag]
    set u [dict get $M unit]
    if {[info exists expect($n)]} {
        lassign $expect($n) layer what v w
        # the added shapes: every rect of the layer right of the row (x >= X0 - 0.1)
        set rs [lsort -integer -index 1 [lmap r [dict get $M rects] {
            if {[lindex $r 0] ne $layer || [lindex $r 1] * $u < $X0 - 0.1} continue; set r }]]
        set got {}
        foreach r $rs { lassign $r - x0 y0 x1 y1; lappend got [format %.3f [expr {($x1 - $x0) * $u}]] }
        if {$what eq "space"} {
            if {[llength $rs] == 2} {
                lappend got [format %.3f [expr {([lindex $rs 1 1] - [lindex $rs 0 3]) * $u}]]
            }
            set want [list [format %.3f $w] [format %.3f $w] [format %.3f $v]]
        } else {
            set want [list [format %.3f $v]]
        }
        figure drc_shape_$n "[join $got /]" um "= [join $want /] ($layer [expr {$what eq "space" ? "widths/space" : "width"}])"
        if {$got ne $want} { lappend fails "TEST ERROR: $n holds $layer [join $got /], not [join $want /]" }
    }
    if {$kind in {notap base_ff}} {
        set left [llength [lmap r [dict get $M rects] { if {[lindex $r 0] ni $TAPS} continue; set r }]]
        if {$kind eq "notap"} {
            figure drc_shape_${n}_taps $left rects "= 0 (tap rects left in the row)"
            if {$left} { lappend fails "TEST ERROR: $n still has $left tap rects" }
        } else {
            figure drc_shape_${n}_taps $left rects "> 0 (tap rects of the undamaged row)"
            if {!$left} { lappend fails "TEST ERROR: $n has no taps to take away" }
        }
    }
}

# ---- the tools ------------------------------------------------------------------------------
# Magic: "DRC_MAGIC <cell> = N", then (N > 0) one line per rule "  <rule text> (count): {box} ...".
# Returns {N {rule count ...}} or {} when the run gave no consistent verdict (a test error).
proc magic_drc {n} {
    global D
    lassign [magic $::REPO/scripts/drc_magic.tcl $D/$n.mag] rc out
    set f [open $D/$n.magic.log w]; puts $f $out; close $f
    set m [tagged $out DRC_MAGIC $n]
    if {$m eq ""} { return [list {} "Magic DRC did not run (no DRC_MAGIC line, exit $rc; $D/$n.magic.log)"] }
    # counts per rule are Magic's error boxes of that rule: they need not add up to N (tiles)
    set rules {}
    foreach {- txt c} [regexp -all -line -inline {^  (.+) \((\d+)\): \{} $out] {
        # the kit rule name is the last parenthesised word of Magic's rule text
        if {![regexp {\(([^()\s]+)\)\s*$} $txt -> r]} { set r "{$txt}" }
        dict incr rules $r $c
    }
    if {($rc != 0) != ($m > 0) || ([dict size $rules] > 0) != ($m > 0)} {
        return [list {} "Magic DRC gave no consistent verdict (count $m, exit $rc, rules listed [dict size $rules]; $D/$n.magic.log)"]
    }
    return [list $m $rules]
}
# KLayout: "DRC_KLAYOUT <top> = N (...)", then (N > 0) one line per category "  <rule>: count".
proc klayout_drc {n} {
    global D
    lassign [magic $::REPO/scripts/gds.tcl $D/$n.mag] rc out
    if {$rc || ![file isfile $D/$n.gds]} { return [list {} "no GDS (exit $rc)"] }
    lassign [run $::REPO/scripts/drc_klayout.sh $D/$n.gds] rc out
    set f [open $D/$n.klayout.log w]; puts $f $out; close $f
    set k [tagged $out DRC_KLAYOUT $n]
    if {$k eq ""} { return [list {} "KLayout DRC did not run (no DRC_KLAYOUT line, exit $rc; $D/$n.klayout.log)"] }
    set rules {}; set sum 0
    foreach {- r c} [regexp -all -line -inline {^  (\S+): (\d+)$} $out] { dict incr rules $r $c; incr sum $c }
    if {($rc != 0) != ($k > 0) || $sum != $k} {
        return [list {} "KLayout DRC gave no consistent verdict (count $k, exit $rc, rules listed $sum; $D/$n.klayout.log)"]
    }
    return [list $k $rules]
}
# errors by rule that copy `a` has beyond copy `b`
proc added {a b} {
    set out {}
    dict for {r c} $a {
        set d [expr {$c - ([dict exists $b $r] ? [dict get $b $r] : 0)}]
        if {$d > 0} { dict set out $r $d }
    }
    return $out
}
proc fmt {rules} { expr {[dict size $rules] ? [join [lmap {r c} $rules {string cat $r = $c}] ", "] : "none"} }

foreach {n tag kind} $names {
    set tools [list Magic magic_drc]
    if {$kind ne "notap" && $kind ne "base_ff"} { lappend tools KLayout klayout_drc }
    foreach {tool fn} $tools {
        set tl [string tolower $tool]
        lassign [$fn $n] cnt rules
        if {$cnt eq ""} {
            figure drc_${tl}_$n none errors "(TEST ERROR)"
            lappend fails "TEST ERROR: $n: $rules"
            continue
        }
        set res($tl,$n) $rules; set ncnt($tl,$n) $cnt
        switch $tag {
            base {
                figure drc_${tl}_$n $cnt errors "= 0 (undamaged flattened copy, the reference)"
                if {$cnt != 0} { lappend fails "$n (undamaged) flagged by $tool: [fmt $rules]" }
            }
            ok {
                figure drc_${tl}_$n $cnt errors "= 0 (at the limit, legal)"
                if {$cnt != 0} { lappend fails "$n (legal, at the limit) flagged by $tool: [fmt $rules]" }
            }
            bad {
                set base [expr {$kind eq "notap" ? "dmg_base_ff" : "dmg_base_tap"}]
                if {![info exists res($tl,$base)]} { lappend fails "TEST ERROR: $n: no $tool result for $base"; continue }
                set add [added $rules $res($tl,$base)]
                if {$kind eq "notap"} {
                    # the tap and latch-up rules: nwell.4 and LU.* (LU.2 P-tap, LU.3 N-tap distance)
                    set want {nwell.4 LU.*}
                    set hit {}; set other {}
                    dict for {r c} $add {
                        if {$r eq "nwell.4" || [string match LU.* $r]} { dict set hit $r $c } else { dict set other $r $c }
                    }
                    set nhit [tcl::mathop::+ 0 {*}[dict values $hit]]
                    set nother [tcl::mathop::+ 0 {*}[dict values $other]]
                    puts "  $n $tool added over $base: [fmt $add]"
                    figure drc_${tl}_$n $cnt errors "> 0 (damaged, must be caught)"
                    figure drc_${tl}_${n}_nwell.4 [expr {[dict exists $hit nwell.4] ? [dict get $hit nwell.4] : 0}] errors "> 0 (added, the rule broken)"
                    figure drc_${tl}_${n}_LU [tcl::mathop::+ 0 {*}[lmap {r c} $hit {expr {[string match LU.* $r] ? $c : 0}}]] errors "> 0 (added, LU.*)"
                    figure drc_${tl}_${n}_other $nother errors "= 0 (added, rules other than nwell.4 LU.*)"
                    if {![dict exists $hit nwell.4] || [llength [dict keys $hit LU.*]] == 0} {
                        lappend fails "$n not caught by $tool as nwell.4 and LU.* (added: [fmt $add])"
                    } elseif {$nother} {
                        lappend fails "$n caught by $tool but also adds [fmt $other]"
                    }
                    continue
                }
                set r [lindex $brk($kind) [expr {$tool eq "Magic" ? 0 : 1}]]
                set nr [expr {[dict exists $add $r] ? [dict get $add $r] : 0}]
                set other [dict remove $add $r]
                set nother [tcl::mathop::+ 0 {*}[dict values $other]]
                puts "  $n $tool added over $base: [fmt $add]"
                figure drc_${tl}_$n $cnt errors "> 0 (damaged, must be caught)"
                figure drc_${tl}_${n}_$r $nr errors "> 0 (added, the rule broken)"
                figure drc_${tl}_${n}_other $nother errors "= 0 (added, rules other than $r)"
                if {$nr == 0} {
                    lappend fails "$n not caught by $tool as $r (added: [fmt $add])"
                } elseif {$nother} {
                    lappend fails "$n caught by $tool as $r but also adds [fmt $other]"
                }
            }
        }
    }
}
if {$ff eq ""} { lappend fails "no ret_msff in the spec cells: the tapless flip-flop case did not run" }
# ---- implant/Vt pulled back from the cell edge, plain cell GDS assembled into arr_abut ---------
set py $::env(PYTHON_EXE)
set f [open $D/pull.py w]
puts $f {import sys, klayout.db as db
src, dst, l, d, pull, w, h = sys.argv[1:8]
ly = db.Layout(); ly.read(src); top = ly.top_cell()
li = ly.find_layer(int(l), int(d))
if li is None: sys.exit("pull: no layer %s/%s in %s" % (l, d, src))
p, u = float(pull), ly.dbu
box = db.Box(round(p / u), round(p / u), round((float(w) - p) / u), round((float(h) - p) / u))
r = db.Region(top.begin_shapes_rec(li)).merged()
n = r & db.Region(box)
if top.child_cells(): sys.exit("pull: %s is not flat" % src)
top.shapes(li).clear(); top.shapes(li).insert(n)
ly.write(dst)
print("PULL %s/%s by %s: area %.4f -> %.4f um2" % (l, d, pull, r.area() * u * u, n.area() * u * u))}
close $f
set mf [open $::REPO/build/cells/ret_msff/ret_msff.mag]; set mt [read $mf]; close $mf
set mu 0.01; if {[regexp {magscale (\d+) (\d+)} $mt -> ma mb]} { set mu [expr {0.01 * $ma / $mb}] }
regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $mt -> bx0 by0 bx1 by1
set cw [expr {($bx1 - $bx0) * $mu}]; set ch [expr {($by1 - $by0) * $mu}]
foreach {kind ld rule okpull} {hvtp 78/44 hvtp.2 0.00 psdm 94/20 psdm.1 -0.19 nsdm 93/44 nsdm.1 -0.19} {
    lassign [split $ld /] gl gd
    foreach {tag pull} [list bad 0.06 ok $okpull] {
        set n dmg_pull_${kind}_$tag
        lassign [run $py $D/pull.py $::REPO/build/cells/ret_msff/ret_msff.gds $D/${n}_ret_msff.gds $gl $gd $pull $cw $ch] rc out
        if {$rc} { puts $out; lappend fails "$n: could not make the cell copy"; continue }
        puts $out
        lassign [run $py $::REPO/scripts/arrays_gds.py $::REPO/build/arrays/arr_abut.mag $D/$n.gds ret_msff=$D/${n}_ret_msff.gds] rc out
        if {$rc || [tagged $out ARRAY_GDS arr_abut] eq ""} { puts $out; lappend fails "$n: array not assembled"; continue }
        lassign [run $::REPO/scripts/drc_klayout.sh $D/$n.gds arr_abut $D/$n.lyrdb] rc out
        set k [tagged $out DRC_KLAYOUT arr_abut]
        if {$k eq ""} { puts $out; lappend fails "$n: KLayout DRC did not run"; set k none }
        set lim [expr {$tag eq "bad" ? "> 0, $rule (pulled back $pull um, must be caught)" : "= 0 (clipped at $pull um, the drawn extent, legal)"}]
        figure drc_klayout_$n $k errors $lim
        if {$k eq "none"} continue
        if {$tag eq "bad" && ($k == 0 || ![regexp -line "^  $rule: \\d+" $out])} { lappend fails "$n not caught by KLayout as $rule" }
        if {$tag eq "ok" && $k != 0} { puts $out; lappend fails "$n (legal) flagged by KLayout ($k)" }
    }
}
# ---- the gate's verdict (drcj::judge, scripts/drc_judge.tcl) on the gate's own outputs with one
# value changed: one array, one tool, one cell alone (no new tool run) -----------------------------
source $::REPO/scripts/drc_judge.tcl
set rf $::REPO/build/arrays/drc_results.tcl
set G [gate_outputs 02_drc $rf [list $::REPO/build/arrays/.arrays.stamp] {drcj::collect}]
proc J {data} { drcj::judge $data }
proc G {args} { set d $::G; dict set d {*}[lrange $args 0 end-1] [lindex $args end]; return $d }
judge_case gate_outputs J $G PASS
foreach a [drcj::arrays] {
    # one error more than the limit (= 0) in one tool on one array, the rest as measured
    judge_case magic_$a    J [G arrays $a [dict merge [dict get $G arrays $a] {magic 1 magic_rc 1}]] FAIL "magic: array $a: 1 errors *"
    judge_case klayout_$a  J [G arrays $a [dict merge [dict get $G arrays $a] {klayout 1 klayout_rc 1}]] FAIL "klayout: array $a: 1 items *"
    judge_case magic_norun_$a   J [G arrays $a magic ""] FAIL "magic: array $a: Magic DRC did not run*"
    judge_case klayout_norun_$a J [G arrays $a klayout ""] FAIL "klayout: array $a: KLayout DRC did not run*"
    judge_case assembly_$a J [G arrays $a inst [expr {[dict get $G arrays $a uses] - 1}]] FAIL "assembly: array $a: *"
}
set d $G; dict unset d arrays arr_abut
judge_case array_missing J $d FAIL "arrays: *"
# real damage in one array: the counts the tools gave on this test's damaged copies put in place
# of one array's (just past: the one-grid-step copy; just inside: the copy at the limit)
foreach {a bad ok} {ctx_tap_slice dmg_li_space_bad dmg_li_space_ok ctx_tap_slice dmg_m1_width_bad dmg_m1_width_ok ctx_ret_msff dmg_notap_bad dmg_base_ff} {
    if {$a ni [drcj::arrays]} continue
    foreach {tag n} [list past $bad inside $ok] {
        if {![info exists ncnt(magic,$n)]} { lappend fails "TEST ERROR: no Magic result of $n for the gate-level case"; continue }
        set A [dict merge [dict get $G arrays $a] [dict create magic $ncnt(magic,$n) magic_rc [expr {$ncnt(magic,$n) > 0}]]]
        if {[info exists ncnt(klayout,$n)]} { dict set A klayout $ncnt(klayout,$n); dict set A klayout_rc [expr {$ncnt(klayout,$n) > 0}] }
        if {$tag eq "past"} {
            judge_case ${a}_as_${n} J [G arrays $a $A] FAIL "magic: array $a: *" [list "klayout: array $a: *"]
        } else {
            judge_case ${a}_as_${n} J [G arrays $a $A] PASS
        }
    }
}
# the nwell of one cell one grid step off the row's, or missing
foreach c $::CELLS {
    set y [dict get $G nwell $c]
    judge_case nwell_up_$c   J [G nwell $c [format %.3f [expr {$y + $grid}]]] FAIL "nwell: cell $c: *"
    judge_case nwell_down_$c J [G nwell $c [format %.3f [expr {$y - $grid}]]] FAIL "nwell: cell $c: *"
    judge_case nwell_none_$c J [G nwell $c ""] FAIL "nwell: cell $c: no nwell"
}
# orientations: one kind fewer than 4 (just past); the canary without the core beside it
dict for {a O} [dict get $G orient] {
    judge_case orient_three_$a J [G orient $a kinds [lrange [dict get $O kinds] 0 2]] FAIL "orient: array $a: *"
    if {[dict get $O core] ne ""} { judge_case orient_nocore_$a J [G orient $a core 0] FAIL "orient: array $a: *" }
}
foreach f $::T_FAILS { lappend fails $f }

if {[llength $fails]} { puts "FAIL: [join $fails {; }]"; exit 1 }
file delete -force $D
puts PASS
