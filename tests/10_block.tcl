# Gate 10 (block): a routed shift register of spec blk_bits ret_msff (spec blk_name) with
# tap_slice and fill_slice, made by OpenROAD-flow-scripts on our own platform (make block), and
# its sign-off (make block_signoff): the kit's KLayout deck (feol/beol/offgrid) and Magic
# drc(full) with zero errors on the merged GDS, netgen LVS against the cells' CDL + the
# write_verilog -include_pwr_gnd netlist (final result and pin table), OpenSTA with our Liberty,
# the spec's SDC and the OpenRCX SPEF: no setup/hold/slew/cap/fanout violation.
# Every view must be real (a stand-in fails). Run: tclsh tests/10_block.tcl   (NUM_CORES=2)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
set t0 [clock milliseconds]
lassign [run make -C $::REPO block] rc out
set tb [expr {([clock milliseconds]-$t0)/1000.0}]
if {![check [expr {$rc == 0}] "make block (exit $rc)"]} { puts [join [lrange [split $out \n] end-30 end] \n]; finish }
set t1 [clock milliseconds]
lassign [run make -C $::REPO block_signoff] rc2 out2
set ts [expr {([clock milliseconds]-$t1)/1000.0}]
puts [join [lsearch -all -inline [split $out2 \n] {SIGNOFF*}] \n]
set sf [file join $::REPO build block signoff summary.tsv]
if {![check [file exists $sf] "sign-off summary written"]} { finish }
set fh [open $sf]; set S {}
foreach line [split [string trim [read $fh]] \n] { lassign [split $line \t] k v; if {$k ne "fail"} { dict set S $k $v } }
close $fh
proc S {k} { upvar #0 S S; expr {[dict exists $S $k] ? [dict get $S $k] : "none"} }
set bits [spec::get blk_bits]
figure block_cells_ret_msff [S cells_ret_msff] cells "== spec blk_bits $bits"
figure block_cells_tap_slice [S cells_tap_slice] cells "> 0"
figure block_cells_fill_slice [S cells_fill_slice] cells "> 0"
set other 0
dict for {k v} $S { if {[string match cells_* $k] && $k ni {cells_ret_msff cells_tap_slice cells_fill_slice}} { incr other $v; puts "other cell: $k $v" } }
figure block_cells_other $other cells "== 0 (no buffers, no kit cells)"
check [expr {[S cells_ret_msff] == $bits}] "$bits ret_msff in the block"
check [expr {[S cells_tap_slice] > 0 && [S cells_fill_slice] > 0}] "tap_slice and fill_slice placed"
check [expr {$other == 0}] "no other cell type"
# the flip-flop's abstract is the spec's bit cell (pitch_x by site_h), as the floorplan assumes
set lef [file join $::REPO build cells ret_msff ret_msff.lef]
set size none
if {[file exists $lef]} { set fh [open $lef]; regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [read $fh] -> w h; close $fh; set size "$w x $h" }
figure block_ret_msff_size $size um "[spec::get pitch_x] x [spec::get site_h] (spec pitch_x x site_h)"
check [expr {[info exists w] && abs($w - [spec::get pitch_x]) < 1e-6 && abs($h - [spec::get site_h]) < 1e-6}] "ret_msff LEF size is spec pitch_x x site_h"
figure block_standin_views [S standin_views] views "== 0"
check [expr {[S standin_views] eq "0"}] "every cell view is real (no stand-in)"
figure block_drc_klayout [S klayout_drc_items] items "== 0 (kit deck, feol beol offgrid)"
if {[S klayout_drc_rules] ne "none"} { puts "KLayout rules: [S klayout_drc_rules]" }
check [expr {[S klayout_drc_items] eq "0"}] "KLayout DRC clean"
figure block_drc_magic [S magic_drc_count] errors "== 0 (drc(full))"
if {[S magic_drc_rules] ne "none"} { puts "Magic rules: [S magic_drc_rules]" }
check [expr {[S magic_drc_count] eq "0"}] "Magic drc(full) clean"
figure block_lvs [S lvs] verdict "match ([S lvs_final])"
check [expr {[S lvs] eq "match"}] "LVS match (final result, no pin/property mismatch)"
figure block_setup_wns [S sta_setup_wns] ns ">= 0"
figure block_hold_wns [S sta_hold_wns] ns ">= 0"
check [expr {[string is double -strict [S sta_setup_wns]] && [S sta_setup_wns] >= 0}] "no setup violation"
check [expr {[string is double -strict [S sta_hold_wns]] && [S sta_hold_wns] >= 0}] "no hold violation"
foreach k {slew cap fanout} {
    figure block_max_${k}_violations [S sta_${k}_viol] count "== 0"
    check [expr {[S sta_${k}_viol] eq "0"}] "no max $k violation"
}
check [expr {[S sta_paths] == $bits + 1}] "every flop and the output timed ([S sta_paths] end points)"
check [expr {[S result] eq "PASS" && $rc2 == 0}] "make block_signoff passes (exit $rc2)"
# run times of the last full runs (an up-to-date make does not rerun them): information only,
# never a limit (limits are by count)
set tf [file join $::REPO build block run flow_time.txt]
lassign [expr {[file exists $tf] ? [string trim [exec cat $tf]] : "none none"}] tflow cores
figure block_time_flow_run $tflow s "report only (run with NUM_CORES=$cores)"
figure block_time_signoff_run [S time_total] s "report only"
figure block_time_this_test [format %.1f [expr {$tb + $ts}]] s "report only (make block + make block_signoff now)"
finish
