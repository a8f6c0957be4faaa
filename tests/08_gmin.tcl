# Gate 08 gmin (issue 14): every retention figure the project reports is converged in the solver's
# gmin. The benches of make sweep (method 1 at both clock levels and the 15 points, the method-2
# checks, the tt 27 C bisections, the closed-loop check, the standby leakage per point), of the
# canaries (method 1, order runs), of make retention (CI corners, both methods, leakage) and of make
# spread (method 1 per Monte Carlo sample, method-2 re-check) run again at spec ret_gmin /
# ret_gmin_check (`make gmin_check`, build/gmin/); nothing else changes. Judged by ONE proc,
# gmin::judge (scripts/gmin_lib.tcl): the committed results ran at spec ret_gmin, the check at ten
# times lower (or more), and no DRV moved by more than its resolution (method 1: sweep_fine_mv; a
# bisection: its step), no kept/lost verdict changed, no current moved by more than
# ret_gmin_leak_rel; each reason names the bench, the point and the state.
# tests/12_damage_gmin.tcl feeds it damaged copies and runs the case c-drv-gmin (1e-18 vs 1e-19 at
# ss -40 C: 164 vs 124 mV).
# Run: tclsh tests/08_gmin.tcl      (builds through make sweep, retention, spread, gmin_check)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/gmin_lib.tcl
make_target sweep retention spread gmin_check
set B $::REPO/build
set A [gmin::results_at $B/sweep $B/retention/run/results.tcl $B/spread/spread.tcl]
set L [gmin::results_at $B/gmin/sweep $B/gmin/retention/results.tcl $B/gmin/spread/spread.tcl]
puts "gmin: spec ret_gmin [spec::get ret_gmin], the check at [spec::get ret_gmin_lo] (ret_gmin / ret_gmin_check [spec::get ret_gmin_check]); abstol [spec::get ret_abstol]"
if {[catch {gmin::judge $A $L} j]} { puts "FAIL: gmin::judge threw: $j"; exit 1 }
puts [join [dict get $j lines] \n]
foreach w [dict get $j why] { check 0 $w }
check [dict get $j ok] "gmin::judge: every retention figure the same at gmin [spec::get ret_gmin] and [spec::get ret_gmin_lo] within its resolution"
finish
