# The reference for gate 03_pex: a C-only extraction of one cell, by a Magic run of its own, in a
# folder of its own (never the views' build folder, so nothing of `make ext` is reused).
# Run: tools/magic.sh scripts/cap_only.tcl CELL.mag OUTDIR   -> OUTDIR/<cell>.cref.spice
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source $::REPO/spec.tcl
spec::check_kit
lassign $::margs mag out
if {$mag eq "" || ![file isfile $mag]} { error "cap_only: no layout file '$mag'" }
if {$out eq ""} { error "cap_only: no output folder" }
set mag [file normalize $mag]; set cell [file rootname [file tail $mag]]
file mkdir $out
set out [file normalize $out]
source $::REPO/tools/maglint.tcl
set dirs [concat [list [file dirname $mag]] [lsort [glob -nocomplain -type d $::REPO/build/cells/*]]]
set checked [ml::require $mag $dirs]
foreach d [lsort [glob -nocomplain -type d $::REPO/build/cells/*]] { addpath $d }
# a private copy: extraction writes .ext files next to the cell it reads
file copy -force $mag $out/$cell.mag
cd $out
foreach pat {*.ext *.spice} { foreach f [glob -nocomplain -directory $out $pat] { file delete $f } }
load $out/$cell -dereference
ml::loaded_match $checked
select top cell
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist off
ext2spice -o $out/$cell.cref.spice
if {![file isfile $out/$cell.cref.spice]} { error "cap_only: nothing written" }
puts "CAP_ONLY_DONE $cell $out/$cell.cref.spice"
