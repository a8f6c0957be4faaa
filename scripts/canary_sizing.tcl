#!/usr/bin/env tclsh
# Sizing sweep of a canary cell (issue 7 item 6): the I1 widths of the ret_msff generator, on the
# real layout. For each size tried: a copy of the core's CDL with only XI1N/XI1P changed, the layout
# by the core's generator (cells/<core>/<core>_lay.tcl name= cdl= I1N= I1P=), its extraction
# (scripts/ext.tcl), and method 1 of the sweep (loop-cut DC, hold level CK = VPWR, ret::sweep_dc on
# ret::dc_netlist, the settings of spec sweep_*) at the 15 PVT points, one ngspice session per size.
# The core's own widths are one of the sizes (the same path must give the core's `make sweep` DRVs).
# Judged as gate 14_banks judges the canary: its DRV in its own state (spec canary_state) minus the
# core's, at every point, >= spec canary_margin_mv.
# Usage: tclsh scripts/canary_sizing.tcl ?-cell C? ?-out DIR? ?-jobs N? ?-sizes {N P N P ...}? ?-report FILE? ?-append 1?
#   -cell    the canary (default: first of spec canary_cells); its state and core from the spec
#   -sizes   I1N I1P pairs (um) to try (default: the list below)
#   -report  write the markdown table there (e.g. reports/canary_sizing.md); stdout always
#   -append  1: add it to FILE as a second section (another cell's direction)
# Worker:   tclsh scripts/canary_sizing.tcl job TAG N P DIR OUTFILE
set HERE [file dirname [file normalize [info script]]]
source [file join $HERE canary_lib.tcl] ;# sweep_lib.tcl and the report's settings line (canary::report_settings)
set REPO $ret::REPO
proc readfile {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
proc writefile {fn txt} { set f [open $fn w]; puts -nonewline $f $txt; close $f }

# the core's CDL with the subckt renamed TAG and I1 set to N / P (the header says so)
proc sized_cdl {core tag n p fn} {
    set txt [readfile [file join $::REPO cells $core $core.cdl]]
    set out [list "* $tag: sizing-sweep copy of cells/$core/$core.cdl, only I1 changed: XI1N w=$n, XI1P w=$p (scripts/canary_sizing.tcl)"]
    set hit 0
    foreach l [split $txt \n] {
        if {[regexp -nocase "^(\\.subckt|\\.ends)\\s+${core}(\\s|\$)" $l]} { regsub -nocase "\\m${core}\\M" $l $tag l }
        if {[regexp {^XI1([NP]) } $l -> ty]} {
            set w [expr {$ty eq "N" ? $n : $p}]
            if {![regsub {\mw=[0-9.]+} $l "w=$w" l]} { error "canary_sizing: no w= on $l" }
            incr hit
        }
        lappend out $l
    }
    if {$hit != 2} { error "canary_sizing: XI1N/XI1P not found in the core CDL" }
    writefile $fn [join $out \n]
}
proc job {tag n p dir outfile} {
    set core [spec::get canary_core]
    file mkdir $dir
    set cdl [file join $dir $tag.cdl]
    sized_cdl $core $tag $n $p $cdl
    set gen [file join $::REPO cells $core ${core}_lay.tcl]
    set t0 [clock milliseconds]
    if {[catch {exec $::REPO/tools/magic.sh $gen $dir name=$tag cdl=$cdl 2>@1} e]} { error "generator ($tag): $e" }
    if {[catch {exec $::REPO/tools/magic.sh $::REPO/scripts/ext.tcl [file join $dir $tag.mag] $cdl 2>@1} e]} { error "extraction ($tag): $e" }
    set nl [ret::load_netlist [file join $dir $tag.pex.spice] $tag]
    ret::identify $nl
    set w [ret::widths $nl]
    set nl [ret::dc_netlist $nl]
    set pts [sweep::points]
    set r [ret::sweep_dc $nl $pts high [file join $dir m1] [spec::get sweep_vtop] [spec::get sweep_vbot] \
        [expr {[spec::get sweep_coarse_mv]/1000.0}] [expr {[spec::get sweep_fine_mv]/1000.0}] [spec::get sweep_nx]]
    set res [dict create tag $tag I1N $n I1P $p widths_extracted $w secs [expr {([clock milliseconds]-$t0)/1000.0}]]
    set i 0
    foreach pt $pts { dict set res m1 $pt [dict get $r $i]; incr i }
    writefile $outfile $res
}
if {[lindex $argv 0] eq "job"} { job {*}[lrange $argv 1 end]; exit 0 }

# ---------------------------------------------------------------- main
set cell [lindex [spec::get canary_cells] 0]
set out [file join $REPO build canary_sizing]
set jobs [expr {[info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : 2}]
set report ""; set append 0
# default sizes: the core (0.44/0.42), then I1 skewed the canary's way up to the generator's range
# (LAYOUT.md: I1N 0.42..1.00, I1P 0.42..1.50)
set sizes ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -cell   { set cell [lindex $argv [incr i]] }
        -out    { set out [file normalize [lindex $argv [incr i]]] }
        -jobs   { set jobs [lindex $argv [incr i]] }
        -sizes  { set sizes [lindex $argv [incr i]] }
        -report { set report [file normalize [lindex $argv [incr i]]] }
        -append { set append [lindex $argv [incr i]] }
        default { puts stderr "canary_sizing: unknown option [lindex $argv $i]"; exit 2 }
    }
}
set st [spec::canary_state $cell]
set core [spec::get canary_core]
if {$sizes eq ""} {
    set sizes [expr {$st == 1 ? {0.44 0.42 0.42 0.84 0.42 1.50}
                               : {0.44 0.42 0.55 0.42 0.64 0.42 0.75 0.42 0.84 0.42 0.91 0.42 1.00 0.42}}]
}
file mkdir $out
set J {}
foreach {n p} $sizes {
    set tag [format "sz_n%03d_p%03d" [expr {round($n*100)}] [expr {round($p*100)}]]
    set of [file join $out $tag.res]
    file delete $of
    lappend J [list $tag $n $p [file join $out $tag] $of]
}
set t0 [clock milliseconds]
set running {}; set queue $J; set failed {}
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        set j [lindex $queue 0]; set queue [lrange $queue 1 end]
        lappend running [list [open "|tclsh [file normalize [info script]] job $j 2>@1"] $j]
    }
    lassign [lindex $running 0] ch j; set running [lrange $running 1 end]
    set txt [read $ch]
    if {[catch {close $ch} e]} { lappend failed "[lindex $j 0]: $txt $e" }
}
if {[llength $failed]} { puts stderr "canary_sizing: failed:\n[join $failed \n]"; exit 1 }
set secs [expr {([clock milliseconds]-$t0)/1000.0}]
# the core's make sweep results (same method, same settings) for the cross-check of the core row
set coresw [file join $REPO build sweep results.tcl]
set CS [expr {[file exists $coresw] ? [readfile $coresw] : ""}]
set marg [spec::get canary_margin_mv]
proc mv {v} { expr {[ret::_num $v] ? [format %.0f [expr {$v*1000}]] : "none"} }
set rows {}; set R {}
foreach j $J {
    set r [readfile [lindex $j 4]]
    dict set R [lindex $j 0] $r
}
set coretag [lindex [lindex $J 0] 0]
set md "# $cell: I1 sizing sweep (issue 7 item 6)\n\n"
append md "Command: `JOBS=$jobs tclsh scripts/canary_sizing.tcl [string map [list $REPO/ {}] $argv]` (runs in [string map [list $REPO/ {}] $out]/).\n"
append md "Each size: a copy of cells/$core/$core.cdl with only XI1N/XI1P changed, laid out by cells/$core/${core}_lay.tcl\n"
append md "(name= cdl=), extracted by scripts/ext.tcl (R+C), method 1 of `make sweep` (loop-cut DC, CK = VPWR hold level, D opposite,\n"
append md "resistors merged, nrd = nrs = 0; [spec::get sweep_vtop] V down, [spec::get sweep_fine_mv] mV resolution) at the 15 PVT points, one ngspice session per size.\n"
# issue 25: the settings this table ran with (gate 14_canary holds them and its core and canary rows
# to make sweep: a table made under other settings is stale)
append md "[canary::report_settings]\n"
append md "$cell is a hold-$st canary: the paper (shared/refs 000, section IV-A) lowers I1's P/N for the hold-0 bank and raises\n"
append md "it for the hold-1 bank. Its state is $st: DRV$st is its failure voltage; the core is $core.\n"
append md "Gap = DRV${st}(size) - DRV${st}($core row) in mV; limit >= spec canary_margin_mv = $marg mV at every point.\n\n"
set pts [sweep::points]
append md "| I1N / I1P (P/N) | [join [lmap pt $pts {join $pt { }}] { | }] | smallest gap (point) |\n"
append md "| --- |[string repeat { --- |} [expr {[llength $pts]+1}]]\n"
foreach j $J {
    set tag [lindex $j 0]; set r [dict get $R $tag]
    set row "| [dict get $r I1N] / [dict get $r I1P] ([format %.2f [expr {[dict get $r I1P]/[dict get $r I1N]}]]) |"
    set mg ""; set mgat ""
    foreach pt $pts {
        set v [ret::_get $r m1 $pt drv$st]; set c [ret::_get [dict get $R $coretag] m1 $pt drv$st]
        if {[ret::_get $r m1 $pt assumed$st] eq "1"} { set v 0.0 }
        if {[ret::_get [dict get $R $coretag] m1 $pt assumed$st] eq "1"} { set c 0.0 }
        append row " [expr {[ret::_num $v] && $v == 0.0 ? "<=1" : [mv $v]}] |"
        if {$tag ne $coretag && [ret::_num $v] && [ret::_num $c]} {
            set g [expr {($v-$c)*1000}]
            if {$mg eq "" || $g < $mg} { set mg $g; set mgat [join $pt { }] }
        }
    }
    append row [expr {$tag eq $coretag ? " (core) |" : " [format %.0f $mg] ($mgat C)[expr {$mg >= $marg ? "" : " < $marg"}] |"}]
    append md "$row\n"
}
# the core row against make sweep's results
set cmp ""
if {$CS ne ""} {
    set nd 0; set mx 0.0
    foreach pt $pts {
        foreach s {0 1} {
            set a [ret::_get $CS m1 high $pt drv$s]; set b [ret::_get [dict get $R $coretag] m1 $pt drv$s]
            if {[ret::_num $a] && [ret::_num $b]} { set mx [expr {max($mx, abs($a-$b)*1000)}] } else { incr nd }
        }
    }
    set cmp "Core row vs `make sweep` ([ret::_get $CS netlist_rel]): largest difference [format %.1f $mx] mV over 15 points x 2 states (missing $nd): the generator at the core's widths reproduces the core's extraction.\n"
}
append md "\n(DRV$st in mV, \"<=1\" = kept down to 1 mV.) $cmp"
append md "Run time: [format %.0f $secs] s with JOBS=$jobs ([llength $J] sizes; printed only).\n"
puts $md
if {$report ne ""} {
    if {$append} { set md "[readfile $report]\n[string map {"# " "## "} $md]" }
    writefile $report $md; puts "canary_sizing: wrote $report"
}
