# Gate 02 (DRC): what the gate measures (drcj::collect) and its verdict (drcj::judge), apart, so that
# tests/02_drc.tcl and tests/12_damage_drc.tcl call the same judge: the gate on its own outputs, the
# damage test on copies of them with one value changed (one array, tool or cell alone).
# Sourced after tests/views_lib.tcl (magic, run, tagged, figure, check; ::CELLS).
# refuse any kit but the spec's first, as every script (gate 01_kit runs each with PDK=nokit)
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
namespace eval drcj {}

# The arrays the gate judges: ctx_<cell> for every cell (spec cells_views), arr_abut, and
# arr_abut_<canary> for each canary of spec canary_cells among them.
proc drcj::canaries {} { lmap c [spec::get canary_cells] { expr {$c in $::CELLS ? $c : [continue]} } }
proc drcj::arrays {} {
    set a [lmap c $::CELLS { string cat ctx_ $c }]
    lappend a arr_abut
    foreach c [drcj::canaries] { lappend a arr_abut_$c }
    return $a
}
# uses of CELL in a Magic array: list of "a e" orientation pairs, and the count of USES of OTHER
proc drcj::uses {mag cell other} {
    set f [open $mag]; set t [read $f]; close $f
    set ori {}; set n 0
    foreach {- c tr} [regexp -all -inline {use (\S+)\s+\S+[^\n]*\n(?:timestamp[^\n]*\n)?transform ([^\n]*)} $t] {
        if {$c eq $cell} { lappend ori "[lindex $tr 0] [lindex $tr 4]" }
        if {$c eq $other} { incr n }
    }
    return [list $ori $n]
}

# Run the gate's tools on build/arrays (after `make arrays`) and return the data the judge reads:
#   arrays  A -> {magic N magic_rc RC klayout N klayout_rc RC inst N uses N}
#           (magic / klayout "" when the tool gave no count line; inst "" when the GDS log has none)
#   nwell   cell -> bottom edge of its nwell (um), "" when the cell has no nwell
#   orient  A -> {cell C kinds {orientations} core N}: arr_abut (C ret_msff) and arr_abut_<canary>
proc drcj::collect {} {
    set AD $::REPO/build/arrays
    set arrays [dict create]
    foreach a [drcj::arrays] {
        set mag $AD/$a.mag; set gds $AD/$a.gds
        lassign [magic $::REPO/scripts/drc_magic.tcl $mag $AD/$a.drc_magic.txt] mrc out
        set n [tagged $out DRC_MAGIC $a]
        if {$n ne "" && $n != 0} { puts [join [lsearch -all -inline -regexp [split $out \n] {^  }] \n] }
        set f [open $mag]; set nuse [regexp -all -line {^use } [read $f]]; close $f
        set ni ""
        if {[file isfile $AD/$a.gds.log]} { set f [open $AD/$a.gds.log]; set ni [tagged [read $f] ARRAY_GDS $a]; close $f }
        lassign [run $::REPO/scripts/drc_klayout.sh $gds] krc kout
        set k [tagged $kout DRC_KLAYOUT $a]
        if {$k eq "" || $k != 0 || $krc} { puts $kout }
        dict set arrays $a [dict create magic $n magic_rc $mrc klayout $k klayout_rc $krc inst $ni uses $nuse]
    }
    set nwell [dict create]
    foreach c $::CELLS {
        set f [open $::REPO/build/cells/$c/$c.mag]; set t [read $f]; close $f
        set a 1; set b 1; regexp {magscale (\d+) (\d+)} $t -> a b
        set u [expr {0.01 * $a / $b}]
        if {![regexp {<< nwell >>\n((?:rect[^\n]*\n)+)} $t -> rs]} { dict set nwell $c ""; continue }
        set m 1e9
        foreach {- x0 y0 x1 y1} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $rs] { set m [expr {min($m, $y0)}] }
        dict set nwell $c [format %.3f [expr {$m * $u}]]
    }
    set orient [dict create]
    lassign [drcj::uses $AD/arr_abut.mag ret_msff ""] ori -
    dict set orient arr_abut [dict create cell ret_msff kinds [lsort -unique $ori] nuse [llength $ori] core ""]
    foreach cn [drcj::canaries] {
        lassign [drcj::uses $AD/arr_abut_$cn.mag $cn [spec::get canary_core]] ori ncore
        dict set orient arr_abut_$cn [dict create cell $cn kinds [lsort -unique $ori] nuse [llength $ori] core $ncore]
    }
    return [dict create arrays $arrays nwell $nwell orient $orient]
}

# THE verdict of gate 02 on a drcj::collect dict. Returns {ok why checks figures}; one reason per
# failed term, naming the array or cell:
#   arrays: the arrays judged are exactly drcj::arrays
#   magic: array A: ...      Magic drc(full) ran on A (its count line) and found 0 errors (exit 0)
#   klayout: array A: ...    the kit's KLayout deck ran on A.gds and found 0 items (exit 0)
#   assembly: array A: ...   A.gds is the KLayout assembly of the cell GDS: one instance per use
#   nwell: cell C: ...       every cell has an nwell and its bottom edge is where the other cells' is
#   orient: array A: ...     arr_abut holds the flip-flop in >= 4 orientations (N FN FS S);
#                            arr_abut_<canary> the canary in >= 4 and the core beside it (>= 1)
proc drcj::judge {data} {
    set checks {}; set why {}; set figs {}
    set T {{cond msg reason} { upvar checks checks why why; lappend checks [list $cond $msg]; if {!$cond} { lappend why $reason }; return $cond }}
    set want [drcj::arrays]
    set have [dict keys [dict get $data arrays]]
    apply $T [expr {[lsort $have] eq [lsort $want]}] "the arrays judged are {$want}" "arrays: judged {$have}, not {$want}"
    foreach a $want {
        if {![dict exists $data arrays $a]} continue
        set A [dict get $data arrays $a]
        set n [dict get $A magic]
        lappend figs [list drc_magic_$a [expr {$n eq "" ? "none" : $n}] errors "= 0"]
        if {$n eq ""} {
            apply $T 0 "Magic DRC of $a ran" "magic: array $a: Magic DRC did not run (no DRC_MAGIC line, exit [dict get $A magic_rc])"
        } else {
            apply $T [expr {$n == 0 && [dict get $A magic_rc] == 0}] "Magic DRC $a = $n" "magic: array $a: $n errors (exit [dict get $A magic_rc])"
        }
        set ni [dict get $A inst]; set nu [dict get $A uses]
        lappend figs [list array_gds_instances_$a [expr {$ni eq "" ? "none" : $ni}] instances "= $nu (uses in $a.mag, assembled from cell GDS)"]
        apply $T [expr {$ni ne "" && $ni == $nu}] "$a.gds is the KLayout assembly of the cell GDS ($ni instances, $nu uses)" \
            "assembly: array $a: [expr {$ni eq "" ? "none" : $ni}] instances in $a.gds, $nu uses in $a.mag"
        set k [dict get $A klayout]
        lappend figs [list drc_klayout_$a [expr {$k eq "" ? "none" : $k}] errors "= 0"]
        if {$k eq ""} {
            apply $T 0 "KLayout DRC of $a ran" "klayout: array $a: KLayout DRC did not run (no DRC_KLAYOUT line, exit [dict get $A klayout_rc])"
        } else {
            apply $T [expr {$k == 0 && [dict get $A klayout_rc] == 0}] "KLayout DRC $a = $k" "klayout: array $a: $k items (exit [dict get $A klayout_rc])"
        }
    }
    # nwell bottom edges: the value most cells share is the row's; a cell elsewhere is named
    set nw [dict get $data nwell]
    set cnt [dict create]
    dict for {c y} $nw { if {$y ne ""} { dict incr cnt $y } }
    set row ""; set best 0
    dict for {y n} $cnt { if {$n > $best} { set row $y; set best $n } }
    foreach c $::CELLS {
        set y ""; if {[dict exists $nw $c]} { set y [dict get $nw $c] }
        lappend figs [list nwell_ylo_$c [expr {$y eq "" ? "none" : $y}] um "same in all cells"]
        if {$y eq ""} { apply $T 0 "$c has an nwell" "nwell: cell $c: no nwell"; continue }
        apply $T [expr {abs($y - $row) < 1e-6 && $best * 2 > [dict size $nw]}] "$c: nwell bottom edge $y um, the row's" \
            "nwell: cell $c: bottom edge $y um, the other cells' at $row um"
    }
    dict for {a O} [dict get $data orient] {
        set nk [llength [dict get $O kinds]]
        set cl [dict get $O cell]
        if {[dict get $O core] eq ""} {
            lappend figs [list ${a}_ff_orientations $nk kinds ">= 4 (N FN FS S)"]
            apply $T [expr {$nk >= 4}] "$a holds $cl in $nk orientations" "orient: array $a: $cl in orientations {[dict get $O kinds]} only"
        } else {
            set nc [dict get $O core]
            lappend figs [list ${a}_orientations $nk kinds ">= 4 (N FN FS S; [dict get $O nuse] uses, $nc of the core beside them)"]
            apply $T [expr {$nk >= 4 && $nc >= 1}] "$a holds $cl in $nk orientations, $nc of the core beside" \
                "orient: array $a: $cl in orientations {[dict get $O kinds]}, $nc of the core beside it"
        }
    }
    return [dict create ok [expr {![llength $why]}] why $why checks $checks figures $figs]
}

# Print a verdict through figure/check (tests/testlib.tcl).
proc drcj::report {j} {
    foreach f [dict get $j figures] { figure {*}$f }
    foreach c [dict get $j checks] { check {*}$c }
}
