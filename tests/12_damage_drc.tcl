# Damage cases for gate 02 (DRC): copies of a real layout (ctx_tap_slice, flattened) with test
# shapes added just past a rule limit must fail in Magic drc(full) AND the KLayout deck; the same
# shapes exactly at the limit must pass in both (so the checkers are neither blind nor
# over-strict). Kinds: li1 spacing (li.3 0.17), li1 width (li.1 0.17), met1 spacing (m1.2 0.14),
# met1 width (m1.1 0.14), poly spacing (poly.2 0.21), met2 spacing (m2.2 0.14).
# Plus: a flip-flop row without its taps must fail Magic (nwell.4 / latch-up; the KLayout deck
# has no such rules). All copies in build/damage/drc/.
# Plus the block's abutment failure mode (implant/Vt layers stopping short of the cell edge, seen
# only with plain cell GDS instances): a copy of build/cells/ret_msff/ret_msff.gds with hvtp (or
# psdm, nsdm) clipped 0.06 um inside the cell box, assembled into arr_abut by scripts/arrays_gds.py
# exactly as `make arrays`, must fail the KLayout deck with that layer's spacing rule; the same
# procedure clipped to the layer's drawn extent must pass (hvtp: the cell box; nsdm/psdm: 0.19 past
# the bottom/top edge, as in every cell of the row; clipped at the edge itself they fail nsdm.2/
# psdm.2 next to the taps' 0.38 strips, 3-4 items, so the 0.19 overhang is required).
# Run: tclsh tests/12_damage_drc.tcl
source [file join [file dirname [info script]] views_lib.tcl]
make_targets arrays
# own run folder (tests may run concurrently); removed again when the test passes
set D $::REPO/build/damage/drc/run_[pid]
file delete -force $D; file mkdir $D
# kind layer {w space} ... : a pair of 1.0 um long shapes (space) or a single shape (width)
set cases {
    li_space    locali space 0.17
    li_width    locali width 0.17
    m1_space    metal1 space 0.14
    m1_width    metal1 width 0.14
    poly_space  poly   space 0.21
    m2_space    metal2 space 0.14
}
set wmin {locali 0.17 metal1 0.14 poly 0.15 metal2 0.14}
# Magic script writing every copy
set s "source \$::REPO/spec.tcl\n"
append s "addpath $::REPO/build/arrays\n"
foreach d [glob -type d $::REPO/build/cells/*] { append s "addpath $d\n" }
proc um {x} { format %.3fum $x }
set names {}
foreach {kind layer what lim} $cases {
    foreach {tag v} [list bad [expr {$lim - 0.01}] ok $lim] {
        set n dmg_${kind}_$tag
        lappend names $n $tag $kind
        append s "load ctx_tap_slice\nflatten $n\nload $n\n"
        set w [expr {$what eq "width" ? $v : 2 * [dict get $wmin $layer]}]
        set x0 2.0; set y0 1.2
        append s "box [um $x0] [um $y0] [um [expr {$x0 + $w}]] [um [expr {$y0 + 1.0}]]\npaint $layer\n"
        if {$what eq "space"} {
            set x1 [expr {$x0 + $w + $v}]
            append s "box [um $x1] [um $y0] [um [expr {$x1 + $w}]] [um [expr {$y0 + 1.0}]]\npaint $layer\n"
        }
        append s "select clear\nsave $D/$n\n"
    }
}
# a flip-flop (or whatever ctx_ret_msff holds) with its taps erased: nwell without tap
set ff [expr {"ret_msff" in $::CELLS ? "ctx_ret_msff" : ""}]
if {$ff ne ""} {
    append s "load ctx_ret_msff\nflatten dmg_notap_bad\nload dmg_notap_bad\n"
    # ret_msff has no taps inside: erasing every tap of the flattened row leaves none
    append s "select top cell\n"
    append s "erase nsubdiffcont\nerase psubdiffcont\nerase nsubdiff\nerase psubdiff\nselect clear\nsave $D/dmg_notap_bad\n"
    lappend names dmg_notap_bad bad notap
}
set f [open $D/make_damage.tcl w]; puts $f $s; close $f
lassign [magic $D/make_damage.tcl] rc out
if {$rc} { puts $out; puts "FAIL: could not build the damaged copies"; exit 1 }
set fails {}
foreach {n tag kind} $names {
    lassign [magic $::REPO/scripts/drc_magic.tcl $D/$n.mag] rc out
    set m [tagged $out DRC_MAGIC $n]
    if {$m eq ""} { lappend fails "$n: Magic DRC did not run"; set m none }
    set k none
    if {$kind ne "notap"} {
        lassign [magic $::REPO/scripts/gds.tcl $D/$n.mag] rc2 out2
        if {$rc2} { lappend fails "$n: no GDS" } else {
            lassign [run $::REPO/scripts/drc_klayout.sh $D/$n.gds] rc3 out3
            set k [tagged $out3 DRC_KLAYOUT $n]
            if {$k eq ""} { lappend fails "$n: KLayout DRC did not run"; set k none }
        }
    }
    set lim [expr {$tag eq "bad" ? "> 0 (damaged, must be caught)" : "= 0 (at the limit, legal)"}]
    figure drc_magic_$n $m errors $lim
    if {$kind ne "notap"} { figure drc_klayout_$n $k errors $lim }
    foreach {tool x} [list Magic $m KLayout $k] {
        if {$x eq "none"} { continue }
        if {$tag eq "bad" && $x == 0} { lappend fails "$n not caught by $tool" }
        if {$tag eq "ok"  && $x != 0} { lappend fails "$n (legal, at the limit) flagged by $tool ($x)" }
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
if {[llength $fails]} { puts "FAIL: [join $fails {; }]"; exit 1 }
file delete -force $D
puts PASS
