# Damage cases for gate 06 (LEF pins on their shapes), on copies of each cell's regenerated LEF
# in build/damage/lef/run_<pid>, checked with scripts/lefcheck.tcl against the cell's layout.
# The victim: the first signal pin of each cell (or the first pin when there is none), its first
# RECT on a routing layer (li1, metN).
#   untouched          unchanged copy                                               must pass
#   off_<pin>          the RECT moved 1 um beyond the cell's right edge               must fail
#   onto_<pin>         the RECT moved onto another pin's shape (same layer)           must fail
#   step_<pin>_<dir>   the RECT moved by ONE grid step (0.005 um), dir = px mx py my
#                      (+x -x +y -y): just past the edge of its drawn shape           must fail
#   in_<pin>_<side>    the RECT shrunk by one grid step on one side (xlo xhi ylo yhi):
#                      the part of a moved copy that stays on the drawn shape, i.e. just
#                      inside the limit                                               must pass
# The just-inside cases rely on what lefcheck judges: a pin RECT must lie INSIDE the drawn
# geometry of its layer and on its own net; it need not cover the whole shape (Magic writes pin
# RECTs from the port label, which may cover only part of a shape), and lefcheck does not judge
# width (DRC does), so a one-grid-step shrink is legal for lefcheck even where the pin becomes
# narrower than the layer's minimum width.
# A failing case counts as caught only when lefcheck gave its verdict (its "LEFCHECK <cell> = N"
# line, consistent with its exit status), exactly ONE rect is bad (the damaged one) and lefcheck's
# message names that pin and RECT with the reason "not on drawn <layer>" or "not on net <pin>".
# A lefcheck that did not run or gave no verdict is a test error.
# Plus the gate's verdict over cells (lefj::judge, scripts/lef_judge.tcl, the proc
# tests/06_consistency_lef.tcl calls) on the gate's outputs (build/lefcheck_results.tcl, measured
# again when missing or older than the views) with one cell's value changed: its committed LEF
# replaced by the step_<pin>_px copy with lefcheck's real verdict on it; each term alone (the text
# differs; lefcheck fails on the committed or the regenerated LEF); no committed LEF; the committed
# .mag with one coordinate one unit off, or missing; one cell left out. Each must fail naming that
# cell alone.
# Run: tclsh tests/12_damage_lef.tcl
source [file join [file dirname [info script]] views_lib.tcl]
make_targets lef
# own run folder (tests may run concurrently); removed again when the test passes
set D $::REPO/build/damage/lef/run_[pid]
file delete -force $D; file mkdir $D
set grid 0.005   ;# the kit's manufacturing grid: one step past / inside the pin's shape
set fails {}
proc pinrects {lines} {   ;# list of {pin layer lineindex x0 y0 x1 y1}
    set out {}; set pin ""; set layer ""; set i 0
    foreach l $lines {
        set w [string trim $l]
        if {[regexp {^PIN (\S+)} $w -> pin]} {}
        if {[regexp {^END (\S+)} $w -> e] && $e eq $pin} { set pin "" }
        if {[regexp {^LAYER (\S+)} $w -> layer]} {}
        if {$pin ne "" && [regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $w -> x0 y0 x1 y1]} {
            lappend out [list $pin $layer $i $x0 $y0 $x1 $y1]
        }
        incr i
    }
    return $out
}
proc f3 {x} { format %.3f $x }
# a copy of the LEF lines with line vi holding RECT r (list x0 y0 x1 y1, um)
proc withrect {lines vi r} {
    lset lines $vi "        RECT [join [lmap v $r {f3 $v}] { }] ;"
    return $lines
}
foreach c $::CELLS {
    set lef $::REPO/build/cells/$c/$c.lef; set mag $::REPO/build/cells/$c/$c.mag
    set f [open $lef]; set lines [split [read $f] \n]; close $f
    set t [join $lines \n]
    regexp {SIZE (\S+) BY} $t -> W
    set pr [pinrects $lines]
    # signal pins: those without USE POWER/GROUND
    set sig {}
    foreach p [lsort -unique [lmap r $pr {lindex $r 0}]] {
        if {![regexp "PIN $p\\s+(?:\[^\\n\]*\\n)*?\\s*USE (POWER|GROUND)" [lindex [regexp -inline "PIN $p\\n.*?END $p\\n" $t] 0]]} { lappend sig $p }
    }
    # the victim: first signal pin (else the first pin), its first rect on a routing layer
    set route [lsearch -all -inline -regexp $pr {^\S+ (li1|met\d) }]
    set victim [expr {[llength $sig] ? [lindex $sig 0] : [lindex $route 0 0]}]
    set vr [lsearch -inline -index 0 $route $victim]
    lassign $vr - vlayer vi x0 y0 x1 y1
    puts "$c: victim PIN $victim $vlayer RECT $x0 $y0 $x1 $y1"
    # cases: name lines must(pass|fail) rect-written
    set cases [list untouched $lines pass {}]
    set dx [expr {$W + 1.0 - $x0}]
    set r [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
    lappend cases off_$victim [withrect $lines $vi $r] fail $r
    set other [lsearch -inline -all -index 1 [lsearch -inline -all -not -index 0 $pr $victim] $vlayer]
    if {[llength $other]} {
        lassign [lindex $other 0] op - - ox0 oy0 ox1 oy1
        set r [list $ox0 $oy0 $ox1 $oy1]
        lappend cases onto_$victim [withrect $lines $vi $r] fail $r
    } else {
        lappend fails "$c: no second pin on $vlayer to move $victim onto"
    }
    set g $grid
    foreach {dir ddx ddy} [list px $g 0 mx -$g 0 py 0 $g my 0 -$g] {
        set r [list [expr {$x0 + $ddx}] [expr {$y0 + $ddy}] [expr {$x1 + $ddx}] [expr {$y1 + $ddy}]]
        lappend cases step_${victim}_$dir [withrect $lines $vi $r] fail $r
    }
    foreach {side s0 s1 s2 s3} [list xlo $g 0 0 0 xhi 0 0 -$g 0 ylo 0 $g 0 0 yhi 0 0 0 -$g] {
        set r [list [expr {$x0 + $s0}] [expr {$y0 + $s1}] [expr {$x1 + $s2}] [expr {$y1 + $s3}]]
        lappend cases in_${victim}_$side [withrect $lines $vi $r] pass $r
    }
    foreach {k ls must r} $cases {
        set fn $D/${c}_$k.lef
        set f [open $fn w]; puts -nonewline $f [join $ls \n]; close $f
        lassign [run tclsh $::REPO/scripts/lefcheck.tcl $fn $mag] rc out
        set msgs [lsearch -all -inline -regexp [split $out \n] {^  }]
        if {[llength $msgs]} { puts [join $msgs \n] }
        set nbad ""
        regexp -line "^LEFCHECK $c = (\\d+)$" $out -> nbad
        if {$nbad eq "" || ($rc != 0) != ($nbad > 0) || $rc ni {0 1}} {
            puts $out
            figure lef_damage_${c}_${k}_passes none bool "(TEST ERROR)"
            lappend fails "TEST ERROR: $c $k: lefcheck gave no verdict (exit $rc)"
            continue
        }
        set pass [expr {$rc == 0}]
        # the one-grid-step copy and its lefcheck verdict, for the gate-level cases below
        if {$k eq "step_${victim}_px"} { set real($c) [dict create text [join $ls \n] rc $rc n $nbad out $out] }
        if {$must eq "pass"} {
            figure lef_damage_${c}_${k}_passes $pass bool "= 1 ([expr {$k eq "untouched" ? "unchanged" : "on the drawn shape, just inside"}])"
            if {!$pass} { lappend fails "$c: $k (legal) fails the check" }
            continue
        }
        # caught only for the damaged rect, named with its pin and the reason
        set rs [join [lmap v $r {f3 $v}] { }]
        set re "^  $c PIN $victim $vlayer RECT [string map {. \\.} $rs]: .*(not on drawn $vlayer|shape is not on net $victim)"
        set named [expr {[llength [lsearch -all -regexp $msgs $re]] == 1}]
        figure lef_damage_${c}_${k}_passes $pass bool "= 0 (damaged, must be caught)"
        figure lef_damage_${c}_${k}_bad_rects $nbad count "= 1 (the damaged $victim RECT $rs only)"
        if {$pass} {
            lappend fails "$c: damage $k not caught"
        } elseif {!$named} {
            lappend fails "$c: damage $k fails, but not with a message naming PIN $victim RECT $rs (not on drawn $vlayer / not on net $victim)"
        } elseif {$nbad != 1} {
            lappend fails "$c: damage $k fails with $nbad bad rects, expected only the damaged one"
        }
    }
}
# ---- the gate's verdict over cells (lefj::judge, scripts/lef_judge.tcl) on the gate's own outputs
# with one cell's value changed (no new lefcheck run) -------------------------------------------
source $::REPO/scripts/lef_judge.tcl
set rf $::REPO/build/lefcheck_results.tcl
set G [gate_outputs 06_consistency_lef $rf [concat {*}[lmap c $::CELLS {lmap f [list build/cells/$c/$c.lef build/cells/$c/$c.mag cells/$c/$c.lef cells/$c/$c.mag] {string cat $::REPO/ $f}}]] {lefj::collect}]
proc J {data} { lefj::judge $data }
proc G {args} { set d $::G; dict set d {*}[lrange $args 0 end-1] [lindex $args end]; return $d }
proc Gx {args} { set d $::G; dict unset d {*}$args; return $d }
judge_case gate_outputs J $G PASS
foreach c $::CELLS {
    if {![info exists real($c)]} { lappend fails "TEST ERROR: no one-grid-step copy of $c for the gate-level cases"; continue }
    set R $real($c)
    set chk [dict create rc [dict get $R rc] n [dict get $R n] out [dict get $R out]]
    # the committed LEF = this test's copy with one RECT one grid step off, lefcheck's real verdict on it
    judge_case lef_step_$c J [G $c [dict merge [dict get $G $c] [dict create lef_comm [dict get $R text] check_comm $chk]]] \
        FAIL "lef: cell $c: *" [list "pins: cell $c: committed *"]
    # each term of it alone: the text differs (lefcheck as measured); lefcheck fails (text as committed)
    judge_case lef_text_$c J [G $c lef_comm [dict get $R text]] FAIL "lef: cell $c: *"
    judge_case pins_comm_$c J [G $c check_comm $chk] FAIL "pins: cell $c: committed cells/*"
    judge_case pins_built_$c J [G $c check_built $chk] FAIL "pins: cell $c: regenerated build/cells/*"
    judge_case lef_missing_$c J [Gx $c lef_comm] FAIL "lef: cell $c: no committed *"
    # the committed .mag with one coordinate one unit off, or missing
    set m [dict get $G $c mag_comm]
    if {![regexp -indices {rect -?\d+ -?\d+ -?\d+ (-?\d+)} $m -> ix]} { lappend fails "TEST ERROR: no rect in $c.mag"; continue }
    lassign $ix i0 i1
    set m2 [string replace $m $i0 $i1 [expr {[string range $m $i0 $i1] + 1}]]
    judge_case mag_rect_$c J [G $c mag_comm $m2] FAIL "mag: cell $c: *"
    judge_case mag_missing_$c J [Gx $c mag_comm] FAIL "mag: cell $c: no committed *"
}
judge_case cell_missing J [Gx [lindex $::CELLS end]] FAIL "cells: *"
foreach f $::T_FAILS { lappend fails $f }

if {[llength $fails]} { puts "FAIL: [join $fails {; }]"; exit 1 }
file delete -force $D
puts PASS
