# Gate 03 LVS: every cell's extracted netlist (build/cells/<c>/<c>.lvs.spice, `make ext`) against
# its hand-written CDL, with netgen, judged by scripts/lvs.tcl (final result, pin table, property
# errors; netgen's own exit status and "match uniquely" are not trusted).
# Run: tclsh tests/03_lvs.tcl
source [file join [file dirname [info script]] views_lib.tcl]
make_targets ext
set fails {}
foreach c $::CELLS {
    lassign [run tclsh $::REPO/scripts/lvs.tcl $c] rc out
    puts [join [lsearch -all -inline -regexp [split $out \n] {^(LVS|FIGURE) }] \n]
    set ok [expr {$rc == 0 && [regexp -line "^LVS $c = PASS\$" $out]}]
    figure lvs_pass_$c $ok bool "= 1"
    if {!$ok} { lappend fails "LVS $c" }
}
if {[llength $fails]} { puts "FAIL: [join $fails {; }]"; exit 1 }
puts PASS
