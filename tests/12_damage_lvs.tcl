# Damage cases for gate 03 (LVS).
# A. On copies of the flip-flop layout in build/damage/lvs/run_<pid>/:
#   untouched    an unchanged copy                                       must PASS
#   swap         the D and CK labels (ports) swapped                     must FAIL on pin mismatch
#   portidx      the port indices of D and CK swapped in the .mag (labels, shapes and nets kept):
#                ext2spice writes the layout's ports in index order, so only the order differs
#                                                                        must FAIL on port order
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
#   port order:          netgen's final result "Circuits match uniquely." (it matches ports by name)
#                        and lvs.tcl's only reason "port order: position K is PB in the layout and PA
#                        in the schematic ..." at the first position where the two orders differ
# B. On copies of every cell's netlists (spec cells_views; build/cells/<c>/<c>.lvs.spice from
#    `make ext` and cells/<c>/<c>.cdl), each judged by scripts/lvs.tcl alone (judge_case):
#   ports_cdl    the first two ports swapped in the CDL's .subckt line   must FAIL on port order
#   ports_lay    the last two ports swapped in the extracted netlist's .subckt line
#                                                                        must FAIL on port order
#   (cells with devices) one device, the first device line of the CDL not in parallel with another,
#   its w and its l each moved up and down by spec lvs_prop_past and lvs_prop_inside times the
#   tolerance the kit's netgen setup gives its model (read from the setup file):
#   {w,l}_{up,down}_past     must FAIL on a property error naming that device and property
#   {w,l}_{up,down}_inside   must PASS
#   Before running, each moved value is checked against netgen's rule (|a - b| against the
#   tolerance times the mean of a and b): a past value inside the tolerance, or an inside value
#   past it, is a TEST ERROR.
# C. The case tests/fixtures/c-lvs-ports (three ret_msff CDLs against ret_msff's extracted
#    netlist) with the verdicts its README's table gives (FAIL on port order, FAIL on property,
#    PASS); a fixture that is not the current CDL with one line changed is a TEST ERROR (stale).
# A tool error is a TEST ERROR, never "caught": an extraction that refuses, lvs.tcl without a
# verdict, netgen without a report or final result, or a netgen complaint about the netlists.
# Run: tclsh tests/12_damage_lvs.tcl [CELL MAG CDL PIN_A PIN_B]   (default ret_msff, D, CK, and
#   parts B and C; with arguments part A only, on that cell)
source [file join [file dirname [info script]] views_lib.tcl]
lassign $argv cell mag cdl pa pb
set all [expr {$cell eq ""}]
if {$all} {
    set cell ret_msff; set pa D; set pb CK
    make_targets ext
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
# portidx: the port indices of pa and pb swapped (each label keeps its text and place)
set lines [split $T \n]; set pidx {}
for {set i 0} {$i < [llength $lines] - 1} {incr i} {
    set w [split [lindex $lines $i] " "]
    if {[regexp {^[rf]label } [lindex $lines $i]] && [lindex $w end] in [list $pa $pb]
        && [regexp {^port (\d+) (.*)$} [lindex $lines $i+1] -> n rest]} {
        dict set pidx [lindex $w end] [list [expr {$i + 1}] $n $rest]
    }
}
if {[dict size $pidx] == 2} {
    lassign [dict get $pidx $pa] ia na ra; lassign [dict get $pidx $pb] ib nb rb
    lset lines $ia "port $nb $ra"; lset lines $ib "port $na $rb"
    copy portidx [join $lines \n]
    # the first position where the orders differ: the lower index; the layout has there the port
    # that took it
    set porder [expr {$na < $nb ? [list $na $pb $pa] : [list $nb $pa $pb]}]
}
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
if {[dict size $pidx] != 2} { lappend fails "TEST ERROR: no port records of $pa and $pb in $mag" }
# the reason each case must fail for
array set want {untouched pass swap pin portidx order nocontact net nocontact_ck pin cut net}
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
        } elseif {$c eq "portidx"} {
            # netgen matches ports by name: its report must say match, lvs.tcl's one reason the order
            lassign $porder k p1 p2
            set t [slurp $D/$c/$cell.lvs.txt]
            regexp {Final result:\s*([^\n]*)} $t -> final
            set rs [split [string map {"; " \x01} $reasons] \x01]
            if {[string trim $final] eq "Circuits match uniquely." && [llength $rs] == 1
                && [string match "port order: position $k is $p1 in the layout and $p2 in the schematic*" [lindex $rs 0]]} {
                set kind order; set why "final '[string trim $final]'; lvs.tcl: [lindex $rs 0]"
            } else {
                set why "final '[string trim $final]'; lvs.tcl: $reasons"
            }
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
if {$all} {
    # ---- B and C: netlist damages judged by scripts/lvs.tcl alone --------------------------
    set N $D/net
    file mkdir $N
    # the kit's netgen setup run in a child interpreter with netgen's commands stubbed: the
    # tolerance of each property of MODEL, per circuit (netgen's `property "-circuitN dev"
    # tolerance {w 0.01} {l 0.01}`)
    proc setup_tolerance {setup model} {
        set ::TOL {}
        set i [interp create]
        # `model blackbox`: lvs was not called with -blackbox
        $i eval { rename puts {}; proc unknown {args} { return "" }; proc model {args} { return 0 } }
        $i alias cells apply {{model args} { return [list $model] }} $model
        $i alias property apply {{args} {
            if {[lindex $args 1] ne "tolerance"} return
            lassign [lindex $args 0] circ dev
            foreach pv [lrange $args 2 end] { dict set ::TOL $dev $circ [lindex $pv 0] [lindex $pv 1] }
        }}
        set f [open $setup]; set t [read $f]; close $f
        set rc [catch {$i eval $t} err]
        interp delete $i
        if {$rc} { error "setup file $setup: $err" }
        if {![dict exists $::TOL $model]} { error "setup file $setup gives $model no tolerance" }
        return [dict get $::TOL $model]
    }
    # netgen's rule (measured, spec lvs_prop_past): a property differs when |a - b| > tol * mean(a, b)
    proc netgen_rel {a b} { expr {abs($a - $b) / (($a + $b) / 2.0)} }
    proc slurp_lines {f} { set h [open $f]; set t [read $h]; close $h; regsub -all {\n\+} $t { } t; return [split $t \n] }
    proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
    # the .subckt line of CELL in lines: {index ports}
    proc subckt_at {lines cell} {
        set k 0
        foreach l $lines {
            set w [regexp -all -inline {\S+} $l]
            if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $cell]} {
                return [list $k [lrange $w 2 end]]
            }
            incr k
        }
        error "no .subckt $cell"
    }
    proc swap_ports {lines cell i j} {
        lassign [subckt_at $lines $cell] k ports
        set a [lindex $ports $i]; set b [lindex $ports $j]
        lset ports $i $b; lset ports $j $a
        return [lreplace $lines $k $k ".subckt $cell [join $ports { }]"]
    }
    # judge: scripts/lvs.tcl on {cell layout cdl}; a verdict that is not about the netlists
    # (netgen complaint, no report, no final result, missing file) throws: a test error
    proc lvs_judge {data} {
        lassign $data cell lay cdl
        lassign [run tclsh $::REPO/scripts/lvs.tcl $cell $lay $cdl] rc out
        if {![regexp -line "^LVS $cell = (PASS|FAIL: (.*))\$" $out -> v reasons]} { error "lvs.tcl gave no verdict: $out" }
        if {($v eq "PASS") != ($rc == 0)} { error "lvs.tcl said '$v' with exit status $rc" }
        set whys [expr {$v eq "PASS" ? {} : [split [string map {"; " \x01} $reasons] \x01]}]
        foreach w $whys {
            if {[regexp {^(netgen complaint|\d+ more netgen complaint|netgen wrote no report|netgen exit status|no final result|missing )} $w]} {
                error "netgen did not judge the netlists: $w"
            }
        }
        return [dict create ok [expr {$v eq "PASS"}] why $whys]
    }
    proc glob_quote {s} { string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $s }
    set setup $::env(PDK_ROOT)/[spec::get kit]/libs.tech/netgen/[spec::get kit]_setup.tcl
    set fpast [spec::get lvs_prop_past]; set finside [spec::get lvs_prop_inside]
    puts "B. netlist damages (spec cells_views: $::CELLS)"
    foreach c $::CELLS {
        set lay0 $::REPO/build/cells/$c/$c.lvs.spice; set cdl0 $::REPO/cells/$c/$c.cdl
        set LL [slurp_lines $lay0]; set CL [slurp_lines $cdl0]
        set cases {}
        lassign [subckt_at $CL $c] - cports
        lassign [subckt_at $LL $c] - lports
        set n [llength $cports]
        if {$n >= 2} {
            # CDL side: ports 1 and 2 swapped; layout side: the last two
            set p1 [lindex $cports 0]; set p2 [lindex $cports 1]
            lappend cases ports_cdl $LL [swap_ports $CL $c 0 1] FAIL \
                "port order: position 1 is [glob_quote $p1] in the layout and [glob_quote $p2] in the schematic*"
            set q1 [lindex $lports end-1]; set q2 [lindex $lports end]
            lappend cases ports_lay [swap_ports $LL $c end-1 end] $CL FAIL \
                "port order: position [expr {[llength $lports] - 1}] is [glob_quote $q2] in the layout and [glob_quote $q1] in the schematic*"
        } else {
            check 0 "$c: TEST ERROR: fewer than two ports, no swap to make"
        }
        # the device: the first X line of the subckt with w= and l= that is in parallel with no
        # other (same model, gate, bulk, {drain source}): netgen adds parallel widths
        lassign [subckt_at $CL $c] k0 -
        set devs {}
        for {set k [expr {$k0 + 1}]} {$k < [llength $CL]} {incr k} {
            set w [regexp -all -inline {\S+} [lindex $CL $k]]
            if {[regexp -nocase {^\.ends} [lindex $w 0]]} break
            if {![regexp -nocase {^x} [lindex $w 0]]} continue
            set pos [lsearch -all -inline -not -glob $w *=*]
            if {[llength $pos] != 6} continue
            lassign $pos name d g s b model
            lappend devs [list $k $name $model [list $model $g $b [lsort [list $d $s]]] $w]
        }
        set pick ""
        foreach dv $devs {
            if {[llength [lsearch -all -exact -index 3 $devs [lindex $dv 3]]] == 1} { set pick $dv; break }
        }
        if {[llength $devs] && $pick eq ""} { check 0 "$c: TEST ERROR: every device is in parallel with another" }
        if {$pick ne ""} {
            lassign $pick k name model - w
            set tol [setup_tolerance $setup $model]
            set iname [regsub {^[xX]} $name {}]
            foreach prop {w l} {
                set vals {}
                foreach circ {-circuit1 -circuit2} {
                    if {![dict exists $tol $circ $prop]} { error "setup gives $model no $prop tolerance ($circ)" }
                    lappend vals [dict get $tol $circ $prop]
                }
                set tmax [tcl::mathfunc::max {*}$vals]; set tmin [tcl::mathfunc::min {*}$vals]
                set ti [lsearch -nocase -regexp $w "^$prop="]
                if {$ti < 0 || ![string is double -strict [set v0 [string range [lindex $w $ti] 2 end]]]} {
                    check 0 "$c: TEST ERROR: $name has no plain $prop= value"; continue
                }
                foreach dir {up down} sg {1 -1} {
                    foreach amt {past inside} f [list $fpast $finside] {
                        set t [expr {$amt eq "past" ? $tmax : $tmin}]
                        set v [format %.6g [expr {$v0 * (1 + $sg * $f * $t)}]]
                        set rel [netgen_rel $v0 $v]
                        puts [format "  %s %s %s: %s %s -> %s (%+.2f %%; netgen's measure %.3f %% vs tolerance %g %%)" \
                            $c $name $prop $dir $v0 $v [expr {100.0 * ($v - $v0) / $v0}] [expr {100 * $rel}] [expr {100 * $t}]]
                        if {$amt eq "past" ? !($rel > $t) : !($rel < $t)} {
                            check 0 "$c ${prop}_${dir}_$amt: TEST ERROR: $v vs $v0 is not $amt netgen's tolerance $t"
                            continue
                        }
                        set nw [lreplace $w $ti $ti "$prop=$v"]
                        set cl [lreplace $CL $k $k [join $nw { }]]
                        if {$amt eq "past"} {
                            lappend cases ${prop}_${dir}_$amt $LL $cl FAIL \
                                "property error: layout * vs schematic *:[glob_quote $iname]: $prop *"
                        } else {
                            lappend cases ${prop}_${dir}_$amt $LL $cl PASS ""
                        }
                    }
                }
            }
        }
        # the undamaged pair must pass (else no case above means anything)
        set cases [linsert $cases 0 untouched $LL $CL PASS ""]
        foreach {name lay cdl wv pat} $cases {
            file mkdir $N/${c}_$name
            spit $N/${c}_$name/$c.lvs.spice [join $lay \n]
            spit $N/${c}_$name/$c.cdl [join $cdl \n]
            judge_case lvs_${c}_$name lvs_judge [list $c $N/${c}_$name/$c.lvs.spice $N/${c}_$name/$c.cdl] $wv $pat
        }
    }
    # ---- C. tests/fixtures/c-lvs-ports: the verdicts its README gives ------------------------
    puts "C. tests/fixtures/c-lvs-ports"
    set F $::REPO/tests/fixtures/c-lvs-ports
    set c ret_msff
    set CL [slurp_lines $::REPO/cells/$c/$c.cdl]
    set rows 0
    foreach l [split [slurp $F/README.md] \n] {
        if {![regexp {^\|\s*(\S+\.cdl)\s*\|.*\|\s*([^|]+?)\s*\|$} $l -> file verdict]} continue
        incr rows
        set name [file rootname $file]
        if {[regexp {^PASS} $verdict]} { set wv PASS; set pat "" } \
        elseif {[regexp {^FAIL.*port order} $verdict]} { set wv FAIL; set pat "port order: *" } \
        elseif {[regexp {^FAIL.*property} $verdict]} { set wv FAIL; set pat "property error: *" } \
        else { check 0 "fixture $file: TEST ERROR: README verdict '$verdict' not understood"; continue }
        # stale fixture: it must be the current CDL with one line changed
        set FL [slurp_lines $F/$file]
        set nd [expr {abs([llength $FL] - [llength $CL])}]
        foreach a $FL b $CL { if {$a ne $b} { incr nd } }
        if {$nd != 1} { check 0 "fixture $file: TEST ERROR: differs from cells/$c/$c.cdl in $nd lines, not 1 (stale)"; continue }
        file mkdir $N/fixture_$name
        file copy -force $::REPO/build/cells/$c/$c.lvs.spice $N/fixture_$name/$c.lvs.spice
        judge_case lvs_fixture_$name lvs_judge [list $c $N/fixture_$name/$c.lvs.spice $F/$file] $wv $pat
    }
    check [expr {$rows == 3}] "fixture README lists 3 cases ($rows)"
}
if {[llength $fails] || [llength $::T_FAILS]} {
    puts "FAIL: [join [concat $fails $::T_FAILS] {; }] (copies kept in $D)"; exit 1
}
file delete -force $D
puts PASS
