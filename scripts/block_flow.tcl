#!/usr/bin/env tclsh
# The routed block:  tclsh scripts/block_flow.tcl   (make block)
# 1. scripts/block_setup.tcl (platform, RTL, SDC, config from spec.tcl and the cells' views)
# 2. OpenROAD-flow-scripts in build/block/run:
#      make -f $FLOW_HOME/Makefile DESIGN_CONFIG=build/block/run/config.mk WORK_HOME=build/block/run
#    The run is redone from scratch whenever any input (platform, sources, config, hooks) changed,
#    since ORFS does not track LEF/GDS/config changes itself; with the same inputs nothing runs.
set repo [file normalize [file join [file dirname [info script]] ..]]
source $repo/spec.tcl
spec::check_kit
set R $repo/build/block/run
exec tclsh $repo/scripts/block_setup.tcl >@ stdout 2>@ stderr
set inputs [lsort [concat \
    [glob -nocomplain -types f $repo/build/block/platform/* $repo/build/block/platform/*/*] \
    [glob -nocomplain -types f $repo/build/block/src/*] \
    [glob -nocomplain -types f $R/*.mk $R/*.tcl]]]
set sums [exec md5sum {*}$inputs]
append sums "\nflow [file normalize $::env(FLOW_HOME)]\n"
set stamp $R/inputs.md5
set old [expr {[file exists $stamp] ? [exec cat $stamp] : ""}]
set blk [spec::get blk_name]
set final $R/results/estray_canary/$blk/base/6_final.gds
if {$old eq [string trim $sums] && [file exists $final]} {
    puts "block_flow: $blk up to date ($final)"
    exit 0
}
foreach d {results logs objects reports} { file delete -force $R/$d }
file delete -force $stamp
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]
set t0 [clock milliseconds]
cd $R
if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$R/config.mk WORK_HOME=$R \
        NUM_CORES=$cores FLOW_HOME=$::env(FLOW_HOME) >& $R/flow.log} err]} {
    puts stderr "ORFS failed, see $R/flow.log:\n[exec tail -30 $R/flow.log]"
    exit 1
}
set fh [open $stamp w]; puts $fh [string trim $sums]; close $fh
set fh [open $R/flow_time.txt w]; puts $fh [format "%.1f %s" [expr {([clock milliseconds]-$t0)/1000.0}] $cores]; close $fh
puts [format "block_flow: routed %s in %.1f s (NUM_CORES=%s); log %s" $blk \
    [expr {([clock milliseconds]-$t0)/1000.0}] $cores $R/flow.log]
