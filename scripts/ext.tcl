# Extraction of one cell: tools/magic.sh scripts/ext.tcl CELL.mag [CELL.cdl]
# Writes next to CELL.mag:
#   <cell>.lvs.spice  devices only (`ext2spice lvs`), for netgen LVS;
#   <cell>.pex.spice  Magic R+C extraction, for simulation. R+C and not C only: the cell's
#                     internal nodes run in li1 (12.8 ohm/sq) and poly; toolchain notes measured
#                     an inverter at 30.2/59.9 ps (devices) -> 31.4/62.6 (C) -> 35.5/70.6 ps (R+C),
#                     so the wire resistance is a real part of the delays the Liberty must carry.
# Both .subckt headers carry the ports in the CDL's order (default cells/<cell>/<cell>.cdl):
# the header is reordered by name (the body refers to nets by name, so this is exact) and the
# script fails if the extracted port set is not the CDL's. ` **FLOATING` marks (ngspice
# rejects them) are stripped. Stale .ext/.sim/.nodes/.res.ext are deleted first.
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
# rewrite a spice file: CDL port order on the cell's .subckt, no **FLOATING marks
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
            set line ".subckt $cell [join $ports { }]"
            incr seen
        }
        lappend out $line
    }
    if {$seen != 1} { error "ext: $file: found $seen .subckt $cell lines" }
    set f [open $file w]; puts -nonewline $f [join $out \n]; close $f
}

set ports [cdl_ports $cdl $cell]
cd $dir
foreach pat {*.ext *.sim *.nodes *.res.ext} {
    foreach f [glob -nocomplain -directory $dir $pat] { file delete $f }
}
file delete -force $dir/$cell.lvs.spice $dir/$cell.pex.spice
foreach d [lsort [glob -nocomplain -type d $::REPO/build/cells/*]] { addpath $d }
load $dir/$cell -dereference
select top cell
set bb [box values]
if {[lindex $bb 2] <= [lindex $bb 0]} { error "ext: '$cell' is empty" }

# 1. devices only, for LVS
source [file join $::REPO tools magext.tcl]
mx::lvs_netlist $dir/$cell.lvs.spice
fix_spice $dir/$cell.lvs.spice $cell $ports

# 2. R+C
foreach pat {*.ext *.sim *.nodes *.res.ext} {
    foreach f [glob -nocomplain -directory $dir $pat] { file delete $f }
}
extract do local
extract do capacitance
# a cell without transistors (tap, fill) has no resistor network to reduce, and resistance
# extraction crashes Magic on it (seen on tap_slice): it gets C only
set f [open $dir/$cell.lvs.spice]; set lvs [read $f]; close $f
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
ext2spice -o $dir/$cell.pex.spice
fix_spice $dir/$cell.pex.spice $cell $ports
puts "EXT_DONE $cell -> $dir/$cell.lvs.spice $dir/$cell.pex.spice"
