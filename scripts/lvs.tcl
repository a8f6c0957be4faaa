#!/usr/bin/env tclsh
# netgen LVS of one cell: tclsh scripts/lvs.tcl CELL [LAYOUT.spice] [CELL.cdl]
#   defaults: build/cells/<cell>/<cell>.lvs.spice and cells/<cell>/<cell>.cdl
# Writes <layout dir>/<cell>.lvs.txt (netgen report) and .lvs.json, prints one verdict line
#   LVS <cell> = PASS | LVS <cell> = FAIL: <reasons>
# and exits 1 on any failure. netgen exits 0 on mismatches and says "Netlists match uniquely."
# with swapped pins, so the verdict is judged from the report: the final result must be
# "Circuits match uniquely."; no `**Mismatch**`, `(no matching pin)`, `(no matching net)`,
# property errors, `do not match`, `failed pin matching`; the device counts must agree and be
# non-zero. A cell with no elements at all (fill_slice) is "Not checked" by netgen: it passes only
# if both netlists have no elements and the same ports, each its own net (the extraction writes
# joined ports as resistors, so a short would be an element).
# Port order (issue 15): netgen matches ports by name, so two ports swapped in one `.subckt` line
# never reach its report; yet the order is the cell's interface to every netlist that instantiates
# it by position. The layout's order is the one Magic's ext2spice writes: the .mag's port indices.
# Every cell (with devices or none) fails unless both `.subckt <cell>` lines list the same ports in
# the same order (SPICE is case-insensitive, as netgen reads it); the first position that differs
# and its two ports are named.
# netgen's own complaints about the netlists it read (missing .ENDS, a call to a subcircuit that is
# not one of the spec's devices, an ignored line, a parameter mismatch, any error or warning) are
# only in its console log, and netgen still says "match" after them: every log line is judged by
# ngl::complaints (below, also used by scripts/block_lvs.tcl); any complaint fails LVS, named with
# the netlist file and, where netgen gives it, the line.
set here [file dirname [file dirname [file normalize [info script]]]]
source $here/spec.tcl

source $here/tools/toolwarn.tcl
namespace eval ngl {
    # The lines every clean run prints before the comparison, each with why it says nothing about
    # the netlists, are spec `tool_benign` entries of tool netgen (issue 6: one list for every tool,
    # read through tools/toolwarn.tcl). Anything else netgen prints before the comparison is a complaint.
    # during the comparison (its text is judged from the report) only these are complaints
    variable COMPARE_BAD {(?i)\m(error|warning|fatal|missing|undefined|ignoring|segmentation|abort)}
    # (property errors are comparison results, judged from the report)
    variable COMPARE_OK  {^(Property errors were found\.|The following cells had property errors:)$}
}
# complaints of a netgen console log: list of "FILE:LINE: message" (FILE:? when netgen gives no line)
proc ngl::complaints {log} {
    variable COMPARE_BAD; variable COMPARE_OK
    set out {}; set file "(netgen log)"; set phase read; set prev ""; set prevline ""
    foreach line [split $log \n] {
        set line [string trimright $line]
        if {[string trim $line] eq ""} { continue }
        if {$phase eq "compare"} {
            if {[regexp {^Logging to file .* disabled$} $line]} { set phase read; continue }
            if {[regexp $COMPARE_BAD $line] && ![regexp $COMPARE_OK $line]} { lappend out "$file:?: netgen: $line" }
            continue
        }
        # "line number N = '...'": where netgen found the message just before
        if {[regexp {^line number (\d+) = '(.*)'$} $line -> n txt]} {
            if {$prev eq "complaint"} {
                set last [lindex $out end]
                regsub {^(.*?):\?:} $last "\\1:$n:" last
                lset out end "$last (line $n: $txt)"
            } else { lappend out "$file:$n: netgen points at this line: $txt" }
            set prev complaint; continue
        }
        # a second line of a complaint joins it (before the list: after a spec device it is benign)
        if {$prev eq "complaint" && [regexp {^Creating placeholder cell definition\.$} $line]} {
            lset out end "[lindex $out end] ($line)"; set prevline $line; continue
        }
        set ok [expr {[tw::benign netgen $line $prevline] ne ""}]
        set prevline $line
        if {[regexp {^Reading netlist file (\S+) } $line -> f] || [regexp {^BLOCK_LVS reading (\S+)$} $line -> f]
            || [regexp {^Reading setup file (\S+)$} $line -> f]} { set file $f }
        if {[regexp {^Logging to file .* enabled$} $line]} { set phase compare }
        if {$ok} {
            set prev [expr {[regexp {^Call to undefined subcircuit} $line] ? "device" : "ok"}]
            continue
        }
        set msg "$file:?: netgen: $line"
        # a call to an unknown subcircuit: netgen gives no line; name the first one that calls it
        if {[regexp {^Call to undefined subcircuit (\S+)$} $line -> sub] && [file isfile $file]} {
            set fh [open $file]; set k 0
            while {[gets $fh l] >= 0} {
                incr k
                if {[regexp {^\s*[xX]} $l] && [lsearch -exact [regexp -all -inline {\S+} $l] $sub] > 0} {
                    set msg "$file:$k: netgen: $line (first call: $l)"; break
                }
            }
            close $fh
        }
        lappend out $msg
        set prev complaint
    }
    return $out
}
# sourced for ngl::complaints only (scripts/block_lvs.tcl)
if {[info exists ::NGL_ONLY]} { return }
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
lassign $argv cell lay cdl
if {$cell eq ""} { puts stderr "usage: lvs.tcl CELL \[LAYOUT.spice\] \[CELL.cdl\]"; exit 2 }
if {$lay eq ""} { set lay $here/build/cells/$cell/$cell.lvs.spice }
if {$cdl eq ""} { set cdl $here/cells/$cell/$cell.cdl }
set lay [file normalize $lay]; set cdl [file normalize $cdl]
set fails {}
proc verdict {} {
    global cell fails
    if {[llength $fails] == 0} { puts "LVS $cell = PASS"; exit 0 }
    puts "LVS $cell = FAIL: [join $fails {; }]"; exit 1
}
foreach f [list $lay $cdl] {
    if {![file isfile $f]} { lappend fails "missing $f"; verdict }
}
set dir  [file dirname $lay]
set rpt  $dir/$cell.lvs.txt
set json $dir/$cell.lvs.json
file delete -force $rpt $json
set setup $::env(PDK_ROOT)/[spec::get kit]/libs.tech/netgen/[spec::get kit]_setup.tcl
set cwd [pwd]; cd $dir
set rc [catch {exec netgen -batch lvs "$lay $cell" "$cdl $cell" $setup $rpt -json 2>@1} out]
cd $cwd
set f [open $dir/$cell.lvs.log w]; puts $f $out; close $f
set said [ngl::complaints $out]
puts "FIGURE lvs_${cell}_netgen_complaints = [llength $said] count (limit = 0)"
foreach c [lrange $said 0 4] { lappend fails "netgen complaint $c" }
if {[llength $said] > 5} { lappend fails "[expr {[llength $said] - 5}] more netgen complaint(s) in $dir/$cell.lvs.log" }
if {$rc} { lappend fails "netgen exit status non-zero: [lindex [split $out \n] end]" }
if {![file isfile $rpt]} { lappend fails "netgen wrote no report (see $dir/$cell.lvs.log)"; verdict }
set f [open $rpt]; set txt [read $f]; close $f
if {![regexp {Final result:\s*([^\n]*)} $txt -> final]} { lappend fails "no final result"; verdict }
# element counts of both netlists, from the netlists themselves
proc elements {file cell} {
    set f [open $file]; set t [read $f]; close $f
    regsub -all {\n\+} $t { } t
    set in 0; set n 0
    foreach l [split $t \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.ends} $l]} { break }
        if {$in && [regexp -nocase {^\s*[a-z]} $l] && ![regexp {^\s*\*} $l]} { incr n }
    }
    return $n
}
# the `.subckt CELL` line(s) of a netlist: {count ports} (continuation lines joined, parameters
# (name=value, after PARAMS:) dropped, the first definition's ports)
proc subckt_ports {file cell} {
    set f [open $file]; set t [read $f]; close $f
    regsub -all {\n\+} $t { } t   ;# as netgen: a "+" in column 1 continues the line
    set n 0; set ports {}
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 2 || ![string equal -nocase [lindex $w 0] .subckt]
            || ![string equal -nocase [lindex $w 1] $cell]} { continue }
        if {[incr n] > 1} { continue }
        foreach p [lrange $w 2 end] {
            if {[string first = $p] >= 0 || [string match -nocase params: $p]} { break }
            lappend ports $p
        }
    }
    return [list $n $ports]
}
# layout vs schematic port order: list of failure reasons (empty: same ports, same order)
proc port_order {lay cdl cell} {
    set out {}
    lassign [subckt_ports $lay $cell] nl pl
    lassign [subckt_ports $cdl $cell] ns ps
    foreach {side file n} [list layout $lay $nl schematic $cdl $ns] {
        if {$n == 0} { lappend out "port order: the $side netlist $file has no .subckt $cell line" }
        if {$n > 1} { lappend out "port order: the $side netlist $file defines .subckt $cell $n times" }
    }
    if {[llength $out]} { return [list $out -1] }
    set k -1; set ndiff 0
    for {set i 0} {$i < max([llength $pl], [llength $ps])} {incr i} {
        if {![string equal -nocase [lindex $pl $i] [lindex $ps $i]]} {
            incr ndiff
            if {$k < 0} { set k $i }
        }
    }
    if {$k < 0} { return [list {} 0] }
    set a [expr {$k < [llength $pl] ? [lindex $pl $k] : "(none)"}]
    set b [expr {$k < [llength $ps] ? [lindex $ps $k] : "(none)"}]
    set what [expr {[lsort [string tolower $pl]] eq [lsort [string tolower $ps]] ? "port order" : "port list"}]
    lappend out "$what: position [expr {$k + 1}] is $a in the layout and $b in the schematic (layout: .subckt $cell $pl, schematic: .subckt $cell $ps)"
    return [list $out $ndiff]
}
lassign [port_order $lay $cdl $cell] said ndiff
puts "FIGURE lvs_${cell}_port_positions_differing = $ndiff count (limit = 0)"
lappend fails {*}$said
set nlay [elements $lay $cell]; set nsch [elements $cdl $cell]
puts "FIGURE lvs_${cell}_elements_layout = $nlay count (limit = schematic $nsch)"
if {$nlay != $nsch} { lappend fails "element count layout $nlay vs schematic $nsch" }
foreach bad {{**Mismatch**} {(no matching pin)} {(no matching net)}
             {do not match} {failed pin matching} {altered to match} {no matching instance}} {
    if {[string first $bad $txt] >= 0} { lappend fails "report has '$bad'" }
}
# property errors, each named: "<model>:<layout device> vs. <model>:<schematic device>:" then one
# line per property " w circuit1: 0.44   circuit2: 0.445   (delta=1.13%, cutoff=1%)"
if {[string first {Property errors} $txt] >= 0} {
    set n 0; set dev ""
    foreach l [split $txt \n] {
        if {[regexp {^(\S+) vs\. (\S+):$} $l -> d1 d2]} { set dev "layout $d1 vs schematic $d2"; continue }
        if {$dev ne "" && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s*(.*)$} $l -> p v1 v2 rest]} {
            if {[incr n] <= 5} { lappend fails "property error: $dev: $p $v1 vs $v2 [string trim $rest]" }
            continue
        }
        set dev ""
    }
    if {$n > 5} { lappend fails "[expr {$n - 5}] more property error(s) in $rpt" }
    if {$n == 0} { lappend fails "property errors (report has 'Property errors', none named in it)" }
}
if {$nsch == 0 && $nlay == 0} {
    # netgen does not compare element-free cells; judge the pin table and the port lists
    if {![string match "*has no elements*Not checked*" $final]} { lappend fails "final result '$final'" }
    if {[string first "Cell pin lists are equivalent." $txt] < 0} { lappend fails "pin lists not equivalent" }
    # the ports and their order: port_order above
} else {
    if {$final ne "Circuits match uniquely."} { lappend fails "final result '$final'" }
    if {[string first "Cell pin lists are equivalent." $txt] < 0} { lappend fails "pin lists not equivalent" }
    if {$nsch == 0} { lappend fails "schematic has no elements" }
}
verdict
