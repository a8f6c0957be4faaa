#!/usr/bin/env tclsh
# Sign-off of the routed block:  tclsh scripts/block_signoff.tcl   (make block_signoff)
# Inputs: the ORFS run build/block/run (make block). Outputs in build/block/signoff/:
#   <blk>.gds          6_final.gds (our cell GDS merged by the flow) + top pin shapes 16 -> 20
#   klayout_drc.lyrdb  kit deck sky130A_mr.drc with feol/beol/offgrid on (items counted)
#   magic_drc.txt      Magic drc(full), whole block
#   <blk>.lay.spice    Magic extraction;  <blk>.pwr.v  write_verilog -include_pwr_gnd
#   lvs.txt/lvs.json   netgen: layout vs (cells' CDL + Verilog)
#   <blk>.spef         OpenRCX, kit calibre rules of the CI corner (rc_corners.tsv)
#   sta.log            OpenSTA: Liberty + spec SDC + SPEF
#   summary.tsv        key <tab> value, read by tests/10_block.tcl
# Exit 1 if any check fails or any view was a stand-in.
# Judge only (no tool run, build/block untouched), for damaged copies (tests/12_damage_block.tcl):
#   tclsh scripts/block_signoff.tcl -judge klayout REPORT.lyrdb | magic MAGIC.log MAGIC_DRC.txt |
#                                          lvs LVS.txt | sta STA.log
#   prints the same SIGNOFF lines as the full run for that check; exit 1 if the check fails.
set repo [file normalize [file join [file dirname [info script]] ..]]
source $repo/spec.tcl
source $repo/tools/toolwarn.tcl
set kit [spec::check_kit]
set pdk $::env(PDK_ROOT)/$kit
set blk [spec::get blk_name]
set B $repo/build/block
set O $B/signoff
set R $B/run/results/estray_canary/$blk/base
proc rd {p} { set fh [open $p r]; set t [read $fh]; close $fh; return $t }
set summary {}
set fails {}
proc put {k v} { upvar #0 summary s; lappend s $k $v; puts "SIGNOFF $k = $v" }
proc fail {why} { upvar #0 fails f; lappend f $why; puts "SIGNOFF FAIL: $why" }
# ---- the verdicts (one proc per check; the full run and -judge use the same code)
proc judge_klayout {rep} {
    if {[file exists $rep]} {
        set kt [rd $rep]
        set kn [regexp -all {<item>} $kt]
        put klayout_drc_items $kn
        array set kr {}
        foreach {- c} [regexp -all -inline {<item>\s*<tags\s*/?>(?:[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $kt] { incr kr($c) }
        if {$kn} { put klayout_drc_rules [join [lmap c [lsort [array names kr]] { set _ "$c:$kr($c)" }] ,] }
        if {$kn != 0} { fail "KLayout DRC: $kn items" }
    } else { put klayout_drc_items none; fail "KLayout DRC wrote no report" }
}
proc judge_magic {log drctxt} {
    if {[regexp {MAGIC_DRC_COUNT (\d+)} $log -> mn] && [regexp {MAGIC_EXT_DONE} $log]} {
        put magic_drc_count $mn
        if {$mn} { put magic_drc_rules [join [lrange [split [string trim [rd $drctxt]] \n] 1 end] {; }] }
        if {$mn != 0} { fail "Magic drc(full): $mn errors" }
    } else { put magic_drc_count none; fail "Magic step incomplete" }
}
proc judge_lvs {rep blk} {
    set verdict fail
    if {[file exists $rep]} {
        set t [rd $rep]
        set final ""
        regexp {Final result:\s*([^\n]*)} [string range $t [string last "Final result" $t] end] -> final
        set bad {}
        foreach pat {{Property errors} {do not match} {failed pin matching} {**Mismatch**} {Not checked} {no elements}
                     {(no matching pin)} {(no matching net)} {altered to match} {no matching instance}} {
            if {[string first $pat $t] >= 0} { lappend bad $pat }
        }
        # pin table of the top cell (the last one in the report): every row the same name both sides,
        # and exactly the block's ports
        set pins {}; set pinbad 0
        set k [string last "Circuit 1: $blk " $t]
        if {$k >= 0} {
            foreach line [lrange [split [string range $t $k end] \n] 2 end] {
                if {[string match ---* $line]} break
                set parts [split $line |]
                set a [string trim [lindex $parts 0]]; set b [string trim [lindex $parts 1]]
                if {$a ne $b} { incr pinbad }
                lappend pins $a
            }
        }
        set want [lsort [list [spec::get sdc_clock_port] D Q VGND VPWR]]
        put lvs_pins [join $pins ,]
        if {$pinbad || [lsort $pins] ne $want} { lappend bad "pin table" }
        if {[string first "Cell pin lists are equivalent." [string range $t $k end]] < 0} { lappend bad "pin lists" }
        if {[regexp {(Circuits|Netlists) match uniquely} $final] && $bad eq {}} { set verdict match }
        put lvs_final [string trim $final]
        if {$bad ne {}} { put lvs_flags [join $bad ,] }
    }
    put lvs $verdict
    if {$verdict ne "match"} { fail "LVS: $verdict" }
}
proc judge_sta {log} {
    upvar #0 summary summary
    if {[regexp {STA_DONE} $log]} {
        foreach k {SETUP_WNS HOLD_WNS SLEW_VIOL CAP_VIOL FANOUT_VIOL PATHS} {
            regexp "STA_$k (\\S+)" $log -> v; put sta_[string tolower $k] $v
        }
        array set s $summary
        if {$s(sta_setup_wns) < 0} { fail "setup violation: $s(sta_setup_wns) ns" }
        if {$s(sta_hold_wns) < 0} { fail "hold violation: $s(sta_hold_wns) ns" }
        foreach k {slew cap fanout} { if {$s(sta_${k}_viol) != 0} { fail "max $k violations: $s(sta_${k}_viol)" } }
        set want [expr {[spec::get blk_bits] + 1}]
        if {$s(sta_paths) != $want} { fail "timed end points $s(sta_paths), expected $want" }
        # issue 6: any OpenSTA warning or error not in spec tool_benign
        set w [tw::scan sta $log sta.log]
        put sta_warnings [llength $w]
        if {[llength $w]} { fail "OpenSTA warnings: [join $w {; }]" }
    } else { fail "STA incomplete" }
}
if {[lindex $argv 0] eq "-judge"} {
    set args [lrange $argv 2 end]
    switch -- [lindex $argv 1] {
        klayout { judge_klayout [lindex $args 0] }
        magic   { judge_magic [rd [lindex $args 0]] [lindex $args 1] }
        lvs     { judge_lvs [lindex $args 0] $blk }
        sta     { judge_sta [rd [lindex $args 0]] }
        default { puts "usage: block_signoff.tcl -judge klayout|magic|lvs|sta FILE..."; exit 2 }
    }
    exit [expr {$fails eq {} ? 0 : 1}]
}
file mkdir $O
# incremental: the same inputs give the same sign-off; reprint the summary then
set ins [lsort [concat [list $R/6_final.gds $R/6_final.odb $repo/spec.tcl $repo/tools/magic.sh] \
    [glob -nocomplain $B/src/* $B/platform/lib/* $repo/scripts/block_*] \
    [lmap c [spec::get cells_row] { expr {[file exists $repo/cells/$c/$c.cdl] ? "$repo/cells/$c/$c.cdl" : [continue]} }]]]
set sums [string trim [exec md5sum {*}$ins]]
if {[file exists $O/inputs.md5] && [file exists $O/summary.tsv] && [rd $O/inputs.md5] eq $sums} {
    set res FAIL
    foreach line [split [string trim [rd $O/summary.tsv]] \n] {
        lassign [split $line \t] k v; puts "SIGNOFF $k = $v (up to date)"; if {$k eq "result"} { set res $v }
    }
    exit [expr {$res eq "PASS" ? 0 : 1}]
}
foreach f [glob -nocomplain -directory $O *] { file delete -force $f }
set ::T0 [clock milliseconds]
set py $::env(PYTHON_EXE)
proc step {name args} {
    global O
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args >& $O/$name.log} err]
    put time_$name [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {$rc} {
        # a step's own reason lines (e.g. BLOCK_LVS FAIL: netgen complaint FILE:LINE) before the exit text
        set why [lsearch -all -inline -regexp [split [rd $O/$name.log] \n] {^[A-Z_]+ FAIL}]
        fail "$name: [join [concat $why [list [lindex [split $err \n] end]]] {; }] (see $O/$name.log)"
    }
    # issue 6: the tool's warnings not in spec tool_benign fail the step (Magic and netgen judge
    # their own: tools/magic.sh, scripts/block_lvs.tcl; OpenSTA: judge_sta)
    set tools {openroad sta gds klayout klayout klayout}
    if {[dict exists $tools $name]} {
        set tool [dict get $tools $name]
        set w [tw::scan $tool [rd $O/$name.log] $O/$name.log]
        put warnings_$name [llength $w]
        if {[llength $w]} { fail "$name: [llength $w] $tool warning(s): [join $w {; }]" }
    }
    return [rd $O/$name.log]
}
foreach f [list $R/6_final.odb $R/6_final.gds] { if {![file exists $f]} { puts "no $f: run make block"; exit 1 } }

# which views the run used
set nst 0
foreach line [lrange [split [string trim [rd $B/src/views.tsv]] \n] 1 end] {
    lassign [split $line \t] kind cell src path
    if {$src eq "standin"} { incr nst; puts "SIGNOFF stand-in view: $kind $cell" }
}
put standin_views $nst
if {$nst} { fail "$nst stand-in views (real cell views missing)" }

# corner: the CI Liberty's process -> RC corner -> OpenRCX rules
set ci_proc [lindex [split [spec::get lib_corner_ci] _] 0]
foreach line [lrange [split [string trim [rd $B/src/rc_corners.tsv]] \n] 1 end] {
    lassign [split $line \t] p rc rules tlef
    if {$p eq $ci_proc} { set ci_rc $rc; set ci_rules $rules }
}
put rc_corner "$ci_proc $ci_rc [file tail $ci_rules]"

# ---- OpenROAD: cell count, reference netlists, OpenRCX SPEF
set env(ODB) $R/6_final.odb; set env(OUT) $O; set env(BLK) $blk; set env(RCX_RULES) $ci_rules
set log [step openroad openroad -no_init -exit $repo/scripts/block_signoff_or.tcl]
if {![regexp {SIGNOFF_OR_DONE} $log]} { fail "openroad step did not complete" }
foreach line [split [string trim [rd $O/cells.tsv]] \n] {
    lassign [split $line \t] m n; put cells_$m $n
}

# ---- GDS with pins on drawing datatype
step gds $py -W default $repo/scripts/block_gds.py $R/6_final.gds $O/$blk.gds $blk

# ---- KLayout, kit deck, feol/beol/offgrid on
set thr [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]
step klayout klayout -b -r $pdk/libs.tech/klayout/drc/${kit}_mr.drc -rd input=$O/$blk.gds \
    -rd top_cell=$blk -rd report=$O/klayout_drc.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$thr
judge_klayout $O/klayout_drc.lyrdb

# ---- Magic drc(full) and extraction
set log [step magic bash $repo/tools/magic.sh $repo/scripts/block_magic.tcl $O/$blk.gds $blk $O]
judge_magic $log $O/magic_drc.txt

# ---- netgen LVS
set cdls {}
foreach c [spec::get cells_row] {
    if {![file exists $repo/cells/$c/$c.cdl]} { fail "no CDL for $c" } else { lappend cdls $repo/cells/$c/$c.cdl }
}
set env(LAY) $O/$blk.lay.spice; set env(REF) $O/$blk.pwr.v; set env(CDLS) $cdls; set env(TOP) $blk
set env(SETUP) $pdk/libs.tech/netgen/${kit}_setup.tcl; set env(OUT) $O/lvs.txt
step netgen netgen -batch source $repo/scripts/block_lvs.tcl
judge_lvs $O/lvs.txt $blk

# ---- OpenSTA
set env(LIB) $B/platform/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
set env(NETLIST) $O/$blk.v; set env(SDC) $B/src/$blk.sdc; set env(SPEF) $O/$blk.spef
set log [step sta sta -no_init -exit $repo/scripts/block_sta.tcl]
judge_sta $log

put time_total [format %.1f [expr {([clock milliseconds]-$::T0)/1000.0}]]
put result [expr {$fails eq {} ? "PASS" : "FAIL"}]
set fh [open $O/summary.tsv w]
foreach {k v} $summary { puts $fh "$k\t$v" }
foreach f $fails { puts $fh "fail\t$f" }
close $fh
set fh [open $O/inputs.md5 w]; puts -nonewline $fh $sums; close $fh
exit [expr {$fails eq {} ? 0 : 1}]
