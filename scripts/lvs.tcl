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
set here [file dirname [file dirname [file normalize [info script]]]]
source $here/spec.tcl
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
set nlay [elements $lay $cell]; set nsch [elements $cdl $cell]
puts "FIGURE lvs_${cell}_elements_layout = $nlay count (limit = schematic $nsch)"
if {$nlay != $nsch} { lappend fails "element count layout $nlay vs schematic $nsch" }
foreach bad {{**Mismatch**} {(no matching pin)} {(no matching net)} {Property errors}
             {do not match} {failed pin matching} {altered to match} {no matching instance}} {
    if {[string first $bad $txt] >= 0} { lappend fails "report has '$bad'" }
}
if {$nsch == 0 && $nlay == 0} {
    # netgen does not compare element-free cells; judge the pin table and the port lists
    if {![string match "*has no elements*Not checked*" $final]} { lappend fails "final result '$final'" }
    if {[string first "Cell pin lists are equivalent." $txt] < 0} { lappend fails "pin lists not equivalent" }
    foreach {file} [list $lay $cdl] {
        set f [open $file]; set t [read $f]; close $f
        regsub -all {\n\+} $t { } t
        regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $t -> p
        lappend plist [lsort $p]
    }
    if {[lindex $plist 0] ne [lindex $plist 1]} { lappend fails "ports [lindex $plist 0] vs [lindex $plist 1]" }
} else {
    if {$final ne "Circuits match uniquely."} { lappend fails "final result '$final'" }
    if {[string first "Cell pin lists are equivalent." $txt] < 0} { lappend fails "pin lists not equivalent" }
    if {$nsch == 0} { lappend fails "schematic has no elements" }
}
verdict
