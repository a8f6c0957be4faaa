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
# The chosen point and the points that chose it. I1 first (the paper's knob: P/N ratio of I1),
# then I3 and I2 at the chosen I1 to show their effect.
set CHOSEN {I1P 0.42 I1N 0.425 I3P 0.42 I3N 0.42 I2P 1.00 I2N 0.64}
set pts {}
foreach n {0.42 0.43 0.44 0.45 0.46 0.47 0.48 0.50 0.55 0.60 0.70 0.84 1.00} { lappend pts [list I1P 0.64 I1N $n] }
foreach n {0.42 0.425 0.43 0.435 0.44 0.46 0.50} { lappend pts [list I1P 0.42 I1N $n] }
foreach n {0.43 0.435 0.44 0.445} { lappend pts [list I1P 0.46 I1N $n] }
foreach n {0.42 0.435 0.44 0.445 0.45} { lappend pts [list I1P 0.50 I1N $n] }
foreach n {0.50 0.52 0.54} { lappend pts [list I1P 0.84 I1N $n] }
foreach n {0.55 0.60 0.65} { lappend pts [list I1P 1.50 I1N $n] }
foreach v {{I3P 0.50} {I3N 0.50} {I3P 0.50 I3N 0.50} {I2P 1.26 I2N 0.84} {I2P 0.42 I2N 0.42}} {
    lappend pts [dict merge {I1P 0.42 I1N 0.425} $v]
}
puts $hdr
set t0 [clock seconds]
set results [run_points $pts]
set f [open [file join $OUT results.tcl] w]; puts $f $results; close $f
# report
set cdlw [ret::widths [ret::load_netlist $CDL]]
set md "# ret_msff sizing for retention balance (DRV0 vs DRV1)\n\n"
append md "Generated by `tclsh scripts/ret_sizing.tcl` (or `make sizing`), [llength $pts] points, [expr {[clock seconds]-$t0}] s on 2 ngspice processes.\n\n"
append md "Bench: method 1 of `scripts/ret_lib.tcl` (loop cut at I1's gate, supply swept down from 0.40 V in 10 mV, then 1 mV;\n"
append md "100 points of the cut input per supply; one ngspice session per point for both CI corners), on the CDL\n"
append md "`cells/ret_msff/ret_msff.cdl` with junction areas added (AD/AS = W x 0.29 um, PD/PS = 2 (W + 0.29 um)), widths overridden\n"
append md "per row; [join $CORNERS {, }] at $TEMP C; D opposite to the stored state, CK = VPWR (hold level); gmin = abstol = 1e-18.\n"
append md "DRV = lowest supply (mV) at which the stored state is still a stable point of the cut loop (state kept after restore).\n"
append md "DRV 20 = the state never failed down to 20 mV: it is the cell's preferred state at that corner (the other state fails first,\n"
append md "then the cell holds only this one), i.e. imbalance = the other DRV.\n\n"
append md "Widths in um (L = 0.15). Spec: |DRV1-DRV0| <= [spec::get ret_balance_mv] mV at each CI corner.\n\n"
append md "$hdr\n|[string repeat { --- |} [expr {6 + 3*[llength $CORNERS]}]]\n"
foreach r $results { append md "[fmt_row $r]\n" }
append md "\n## Chosen\n\nCDL now: [join [lmap k {I1P I1N I3P I3N I2P I2N} {format "%s %s" $k [dict get $cdlw $k]}] {, }] um.\n\n"
append md "At the chosen point both states fail by losing their stable point at each CI corner, tt and ss within a few mV\n"
append md "of balance. The ss corner is the narrow one: there the D-opposite leakage through T1 barely differs between\n"
append md "the states, so the cell has a preferred state unless I1 is balanced to about +-0.01 um of I1N (rows I1P 0.42,\n"
append md "0.46, 0.50): only the smallest I1 gives tt and ss balance together. I3 and I2 sizes move the balance much more\n"
append md "coarsely (I3 rows) or not at all (I2 rows), so they stay at their minimum / original sizes.\n"
append md "The extracted layout is judged by `tests/08_retention.tcl` (reports/retention.md).\n"
set f [open [file join $REPO reports sizing.md] w]; puts -nonewline $f $md; close $f
puts "sizing: reports/sizing.md"
