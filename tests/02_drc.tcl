# Gate 02 DRC: every cell in context and the abutment array are clean in Magic drc(full) AND in
# the kit's KLayout deck (feol beol offgrid). Layouts from `make arrays` (scripts/arrays.tcl):
# ctx_<cell> = tap_slice | cell | tap_slice, arr_abut = 3 rows, the middle one flipped, with
# the flip-flop upright, mirrored, flipped and rotated next to taps and fills. Magic drc(full) runs
# on the Magic array .mag; the KLayout deck runs on build/arrays/<a>.gds, which KLayout assembles
# from the plain cell GDS build/cells/<c>/<c>.gds as instances with the .mag's placements
# (scripts/arrays_gds.py), as the block merge places them: the test checks that the GDS is that
# assembly (one instance per use in the .mag, no shapes in the top cell).
# arr_abut_<canary> (each canary of spec canary_cells): the same with the canary beside itself and
# beside the core. Cells: spec cells_views (cells + canary_cells).
# Also: every cell's nwell starts at the same height (one continuous nwell when abutted), and
# arr_abut really holds flipped and mirrored flip-flops.
# The gate measures with drcj::collect and judges with ONE proc, drcj::judge (scripts/drc_judge.tcl),
# which tests/12_damage_drc.tcl feeds copies of the gate's outputs with one value changed (one
# array, tool or cell alone); the outputs are written to build/arrays/drc_results.tcl.
# Run: tclsh tests/02_drc.tcl
source [file join [file dirname [info script]] views_lib.tcl]
source $::REPO/scripts/drc_judge.tcl
make_targets arrays
set data [drcj::collect]
set f [open $::REPO/build/arrays/drc_results.tcl w]; puts -nonewline $f $data; close $f
if {[catch {drcj::judge $data} j]} { puts "FAIL: drcj::judge threw: $j"; exit 1 }
drcj::report $j
check [dict get $j ok] "drcj::judge: every term of gate 02 holds[expr {[dict get $j ok] ? "" : " ([join [dict get $j why] {; }])"}]"
finish
