# Gate 06 LEF consistency: the committed cells/<c>/<c>.lef equals the one regenerated from the
# layout (`make lef`, scripts/lef.tcl), and every PIN RECT of it lies on drawn layout of its own
# net (scripts/lefcheck.tcl: inside the drawn shapes of its layer, on the group carrying the pin's
# label and no other pin's). Also the committed tap_slice/fill_slice .mag equal their generators'.
# Measured by lefj::collect, judged by ONE proc, lefj::judge (scripts/lef_judge.tcl), which
# tests/12_damage_lef.tcl feeds copies of the gate's outputs (build/lefcheck_results.tcl) with one
# cell's value changed.
# Run: tclsh tests/06_consistency_lef.tcl
source [file join [file dirname [info script]] views_lib.tcl]
source $::REPO/scripts/lef_judge.tcl
make_targets lef {*}[lmap c $::CELLS { string cat $::REPO/build/cells/$c/$c.mag }]
set data [lefj::collect]
dict for {c e} $data { foreach k {check_built check_comm} { if {[dict exists $e $k]} { puts [dict get $e $k out] } } }
set f [open $::REPO/build/lefcheck_results.tcl w]; puts -nonewline $f $data; close $f
if {[catch {lefj::judge $data} j]} { puts "FAIL: lefj::judge threw: $j"; exit 1 }
lefj::report $j
check [dict get $j ok] "lefj::judge: every term of gate 06 (LEF) holds[expr {[dict get $j ok] ? "" : " ([join [dict get $j why] {; }])"}]"
finish
