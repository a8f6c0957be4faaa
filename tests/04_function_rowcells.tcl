# Gate 4 for the row cells without logic (issue 18): the cells of spec cells_views whose CDL has no
# device (today tap_slice and fill_slice) have no function to simulate against a Verilog model
# (04_function does ret_msff and the canaries); each gets a DC test on its Magic extraction instead,
# which shows what it is for (scripts/rowcells.tcl rc::judge; copies and runs in build/func/rowcells/):
#   pins  its CDL ports are ports of the extraction, VPWR on the top and VGND on the bottom met1 rail
#         (spec rail_pins, rail_w), on distinct nets; VPB on the n-well and VNB on the p-well where
#         the CDL has them (spec well_pins)
#   dc    no DC path from VPWR to VGND: ngspice op at vdd (tt, 27 C, wells at their rails) on the
#         extraction, current into the VPWR side <= spec rowcell_idd_max
#   tie   a well tap (LEFclass CORE WELLTAP) ties its neighbours' wells: with a one-site piece of the
#         row's n-well and p-well abutted on each side, Magic's extresist network from VPWR to the
#         n-well's far edge and from VGND to the p-well's far edge, solved by ngspice with a 1 uA test
#         current, <= spec tap_tie_r_max (each well, each side)
# Damage cases (contacts removed, rails shorted, pins swapped, just past / inside each bound):
# tests/12_damage_function_rowcells.tcl.
# Run: tclsh tests/04_function_rowcells.tcl
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts rowcells.tcl]
cd $::REPO
set cells [rc::cells]
make_target -s models {*}[lmap c $cells {string cat $::REPO/build/cells/$c/$c.mag}]
figure rowcell_cells [llength $cells] cells "> 0 (cells_views with no device in their CDL: [join $cells { }])"
check [expr {[llength $cells] > 0}] "the spec's cells include cells without logic ([join $cells { }])"
set taps 0
foreach c $cells {
    set mag $::REPO/build/cells/$c/$c.mag
    set tap [string match *WELLTAP* [rc::lefclass $mag]]
    incr taps $tap
    puts "---- $c ([expr {$tap ? "well tap: pins, dc, tie" : "pins, dc"}])"
    if {[catch {rc::judge [dict create cell $c mag $mag dir $::REPO/build/func/rowcells/$c]} j]} {
        check 0 "$c: the test did not run: $j"
        continue
    }
    foreach w [dict get $j why] { puts "  $w" }
    check [dict get $j ok] "$c: pins on their rails and wells, no DC path VPWR-VGND[expr {$tap ? ", wells tied" : ""}]"
}
# the tie test must have run on at least one tap (a row needs one; spec cells_row)
figure rowcell_taps $taps cells "> 0 (LEFclass CORE WELLTAP among them)"
check [expr {$taps > 0}] "a well tap is among the cells without logic"
finish
