# capmerge: a simulation netlist with the R network of Magic's extresist and the capacitance of a
# C-only extraction of the same layout. Sourced by scripts/ext.tcl (plain Tcl, runs in Magic).
#
# Why: Magic 8.3.629's extresist reads a net's coupling capacitors from the .ext but not its
# substrate capacitance (the `node` line), and `ext2spice extresist on` then writes each split net
# with its couplings turned into capacitors to ground and its substrate capacitance gone. Seen on
# ret_msff: the master storage net 1.47 fF against 2.30 fF C-only, internal nets 11-36 % low, pins
# 13-35 % high (a pin-to-pin coupling lands on both ends as ground capacitance).
# What: every capacitor of the C-only netlist is kept, ground and coupling alike, and each net's
# total C lands on the sub-nodes extresist split it into, in proportion to the weights extresist
# itself gave them (its `rnode` capacitances, which follow the layout's area). A coupling stays one
# capacitor (between the sub-node on each side that is furthest below its share), so the matrix
# keeps the sparsity of Magic's own netlist: spreading every coupling over all sub-node pairs made
# a CK->Q transient 11 x slower (matrix factoring 1.1 -> 37 s, same time points). The capacitor to
# the substrate net is then split to fill each sub-node up to its share. Each net's total C equals
# the C-only extraction's exactly (gate 03_pex checks this against an extraction of its own).
source [file join [file dirname [file normalize [info script]]] kitcheck.tcl]
namespace eval cm {}
proc cm::lines {file} {
    set f [open $file]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt { } txt
    return [split $txt \n]
}
# a spice capacitor value in fF
proc cm::ff {v} {
    if {[regexp -nocase {^([-+0-9.eE]+)f$} $v -> x]} { return [expr {double($x)}] }
    if {[regexp -nocase {^([-+0-9.eE]+)p$} $v -> x]} { return [expr {1000.0*$x}] }
    if {[string is double -strict $v]} { return [expr {$v*1e15}] }
    error "capmerge: capacitor value '$v' not understood"
}
# sub-nodes {{node w} ...} of a C-only net in the R+C netlist, weights summing to 1
proc cm::dist {net} {
    variable sub; variable nodes
    if {[dict exists $sub $net]} {
        set L [lsort -index 0 [dict get $sub $net]]
        set W 0.0
        foreach e $L {
            if {![dict exists $nodes [lindex $e 0]]} { error "capmerge: sub-node [lindex $e 0] of $net is not in the R+C netlist" }
            set W [expr {$W + [lindex $e 1]}]
        }
        if {$W <= 0} {
            # no weights (a supply that extresist gave no C): the whole net on its port node
            if {[dict exists $nodes $net]} { return [list [list $net 1.0]] }
            return [list [list [lindex $L 0 0] 1.0]]
        }
        set out {}
        foreach e $L { if {[lindex $e 1] > 0} { lappend out [list [lindex $e 0] [expr {[lindex $e 1] / $W}]] } }
        return $out
    }
    if {![dict exists $nodes $net]} { error "capmerge: net $net of the C-only extraction is not in the R+C netlist" }
    return [list [list $net 1.0]]
}
# the sub-node of a net furthest below its share (ties: name order, one answer every run); reads
# the caller's D (sub-node weights), share and have
proc cm::pick {net} {
    upvar 1 D D share share have have
    set best ""; set bd 0
    foreach e [dict get $D $net] {
        set n [lindex $e 0]
        set d [expr {[dict get $share $n] - [dict get $have $n]}]
        if {$best eq "" || $d > $bd} { set best $n; set bd $d }
    }
    return $best
}
# rcfile: Magic's R+C netlist (ext2spice extresist on), rewritten in place with every capacitor
# replaced; capfile: C-only netlist of the same layout; resext: the .res.ext extresist wrote;
# substrate: the substrate net's name (the .ext `substrate` line).
proc cm::merge {rcfile capfile resext substrate} {
    variable sub [dict create]; variable nodes [dict create]
    set res [cm::lines $resext]
    set killed {}
    foreach line $res { if {[regexp {^killnode\s+"([^"]+)"} $line -> n]} { lappend killed $n } }
    foreach line $res {
        if {[regexp {^rnode\s+"([^"]+)"\s+\S+\s+(\S+)} $line -> r w]} {
            if {![string is double -strict $w]} { error "capmerge: $resext: rnode $r weight '$w'" }
            # extresist's weights wander in their 6th digit from run to run (144.113 vs 144.114):
            # 3 digits make the netlist the same text on every run (the weights only share a net's
            # C among its sub-nodes; the net's total stays exact)
            set w [format %.3g $w]
            set base [regsub {\.[nt][0-9]+$} $r {}]
            if {"$base#" in $killed} { set base "$base#" }
            dict lappend sub $base [list $r $w]
        }
    }
    set body {}
    foreach line [cm::lines $rcfile] {
        if {[regexp {^[Cc]} $line]} continue
        lappend body $line
        if {[regexp {^[RrXx]\S*\s+(.*)$} $line -> rest]} {
            foreach t $rest { if {[string first = $t] < 0} { dict set nodes $t 1 } }
        } elseif {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> rest]} {
            foreach t $rest { dict set nodes $t 1 }
        } elseif {[regexp {^[Vv]\S*\s+(\S+)\s+(\S+)} $line -> a b]} { dict set nodes $a 1; dict set nodes $b 1 }
    }
    # the C-only capacitors; each net's total
    set clist {}
    set tot [dict create]
    foreach line [cm::lines $capfile] {
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set c [cm::ff $v]
        # Magic writes a coupling's two nets in either order from run to run: name them in sorted
        # order, so that the merged netlist (and the Liberty's netlist key) is byte-reproducible
        if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
        lappend clist [list $a $b $c]
        foreach z [list $a $b] { dict set tot $z [expr {([dict exists $tot $z] ? [dict get $tot $z] : 0.0) + $c}] }
    }
    if {![llength $clist]} { error "capmerge: $capfile has no capacitors" }
    if {![dict exists $tot $substrate]} { error "capmerge: substrate net '$substrate' has no capacitor in $capfile" }
    # each sub-node's share of its net's total, and what it has so far
    set share [dict create]; set have [dict create]; set D [dict create]
    dict for {net t} $tot {
        dict set D $net [cm::dist $net]
        foreach e [dict get $D $net] {
            dict set share [lindex $e 0] [expr {$t * [lindex $e 1]}]
            dict set have [lindex $e 0] 0.0
        }
    }
    set caps {}
    # couplings first, largest first, each whole
    set sublist {}
    foreach e [lsort -real -decreasing -index 2 [lsort -index 1 [lsort -index 0 $clist]]] {
        lassign $e a b c
        if {$a eq $substrate || $b eq $substrate} { lappend sublist $e; continue }
        set x [cm::pick $a]; set y [cm::pick $b]
        dict set have $x [expr {[dict get $have $x] + $c}]
        dict set have $y [expr {[dict get $have $y] + $c}]
        lappend caps [format "C %s %s %.6gf" $x $y $c]
    }
    # then each net's substrate capacitor, split to fill its sub-nodes up to their shares
    foreach e $sublist {
        lassign $e a b c
        set net [expr {$a eq $substrate ? $b : $a}]
        set s [cm::pick $substrate]
        set gap {}; set G 0.0
        foreach d [dict get $D $net] {
            set n [lindex $d 0]
            set g [expr {max(0.0, [dict get $share $n] - [dict get $have $n])}]
            if {$g > 0} { lappend gap [list $n $g]; set G [expr {$G + $g}] }
        }
        if {$G <= 0} { set gap [list [list [cm::pick $net] 1.0]]; set G 1.0 }
        foreach d $gap {
            lassign $d n g
            set q [expr {$c * $g / $G}]
            dict set have $n [expr {[dict get $have $n] + $q}]
            lappend caps [format "C %s %s %.6gf" $n $s $q]
        }
        dict set have $s [expr {[dict get $have $s] + $c}]
    }
    set out {}
    set done 0
    foreach line $body {
        if {[regexp -nocase {^\s*\.ends} $line] && !$done} { lappend out {*}$caps; set done 1 }
        lappend out $line
    }
    if {!$done} { error "capmerge: $rcfile has no .ends" }
    set f [open $rcfile w]; puts -nonewline $f [join $out \n]; close $f
    return [llength $caps]
}
