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
# Run: tclsh tests/02_drc.tcl
source [file join [file dirname [info script]] views_lib.tcl]
make_targets arrays
set fails {}
set arrays {}
foreach c $::CELLS { lappend arrays [expr {$c eq "ret_msff" ? "ctx_ret_msff" : "ctx_$c"}] }
lappend arrays arr_abut
# each canary (spec canary_cells among the gated cells) has its own abutment array with the core
set canaries [lmap c [spec::get canary_cells] { expr {$c in $::CELLS ? $c : [continue]} }]
foreach c $canaries { lappend arrays arr_abut_$c }
foreach a $arrays {
    set mag $::REPO/build/arrays/$a.mag; set gds $::REPO/build/arrays/$a.gds
    lassign [magic $::REPO/scripts/drc_magic.tcl $mag $::REPO/build/arrays/$a.drc_magic.txt] rc out
    set n [tagged $out DRC_MAGIC $a]
    if {$n eq ""} { set n "none"; lappend fails "Magic DRC of $a did not run" } elseif {$n != 0 || $rc} { lappend fails "Magic DRC $a = $n" }
    figure drc_magic_$a $n errors "= 0"
    if {$n ne "none" && $n != 0} { puts [join [lsearch -all -inline -regexp [split $out \n] {^  }] \n] }
    # the GDS is the KLayout assembly of the plain cell GDS (scripts/arrays_gds.py), not Magic's
    set f [open $mag]; set nuse [regexp -all -line {^use } [read $f]]; close $f
    set ni none
    if {[file isfile $::REPO/build/arrays/$a.gds.log]} {
        set f [open $::REPO/build/arrays/$a.gds.log]; set ni [tagged [read $f] ARRAY_GDS $a]; close $f
        if {$ni eq ""} { set ni none }
    }
    figure array_gds_instances_$a $ni instances "= $nuse (uses in $a.mag, assembled from cell GDS)"
    if {$ni ne $nuse} { lappend fails "$a.gds is not the KLayout assembly of the cell GDS ($ni instances, $nuse uses)" }
    lassign [run $::REPO/scripts/drc_klayout.sh $gds] rc out
    set k [tagged $out DRC_KLAYOUT $a]
    if {$k eq ""} { set k "none"; lappend fails "KLayout DRC of $a did not run"; puts $out } elseif {$k != 0 || $rc} { lappend fails "KLayout DRC $a = $k"; puts $out }
    figure drc_klayout_$a $k errors "= 0"
}
# nwell bottom edge of every cell (same height in all, so abutting nwells are one)
set ylo {}
foreach c $::CELLS {
    set f [open $::REPO/build/cells/$c/$c.mag]; set t [read $f]; close $f
    set a 1; set b 1; regexp {magscale (\d+) (\d+)} $t -> a b
    set u [expr {0.01 * $a / $b}]
    if {![regexp {<< nwell >>\n((?:rect[^\n]*\n)+)} $t -> rs]} { lappend fails "$c has no nwell"; continue }
    set m 1e9
    foreach {- x0 y0 x1 y1} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $rs] { set m [expr {min($m, $y0)}] }
    set y [format %.3f [expr {$m * $u}]]
    figure nwell_ylo_$c $y um "same in all cells"
    lappend ylo $y
}
if {[llength [lsort -unique $ylo]] != 1} { lappend fails "nwell bottom edges differ: $ylo" }
# arr_abut content: flip-flops upright, mirrored left-right, upside down
set f [open $::REPO/build/arrays/arr_abut.mag]; set t [read $f]; close $f
set ori {}
foreach {- c tr} [regexp -all -inline {use (\S+)\s+\S+[^\n]*\n(?:timestamp[^\n]*\n)?transform ([^\n]*)} $t] {
    if {$c eq "ret_msff"} { lappend ori "[lindex $tr 0] [lindex $tr 4]" }
}
set kinds [lsort -unique $ori]
figure arr_abut_ff_orientations [llength $kinds] kinds ">= 4 (N FN FS S)"
if {[llength $kinds] < 4} { lappend fails "arr_abut holds ret_msff in orientations {$kinds} only" }
# arr_abut_<canary>: the canary in 4 orientations, next to itself and next to the core
foreach cn $canaries {
    set f [open $::REPO/build/arrays/arr_abut_$cn.mag]; set t [read $f]; close $f
    set ori {}; set ncore 0
    foreach {- c tr} [regexp -all -inline {use (\S+)\s+\S+[^\n]*\n(?:timestamp[^\n]*\n)?transform ([^\n]*)} $t] {
        if {$c eq $cn} { lappend ori "[lindex $tr 0] [lindex $tr 4]" }
        if {$c eq [spec::get canary_core]} { incr ncore }
    }
    set kinds [lsort -unique $ori]
    figure arr_abut_${cn}_orientations [llength $kinds] kinds ">= 4 (N FN FS S; [llength $ori] uses, $ncore of the core beside them)"
    if {[llength $kinds] < 4 || $ncore < 1} { lappend fails "arr_abut_$cn holds $cn in orientations {$kinds} only, or no core ($ncore)" }
}
if {[llength $fails]} { puts "FAIL: [join $fails {; }]"; exit 1 }
puts PASS
