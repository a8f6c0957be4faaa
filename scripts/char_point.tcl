#!/usr/bin/env tclsh
# Re-simulate ONE CK->Q arc point of ret_msff with the same bench as scripts/char_lib.tcl
# (cb::ckq in scripts/char_bench.tcl: same decks, step, tolerances, thresholds).
#   tclsh scripts/char_point.tcl -slew 0.05 -load 0.002 -edge rise [-corner tt] [-temp 27]
#         [-netlist PATH] [-lib LIBERTY] [-div 300]
# -slew: CK transition (ns, slew_lo..slew_hi), -load: Q load (pF), -edge: Q edge rise|fall.
# Netlist default as char_lib.tcl: build/cells/ret_msff/ret_msff.pex.spice, else the CDL.
# -div: max step = window/div (300 = the library; larger for a step-convergence check).
# With -lib, also prints the Liberty's value at that point (bilinear interpolation).
# Prints: CKQ edge=.. slew=.. load=.. delay=<ns> transition=<ns> [liberty_delay=.. liberty_transition=..]
# Run folder: build/char/point/<corner>_<temp>C/s<slew>_c<load>_div<div>_p<pid>/ (one per process)
set REPO [file dirname [file dirname [file normalize [info script]]]]
source [file join $REPO spec.tcl]
source [file join $REPO scripts char_bench.tcl]
source [file join $REPO scripts liberty.tcl]
proc opt {name default} {
    set i [lsearch -exact $::argv $name]
    if {$i < 0} { return $default }
    return [lindex $::argv [expr {$i+1}]]
}
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
set s [opt -slew ""]; set c [opt -load ""]; set e [opt -edge ""]
if {![string is double -strict $s] || ![string is double -strict $c] || $e ni {rise fall}} {
    puts stderr "usage: char_point.tcl -slew NS -load PF -edge rise|fall \[-corner tt\] \[-temp 27\] \[-netlist PATH\] \[-lib LIB\]"
    exit 2
}
set corner [opt -corner tt]; set temp [opt -temp [spec::get ci_temp]]
set netlist [opt -netlist ""]
if {$netlist eq ""} {
    set pex [file join $REPO build cells ret_msff ret_msff.pex.spice]
    set netlist [expr {[file exists $pex] ? $pex : [file join $REPO cells ret_msff ret_msff.cdl]}]
}
set tag [format "%s_%03dC" $corner $temp]
set rundir [file join $REPO build char point $tag]
cb::init $REPO $netlist $corner $temp $rundir
set div [opt -div 300]
# one folder per process: two runs of the same point at the same time never share a deck
set r [cb::ckq [file join $rundir s${s}_c${c}_div${div}_p[pid]] $s $c $div]
set line [format "CKQ edge=%s slew=%s load=%s delay=%.6f transition=%.6f" $e $s $c [dict get $r d_$e] [dict get $r t_$e]]
set lf [opt -lib ""]
if {$lf ne ""} {
    set f [open $lf]; set st [lib::parse [read $f]]; close $f
    set L [lindex [lib::groups $st library] 0 3]
    foreach cl [lib::groups $L cell] { if {[lindex $cl 2 0] eq "ret_msff"} { set cb [lindex $cl 3] } }
    foreach p [lib::groups $cb pin] { if {[lindex $p 2 0] eq "Q"} { set q [lindex $p 3] } }
    set arc [lindex [lib::groups $q timing timing_type rising_edge] 0 3]
    set d [lib::interp2 [lib::table [lindex [lib::groups $arc cell_$e] 0]] $s $c]
    set t [lib::interp2 [lib::table [lindex [lib::groups $arc ${e}_transition] 0]] $s $c]
    append line [format " liberty_delay=%.6f liberty_transition=%.6f" $d $t]
}
puts "$line netlist=[string map [list $REPO/ {}] [file normalize $netlist]]"
