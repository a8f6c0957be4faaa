# Magic part of the block sign-off, run through tools/magic.sh (fails unless it completes):
#   tools/magic.sh scripts/block_magic.tcl GDS TOP OUTDIR
# Reads the merged sign-off GDS, runs drc(full) on the whole block (count + rule list to
# OUTDIR/magic_drc.txt) and writes the LVS netlist OUTDIR/<top>.lay.spice (Magic extraction).
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
lassign $::margs gds top out
if {![file exists $gds]} { error "no GDS $gds" }
cd $out
foreach f [glob -nocomplain *.ext] { file delete $f }
gds flatglob *VIA*
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} { error "top cell $top not in $gds" }
load $top
select top cell
expand
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set fh [open $out/magic_drc.txt w]
puts $fh "total $n"
foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes]\t$why" }
close $fh
puts "MAGIC_DRC_COUNT $n"
source [file join $::REPO tools magext.tcl]
mx::lvs_netlist $out/$top.lay.spice
puts "MAGIC_EXT_DONE"
