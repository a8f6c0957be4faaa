# Reader of a flat Magic .mag (a standard cell) as plain Tcl, for the checks that reason about the
# drawn shapes without Magic (scripts/lefcheck.tcl, tests/12_damage_lvs.tcl).
#   mf::read FILE -> dict: unit (um per .mag unit, from magscale), hier (1 if it has `use`),
#                    rects {{type x0 y0 x1 y1} ...}, labels {{layer x0 y0 x1 y1 text} ...}
#   mf::touch P Q, mf::overlap P Q: P, Q = {anything x0 y0 x1 y1}; touching shapes share an edge
#                    segment or overlap (abutting shapes are connected), overlap needs area.
# mf::read refuses a file that fails the .mag grammar check (tools/maglint.tcl), naming FILE:LINE.
source [file join [file dirname [file normalize [info script]]] kitcheck.tcl]
source [file join [file dirname [file normalize [info script]]] maglint.tcl]
namespace eval mf { namespace export touch overlap }
proc mf::read {file} {
    set P [ml::problems $file]
    if {[llength $P]} { error "mf::read: [llength $P] grammar problem(s); first: [lindex $P 0]" }
    set f [open $file]; set t [::read $f]; close $f
    set a 1; set b 1; regexp {magscale (\d+) (\d+)} $t -> a b
    set sec ""; set rects {}; set labels {}
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} { continue }
        if {$sec eq "labels" && [regexp {^[rf]label (\S+) (.*)$} $line -> ly rest]} {
            set toks $rest
            if {[lindex $toks 0] eq "s"} { set toks [lrange $toks 1 end] }
            lassign $toks x0 y0 x1 y1
            lappend labels [list $ly $x0 $y0 $x1 $y1 [lindex $toks end]]
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list $sec $x0 $y0 $x1 $y1]
        }
    }
    return [dict create unit [expr {0.01 * $a / $b}] hier [regexp {\nuse } $t] rects $rects labels $labels]
}
proc mf::touch {p q} {
    lassign $p - ax0 ay0 ax1 ay1; lassign $q - bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1 &&
          (($ax0 < $bx1 && $bx0 < $ax1) || ($ay0 < $by1 && $by0 < $ay1))}
}
proc mf::overlap {p q} {
    lassign $p - ax0 ay0 ax1 ay1; lassign $q - bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}
