#!/usr/bin/env tclsh
# Collect the closing-note figures of ret_msff and the block from the build outputs into
# reports/figures.md, each with the command that reproduces it.
# Run: make figures   (after make lib retention block_signoff)
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
set R $::REPO
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc need {f} { if {![file exists $f]} { puts stderr "report_figures: missing $f (run make lib retention block_signoff)"; exit 1 }; return $f }
set libn [spec::get lib_name]__[spec::get lib_corner_ci]
set char [slurp [need $R/build/lib/$libn.lib.char.tcl]]
set ret  [slurp [need $R/build/retention/run/results.tcl]]
set sum {}
foreach l [split [slurp [need $R/build/block/signoff/summary.tsv]] \n] { if {$l ne ""} { dict set sum {*}[split $l \t] } }
# sizes from the LEF files (ours committed, the kit's reference)
proc lefsize {f cell} {
    if {![regexp "MACRO $cell\\M.*?SIZE (\\S+) BY (\\S+) ;" [slurp $f] -> w h]} { error "no SIZE of $cell in $f" }
    return [list $w $h]
}
lassign [lefsize $R/cells/ret_msff/ret_msff.lef ret_msff] w h
set kitlef $::env(PDK_ROOT)/[spec::get kit]/libs.ref/[spec::get stdlib_ref]/lef/[spec::get stdlib_ref].lef
lassign [lefsize $kitlef [spec::get ref_ff]] kw kh
# ret_msff beside dfxtp_1, both from their Liberty, through OpenSTA
set ff {}
foreach l [split [exec sta -no_init -exit $R/scripts/compare_ff.tcl 2>@1] \n] { if {[string match "FF *" $l]} { lappend ff [string range $l 3 end] } }
set e [dict get $char energy_report]
proc fj {x} { format %.1f [expr {$x*1000.0}] }
set md "# ret_msff figures (measured)\n\n"
append md "Made by `make figures` (`tclsh scripts/report_figures.tcl`) from the build outputs named below.\n\n"
append md "## Area\n\n| cell | W x H um | area um2 | command |\n|---|---|---|---|\n"
append md "| ret_msff | $w x $h | [format %.2f [expr {$w*$h}]] | `make lef` (cells/ret_msff/ret_msff.lef SIZE) |\n"
append md "| [spec::get ref_ff] | $kw x $kh | [format %.2f [expr {$kw*$kh}]] | kit LEF SIZE |\n\n"
append md "## Timing at tt 27 C 1.8 V (ours) beside the kit's tt 25 C 1.8 V Liberty\n\n"
append md "Command: `sta -no_init -exit scripts/compare_ff.tcl` (both read from their Liberty files; ours is\n"
append md "characterised on the Magic R+C extraction by `make lib`).\n\n```\n[join $ff \n]\n```\n\n"
append md "## Energy per clock edge (tt 27 C 1.8 V, CK slew [spec::get report_slew] ns, Q load [spec::get report_load] pF)\n\n"
append md "Supply energy (VPWR+VPB) per phase of the CK->Q bench, from `make lib` (build/lib/$libn.lib.char.tcl, energy_report),\n"
append md "cross-checked by `tclsh tests/07_crosscheck.tcl`:\n\n| event | fJ |\n|---|---|\n"
append md "| CK rises, Q rises (incl. the load's C V^2) | [fj [dict get $e e4]] |\n| CK rises, Q falls | [fj [dict get $e e9]] |\n"
append md "| CK rises, Q unchanged (D=Q=1 / D=Q=0) | [fj [dict get $e e6]] / [fj [dict get $e e11]] |\n"
append md "| CK falls | [fj [dict get $e e5]] |\n| D rises / falls while CK is low | [fj [dict get $e e3]] / [fj [dict get $e e8]] |\n\n"
append md "## Leakage\n\n"
append md "Liberty (all 8 states of CK, D, Q, 1.8 V, tt 27 C): mean [format %.2f [expr {[dict get $char leak_mean]*1000}]] pW (`make lib`).\n\n"
append md "Retention bench (state written, D opposite, CK = VPWR; `make retention`, build/retention/run/results.tcl):\n\n"
append md "| corner | state | at 1.8 V pW | at vret [spec::get vret] V fW |\n|---|---|---|---|\n"
foreach c [spec::get ci_corners] {
    foreach s {0 1} {
        set L [dict get $ret $c leak $s]
        append md "| $c | $s | [format %.1f [expr {[dict get $L p18_W]*1e12}]] | [format %.2f [expr {[dict get $L pret_W]*1e15}]] |\n"
    }
}
append md "\nThe figures at vret are not resolved better than about 15 %: the same extracted netlist with its R/C lines\n"
append md "in another order gave a DC operating point of 27.7 vs 24.0 fA (tt, state 0) with every node voltage equal\n"
append md "within 1 uV, and tighter tolerances (reltol 1e-4..1e-8, abstol 1e-18..1e-22, gmin 1e-18..1e-21) moved\n"
append md "neither (a likely cause, not proven: the supply net is split into 0.1-ohm pieces, so fA currents hang on\n"
append md "sub-femtovolt differences). The extraction now writes its R/C lines in one sorted order (scripts/ext.tcl),\n"
append md "so the figure repeats from run to run.\n"
append md "\n## Retention (DRV, extracted netlist, 27 C; `make retention`, gate `tclsh tests/08_retention.tcl`)\n\n"
append md "| corner | DC loop-cut DRV0 / DRV1 mV | transient bisection DRV0 / DRV1 mV |\n|---|---|---|\n"
foreach c [spec::get ci_corners] {
    set m1 [dict get $ret $c m1]; set m2 [dict get $ret $c m2]
    append md "| $c | [format %.1f [expr {[dict get $m1 drv0]*1e3}]] / [format %.1f [expr {[dict get $m1 drv1]*1e3}]] |"
    append md " [format %.1f [expr {[dict get $m2 drv0]*1e3}]] / [format %.1f [expr {[dict get $m2 drv1]*1e3}]] |\n"
}
append md "\nMethods, hold times and the longer-hold study: reports/retention.md.\n\n"
append md "## Routed block ([spec::get blk_name], `make block block_signoff`, gate `tclsh tests/10_block.tcl`)\n\n"
append md "| figure | value |\n|---|---|\n"
foreach k {cells_ret_msff cells_tap_slice cells_fill_slice klayout_drc_items magic_drc_count lvs_final sta_setup_wns sta_hold_wns sta_slew_viol sta_cap_viol sta_fanout_viol rc_corner} {
    append md "| $k | [dict get $sum $k] |\n"
}
set f [open $R/reports/figures.md w]; puts -nonewline $f $md; close $f
puts "report_figures: reports/figures.md"
