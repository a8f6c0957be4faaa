# Damage cases for gate 03 (LVS), on copies of the flip-flop layout in build/damage/lvs/run_<pid>/:
#   untouched    an unchanged copy                                       must PASS
#   swap         the D and CK labels (ports) swapped                     must FAIL on pin mismatch
#   nocontact    the only poly contact of an inner gate net (unlabelled li1) removed (contact
#                erased, poly and li1 kept): the gate loses its driver   must FAIL on net/device mismatch
#   nocontact_ck the only poly contact under pin B's (CK's) li1 removed: CK reaches no gate
#                                                                        must FAIL on pin mismatch
#   cut          an inner node's li1 cut (an unlabelled li1 net split into two parts that each
#                reach a contact)                                        must FAIL on net/device mismatch
# Each copy goes through scripts/ext.tcl and scripts/lvs.tcl, exactly as `make ext lvs`.
# A case is caught only for its reason, read from netgen's report (<cell>.lvs.txt) and lvs.tcl's verdict:
#   pin mismatch:        final result "Top level cell failed pin matching." and the top cell's pin
#                        table shows the damaged pins: rows "PA |PB **Mismatch**" and "PB |PA
#                        **Mismatch**" (swap), a row "PB |(no matching pin)" (nocontact_ck)
#   net/device mismatch: final result "Netlists do not match." and the report's net/device
#                        evidence: "(no matching net)", "(no matching instance)" or a "Number of
#                        nets|devices: ... **Mismatch**" line
# A tool error is a TEST ERROR, never "caught": an extraction that refuses, lvs.tcl without a
# verdict, netgen without a report or final result, or a netgen complaint about the netlists.
# Run: tclsh tests/12_damage_lvs.tcl [CELL MAG CDL PIN_A PIN_B]   (default ret_msff, D, CK)
source [file join [file dirname [info script]] views_lib.tcl]
lassign $argv cell mag cdl pa pb
if {$cell eq ""} {
    set cell ret_msff; set pa D; set pb CK
    make_targets $::REPO/build/cells/$cell/$cell.mag
    set mag $::REPO/build/cells/$cell/$cell.mag; set cdl $::REPO/cells/$cell/$cell.cdl
}
set mag [file normalize $mag]; set cdl [file normalize $cdl]
# own run folder (tests may run concurrently); removed again when the test passes
set D $::REPO/build/damage/lvs/run_[pid]
file delete -force $D; file mkdir $D
set f [open $mag]; set T [read $f]; close $f
source [file join $::REPO tools magflat.tcl]
namespace import mf::touch mf::overlap
set M [mf::read $mag]
if {[dict get $M hier]} { puts "FAIL: $mag is hierarchical (the damage finder reads flat cells)"; exit 1 }
set unit [dict get $M unit]

# ---- rects by type, labels (a point label gets a 1-unit box) ----
set rects [dict get $M rects]
set labels {}
foreach l [dict get $M labels] {
    lassign $l ly x0 y0 x1 y1 txt
    lappend labels [list $ly $x0 $y0 [expr {max($x1, $x0 + 1)}] [expr {max($y1, $y0 + 1)}] $txt]
}
set LICON {polycont ndiffc pdiffc nsubdiffcont psubdiffcont}
set POLY  {poly polycont nfet pfet pfethvt nfetlvt scnfet scpfet pfetlvt pfetmvt}
# components of a shape list (indices), skipping index $skip
proc comps {shapes {skip -1}} {
    set n [llength $shapes]; set seen {}; set out {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i == $skip || [dict exists $seen $i]} { continue }
        set todo [list $i]; dict set seen $i 1; set c {}
        while {[llength $todo]} {
            set k [lindex $todo end]; set todo [lrange $todo 0 end-1]; lappend c $k
            foreach j [dict get $::ADJ $k] {
                if {$j != $skip && ![dict exists $seen $j]} { dict set seen $j 1; lappend todo $j }
            }
        }
        lappend out $c
    }
    return $out
}
proc adjacency {shapes} {
    set n [llength $shapes]; set ::ADJ [dict create]
    for {set i 0} {$i < $n} {incr i} { dict set ::ADJ $i {} }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[touch [lindex $shapes $i] [lindex $shapes $j]]} { dict lappend ::ADJ $i $j; dict lappend ::ADJ $j $i }
        }
    }
}
proc um {v} { format %.3fum [expr {$v * $::unit}] }

# ---- 1. the only contact of a gate net: a polycont alone on its poly group ----
set poly {}
foreach r $rects { if {[lindex $r 0] in $POLY} { lappend poly $r } }
adjacency $poly
set cands {}
foreach c [comps $poly] {
    set pcs {}
    foreach k $c { if {[lindex $poly $k 0] eq "polycont"} { lappend pcs [lindex $poly $k] } }
    if {[llength $pcs] == 1} { lappend cands [lindex $pcs 0] }
}
# prefer the contact under pin B's li1 (CK): li1 group of the B label
set li {}
foreach r $rects { if {[lindex $r 0] in [concat locali viali $LICON]} { lappend li $r } }
adjacency $li
set pick ""
foreach c [comps $li] {
    set hasB 0
    foreach l $labels { if {[lindex $l end] eq $pb && [lindex $l 0] eq "locali"} {
        foreach k $c { if {[overlap [lindex $li $k] [lrange $l 0 4]]} { set hasB 1 } } } }
    if {!$hasB} { continue }
    foreach k $c { set r [lindex $li $k]; if {[lindex $r 0] eq "polycont" && $r in $cands} { set pick $r } }
}
# the inner net's contact: a candidate whose li1 group carries no label (lowest first)
set inner ""
foreach c [comps $li] {
    set lab 0
    foreach k $c { foreach l $labels { if {[lindex $l 0] eq "locali" && [overlap [lindex $li $k] [lrange $l 0 4]]} { set lab 1 } } }
    if {$lab} { continue }
    foreach k $c { set r [lindex $li $k]; if {[lindex $r 0] eq "polycont" && $r in $cands} { lappend inner $r } }
}
set inner [expr {[llength $inner] ? [lindex [lsort $inner] 0] : ""}]
# ---- 2. an inner li1 net cut: unlabelled li1 group, a locali strip whose removal splits it into
#         parts that each keep a licon ----
set cut ""
set nli [llength $li]
foreach c [comps $li] {
    if {$cut ne ""} { break }
    set lab 0; set hasmcon 0
    foreach k $c {
        set r [lindex $li $k]
        if {[lindex $r 0] eq "viali"} { set hasmcon 1 }
        foreach l $labels { if {[lindex $l 0] eq "locali" && [overlap $r [lrange $l 0 4]]} { set lab 1 } }
    }
    if {$lab || $hasmcon} { continue }
    foreach k [lsort -integer $c] {
        if {[lindex $li $k 0] ne "locali"} { continue }
        set parts 0
        foreach cc [comps $li $k] {
            if {[lsearch -exact $c [lindex $cc 0]] < 0} { continue }
            set hl 0; foreach m $cc { if {[lindex $li $m 0] in $LICON} { set hl 1 } }
            incr parts $hl
        }
        if {$parts >= 2} { set cut [lindex $li $k]; break }
    }
}
puts "damage: inner contact [expr {$inner eq "" ? "none" : $inner}]; $pb contact [expr {$pick eq "" ? "none" : $pick}]; cut [expr {$cut eq "" ? "none" : $cut}]"

# ---- write the copies ----
set cases {}
proc copy {name text} {
    file mkdir $::D/$name
    set f [open $::D/$name/$::cell.mag w]; puts -nonewline $f $text; close $f
    lappend ::cases $name
}
copy untouched $T
# swap: label texts pa <-> pb (the port records follow their labels)
set out {}
foreach line [split $T \n] {
    if {[regexp {^[rf]label } $line]} {
        set w [split $line " "]
        set t [lindex $w end]
        if {$t eq $pa} { set w [lreplace $w end end $pb] } elseif {$t eq $pb} { set w [lreplace $w end end $pa] }
        set line [join $w " "]
    }
    lappend out $line
}
copy swap [join $out \n]
set s ""
foreach {name con} [list nocontact $inner nocontact_ck $pick] {
    if {$con eq ""} { continue }
    copy $name $T
    lassign $con - x0 y0 x1 y1
    append s "load $D/$name/$cell\nbox [um $x0] [um $y0] [um $x1] [um $y1]\nerase polycont\npaint poly\npaint locali\nselect clear\nsave $D/$name/$cell\n"
}
if {$cut ne ""} {
    copy cut $T
    lassign $cut - x0 y0 x1 y1
    append s "load $D/cut/$cell\nbox [um $x0] [um $y0] [um $x1] [um $y1]\nerase locali\nselect clear\nsave $D/cut/$cell\n"
}
if {$s ne ""} {
    set f [open $D/make_damage.tcl w]; puts $f $s; close $f
    lassign [magic $D/make_damage.tcl] rc out
    if {$rc} { puts $out; puts "FAIL: could not damage the copies"; exit 1 }
}
set fails {}
if {$inner eq ""} { lappend fails "TEST ERROR: no inner gate net with a single poly contact found" }
if {$pick eq ""} { lappend fails "TEST ERROR: no single poly contact under $pb's li1 found" }
if {$cut eq ""} { lappend fails "TEST ERROR: no inner li1 net to cut found" }
# the reason each case must fail for
array set want {untouched pass swap pin nocontact net nocontact_ck pin cut net}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# netgen's evidence in the report: {kind evidence} with kind pin, net or "" (neither)
proc evidence {rpt case} {
    global pa pb
    set t [slurp $rpt]
    if {![regexp {Final result:\s*([^\n]*)} [string range $t [string last "Final result" $t] end] -> final]} { return [list "" "no final result"] }
    set final [string trim $final]
    # pin table of the top cell: the last "Subcircuit pins:" block
    set rows {}
    foreach line [split [string range $t [string last "Subcircuit pins:" $t] end] \n] {
        if {[regexp {^(.*?)\s*\|(.*?)\s*$} $line -> a b]} { lappend rows [list [string trim $a] [string trim $b]] }
    }
    if {$final eq "Top level cell failed pin matching."} {
        set need [expr {$case eq "swap" ? [list [list $pa "$pb **Mismatch**"] [list $pb "$pa **Mismatch**"]] : [list [list $pb "(no matching pin)"]]}]
        set got {}
        foreach r $need { if {$r in $rows} { lappend got "'[lindex $r 0] |[lindex $r 1]'" } }
        if {[llength $got] == [llength $need]} { return [list pin "final '$final'; pin table [join $got {, }]"] }
        return [list "" "final '$final' but the pin table lacks [join [lmap r $need { set _ "'[lindex $r 0] |[lindex $r 1]'" }] {, }]"]
    }
    if {$final eq "Netlists do not match."} {
        set ev {}
        foreach re {{\(no matching net\)} {\(no matching instance\)} {Number of (?:nets|devices): [^\n]*\*\*Mismatch\*\*}} {
            if {[regexp $re $t m]} { lappend ev "'[regsub -all {\s+} $m { }]'" }
        }
        if {[llength $ev]} { return [list net "final '$final'; [join $ev {, }]"] }
        return [list "" "final '$final' without net/device evidence"]
    }
    return [list "" "final '$final'"]
}
foreach c $cases {
    set kind ""; set why ""; set err ""
    lassign [magic $::REPO/scripts/ext.tcl $D/$c/$cell.mag $cdl] rc out
    if {$rc} {
        set err "extraction refused: [lindex [lsearch -all -inline [split $out \n] *MAGIC_FAIL*] 0]"
    } else {
        file delete -force $D/$c/$cell.lvs.txt
        lassign [run tclsh $::REPO/scripts/lvs.tcl $cell $D/$c/$cell.lvs.spice $cdl] rc out
        if {![regexp -line "^LVS $cell = (PASS|FAIL: (.*))\$" $out -> v reasons]} {
            set err "lvs.tcl gave no verdict"
        } elseif {[regexp {netgen complaint|netgen wrote no report|netgen exit status|no final result} $v]} {
            set err "netgen did not judge the netlists: $v"
        } elseif {![file isfile $D/$c/$cell.lvs.txt]} {
            set err "netgen wrote no report"
        } elseif {$v eq "PASS"} {
            set kind pass; set why PASS
        } else {
            lassign [evidence $D/$c/$cell.lvs.txt $c] kind why
            # lvs.tcl's own verdict must carry the same final result
            if {$kind ne "" && ![string match "*final result '[lindex [regexp -inline {final '([^']*)'} $why] 1]'*" $reasons]} {
                set err "lvs.tcl verdict does not name netgen's final result: $v"
            }
        }
    }
    if {$err ne ""} {
        puts "  $c: TEST ERROR ($err)"
        figure lvs_damage_${c}_caught_for_reason 0 bool "= 1"
        lappend fails "TEST ERROR in '$c': $err"
        continue
    }
    set ok [expr {$kind eq $want($c)}]
    puts "  $c: [expr {$kind eq "pass" ? "PASS" : "FAIL"}] -> [expr {$kind eq "" ? "no evidence" : $kind}] ($why); must be $want($c)"
    if {$c eq "untouched"} {
        figure lvs_damage_untouched_passes $ok bool "= 1"
        if {!$ok} { lappend fails "the untouched copy fails LVS: $why" }
    } else {
        figure lvs_damage_${c}_caught_for_reason $ok bool "= 1 ($want($c) mismatch)"
        if {$kind eq "pass"} { lappend fails "damage '$c' not caught by LVS" } \
        elseif {!$ok} { lappend fails "damage '$c' failed LVS but not on $want($c) mismatch: $why" }
    }
}
if {[llength $fails]} { puts "FAIL: [join $fails {; }] (copies kept in $D)"; exit 1 }
file delete -force $D
puts PASS
