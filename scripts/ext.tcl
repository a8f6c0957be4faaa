# Extraction of one cell: tools/magic.sh scripts/ext.tcl CELL.mag [CELL.cdl]
# Writes next to CELL.mag:
#   <cell>.lvs.spice  devices only (`ext2spice lvs`), for netgen LVS;
#   <cell>.c.spice    C only (`extract no resistance`, couplings kept): the layout's capacitance.
#   <cell>.pex.spice  for simulation: the resistor network of Magic's extresist with the
#                     capacitance of <cell>.c.spice spread over its sub-nodes (tools/capmerge.tcl:
#                     extresist alone drops every split net's substrate capacitance and turns its
#                     couplings into ground capacitors). R+C and not C only: the cell's internal
#                     nodes run in li1 (12.8 ohm/sq) and poly; toolchain notes measured an inverter
#                     at 30.2/59.9 ps (devices) -> 31.4/62.6 (C) -> 35.5/70.6 ps (R+C), so the wire
#                     resistance is a real part of the delays the Liberty must carry. Gate 03_pex
#                     compares each net's total C with a C-only extraction of its own (2 %).
# Every .subckt header keeps the layout's port order, as Magic's ext2spice writes it (the .mag's
# port indices); the script fails if the extracted port set is not the CDL's (default
# cells/<cell>/<cell>.cdl). The order is not rewritten to the CDL's (issue 15: that hid a layout
# whose ports are in another order); scripts/lvs.tcl judges it against the CDL's. ` **FLOATING`
# marks (ngspice rejects them) are stripped. Stale .ext/.sim/.nodes/.res.ext are deleted first.
# The .mag and its subcells pass tools/maglint.tcl before anything is touched (Magic drops a
# malformed line without a word); both netlists are written to temporary names and renamed only
# when both are complete, so a failed run leaves existing <cell>.lvs.spice/.pex.spice as they were.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source $::REPO/spec.tcl
spec::check_kit
set mag [lindex $::margs 0]
if {$mag eq "" || ![file isfile $mag]} { error "ext: no layout file '$mag'" }
set mag  [file normalize $mag]
set dir  [file dirname $mag]
set cell [file rootname [file tail $mag]]
set cdl  [lindex $::margs 1]
if {$cdl eq ""} { set cdl $::REPO/cells/$cell/$cell.cdl }
if {![file isfile $cdl]} { error "ext: no CDL '$cdl'" }

# ports of the CDL's subckt (continuation lines allowed)
proc cdl_ports {cdl cell} {
    set f [open $cdl]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt { } txt
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports {}
            foreach t $rest { if {[string first = $t] < 0} { lappend ports $t } }
            return $ports
        }
    }
    error "ext: no .subckt $cell in $cdl"
}
# rewrite a spice file: the cell's .subckt must carry the CDL's ports (in Magic's order), no
# **FLOATING marks
proc fix_spice {file cell ports} {
    set f [open $file]; set txt [read $f]; close $f
    regsub -all {\n\+} $txt { } txt
    set out {}
    set seen 0
    foreach line [split $txt \n] {
        regsub -all { \*\*FLOATING} $line {} line
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set have {}
            foreach t $rest { if {[string first = $t] < 0} { lappend have $t } }
            if {[lsort $have] ne [lsort $ports]} {
                error "ext: $file: extracted ports {$have} are not the CDL's {$ports}"
            }
            set line ".subckt $cell [join $have { }]"
            incr seen
        }
        lappend out $line
    }
    if {$seen != 1} { error "ext: $file: found $seen .subckt $cell lines" }
    # R and C lines in one canonical order, renumbered: Magic writes some of them (the pin-to-pin
    # couplings) in an order that changes from run to run, and ngspice's answer at leakage level
    # moves with the element order (seen: a leakage at vret 10.89 vs 11.00 fA on two extractions of
    # the same layout). Sorted by their nodes and value, the netlist is the same on every run.
    set rc {}; set rest {}
    foreach line $out {
        if {[regexp {^([RC])\S*\s+(.*)$} $line -> k body]} { lappend rc [list $k $body] } else { lappend rest $line }
    }
    set n [dict create R 0 C 0]
    set sorted {}
    foreach e [lsort -index 1 [lsort -index 0 $rc]] {
        lassign $e k body
        lappend sorted "$k[dict get $n $k] $body"
        dict incr n $k
    }
    set out {}
    foreach line $rest {
        if {[regexp -nocase {^\s*\.ends} $line]} { lappend out {*}$sorted; set sorted {} }
        lappend out $line
    }
    if {[llength $sorted]} { error "ext: $file: no .ends after the R/C lines" }
    set f [open $file w]; puts -nonewline $f [join $out \n]; close $f
}

set ports [cdl_ports $cdl $cell]
source $::REPO/tools/maglint.tcl
# the folders in Magic's search order: the current one (cd below), then addpath's
set dirs [concat [list $dir] [lsort [glob -nocomplain -type d $::REPO/build/cells/*]]]
set checked [ml::require $mag $dirs]
cd $dir
foreach pat {*.ext *.sim *.nodes *.res.ext} {
    foreach f [glob -nocomplain -directory $dir $pat] { file delete $f }
}
set lvs_out $dir/$cell.lvs.spice; set pex_out $dir/$cell.pex.spice; set cap_out $dir/$cell.c.spice
set lvs_tmp $dir/$cell.lvs.tmp[pid].spice; set pex_tmp $dir/$cell.pex.tmp[pid].spice
set cap_tmp $dir/$cell.c.tmp[pid].spice
file delete -force $lvs_tmp $pex_tmp $cap_tmp
foreach d [lsort [glob -nocomplain -type d $::REPO/build/cells/*]] { addpath $d }
load $dir/$cell -dereference
ml::loaded_match $checked
select top cell
set bb [box values]
if {[lindex $bb 2] <= [lindex $bb 0]} { error "ext: '$cell' is empty" }

# 1. devices only, for LVS
source [file join $::REPO tools magext.tcl]
source [file join $::REPO tools capmerge.tcl]
# 1-3 inside one catch: on any error no netlist is renamed into place
if {[catch {
    mx::lvs_netlist $lvs_tmp
    fix_spice $lvs_tmp $cell $ports

    # 2. C only: every net's substrate and coupling capacitance
    foreach pat {*.ext *.sim *.nodes *.res.ext} {
        foreach f [glob -nocomplain -directory $dir $pat] { file delete $f }
    }
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice short voltage
    ext2spice -o $cap_tmp
    if {![file isfile $cap_tmp]} { error "ext: C-only extraction wrote nothing ($cap_tmp)" }
    fix_spice $cap_tmp $cell $ports

    # 3. R+C: extresist's resistor network, the capacitance of step 2 (tools/capmerge.tcl)
    foreach pat {*.ext *.sim *.nodes *.res.ext} {
        foreach f [glob -nocomplain -directory $dir $pat] { file delete $f }
    }
    extract do local
    extract do capacitance
    # a cell without transistors (tap, fill) has no resistor network to reduce, and resistance
    # extraction crashes Magic on it (seen on tap_slice): it gets C only
    set f [open $lvs_tmp]; set lvs [read $f]; close $f
    set ndev [regexp -all -line -nocase {^\s*[xm]} $lvs]
    extract do coupling
    if {$ndev > 0} { extract do resistance } else { extract no resistance }
    extract all
    if {$ndev > 0} {
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
    }
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist [expr {$ndev > 0 ? "on" : "off"}]
    ext2spice short voltage     ;# joined ports: a 0 V source (ngspice-clean)
    ext2spice -o $pex_tmp
    if {![file isfile $pex_tmp]} { error "ext: extraction wrote nothing ($pex_tmp)" }
    if {$ndev > 0} {
        set f [open $dir/$cell.ext]; set ext [read $f]; close $f
        if {![regexp -line {^substrate\s+"([^"]+)"} $ext -> subnet]} { error "ext: $dir/$cell.ext has no substrate line" }
        set ncap [cm::merge $pex_tmp $cap_tmp $dir/$cell.res.ext $subnet]
        puts "ext: $cell: capacitance of the C-only extraction on the R network ($ncap capacitors)"
    }
    fix_spice $pex_tmp $cell $ports
} err]} { file delete -force $lvs_tmp $pex_tmp $cap_tmp; error $err }
magic_commit $lvs_tmp $lvs_out
magic_commit $cap_tmp $cap_out
magic_commit $pex_tmp $pex_out
puts "EXT_DONE $cell -> $lvs_out $pex_out $cap_out"
