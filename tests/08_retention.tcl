# Gate 08 retention: ret_msff's data-retention voltage per state (DRV0 = Q holds 0, DRV1 = holds 1),
# D opposite (worst case), CK at its hold level (= VPWR), at each CI corner (spec ci_corners, ci_temp),
# by two independent methods on the extracted R+C netlist (build/cells/ret_msff/ret_msff.pex.spice;
# `make retention RET_NETLIST=...` selects another):
#   m1  loop-cut stability, supply swept down 10 mV then 1 mV, one ngspice session (scripts/ret_lib.tcl)
#   m2  transient write / droop (slow below V+0.2 V) / 10 s hold / restore / read, 9-step bisection
#       on [0, 0.4] V
# Judged: |DRV1-DRV0| <= ret_balance_mv per corner and method; |m1-m2| <= ret_agree_mv per state;
# resolutions <= ret_res_mv; a 3x longer hold (30 s) 2 mV above DRV still keeps the state;
# spec vret above the worst DRV; the state is still held at vret in the leakage bench.
# Run: tclsh tests/08_retention.tcl      (builds through `make retention`)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/ret_lib.tcl
make_target retention
set f [open $::REPO/build/retention/run/results.tcl]; set res [read $f]; close $f
puts "netlist: [dict get $res netlist] (junction areas in netlist: [dict get $res junctions_in_netlist])"
puts "widths (um): [dict get $res widths]"
set j [ret::judge [ret::figs_of $res]]
puts [join [dict get $j lines] \n]
foreach w [dict get $j why] { check 0 $w }
set P [dict get $res params]
set resmv [expr {[dict get $P fine]*1000.0}]
figure m1_resolution [format %.2f $resmv] mV "<= [spec::get ret_res_mv]"
check [expr {$resmv <= [spec::get ret_res_mv]}] "method 1 resolution $resmv mV <= [spec::get ret_res_mv] mV"
set m2res [expr {([dict get $P hi]-[dict get $P lo])/pow(2,[dict get $P nstep])*1000.0}]
figure m2_resolution [format %.2f $m2res] mV "<= [spec::get ret_res_mv]"
check [expr {$m2res <= [spec::get ret_res_mv]}] "method 2 resolution $m2res mV"
figure m2_hold [dict get $P hold] s "report only; check at [dict get $P holdlong] s"
set worst 0
foreach c [dict get $res corners] {
    foreach s {0 1} {
        set k [expr {[dict exists $res $c m2 holdlong_kept$s] ? [dict get $res $c m2 holdlong_kept$s] : 0}]
        figure ${c}_holdlong_kept$s $k bool "= 1 (hold [dict get $P holdlong] s at DRV+[expr {[dict get $P holdlong_dv]*1000}] mV)"
        check $k "$c hold-$s: a [dict get $P holdlong] s hold 1 mV above DRV keeps the state (hold time converged)"
        foreach m {m1 m2} { set v [dict get $res $c $m drv$s]; if {$v ne "" && $v > $worst} { set worst $v } }
        # a DRV at the top of the search range means the cell failed everywhere
        foreach m {m1 m2} {
            set v [dict get $res $c $m drv$s]
            check [expr {$v ne "" && $v < [dict get $P hi] - 1e-6}] "$c $m DRV$s inside the search range"
        }
    }
}
set vret [spec::get vret]
figure worst_drv [format %.1f [expr {$worst*1000}]] mV "< vret [expr {$vret*1000}] mV"
check [expr {$worst < $vret}] "spec vret $vret V above the worst DRV [format %.4f $worst] V"
foreach c [dict get $res corners] {
    if {![dict exists $res $c leak]} { check 0 "$c leakage missing"; continue }
    foreach s {0 1} {
        set L [dict get $res $c leak $s]
        figure ${c}_leak${s}_1v80 [format %.4g [expr {[dict get $L i18_A]*1e12}]] pA "report only"
        figure ${c}_leak${s}_vret [format %.4g [expr {[dict get $L iret_A]*1e12}]] pA "report only, at $vret V"
        check [dict get $L state_ok] "$c state $s held at vret in the leakage bench"
        check [expr {[dict get $L i18_A] > 0 && [dict get $L iret_A] > 0}] "$c state $s leakage positive"
    }
}
finish
