# Gate 14 canary (issue 7 item 6; use case 1 "canary above core"): every canary of spec canary_cells
# fails in its own state (canary0_*: hold 0, canary1_*: hold 1; spec::canary_state) at a higher supply
# than the core (spec canary_core) at each of the 15 PVT points, by at least spec canary_margin_mv.
# From `make sweep`: build/sweep/results.tcl (the core) and build/sweep/<canary>/results.tcl
# (scripts/sweep_canary.tcl: method 1 at the hold level on the canary's own extraction, and the
# method-2 order check between the two DRVs). Judged by ONE proc, canary::judge
# (scripts/canary_lib.tcl: checks cell points settings found margin order); tests/12_damage_canary.tcl
# feeds it damaged copies. Prints every gap, the smallest gap and its point.
# Also: the canary is the core with only I1 changed: its CDL equals the core's line for line except
# the subckt name, comment lines and the w= of XI1N/XI1P, and I1's P/N moved the paper's way (down
# for the hold-0 bank, up for the hold-1 bank); its layout comes from the core's generator
# (its <c>_lay.tcl sources cells/<core>/<core>_lay.tcl).
# Run: tclsh tests/14_canary.tcl     (builds through `make sweep`)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/canary_lib.tcl
set core [spec::get canary_core]
set cans [spec::get canary_cells]
check [expr {[llength $cans] >= 1}] "spec canary_cells names at least one canary ($cans)"
foreach c $cans { check [expr {$c in [spec::get ret_cells]}] "$c is in spec ret_cells (make sweep runs it)" }
make_target sweep
proc slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
set CR [slurp $::REPO/build/sweep/results.tcl]
puts "core: [ret::_get $CR cell], netlist [ret::_get $CR netlist_rel] (cksum [ret::_get $CR netlist_cksum])"
foreach c $cans {
    puts "==== $c"
    # ---- only I1 changed, the paper's way (canary::cdl_judge)
    set cj [canary::cdl_judge [slurp $::REPO/cells/$core/$core.cdl] [slurp $::REPO/cells/$c/$c.cdl] $core $c]
    puts [join [dict get $cj lines] \n]
    foreach w [dict get $cj why] { check 0 "$c: $w" }
    check [dict get $cj ok] "$c: CDL = the core's with only XI1N/XI1P w= changed, I1 P/N moved the hold-[spec::canary_state $c] way"
    set gen $::REPO/cells/$c/${c}_lay.tcl
    check [expr {[file exists $gen] && [regexp "source \\\$::REPO/cells/$core/${core}_lay.tcl" [slurp $gen]]}] "$c: layout by the core's generator (cells/$c/${c}_lay.tcl sources cells/$core/${core}_lay.tcl)"
    # ---- the sweep: canary above core at every point, by the margin; method 2 agrees on the order
    set fn $::REPO/build/sweep/$c/results.tcl
    if {![check [file exists $fn] "build/sweep/$c/results.tcl written by make sweep"]} continue
    set R [slurp $fn]
    set ck [lindex [exec cksum $::REPO/build/cells/$c/$c.pex.spice] 0]
    check [expr {[ret::_get $R netlist_cksum] eq $ck}] "$c: the sweep ran on the current extraction build/cells/$c/$c.pex.spice (cksum $ck)"
    check [expr {[ret::_get $R core_netlist_cksum] eq [ret::_get $CR netlist_cksum]}] "$c: the order check ran on the core netlist the core's sweep used (cksum [ret::_get $R core_netlist_cksum])"
    puts "netlist: [ret::_get $R netlist_rel] (cksum [ret::_get $R netlist_cksum]); info: [ret::_get $R ngspice_runs] ngspice runs, [ret::_get $R secs_total] s with JOBS=[ret::_get $R jobs] (no limit)"
    if {[catch {canary::judge $CR $R} j]} { check 0 "canary::judge threw: $j"; continue }
    puts [join [dict get $j lines] \n]
    foreach w [dict get $j why] { check 0 "$c: $w" }
    check [dict get $j ok] "$c: canary::judge: every check holds (fails above $core at all 15 points by >= [spec::get canary_margin_mv] mV, order confirmed by method 2)"
    figure canary_gap_min_$c [dict get $j figures gap_min] mV ">= [spec::get canary_margin_mv] canary_margin_mv; at [dict get $j figures gap_min_at]"
}
# ---- issue 25: reports/canary_sizing.md is what its command gives today (canary::report_judge):
# its settings line, the core's row and each built canary's row equal to make sweep
set CAN [dict create]
foreach c $cans { if {[file exists $::REPO/build/sweep/$c/results.tcl]} { dict set CAN $c [slurp $::REPO/build/sweep/$c/results.tcl] } }
if {![check [file exists $::REPO/reports/canary_sizing.md] "reports/canary_sizing.md is committed"]} { finish }
if {[catch {canary::report_judge [slurp $::REPO/reports/canary_sizing.md] $CR $CAN} rj]} { check 0 "canary::report_judge threw: $rj"; finish }
puts [join [dict get $rj lines] \n]
foreach w [dict get $rj why] { check 0 $w }
check [dict get $rj ok] "reports/canary_sizing.md: settings as run now, the core's and the built canaries' rows equal to make sweep"
finish
