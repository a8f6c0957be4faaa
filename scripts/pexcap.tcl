# Per-net capacitance of a Magic netlist, and the comparison of gate 03_pex (sourced; plain Tcl).
# A net's total C is the sum of every capacitor with one end on it (ground and coupling alike; a
# capacitor with both ends on one net adds nothing). Sub-nodes of a net that Magic's extresist
# split carry its names with a suffix (N.t3, N.n12, for net N or N#): they are folded back onto N,
# so a C-only netlist and an R+C netlist of one layout name the same nets.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
namespace eval pc {}
proc pc::net {node} { return [string trimright [regsub {\.[nt][0-9]+$} $node {}] #] }
proc pc::val {v file} {
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18]
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnua]?)$} $v -> x u] && [string is double -strict $x]} {
        set x [expr {double($x)}]
        if {$u ne ""} { set x [expr {$x * [dict get $m [string tolower $u]]}] }
        return [expr {$x * 1e15}]
    }
    error "pexcap: $file: capacitor value '$v' not understood"
}
# dict net -> total C in fF; fails on a netlist without capacitors
proc pc::totals {file} {
    set f [open $file]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt { } txt
    set T [dict create]; set n 0
    foreach line [split $txt \n] {
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set c [pc::val $v $file]; incr n
        set a [pc::net $a]; set b [pc::net $b]
        if {$a eq $b} continue
        foreach z [list $a $b] { dict set T $z [expr {([dict exists $T $z] ? [dict get $T $z] : 0.0) + $c}] }
    }
    if {!$n} { error "pexcap: $file has no capacitors" }
    return $T
}
# compare netlist dut with the C-only reference ref; returns {rows bad}: one row per net
# {net ref dut rel ok}, bad = the nets outside tol (relative) or present on one side only
proc pc::compare {ref dut tol} { pc::compare_totals [pc::totals $ref] [pc::totals $dut] $tol }
# the same on two dicts net -> total C (fF)
proc pc::compare_totals {R D tol} {
    set rows {}; set bad {}
    foreach n [lsort [lsort -unique [concat [dict keys $R] [dict keys $D]]]] {
        set r [expr {[dict exists $R $n] ? [dict get $R $n] : ""}]
        set d [expr {[dict exists $D $n] ? [dict get $D $n] : ""}]
        if {$r eq "" || $d eq "" || $r <= 0} {
            lappend rows [list $n $r $d "" 0]; lappend bad $n; continue
        }
        set rel [expr {$d / $r - 1.0}]
        set ok [expr {abs($rel) <= $tol}]
        lappend rows [list $n $r $d $rel $ok]
        if {!$ok} { lappend bad $n }
    }
    return [list $rows $bad]
}
# THE verdict of gate 03_pex over cells (tests/03_pex.tcl; tests/12_damage_pex.tcl feeds it the
# gate's outputs with one cell's net changed): data = cell -> {ref TOTALS dut TOTALS} (pc::totals of
# the C-only extraction and of the simulation netlist), cells = the cells that must be there.
# Returns {ok why checks figures rows}; one reason per net off, naming cell and net:
#   "cells: ..."  the cells judged are exactly CELLS
#   "pex: cell C: net N: pex D fF vs C-only R fF: +x.xx %, outside T %"   or "... on one side only"
proc pc::judge {data cells tol} {
    set checks {}; set why {}; set figs {}; set allrows [dict create]
    set have [dict keys $data]
    lappend checks [list [expr {[lsort $have] eq [lsort $cells]}] "the cells judged are {$cells}"]
    if {[lsort $have] ne [lsort $cells]} { lappend why "cells: judged {$have}, not {$cells}" }
    foreach c $cells {
        if {![dict exists $data $c]} continue
        lassign [pc::compare_totals [dict get $data $c ref] [dict get $data $c dut] $tol] rows bad
        dict set allrows $c $rows
        set worst 0.0
        foreach r $rows {
            lassign $r n ref dut rel ok
            if {$rel ne ""} { set worst [expr {max($worst, abs($rel))}] }
            if {$ok} continue
            if {$rel eq ""} {
                lappend why [format "pex: cell %s: net %s on one side only (C-only %s, pex %s)" $c $n [expr {$ref eq "" ? "-" : [format "%.4f fF" $ref]}] [expr {$dut eq "" ? "-" : [format "%.4f fF" $dut]}]]
            } else {
                lappend why [format "pex: cell %s: net %s: pex %.4f fF vs C-only %.4f fF: %+.2f %%, outside %g %%" $c $n $dut $ref [expr {100*$rel}] [expr {100*$tol}]]
            }
        }
        lappend figs [list pex_cap_worst_dev_$c [format %.3f [expr {100*$worst}]] % "<= [expr {100*$tol}] % on every net"]
        lappend figs [list pex_cap_nets_$c [llength $rows] count]
        lappend checks [list [expr {[llength $bad] == 0}] "$c: every net's total C within [expr {100*$tol}] % of the C-only extraction[expr {[llength $bad] ? " (off: [join $bad {, }])" : ""}]"]
    }
    return [dict create ok [expr {![llength $why]}] why $why checks $checks figures $figs rows $allrows]
}
