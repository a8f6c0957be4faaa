# Damage cases for gate 03_pex (the simulation netlist keeps the layout's capacitance), on copies
# of ret_msff's simulation netlist under build/damage/pex/run_<pid>/, each judged by the gate's own
# comparison (scripts/pexcap.tcl pc::compare against the C-only extraction of scripts/cap_only.tcl,
# tolerance spec pex_cap_tol_rel). N is the internal net (not a port) with the largest total C.
#   untouched     the netlist as built                                        must PASS
#   old_recipe    Magic's own R+C netlist (extresist + `ext2spice extresist on`, the recipe before
#                 issue 6), made here from the cell's .mag      must FAIL, naming N among the nets off
#   nosub         every capacitor between N and the substrate net removed     must FAIL naming N
#   plus_out      a capacitor N-substrate of (tol + 0.1 %) of N's total added  must FAIL naming N
#   plus_in       the same with (tol - 0.1 %)                                  must PASS
#   minus_out     N's substrate capacitors scaled down by (tol + 0.1 %) of N's total  must FAIL naming N
#   minus_in      the same with (tol - 0.1 %)                                  must PASS
# A case is caught only when the comparison names N (or, for old_recipe, finds N off) and, for the
# one-net cases (plus_out, minus_out; nosub with the substrate net it also changes), no other net:
# one net fails while every other net passes. A Magic run
# that does not complete or a netlist the comparison cannot read is a TEST ERROR, never a catch.
# Plus the gate's verdict over cells (pc::judge, the proc tests/03_pex.tcl calls) on the gate's
# outputs (build/pexcheck/results.tcl; measured again when missing or older than the netlists) with
# one cell's net changed: each cell's largest net at (1 +- (tol + 0.1 %)) x its C-only total (FAIL)
# and (1 +- (tol - 0.1 %)) (PASS), that net gone from the simulation netlist (FAIL), ret_msff's
# netlist replaced by the plus_out copy (FAIL), one cell left out (FAIL); each failure must name
# that cell and net alone.
# Run: tclsh tests/12_damage_pex.tcl
source [file join [file dirname [info script]] views_lib.tcl]
source $::REPO/scripts/pexcap.tcl
set cell ret_msff
set B $::REPO/build/cells/$cell
make_targets $B/$cell.pex.spice
set tol [spec::get pex_cap_tol_rel]
set D $::REPO/build/damage/pex/run_[pid]
file delete -force $D; file mkdir $D
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc terr {msg} { puts "FAIL: TEST ERROR: $msg"; exit 1 }

# the reference: a C-only extraction of its own, and the substrate net it names
lassign [magic $::REPO/scripts/cap_only.tcl $B/$cell.mag $D/ref] rc log
if {$rc || ![regexp -line "^CAP_ONLY_DONE $cell " $log]} { puts $log; terr "C-only extraction did not complete" }
set ref $D/ref/$cell.cref.spice
if {![regexp -line {^substrate\s+"([^"]+)"} [slurp $D/ref/$cell.ext] -> subnet]} { terr "no substrate line in $D/ref/$cell.ext" }
set R [pc::totals $ref]
set ports [lindex [regexp -inline -line -nocase {^\.subckt\s+\S+\s+(.*)$} [slurp $B/$cell.pex.spice]] 1]
set N ""; set best 0
dict for {n c} $R { if {$n ni $ports && $c > $best} { set N $n; set best $c } }
if {$N eq ""} { terr "no internal net in $ref" }
puts "reference $ref: [dict size $R] nets, substrate $subnet, N = $N ([format %.4f $best] fF)"

set pex [slurp $B/$cell.pex.spice]
set lines [split [regsub -all {\n\+} $pex { }] \n]
# capacitors between N (any of its sub-nodes) and the substrate net: their line numbers and sum
proc subcaps {lines N subnet} {
    set idx {}; set sum 0.0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} [lindex $lines $i] -> a b v]} {
            set a [pc::net $a]; set b [pc::net $b]
            if {($a eq $N && $b eq $subnet) || ($b eq $N && $a eq $subnet)} {
                lappend idx $i; set sum [expr {$sum + [pc::val $v x]}]
            }
        }
    }
    return [list $idx $sum]
}
lassign [subcaps $lines $N $subnet] sidx ssum
if {![llength $sidx]} { terr "no capacitor between $N and $subnet in the netlist" }
# a sub-node of N that the netlist has (to hang an added capacitor on)
set Nnode ""
foreach l $lines { if {[regexp {^[Cc]\S*\s+(\S+)\s+} $l -> a] && [pc::net $a] eq $N} { set Nnode $a; break } }
proc with_lines {ls} { return [join $ls \n] }
proc insert_cap {lines node subnet c} {
    set i [lsearch -regexp $lines {^\.ends}]
    return [linsert $lines $i [format "Cdamage %s %s %.6gf" $node $subnet $c]]
}
proc scale_sub {lines idx f} {
    foreach i $idx {
        regexp {^([Cc]\S*\s+\S+\s+\S+\s+)(\S+)(.*)$} [lindex $lines $i] -> head v tail
        set lines [lreplace $lines $i $i [format "%s%.6gf%s" $head [expr {[pc::val $v x] * $f}] $tail]]
    }
    return $lines
}
set cases {}
dict set cases untouched [list pass [with_lines $lines]]
# nosub: the lines in sidx dropped
set keep {}
for {set i 0} {$i < [llength $lines]} {incr i} { if {$i ni $sidx} { lappend keep [lindex $lines $i] } }
dict set cases nosub [list fail [with_lines $keep]]
foreach {name sign d want} [list plus_out 1 [expr {$tol + 0.001}] fail plus_in 1 [expr {$tol - 0.001}] pass \
                                   minus_out -1 [expr {$tol + 0.001}] fail minus_in -1 [expr {$tol - 0.001}] pass] {
    set dc [expr {$d * $best}]
    if {$sign > 0} {
        dict set cases $name [list $want [with_lines [insert_cap $lines $Nnode $subnet $dc]]]
    } else {
        if {$dc >= $ssum} { terr "$N's substrate C ($ssum fF) is smaller than the step $dc fF" }
        dict set cases $name [list $want [with_lines [scale_sub $lines $sidx [expr {1.0 - $dc / $ssum}]]]]
    }
}
# old_recipe: Magic's R+C netlist as it comes (no capmerge), on a private copy of the .mag
file mkdir $D/old
file copy -force $B/$cell.mag $D/old/$cell.mag
spit $D/old/old.tcl [string map [list @DIR@ $D/old @CELL@ $cell] {
foreach d [lsort [glob -nocomplain -type d $::REPO/build/cells/*]] { addpath $d }
cd @DIR@
load @DIR@/@CELL@ -dereference
select top cell
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice short voltage
ext2spice -o @DIR@/old.spice
if {![file isfile @DIR@/old.spice]} { error "nothing written" }
puts "OLD_DONE"
}]
lassign [magic $D/old/old.tcl] rc log
if {$rc || ![regexp -line {^OLD_DONE} $log]} { puts $log; terr "the old-recipe extraction did not complete" }
dict set cases old_recipe [list fail [regsub -all { \*\*FLOATING} [slurp $D/old/old.spice] {}]]

set fails {}
dict for {name cw} $cases {
    lassign $cw want text
    spit $D/$name.spice $text
    if {[catch {pc::compare $ref $D/$name.spice $tol} res]} { terr "$name: $res" }
    lassign $res rows bad
    set devN ""
    foreach r $rows { if {[lindex $r 0] eq $N && [lindex $r 3] ne ""} { set devN [format %+.2f%% [expr {100*[lindex $r 3]}]] } }
    # one net changed: N must be named and no net but N (and, for nosub, the substrate net whose
    # total loses the same capacitors) may fail; the rest of the nets pass
    set allowed [expr {$name in {plus_out minus_out} ? [list $N] : ($name eq "nosub" ? [list $N $subnet] : "*")}]
    set stray [expr {$allowed eq "*" ? {} : [lmap b $bad { expr {$b in $allowed ? [continue] : $b} }]}]
    set caught [expr {$N in $bad && ![llength $stray]}]
    set verdict [expr {$want eq "fail" ? ($caught ? "caught" : "MISSED") : ([llength $bad] ? "FALSE ALARM" : "passes")}]
    puts [format "  %-11s want %-4s  %s: %s off %s" $name $want $verdict $N $devN][expr {[llength $bad] ? "  (nets off: [join $bad {, }])" : ""}]
    figure damage_pex_$name [expr {$verdict in {caught passes}}] bool "= 1"
    if {$verdict ni {caught passes}} { lappend fails "$name: $verdict" }
}
# ---- the gate's verdict over cells (pc::judge) on the gate's own outputs with one cell's net
# changed (no new extraction when build/pexcheck/results.tcl is newer than the netlists) ----------
set rf $::REPO/build/pexcheck/results.tcl
set G [gate_outputs 03_pex $rf [concat {*}[lmap c $::CELLS {list $::REPO/build/cells/$c/$c.pex.spice $::REPO/build/cells/$c/$c.mag}]] {
    set G [dict create]
    foreach c $::CELLS {
        lassign [magic $::REPO/scripts/cap_only.tcl $::REPO/build/cells/$c/$c.mag $D/gate_$c] rc log
        if {$rc || ![regexp -line "^CAP_ONLY_DONE $c " $log]} { puts $log; terr "C-only extraction of $c did not complete" }
        dict set G $c [dict create ref [pc::totals $D/gate_$c/$c.cref.spice] dut [pc::totals $::REPO/build/cells/$c/$c.pex.spice]]
    }
    set G
}]
proc J {data} { pc::judge $data $::CELLS [spec::get pex_cap_tol_rel] }
judge_case gate_outputs J $G PASS
foreach c $::CELLS {
    # the net with the largest total C of that cell, set just past / just inside the tolerance
    set Rc [dict get $G $c ref]
    set n ""; set best 0
    dict for {k v} $Rc { if {$v > $best} { set n $k; set best $v } }
    foreach {side sg} {up 1 down -1} {
        foreach {tag d want} [list past [expr {$tol + 0.001}] FAIL inside [expr {$tol - 0.001}] PASS] {
            set d2 $G; dict set d2 $c dut $n [expr {$best * (1 + $sg*$d)}]
            judge_case cell_${c}_${side}_$tag J $d2 $want "pex: cell $c: net $n: *"
        }
    }
    set d2 $G; dict unset d2 $c dut $n
    judge_case cell_${c}_net_gone J $d2 FAIL "pex: cell $c: net $n on one side only*"
}
# real damage in one cell: ret_msff's simulation netlist replaced by this test's plus_out copy
set d2 $G; dict set d2 $cell dut [pc::totals $D/plus_out.spice]
judge_case cell_${cell}_as_plus_out J $d2 FAIL "pex: cell $cell: net $N: *"
set d2 $G; dict unset d2 [lindex $::CELLS end]
judge_case cell_missing J $d2 FAIL "cells: *"
foreach f $::T_FAILS { lappend fails $f }

if {[llength $fails]} { puts "FAIL: [join $fails {; }]"; exit 1 }
file delete -force $D
puts PASS
