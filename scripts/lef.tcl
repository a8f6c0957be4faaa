# LEF of one cell: tools/magic.sh scripts/lef.tcl CELL.mag [OUT.lef]
# `lef write -toplayer` (the kit's style: met1 power pins SHAPE ABUTMENT, li1 as OBS, CLASS/SITE/
# SYMMETRY from LEFclass/LEFsite/LEFsymmetry, SIZE from FIXED_BBOX). Default output <cell>.lef next
# to the .mag. No timestamp in the output: byte-identical on re-runs.
# The .mag passes tools/maglint.tcl first (Magic drops a malformed line without a word); the LEF is
# written to a temporary name and renamed (tools/magic.sh) only on success without a warning (a failed run leaves OUT as it was).
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source $::REPO/spec.tcl
spec::check_kit
set mag [lindex $::margs 0]
if {$mag eq "" || ![file isfile $mag]} { error "lef: no layout file '$mag'" }
set mag [file normalize $mag]
set top [file rootname [file tail $mag]]
set out [lindex $::margs 1]
if {$out eq ""} { set out [file rootname $mag].lef }
set out [file normalize $out]
source $::REPO/tools/maglint.tcl
set checked [ml::require $mag [list [file dirname $mag]]]
load [file rootname $mag] -dereference
ml::loaded_match $checked
select top cell
set bb [box values]
if {[lindex $bb 2] <= [lindex $bb 0]} { error "lef: '$top' is empty" }
foreach p {FIXED_BBOX LEFclass LEFsite LEFsymmetry} {
    if {[catch {cellname property [cellname list self] $p} v] || $v eq ""} { error "lef: $top has no property $p" }
}
file mkdir [file dirname $out]
set tmp [file rootname $out].tmp[pid].lef
file delete -force $tmp
if {[catch {
    lef write $tmp -toplayer
    if {![file isfile $tmp] || [file size $tmp] == 0} { error "lef: no output $tmp" }
} err]} { file delete -force $tmp; error $err }
magic_commit $tmp $out
puts "LEF_DONE $top -> $out"
