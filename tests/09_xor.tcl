# Gate 9 (no kit cell copied, not even nearly): XOR of diff 65/20, tap 65/44, poly 66/20, li1 67/20
# and met1 68/20 between each of our cells (spec `cells_views` = cells + canary_cells, build/cells/<cell>/<cell>.gds) and EVERY
# cell of the kit's sky130_fd_sc_hd GDS, aligned at the lower-left of the full bounding box and of
# the compared layers' bounding box, our cell in r0 / mirrored in X / mirrored in Y / r180.
# Per cell: frac = smallest XOR area over all those comparisons / our cell's area on the five
# layers (scripts/xor.py says why that area). Pass: frac >= spec xor_min_frac for every cell (a
# cell below it is a copy or a near-copy of the kit cell named), and no pair is equal.
# Damage cases (renamed, mirrored, one poly shape moved 5 nm, one contact added, both sides of
# xor_min_frac) run this same gate on run-time copies: tests/12_damage_xor.tcl.
# Run: tclsh tests/09_xor.tcl                          (our cells; folder build/xor/)
#      tclsh tests/09_xor.tcl -gds A.gds,B.gds -out DIR (only for 12_damage_xor: the cells judged
#                                                        are the given GDS, each named by its file)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts verif_util.tcl]
cd $::REPO
set out [file join $::REPO build xor]
set given {}
foreach {k v} $argv {
    switch -- $k {
        -gds { set given [split $v ,] }
        -out { set out [file normalize $v] }
        default { puts "FAIL: unknown argument $k (use -gds LIST -out DIR)"; exit 1 }
    }
}
file mkdir $out
set lim [spec::get xor_min_frac]
set kitgds [file join $::env(PDK_ROOT) [spec::get kit] libs.ref [spec::get stdlib_ref] gds [spec::get stdlib_ref].gds]
set ours {}
if {[llength $given]} {
    foreach g $given {
        if {[check [file exists $g] "GDS $g exists"]} { lappend ours [file normalize $g] }
    }
} else {
    vu::need_make gds
    foreach c [spec::get cells_views] {
        set g [file join $::REPO build cells $c $c.gds]
        if {[check [file exists $g] "GDS of $c exists ($g)"]} { lappend ours $g }
    }
}
if {![llength $ours]} { finish }
lassign [run klayout -b -r [file join $::REPO scripts xor.py] -rd repo=$::REPO -rd ours=[join $ours ,] \
    -rd kit=$kitgds -rd report=[file join $out report.txt]] rc txt
puts $txt
check [expr {$rc == 0 && [regexp {XOR_DONE} $txt]}] "xor.py completed (exit $rc)"
# issue 6: a KLayout warning not in spec tool_benign fails the gate (tools/toolwarn.tcl)
source [file join $::REPO tools toolwarn.tcl]
set w [tw::scan klayout $txt "klayout xor.py output"]
foreach x $w { puts "TOOLWARN $x" }
figure xor_klayout_warnings [llength $w] count "0 (not in spec tool_benign)"
check [expr {[llength $w] == 0}] "xor.py: no KLayout warning"
regexp {XOR_KITCELLS (\d+)} $txt -> nkit
figure xor_kit_cells_compared [expr {[info exists nkit] ? $nkit : 0}] cells ">= 400 (every cell of [file tail $kitgds])"
check [expr {[info exists nkit] && $nkit >= 400}] "kit GDS read with all its cells"
set ncell 0
foreach line [split $txt \n] {
    if {[regexp {^XOR_CELL (\S+) .*compared_layers_um2=([0-9.]+) comparisons=(\d+) nearest=(\S+) orient=(\S+) align=(\S+) xor_um2=([0-9.]+) own_dbu2=(\d+) xor_dbu2=(\d+) frac=(\S+)} \
            $line -> c own ncmp near o al x own_i x_i fr]} {
        incr ncell
        figure xor_nearest_$c $x um2 "> 0 (nearest kit cell $near, $o, align $al; $ncmp comparisons)"
        figure xor_frac_$c $fr fraction ">= $lim xor_min_frac; XOR $x um2 with $near / our $own um2"
        check [expr {$own_i > 0}] "$c has shapes on the compared layers ($own um2)"
        check [expr {$x_i > 0}] "$c differs from every kit cell (smallest XOR $x um2 with $near)"
        # judged on the integer areas (dbu^2), not on the printed fraction
        if {$own_i > 0 && $x_i >= $lim * $own_i} {
            check 1 "$c is not a copy: XOR fraction $fr >= xor_min_frac $lim (nearest $near)"
        } else {
            check 0 "$c is a copy: XOR fraction $fr < xor_min_frac $lim (nearest $near, $o, align $al, XOR $x of $own um2)"
        }
    }
    if {[regexp {^XOR_EQUAL (.*)} $line -> what]} { check 0 "EQUAL to a kit cell: $what" }
}
check [expr {$ncell == [llength $ours]}] "one result per cell ($ncell of [llength $ours])"
# wall-clock time: information only, never a limit
regexp {XOR_TIME ([0-9.]+)} $txt -> tsec
if {[info exists tsec]} { figure xor_time $tsec s }
finish
