# Gate 03 parasitics: the simulation netlist keeps the layout's capacitance. For every cell, each
# net's total capacitance in build/cells/<c>/<c>.pex.spice (`make ext`: R network of extresist,
# capacitors of the C-only extraction, tools/capmerge.tcl) must equal, within spec pex_cap_tol_rel
# (2 %), the total in a C-only extraction made here by a Magic run of its own
# (scripts/cap_only.tcl, folder build/pexcheck/<c>/). A net on one side only fails too.
# Why: Magic's extresist alone drops the substrate capacitance of every net it splits (the master
# storage net of ret_msff had 1.47 fF against 2.30 fF), and every delay, energy and retention
# transient stands on this netlist. Judged by ONE proc, pc::judge (scripts/pexcap.tcl), on the
# measured totals (written to build/pexcheck/results.tcl). Damage cases: tests/12_damage_pex.tcl.
# Run: tclsh tests/03_pex.tcl
source [file join [file dirname [info script]] views_lib.tcl]
source $::REPO/scripts/pexcap.tcl
make_targets ext
set tol [spec::get pex_cap_tol_rel]
# measure: each cell's net totals on both sides (a test error stops the gate)
set data [dict create]
foreach c $::CELLS {
    set out $::REPO/build/pexcheck/$c
    file delete -force $out
    lassign [magic $::REPO/scripts/cap_only.tcl $::REPO/build/cells/$c/$c.mag $out] rc log
    if {$rc || ![regexp -line "^CAP_ONLY_DONE $c " $log]} { puts $log; puts "FAIL: C-only extraction of $c did not complete (test error)"; exit 1 }
    if {[catch {dict create ref [pc::totals $out/$c.cref.spice] dut [pc::totals $::REPO/build/cells/$c/$c.pex.spice]} e]} { puts "FAIL: $e (test error)"; exit 1 }
    dict set data $c $e
}
set f [open $::REPO/build/pexcheck/results.tcl w]; puts -nonewline $f $data; close $f
# judge: ONE proc, pc::judge (scripts/pexcap.tcl), also fed by tests/12_damage_pex.tcl
if {[catch {pc::judge $data $::CELLS $tol} j]} { puts "FAIL: pc::judge threw: $j (test error)"; exit 1 }
dict for {c rows} [dict get $j rows] {
    foreach r $rows {
        lassign $r n ref dut rel ok
        if {$rel ne ""} {
            puts [format "  %-10s %-12s C-only %8.4f fF  pex %8.4f fF  %+6.2f %%" $c $n $ref $dut [expr {100*$rel}]]
        } else {
            puts [format "  %-10s %-12s C-only %s  pex %s  (net on one side only)" $c $n [expr {$ref eq "" ? "-" : $ref}] [expr {$dut eq "" ? "-" : $dut}]]
        }
    }
}
foreach fg [dict get $j figures] { figure {*}$fg }
foreach ck [dict get $j checks] { check {*}$ck }
finish
