# Damage cases for gate 08 (retention), must be caught:
#   judge_bal_over   |DRV1-DRV0| = ret_balance_mv + 0.5 mV (numbers fed to the judge)  must FAIL
#   judge_bal_under  |DRV1-DRV0| = ret_balance_mv - 0.5 mV, methods agree              must PASS
#   judge_agree_over methods differ by ret_agree_mv + 0.5 mV                            must FAIL
#   judge_missing    a DRV not found (failed everywhere)                                must FAIL
#   unbalanced       a copy of the netlist with I1 P 0.42 um / N 1.00 um (ad/as/pd/ps scaled with w),
#                    simulated by method 1 (loop-cut sweep, every CI corner, one ngspice session);
#                    the judge must find |DRV1-DRV0| over ret_balance_mv                must FAIL
#                    (method 2 is not re-run here for run time: its figures are set to method 1's)
# Run: tclsh tests/12_damage_retention.tcl   (netlist: RET_NETLIST or the extracted one)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/ret_lib.tcl
set bal [spec::get ret_balance_mv]; set agr [spec::get ret_agree_mv]
set corners [spec::get ci_corners]
proc figs_from {spec} {
    # spec: corner -> {m1d0 m1d1 m2d0 m2d1} in mV
    set figs [dict create]
    dict for {c v} $spec {
        lassign $v a b x y
        foreach m {m1 m2} p [list [list $a $b] [list $x $y]] {
            lassign $p d0 d1
            dict set figs $c $m drv0 [expr {$d0 eq "" ? "" : $d0/1000.0}]
            dict set figs $c $m drv1 [expr {$d1 eq "" ? "" : $d1/1000.0}]
        }
    }
    return $figs
}
proc expect {name figs want} {
    set j [ret::judge $figs]
    set got [expr {[dict get $j ok] ? "PASS" : "FAIL"}]
    puts "case $name: judge $got ([join [dict get $j why] {; }])"
    figure damage_$name [expr {$got eq $want}] bool "= 1 (judge must $want)"
    check [expr {$got eq $want}] "$name: judge says $got, must $want"
}
set base [dict create]
foreach c $corners { dict set base $c {120.0 120.0 120.0 120.0} }
foreach c $corners {
    set o [expr {120.0 + $bal + 0.5}]; set u [expr {120.0 + $bal - 0.5}]
    expect bal_over_$c   [figs_from [dict replace $base $c [list 120.0 $o 120.0 $o]]] FAIL
    expect bal_under_$c  [figs_from [dict replace $base $c [list 120.0 $u 120.0 $u]]] PASS
    expect agree_over_$c [figs_from [dict replace $base $c [list 120.0 120.0 [expr {120.0 + $agr + 0.5}] 120.0]]] FAIL
    expect missing_$c    [figs_from [dict replace $base $c [list 120.0 {} 120.0 120.0]]] FAIL
}
# ---- real simulation of an unbalanced copy
set nlpath [expr {[info exists ::env(RET_NETLIST)] && $::env(RET_NETLIST) ne "" ? $::env(RET_NETLIST) : "$::REPO/build/cells/ret_msff/ret_msff.pex.spice"}]
if {![file exists $nlpath]} { make_target $nlpath }
set D $::REPO/build/damage/retention
file delete -force $D; file mkdir $D
set nl [ret::load_netlist $nlpath]
set v [ret::variant $nl ret_msff {junctions 1 probes 0 cut 0 widths {I1P 0.42 I1N 1.00}}]
set f [open $D/ret_msff_unbal.spice w]; puts -nonewline $f [dict get $v text]; close $f
set nlu [ret::load_netlist $D/ret_msff_unbal.spice]
puts "unbalanced copy: $D/ret_msff_unbal.spice widths [ret::widths $nlu]"
set r1 [ret::dc_drv $nlu $corners [spec::get ci_temp] $D/m1 unbal]
set figs [dict create]
foreach c $corners {
    foreach s {0 1} {
        dict set figs $c m1 drv$s [dict get $r1 $c drv$s]
        dict set figs $c m2 drv$s [dict get $r1 $c drv$s]
    }
}
set j [ret::judge $figs]
puts [join [lsearch -all -inline [dict get $j lines] *m1_*] \n]
set caught [expr {![dict get $j ok] && [llength [lsearch -all [dict get $j why] *DRV1-DRV0*]]}]
figure damage_unbalanced [expr {$caught ? 1 : 0}] bool "= 1 (imbalance must be caught)"
check $caught "unbalanced copy (I1 P 0.42 / N 1.00) caught as imbalanced: [join [dict get $j why] {; }]"
finish
