# Gate 08 sweep (issue 7): the 15-point retention sweep of ret_msff (spec ret_cells), `make sweep`
# (scripts/sweep.tcl): DRV0/DRV1 at spec corners x temps, D opposite, both clock levels, by the
# loop-cut DC method (one ngspice session per level), re-checked by the transient method.
# Judged by ONE proc, sweep::judge (scripts/sweep_lib.tcl), on build/sweep/results.tcl;
# tests/12_damage_sweep.tcl feeds it damaged copies:
#   points      15 points x 2 states x 2 levels present (none missing, none extra)
#   found       every DRV numeric (a state lost already at sweep_vtop has none)
#   resolution  method 1's step <= ret_res_mv; the tt 27 C bisection's (hi-lo)/2^nstep <= ret_res_mv
#   bracket     every DRV: lowest kept - highest lost in (0, ret_res_mv]
#   state       every DRV and failure equal to its own trace's; method 2 re-checked the worst state
#               of method 1 at method 1's DRV (a state swapped between records is caught here)
#   validity    method 2 valid at a point iff the storage nodes moved <= sweep_settle_uv over the
#               last sweep_settle_s of the hold in both runs (recomputed, not taken from the record)
#   agreement   at every valid point: kept at DRV + ret_agree_mv, lost at DRV - ret_agree_mv (the
#               supplies within ret_agree_mv of method 1's DRV)
#   verify      the uncut cell keeps each state at vdd at each clock level
#   simplify    method 1's DC netlist (merged R, nrd = nrs = 0) equals the untouched R+C netlist at
#               tt 27 C within sweep_fine_mv
#   bisection   tt 27 C, both levels, both droops (slow restore) and the fast droop with the fast
#               restore (spec ret_restore_fast_s, issue 17): found, bracket <= ret_res_mv
#   leakage     both states at vdd and at each point's VRET (the spec rule's value), positive, in the
#               stored state, the loop-cut fixed point within sweep_leak_fp_uv; at the CI points equal
#               to make retention's closed-loop DC continuation (build/retention/run/results.tcl) at
#               vdd and spec vret within sweep_leak_xc_rel, state by state
#   uncut       issue 23: every method-1 DRV (15 points x 2 levels x 2 states) equal to the uncut
#               cell's (the supply stepped down from the stored state, ret::cont_drv) within
#               sweep_uncut_mv, no jump of that continuation
#   case        issue 23: each case of spec sweep_cases (make sweep_case, scripts/ret_branch_case.tcl)
#               judged by sweep::branch_judge against its README: c-drv-branch's rows 1-3 and its last
#               table, and make sweep's DRV1 at fs 27 / 125 C equal to the whole cell's
# Also: reports/sweep.md equal to the report the results regenerate (run-time line excepted: times
# are printed, never compared), and the plot written. Figures sweep_worst, sweep_imbalance_tt,
# sweep_tt27_any are printed; their targets are deliverables (gate 13_unmet, unmet.tsv).
# Run: tclsh tests/08_sweep.tcl      (builds through `make sweep` and `make retention`)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/sweep_lib.tcl
make_target sweep retention sweep_case
set out $::REPO/build/sweep
set f [open $out/results.tcl]; set res [read $f]; close $f
set f [open $::REPO/build/retention/run/results.tcl]; set ret [read $f]; close $f
puts "cell: [ret::_get $res cell], netlist: [ret::_get $res netlist_rel] (cksum [ret::_get $res netlist_cksum])"
puts "info: make sweep took [ret::_get $res secs_total] s with JOBS=[ret::_get $res jobs], [ret::_get $res ngspice_runs] ngspice runs (information only, no limit)"
if {[catch {sweep::judge $res {} $ret} j]} { puts "FAIL: sweep::judge threw: $j"; exit 1 }
puts [join [dict get $j lines] \n]
foreach w [dict get $j why] { check 0 $w }
check [dict get $j ok] "sweep::judge: every check of gate 08_sweep holds"
# the committed report = what these results regenerate (and what make sweep wrote)
set regen [sweep::report $res]
set f [open $out/sweep.md]; set built [read $f]; close $f
set d [sweep::report_diff $regen $built]
check [expr {![llength $d]}] "build/sweep/sweep.md = sweep::report of the results[expr {[llength $d] ? ": [join [lrange $d 0 2] {; }]" : ""}]"
if {![file exists $::REPO/reports/sweep.md]} {
    check 0 "reports/sweep.md is committed (make sweep_commit)"
} else {
    set f [open $::REPO/reports/sweep.md]; set com [read $f]; close $f
    set d [sweep::report_diff $regen $com]
    figure report_lines_differing [llength $d] count "= 0: reports/sweep.md vs the regenerated report, run-time line excepted"
    check [expr {![llength $d]}] "reports/sweep.md equals the regenerated report[expr {[llength $d] ? " (stale: [join [lrange $d 0 2] {; }]; make sweep_commit)" : ""}]"
}
# the plot: an SVG with the four series
set svg ""
if {[file exists $out/drv.svg]} { set f [open $out/drv.svg]; set svg [read $f]; close $f }
set np [regexp -all {<polyline points=} $svg]
set nc [llength [spec::get corners]]
figure plot_lines $np count "= [expr {4*$nc}] (DRV0/DRV1 x two clock levels, one line per corner)"
check [expr {[string match "<svg *" $svg] && [string match "*</svg>*" $svg] && $np == 4*$nc}] "build/sweep/drv.svg written with 4 series"
set F [ret::_get $res figures]
foreach k {worst imbalance_tt tt27_any} { figure sweep_$k [dict get $F $k] mV "report; [dict get $F ${k}_at]; the target is a deliverable (13_unmet)" }
# the cases (issue 23)
foreach c [spec::get sweep_cases] {
    set fn $::REPO/build/sweepcase/$c/results.tcl
    if {![file exists $fn]} { check 0 "case $c: $fn missing (make sweep_case)"; continue }
    set f [open $fn]; set cr [read $f]; close $f
    if {[catch {sweep::branch_judge $cr $::REPO/tests/fixtures/$c/README.md} j]} { check 0 "case $c: sweep::branch_judge threw: $j"; continue }
    puts [join [dict get $j lines] \n]
    foreach w [dict get $j why] { check 0 "case $c: $w" }
    check [dict get $j ok] "case $c: every row and figure of tests/fixtures/$c/README.md"
}
finish
