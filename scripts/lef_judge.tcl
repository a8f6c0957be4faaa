# Gate 06 LEF consistency: what the gate measures (lefj::collect) and its verdict (lefj::judge),
# apart, so that tests/06_consistency_lef.tcl and tests/12_damage_lef.tcl call the same judge: the
# gate on its own outputs, the damage test on copies of them with one cell's value changed.
# Sourced after tests/views_lib.tcl (run, figure, check; ::CELLS).
# refuse any kit but the spec's first, as every script (gate 01_kit runs each with PDK=nokit)
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
namespace eval lefj {}
proc lefj::slurp {f} { set h [open $f]; fconfigure $h -translation binary; set t [read $h]; close $h; return $t }
# lefcheck (scripts/lefcheck.tcl) of one LEF against the cell's layout: {rc N out TEXT}
proc lefj::lefcheck {lef mag} {
    lassign [run tclsh $::REPO/scripts/lefcheck.tcl $lef $mag] rc out
    set n ""; regexp -line {^LEFCHECK \S+ = (\d+)$} $out -> n
    return [dict create rc $rc n $n out $out]
}

# The gate's outputs (after `make lef` and the cells' .mag targets): cell -> dict
#   lef_built TEXT  lef_comm TEXT (key absent: no committed LEF)  check_built / check_comm: the
#   lefcheck dict of each LEF (check_comm absent without a committed LEF)  mag_built TEXT
#   mag_comm TEXT (absent: no committed .mag)
proc lefj::collect {} {
    set d [dict create]
    foreach c $::CELLS {
        set B $::REPO/build/cells/$c; set C $::REPO/cells/$c
        set e [dict create lef_built [lefj::slurp $B/$c.lef] check_built [lefj::lefcheck $B/$c.lef $B/$c.mag] mag_built [lefj::slurp $B/$c.mag]]
        if {[file isfile $C/$c.lef]} { dict set e lef_comm [lefj::slurp $C/$c.lef]; dict set e check_comm [lefj::lefcheck $C/$c.lef $B/$c.mag] }
        if {[file isfile $C/$c.mag]} { dict set e mag_comm [lefj::slurp $C/$c.mag] }
        dict set d $c $e
    }
    return $d
}
# first line where two texts differ (1-based), "" when equal
proc lefj::firstdiff {a b} {
    if {$a eq $b} { return "" }
    set la [split $a \n]; set lb [split $b \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} { if {[lindex $la $i] ne [lindex $lb $i]} { return [expr {$i + 1}] } }
    return [expr {$i + 1}]
}

# THE verdict of gate 06 (LEF) on a lefj::collect dict: {ok why checks figures}; one reason per
# failed term, naming the cell:
#   cells: the cells judged are exactly spec cells_views
#   lef: cell C: ...   cells/C/C.lef exists and equals the regenerated LEF byte for byte
#   pins: cell C: ...  lefcheck passes (exit 0, 0 bad rects) on the regenerated and the committed LEF
#   mag: cell C: ...   cells/C/C.mag exists and equals its generator's output byte for byte
proc lefj::judge {data} {
    set checks {}; set why {}; set figs {}
    set T {{cond msg reason} { upvar checks checks why why; lappend checks [list $cond $msg]; if {!$cond} { lappend why $reason }; return $cond }}
    set have [dict keys $data]
    apply $T [expr {[lsort $have] eq [lsort $::CELLS]}] "the cells judged are {$::CELLS}" "cells: judged {$have}, not {$::CELLS}"
    foreach c $::CELLS {
        if {![dict exists $data $c]} continue
        set e [dict get $data $c]
        if {![dict exists $e lef_comm]} {
            lappend figs [list lef_committed_equal_$c 0 bool "= 1"]
            apply $T 0 "committed cells/$c/$c.lef exists" "lef: cell $c: no committed cells/$c/$c.lef (make lef_commit)"
        } else {
            set l [lefj::firstdiff [dict get $e lef_built] [dict get $e lef_comm]]
            lappend figs [list lef_committed_equal_$c [expr {$l eq ""}] bool "= 1"]
            apply $T [expr {$l eq ""}] "cells/$c/$c.lef equals the regenerated LEF" \
                "lef: cell $c: cells/$c/$c.lef differs from the regenerated LEF at line $l (make lef_commit)"
        }
        foreach {k what} {check_built "regenerated build/cells" check_comm "committed cells"} {
            if {![dict exists $e $k]} continue
            set r [dict get $e $k]
            apply $T [expr {[dict get $r rc] == 0 && [dict get $r n] eq "0"}] "$c: pins of the $what/$c/$c.lef on their shapes" \
                "pins: cell $c: $what/$c/$c.lef: lefcheck exit [dict get $r rc], [expr {[dict get $r n] eq "" ? "no verdict" : "[dict get $r n] rects off their shapes"}]"
        }
        if {![dict exists $e mag_comm]} {
            lappend figs [list mag_committed_equal_$c 0 bool "= 1"]
            apply $T 0 "committed cells/$c/$c.mag exists" "mag: cell $c: no committed cells/$c/$c.mag (make mag_commit)"
        } else {
            set l [lefj::firstdiff [dict get $e mag_built] [dict get $e mag_comm]]
            lappend figs [list mag_committed_equal_$c [expr {$l eq ""}] bool "= 1"]
            apply $T [expr {$l eq ""}] "cells/$c/$c.mag equals its generator's output" \
                "mag: cell $c: cells/$c/$c.mag differs from its generator's output at line $l (make mag_commit)"
        }
    }
    return [dict create ok [expr {![llength $why]}] why $why checks $checks figures $figs]
}
proc lefj::report {j} {
    foreach f [dict get $j figures] { figure {*}$f }
    foreach c [dict get $j checks] { check {*}$c }
}
