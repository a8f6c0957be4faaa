# Gate 9 (no kit cell copied): XOR of diff 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20
# between each of our cells (spec `cells`, build/cells/<cell>/<cell>.gds) and EVERY cell of the
# kit's sky130_fd_sc_hd GDS, aligned at the lower-left of the full bounding box and of the
# compared layers' bounding box, our cell in r0 / mirrored in X / mirrored in Y / r180.
# Pass: no pair is equal (every XOR non-empty). The nearest kit cell and its XOR area are printed.
# Positive controls (a renamed copy of a kit cell IS found equal) are in tests/12_damage_xor.tcl.
# Run: tclsh tests/09_xor.tcl    (folder build/xor/)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts verif_util.tcl]
cd $::REPO
set out [file join $::REPO build xor]
file mkdir $out
vu::need_make gds
set kitgds [file join $::env(PDK_ROOT) [spec::get kit] libs.ref [spec::get stdlib_ref] gds [spec::get stdlib_ref].gds]
set ours {}
foreach c [spec::get cells] {
    set g [file join $::REPO build cells $c $c.gds]
    if {[check [file exists $g] "GDS of $c exists ($g)"]} { lappend ours $g }
}
if {![llength $ours]} { finish }
lassign [run klayout -b -r [file join $::REPO scripts xor.py] -rd repo=$::REPO -rd ours=[join $ours ,] \
    -rd kit=$kitgds -rd report=[file join $out report.txt]] rc txt
puts $txt
check [expr {$rc == 0 && [regexp {XOR_DONE} $txt]}] "xor.py completed (exit $rc)"
regexp {XOR_KITCELLS (\d+)} $txt -> nkit
figure xor_kit_cells_compared [expr {[info exists nkit] ? $nkit : 0}] cells "every cell of [file tail $kitgds], >= 400"
check [expr {[info exists nkit] && $nkit >= 400}] "kit GDS read with all its cells"
set ncell 0
foreach line [split $txt \n] {
    if {[regexp {^XOR_CELL (\S+) .*compared_layers_um2=([0-9.]+) comparisons=(\d+) nearest=(\S+) orient=(\S+) align=(\S+) xor_um2=([0-9.]+)} \
            $line -> c own ncmp near o al x]} {
        incr ncell
        figure xor_nearest_$c $x um2 "> 0 (nearest kit cell $near, $o, align $al; $ncmp comparisons)"
        check [expr {$own > 0}] "$c has shapes on the compared layers ($own um2)"
        check [expr {$x > 0}] "$c differs from every kit cell (smallest XOR $x um2 with $near)"
    }
    if {[regexp {^XOR_EQUAL (.*)} $line -> what]} { check 0 "EQUAL to a kit cell: $what" }
}
check [expr {$ncell == [llength $ours]}] "one result per cell ($ncell of [llength $ours])"
regexp {XOR_TIME ([0-9.]+)} $txt -> tsec
if {[info exists tsec]} { figure xor_time $tsec s "< 60" }
finish
