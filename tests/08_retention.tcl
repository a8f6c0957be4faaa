# Gate 08 retention: ret_msff's data-retention voltage per state (DRV0 = Q holds 0, DRV1 = holds 1),
# D opposite (worst case), CK at its hold level (= VPWR), at each CI corner (spec ci_corners, ci_temp),
# by two independent methods on the extracted R+C netlist (build/cells/ret_msff/ret_msff.pex.spice;
# `make retention RET_NETLIST=...` selects another):
#   m1  loop-cut stability, supply swept down 10 mV then 1 mV, one ngspice session (scripts/ret_lib.tcl)
#   m2  transient write / droop (slow below V+0.2 V) / 10 s hold / restore / read, 9-step bisection
#       on [0, 0.4] V
# Judged by ONE proc, ret::judge_results (scripts/ret_lib.tcl), on the whole results dict
# (build/retention/run/results.tcl); tests/12_damage_retention.tcl feeds it damaged copies:
#   corner set = spec ci_corners exactly; temp = ci_temp; every DRV found and inside its search range;
#   bracket (lowest kept - highest lost) and each method's resolution <= ret_res_mv;
#   |DRV1-DRV0| <= ret_balance_mv per corner and method; |m1-m2| <= ret_agree_mv per corner and state;
#   the long hold (holdlong s, longer than the bisection's) at m2 DRV + holdlong_dv keeps every state,
#   with 0 <= holdlong_dv <= ret_res_mv (a longer hold moves the answer by less than the resolution);
#   spec vret = worst DRV (CI corners, states, both methods) + vret_guard_mv rounded UP to vret_round_mv,
#   exactly; the leakage bench ran at spec vret, held each state there, currents positive, by a DC
#   continuation of the supply from spec vdd to vret (steps <= ret_leak_step_mv, every point on the
#   stored state, merged resistors dropping <= ret_leak_rdrop_uv).
# Issue 17, the restore: method 2 again with the fast restore (m2f: V -> vdd in spec
#   ret_restore_fast_s), found, in range, bracketed and hold-checked like m2, at each CI corner (the
#   vret rule over m2f too is printed, not enforced: it moves spec vret, the lead's call); and each
#   restore case of spec ret_restore_cases
#   (tests/fixtures/<case>/README.md, e.g. c-drv-restore: 100 mV / 1 us lost, 100 mV / 1 ms kept,
#   120 mV / 1 us kept) run as its README says (make retention_case, scripts/ret_case.tcl) and judged
#   with the README's readings (ret_case::judge: rows, stimulus, netlist, state written, reading).
# Run times are printed as information only (no limit).
# Run: tclsh tests/08_retention.tcl      (builds through `make retention retention_case`)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/ret_lib.tcl
source $::REPO/scripts/ret_case.tcl
make_target retention retention_case
set f [open $::REPO/build/retention/run/results.tcl]; set res [read $f]; close $f
puts "netlist: [ret::_get $res netlist] (junction areas in netlist: [ret::_get $res junctions_in_netlist])"
puts "widths (um): [ret::_get $res widths]"
set P [ret::_get $res params]
puts "method 2: hold [ret::_get $P hold] s (simulated), long hold [ret::_get $P holdlong] s at DRV + [ret::_mv [ret::_get $P holdlong_dv]] mV"
puts "info: run time of make retention [ret::_get $res secs_total] s (information only, no limit)"
# a judge that throws is a test error, never a verdict
if {[catch {ret::judge_results $res} j]} { puts "FAIL: ret::judge_results threw: $j"; exit 1 }
puts [join [dict get $j lines] \n]
foreach w [dict get $j why] { check 0 $w }
check [dict get $j ok] "ret::judge_results: every retention check of gate 08 holds"
foreach c [spec::get ci_corners] {
    puts "$c: method 2 [ret::_get $P profile_m2]: DRV0/DRV1 [ret::_mv [ret::_get $res $c m2 drv0]] / [ret::_mv [ret::_get $res $c m2 drv1]] mV;\
 [ret::_get $P profile_m2f]: [ret::_mv [ret::_get $res $c m2f drv0]] / [ret::_mv [ret::_get $res $c m2f drv1]] mV\
 (run [ret::_get $res $c secs_m2] s / [ret::_get $res $c secs_m2f] s, information only)"
}
# the retention cases taken from elsewhere
foreach k [spec::get ret_restore_cases] {
    set fn $::REPO/build/retention/case/$k/results.tcl
    set f [open $fn]; set cr [read $f]; close $f
    puts "case $k: [llength [ret::_get $cr rows]] rows, [ret::_get $cr secs] s with [ret::_get $cr jobs] at a time (information only)"
    foreach r [ret::_get $cr rows] { puts "  row [lindex [ret::_get $r row] 3]: [ret::_get $r secs] s" }
    if {[catch {ret_case::judge $cr $::REPO/tests/fixtures/$k/README.md} j]} { check 0 "case $k: ret_case::judge threw: $j"; continue }
    puts [join [dict get $j lines] \n]
    foreach w [dict get $j why] { check 0 "case $k: $w" }
    check [dict get $j ok] "case $k: every row reads as its README (tests/fixtures/$k/README.md)"
}
finish
