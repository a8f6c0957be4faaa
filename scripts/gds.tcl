# GDS of one layout: tools/magic.sh scripts/gds.tcl CELL.mag [OUT.gds]
# The .mag is the one generated into build/ (mk/views.mk runs the cell's generator, or copies a
# committed .mag). Default output: <cell>.gds next to the .mag. Subcells (arrays) are found in
# build/cells/*. Refuses a missing file (`load` would make an empty cell) and a .mag that carries
# GDS_FILE/GDS_START (then `gds write` copies foreign bytes instead of our geometry).
# The .mag and every subcell .mag it uses pass tools/maglint.tcl first (Magic drops a malformed
# line without a word); the GDS is written to a temporary name and renamed by tools/magic.sh only
# on success without a Magic warning (issue 6), so a failed run leaves an existing OUT as it was.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source $::REPO/spec.tcl
spec::check_kit
set mag [lindex $::margs 0]
if {$mag eq "" || ![file isfile $mag]} { error "gds: no layout file '$mag'" }
set mag [file normalize $mag]
set top [file rootname [file tail $mag]]
set out [lindex $::margs 1]
if {$out eq ""} { set out [file rootname $mag].gds }
set out [file normalize $out]
source $::REPO/tools/maglint.tcl
# the folders in Magic's search order (addpath appends)
set dirs [concat [lsort [glob -nocomplain -type d $::REPO/build/cells/*]] [list [file dirname $mag]]]
set checked [ml::require $mag $dirs]
foreach d $dirs { addpath $d }
load [file rootname $mag] -dereference
ml::loaded_match $checked
select top cell
set bb [box values]
if {[lindex $bb 2] <= [lindex $bb 0]} { error "gds: '$top' is empty" }
foreach c [concat [list [cellname list self]] [cellname list allcells]] {
    # the whole list: asking for one undefined key makes Magic print "Property name ... is not defined"
    foreach kv [cellname property $c] {
        if {[lindex $kv 0] in {GDS_FILE GDS_START GDS_END}} { error "gds: cell $c has property [lindex $kv 0]" }
    }
}
file mkdir [file dirname $out]
set tmp [file rootname $out].tmp[pid].gds
file delete -force $tmp
if {[catch {
    gds datestamp 0
    gds write $tmp
    if {![file isfile $tmp] || [file size $tmp] < 200} { error "gds: no output $tmp" }
} err]} { file delete -force $tmp; error $err }
magic_commit $tmp $out
puts "GDS_DONE $top -> $out"
