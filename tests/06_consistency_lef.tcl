# Gate 06 LEF consistency: the committed cells/<c>/<c>.lef equals the one regenerated from the
# layout (`make lef`, scripts/lef.tcl), and every PIN RECT of it lies on drawn layout of its own
# net (scripts/lefcheck.tcl: inside the drawn shapes of its layer, on the group carrying the pin's
# label and no other pin's). Also the committed tap_slice/fill_slice .mag equal their generators'.
# Run: tclsh tests/06_consistency_lef.tcl
source [file join [file dirname [info script]] views_lib.tcl]
make_targets lef
set fails {}
proc slurp {f} { set h [open $f]; fconfigure $h -translation binary; set t [read $h]; close $h; return $t }
foreach c $::CELLS {
    set built $::REPO/build/cells/$c/$c.lef; set comm $::REPO/cells/$c/$c.lef
    if {![file isfile $comm]} {
        figure lef_committed_equal_$c 0 bool "= 1"; lappend fails "no committed $comm (make lef_commit)"
    } else {
        set eq [expr {[slurp $built] eq [slurp $comm]}]
        figure lef_committed_equal_$c $eq bool "= 1"
        if {!$eq} { lappend fails "cells/$c/$c.lef differs from the regenerated LEF (make lef_commit)" }
    }
    foreach lef [list $built $comm] {
        if {![file isfile $lef]} { continue }
        lassign [run tclsh $::REPO/scripts/lefcheck.tcl $lef $::REPO/build/cells/$c/$c.mag] rc out
        puts $out
        if {$rc} { lappend fails "pins of [file tail [file dirname $lef]]/[file tail $lef] off their shapes" }
    }
}
foreach c $::CELLS {
    # every committed .mag equals its generator's output (ret_msff follows the CDL widths)
    make_targets $::REPO/build/cells/$c/$c.mag
    set comm $::REPO/cells/$c/$c.mag
    set eq [expr {[file isfile $comm] && [slurp $comm] eq [slurp $::REPO/build/cells/$c/$c.mag]}]
    figure mag_committed_equal_$c $eq bool "= 1"
    if {!$eq} { lappend fails "cells/$c/$c.mag differs from its generator's output (make mag_commit)" }
}
if {[llength $fails]} { puts "FAIL: [join $fails {; }]"; exit 1 }
puts PASS
