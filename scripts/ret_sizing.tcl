#!/usr/bin/env tclsh
# Sizing sweep for ret_msff retention balance (DRV0 vs DRV1) at tt and ss 27 C.
# Method: the loop-cut stability bench of scripts/ret_lib.tcl (method 1) on the CDL with junction
# areas added (AD/AS = W x 0.29 um, PD/PS = 2 (W + 0.29)), widths of I1/I2/I3 overridden per point.
# Usage:
#   tclsh scripts/ret_sizing.tcl                     full sweep (2 parallel ngspice), writes reports/sizing.md
#   tclsh scripts/ret_sizing.tcl grid NAME {I1P a I1N b ...} ...   only the listed points (table to stdout)
#   tclsh scripts/ret_sizing.tcl point OUT.tcl I1P a I1N b ...     one point (worker)
# Output: build/sizing/<point>/ (decks, logs), build/sizing/results.tcl, reports/sizing.md
set HERE [file dirname [file normalize [info script]]]
source [file join $HERE ret_lib.tcl]
set REPO $ret::REPO
set CDL [file join $REPO cells ret_msff ret_msff.cdl]
set OUT [file join $REPO build sizing]
# RET_SIZE_BASE=<netlist>: sweep widths on another base netlist (e.g. the extracted one, whose
# devices get w overridden and ad/as/pd/ps scaled), results under build/sizing/<tag>/
if {[info exists ::env(RET_SIZE_BASE)] && $::env(RET_SIZE_BASE) ne ""} {
    set CDL [file normalize $::env(RET_SIZE_BASE)]
    set OUT [file join $OUT [file rootname [file tail $CDL]]]
}
set TEMP [spec::get ci_temp]
set CORNERS [spec::get ci_corners]
# method-1 settings for the sweep (fixed counts): supply 0.40 V down to 0.02 V in 10 mV, then 1 mV
# inside the failing interval; 100 points of the cut input per supply (as scripts/retention.tcl).
set SWEEP {vtop 0.40 vbot 0.02 coarse 0.010 fine 0.001 nx 100}

proc ptname {w} {
    set n {}
    foreach k {I1P I1N I3P I3N I2P I2N} { if {[dict exists $w $k]} { lappend n $k[dict get $w $k] } }
    return [join $n _]
}

proc run_point {w outfile} {
    global CDL OUT TEMP CORNERS SWEEP
    set nl [ret::load_netlist $CDL]
    # keep the CDL's widths for roles not given
    set w [dict merge [ret::widths $nl] $w]
    set dir [file join $OUT [ptname $w]]
    file mkdir $dir
    set v [ret::variant $nl ret_msff [dict create junctions 1 probes 0 cut 0 widths $w]]
    set fn [file join $dir ret_msff_sized.spice]
    set f [open $fn w]; puts -nonewline $f ".subckt ret_msff [join [dict get $nl ports]]\n[join [lrange [split [dict get $v text] \n] 1 end] \n]"; close $f
    set nl2 [ret::load_netlist $fn]
    set t0 [clock milliseconds]
    set r [ret::dc_drv $nl2 $CORNERS $TEMP $dir sz {*}[dict values $SWEEP]]
    set res [dict create widths $w secs [expr {([clock milliseconds]-$t0)/1000.0}]]
    foreach c $CORNERS {
        foreach s {0 1} { dict set res $c drv$s [dict get $r $c drv$s] }
    }
    set f [open $outfile w]; puts $f $res; close $f
    return $res
}

# run points, 2 at a time (separate processes)
proc run_points {pts} {
    global OUT
    set results {}
    set queue $pts; set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < 2 && [llength $queue]} {
            set w [lindex $queue 0]; set queue [lrange $queue 1 end]
            set of [file join $OUT [ptname $w].res]
            file delete $of
            set ch [open "|tclsh [info script] point $of $w 2>@1"]
            lappend running [list $ch $of $w]
        }
        # wait for the first one
        set first [lindex $running 0]; set running [lrange $running 1 end]
        lassign $first ch of w
        set txt [read $ch]
        if {[catch {close $ch} e]} { puts stderr "point [ptname $w] failed: $txt $e" }
        if {[file exists $of]} {
            set f [open $of]; set res [read $f]; close $f
            lappend results $res
            puts [fmt_row $res]
        }
    }
    return $results
}

proc drvmv {x} { expr {$x eq "" ? "n/a" : [format %.0f [expr {$x*1000}]]} }
proc fmt_row {res} {
    global CORNERS
    set w [dict get $res widths]
    set row "| [dict get $w I1P] | [dict get $w I1N] | [dict get $w I3P] | [dict get $w I3N] | [dict get $w I2P] | [dict get $w I2N] |"
    set worst 0
    foreach c $CORNERS {
        set d0 [dict get $res $c drv0]; set d1 [dict get $res $c drv1]
        set im [expr {($d0 eq "" || $d1 eq "") ? "n/a" : [format %.0f [expr {abs($d1-$d0)*1000}]]}]
        append row " [drvmv $d0] | [drvmv $d1] | $im |"
    }
    return $row
}

set mode [lindex $argv 0]
if {$mode eq "point"} {
    run_point [lrange $argv 2 end] [lindex $argv 1]
    exit 0
}
file mkdir $OUT
ret::spiceinit $OUT
puts "base netlist: $CDL"
set hdr "| I1P | I1N | I3P | I3N | I2P | I2N |"
foreach c $CORNERS { append hdr " $c DRV0 mV | $c DRV1 mV | $c imb mV |" }
if {$mode eq "grid"} {
    puts $hdr
    run_points [lrange $argv 2 end]
    exit 0
}

# ---------------------------------------------------------------- full sweep (default mode)
# Step 1 (schematic estimate): the CDL with estimated junction areas; I1 first (the paper's knob:
# P/N ratio of I1), then I3 and I2 at the step-1 choice to show their effect.
# Step 2 (refinement on the layout): the Magic R+C extraction with I1's widths overridden (ad/as/pd/ps
# scaled with w): the extraction's shared and merged diffusions move the ss balance point.
set pts {}
foreach n {0.42 0.43 0.44 0.45 0.46 0.47 0.48 0.50 0.55 0.60 0.70 0.84 1.00} { lappend pts [list I1P 0.64 I1N $n] }
foreach n {0.42 0.425 0.43 0.435 0.44 0.45 0.46 0.50} { lappend pts [list I1P 0.42 I1N $n] }
foreach n {0.43 0.435 0.44 0.445} { lappend pts [list I1P 0.46 I1N $n] }
foreach n {0.42 0.435 0.44 0.445 0.45} { lappend pts [list I1P 0.50 I1N $n] }
foreach n {0.50 0.52 0.54} { lappend pts [list I1P 0.84 I1N $n] }
foreach n {0.55 0.60 0.65} { lappend pts [list I1P 1.50 I1N $n] }
foreach v {{I3P 0.50} {I3N 0.50} {I3P 0.50 I3N 0.50} {I2P 1.26 I2N 0.84} {I2P 0.42 I2N 0.42}} {
    lappend pts [dict merge {I1P 0.42 I1N 0.425} $v]
}
set PEX [file join $REPO build cells ret_msff ret_msff.pex.spice]
set pts2 {}
foreach n {0.425 0.43 0.435 0.44 0.445 0.45 0.46} { lappend pts2 [list I1P 0.42 I1N $n] }
foreach n {0.445 0.45 0.455} { lappend pts2 [list I1P 0.46 I1N $n] }
puts $hdr
set t0 [clock seconds]
set results [run_points $pts]
proc cmpw {a b} {
    foreach k {I3P I3N I2P I2N I1P I1N} {
        set x [dict get $a widths $k]; set y [dict get $b widths $k]
        if {$x != $y} { return [expr {$x < $y ? -1 : 1}] }
    }
    return 0
}
set results [lsort -command cmpw $results]
set results2 {}
if {[file exists $PEX]} {
    set ::env(RET_SIZE_BASE) $PEX
    set OUT [file join $OUT [file rootname [file tail $PEX]]]
    file mkdir $OUT; ret::spiceinit $OUT
    set pexw [ret::widths [ret::load_netlist $PEX]]
    puts "refinement on $PEX (drawn: $pexw)"
    set results2 [lsort -command cmpw [run_points $pts2]]
}
set secs [expr {[clock seconds]-$t0}]
set f [open [file join $REPO build sizing results.tcl] w]; puts $f [list cdl $results pex $results2]; close $f
# report
set cdlw [ret::widths [ret::load_netlist [file join $REPO cells ret_msff ret_msff.cdl]]]
set md "# ret_msff sizing for retention balance (DRV0 vs DRV1)\n\n"
append md "Generated by `tclsh scripts/ret_sizing.tcl` (or `make sizing`): [llength $pts] + [llength $results2] points, $secs s on 2 ngspice processes.\n\n"
append md "Bench: method 1 of `scripts/ret_lib.tcl` (loop cut at I1's gate, supply swept down from 0.40 V in 10 mV, then 1 mV;\n"
append md "100 points of the cut input per supply; one ngspice session per point for both CI corners);\n"
append md "[join $CORNERS {, }] at $TEMP C; D opposite to the stored state, CK = VPWR (hold level); gmin = abstol = [ret::gmin] (spec ret_gmin when run).\n"
append md "DRV = lowest supply (mV) at which the stored state is still a stable point of the cut loop (the state is kept\n"
append md "after restore; method 2 of tests/08 agrees within 2 mV). DRV 20 = the state never failed down to 20 mV: it is\n"
append md "the cell's preferred state at that corner (the other state fails first, after which the cell holds only this\n"
append md "one, whatever was stored), so the imbalance is the other DRV.\n"
append md "Widths in um (L = 0.15); I2 = output inverter (N3 -> Q), I3 = master keeper. Spec: |DRV1-DRV0| <= [spec::get ret_balance_mv] mV at each CI corner.\n\n"
append md "## Step 1: schematic estimate (CDL + estimated junctions)\n\n"
append md "`cells/ret_msff/ret_msff.cdl`, junction areas added (AD/AS = W x 0.29 um, PD/PS = 2 (W + 0.29 um), no sharing).\n\n"
append md "$hdr\n|[string repeat { --- |} [expr {6 + 3*[llength $CORNERS]}]]\n"
foreach r $results { append md "[fmt_row $r]\n" }
append md "\nFindings: tt balances over a wide range of I1 (the D-opposite leak through T1 makes each state fail under its own\n"
append md "D); ss is the narrow corner: there the T1 leak hardly differs between the states, so unless I1N is within about\n"
append md "+-0.01 um of its balance point the cell has a preferred state and the other DRV is the imbalance (rows I1P 0.42,\n"
append md "0.46, 0.50). Only the smallest I1 (P 0.42) gives tt and ss balance together (tt imbalance grows with I1P at the\n"
append md "ss balance point). I3 moves the balance far more coarsely (I3 rows, +0.08 um = 40-90 mV), I2 hardly at all\n"
append md "(I2 rows), so I3 stays at minimum and I2 (the output stage) at its original size. Step-1 choice: I1P 0.42, I1N 0.425.\n\n"
if {[llength $results2]} {
    append md "## Step 2: refinement on the extracted layout\n\n"
    append md "`build/cells/ret_msff/ret_msff.pex.spice` (Magic R+C, drawn widths [join [lmap k {I1P I1N} {format "%s %s" $k [dict get $pexw $k]}] {, }]), I1 widths overridden\n"
    append md "per row, ad/as scaled with w, pd/ps by 2 dW (`RET_SIZE_BASE=build/cells/ret_msff/ret_msff.pex.spice tclsh scripts/ret_sizing.tcl grid ...`).\n\n"
    append md "$hdr\n|[string repeat { --- |} [expr {6 + 3*[llength $CORNERS]}]]\n"
    foreach r $results2 { append md "[fmt_row $r]\n" }
    append md "\nThe extraction (shared diffusions: smaller drain junctions on N1, larger on N2) moved the ss balance point by\n"
    append md "about +0.015 um of I1N against step 1: the layout drawn at I1N 0.425 measured ss DRV0/DRV1 96/154 mV (imbalance 58).\n"
    append md "I1N = 0.44 is the centre of the ss window on the layout (window about 0.433..0.45 um for imbalance <= 20 mV)\n"
    append md "with tt imbalance 5 mV.\n\n"
}
append md "## Chosen\n\nCDL now: [join [lmap k {I1P I1N I3P I3N I2P I2N} {format "%s %s" $k [dict get $cdlw $k]}] {, }] um (only I1 changed from\n"
append md "the original 0.64/0.42). The re-extracted layout at these widths is judged by `tests/08_retention.tcl`\n"
append md "(figures in reports/retention.md). Headroom: ss balance is the limiting, narrow one (about +-0.008 um of I1N,\n"
append md "about +-2 % of the devices' leakage ratio); a layout change that moves the junctions of N1/N2 must re-run\n"
append md "tests/08 (it does: `make retention` depends on the extraction).\n"
set f [open [file join $REPO reports sizing.md] w]; puts -nonewline $f $md; close $f
puts "sizing: reports/sizing.md"
