#!/usr/bin/env tclsh
# LEF pins against the layout: tclsh scripts/lefcheck.tcl CELL.lef CELL.mag
# For every PIN of the LEF macro, every RECT on layer L must lie inside the layout's L geometry
# (nothing left over after subtracting the drawn shapes), and the shapes it lies on must be the
# pin's own net: their connected group (li1, met1, met2, wells and taps, joined through contacts)
# must carry the pin's label and no other pin's label. Prints one FIGURE line per cell and
# "LEFCHECK <cell> = N" (bad rects); exits 1 if N > 0 or if the LEF has no pin rect at all.
# Reads a flat .mag (a standard cell); contact types count on both layers they join.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
lassign $argv lef mag
if {$lef eq "" || $mag eq ""} { puts stderr "usage: lefcheck.tcl CELL.lef CELL.mag"; exit 2 }
foreach f [list $lef $mag] { if {![file isfile $f]} { puts "LEFCHECK: missing $f"; exit 1 } }
set cell [file rootname [file tail $mag]]

# mag type -> conducting layers it belongs to
array set TL {
    locali li1  viali {li1 met1}  polycont li1  ndiffc li1  pdiffc li1  nsubdiffcont {li1 ntap}
    psubdiffcont {li1 ptap}  metal1 met1  via1 {met1 met2}  m2contact {met1 met2}  metal2 met2
    via2 {met2 met3}  metal3 met3  nwell nwell  pwell pwell  nsubdiff ntap  psubdiff ptap
}
# well/tap joins: ntap inside nwell, ptap inside pwell
set JOIN {{ntap nwell} {ptap pwell}}

source [file join $::REPO tools magflat.tcl]
namespace import mf::touch mf::overlap
set M [mf::read $mag]
if {[dict get $M hier]} { puts "LEFCHECK: $mag is hierarchical"; exit 1 }
set unit [dict get $M unit]
set LAB [dict get $M labels]
set R {}
foreach r [dict get $M rects] {
    lassign $r sec x0 y0 x1 y1
    if {[info exists TL($sec)]} { foreach L $TL($sec) { lappend R [list $L $x0 $y0 $x1 $y1 $sec] } }
}
set N [llength $R]
# union-find over shapes
for {set i 0} {$i < $N} {incr i} { set up($i) $i }
proc find {i} { while {$::up($i) != $i} { set ::up($i) $::up($::up($i)); set i $::up($i) }; return $i }
proc join2 {i j} { set a [find $i]; set b [find $j]; if {$a != $b} { set ::up($a) $b } }
for {set i 0} {$i < $N} {incr i} {
    set p [lindex $R $i]
    for {set j [expr {$i + 1}]} {$j < $N} {incr j} {
        set q [lindex $R $j]
        set lp [lindex $p 0]; set lq [lindex $q 0]
        if {$lp eq $lq} {
            if {[touch $p $q]} { join2 $i $j }
        } elseif {[lrange $p 1 5] eq [lrange $q 1 5]} {
            join2 $i $j                     ;# one contact rect on its two layers
        } elseif {([list $lp $lq] in $JOIN || [list $lq $lp] in $JOIN) && [overlap $p $q]} {
            join2 $i $j
        }
    }
}
# labels -> groups
array set TLAB {locali li1 metal1 met1 metal2 met2 nwell nwell pwell pwell}
set labgroups {}
foreach l $LAB {
    lassign $l ly x0 y0 x1 y1 txt
    set L [expr {[info exists TLAB($ly)] ? $TLAB($ly) : $ly}]
    # a point label (x0==x1) on its shape: treat as a tiny box
    set lb [list $L $x0 $y0 [expr {max($x1, $x0 + 1)}] [expr {max($y1, $y0 + 1)}]]
    for {set i 0} {$i < $N} {incr i} {
        set p [lindex $R $i]
        if {[lindex $p 0] eq $L && [overlap $p $lb]} { lappend G([find $i]) $txt }
    }
}
# subtract rect list from a rect; returns what is left
proc subtract {rs b} {
    lassign $b bx0 by0 bx1 by1
    set out {}
    foreach r $rs {
        lassign $r x0 y0 x1 y1
        if {$bx0 >= $x1 || $bx1 <= $x0 || $by0 >= $y1 || $by1 <= $y0} { lappend out $r; continue }
        if {$y0 < $by0} { lappend out [list $x0 $y0 $x1 $by0] }
        if {$by1 < $y1} { lappend out [list $x0 $by1 $x1 $y1] }
        set ya [expr {max($y0, $by0)}]; set yb [expr {min($y1, $by1)}]
        if {$x0 < $bx0} { lappend out [list $x0 $ya $bx0 $yb] }
        if {$bx1 < $x1} { lappend out [list $bx1 $ya $x1 $yb] }
    }
    return $out
}
# LEF pins
set f [open $lef]; set lt [read $f]; close $f
set pin ""; set layer ""; set inport 0; set bad 0; set nrect 0; set pins {}
foreach line [split $lt \n] {
    set w [string trim $line]
    if {[regexp {^PIN (\S+)} $w -> pin]} { lappend pins $pin; continue }
    if {[regexp {^END (\S+)} $w -> e] && $e eq $pin} { set pin ""; continue }
    if {$pin eq ""} { continue }
    if {[regexp {^LAYER (\S+)} $w -> layer]} { continue }
    if {[regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $w -> x0 y0 x1 y1]} {
        incr nrect
        set r {}
        foreach v [list $x0 $y0 $x1 $y1] { lappend r [expr {round($v / $unit)}] }
        set left [list $r]
        set grp {}
        for {set i 0} {$i < $N} {incr i} {
            set p [lindex $R $i]
            if {[lindex $p 0] ne $layer} { continue }
            set left [subtract $left [lrange $p 1 4]]
            if {[overlap $p [concat $layer $r]]} { lappend grp [find $i] }
        }
        set why {}
        if {[llength $left] > 0} { lappend why "not on drawn $layer ([llength $left] pieces left, first [lindex $left 0])" }
        set names {}
        foreach g [lsort -unique $grp] { if {[info exists G($g)]} { lappend names {*}$G($g) } }
        set names [lsort -unique $names]
        if {$pin ni $names} { lappend why "shape is not on net $pin (labels there: $names)" }
        foreach n $names { if {$n ne $pin && $n in [regexp -all -inline {PIN (\S+)} $lt]} { lappend why "shape carries pin $n too" } }
        if {[llength $why]} { incr bad; puts "  $cell PIN $pin $layer RECT $x0 $y0 $x1 $y1: [join $why {; }]" }
    }
}
puts "FIGURE lef_pin_rects_bad_$cell = $bad count (limit 0; $nrect rects of [llength $pins] pins checked)"
if {$nrect == 0} { puts "LEFCHECK $cell = FAIL: no pin rects"; exit 1 }
puts "LEFCHECK $cell = $bad"
exit [expr {$bad > 0}]
