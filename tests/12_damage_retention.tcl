# Damage cases for gate 08 (retention), must be caught:
#   judge_bal_over   |DRV1-DRV0| = ret_balance_mv + 0.5 mV (numbers fed to the judge)  must FAIL
#   judge_bal_under  |DRV1-DRV0| = ret_balance_mv - 0.5 mV, methods agree              must PASS
#   judge_agree_over methods differ by ret_agree_mv + 0.5 mV                            must FAIL
#   judge_missing    a DRV not found (failed everywhere)                                must FAIL
#   unbalanced       a copy of the netlist with I1 P 0.42 um / N 1.00 um (ad/as/pd/ps scaled with w),
#                    simulated by method 1 (loop-cut sweep, every CI corner, one ngspice session);
#                    the judge must find |DRV1-DRV0| over ret_balance_mv                must FAIL
#                    (method 2 is not re-run here for run time: its figures are set to method 1's)
#   m2_flip_*        method 2's verdict (ret::m2_judge, no simulation): a step whose Q reads the stored
#                    value after the restore but whose storage nodes had crossed at the end of the hold
#                    (N1 > N2 for hold-0, N1 < N2 for hold-1) must count as LOST, and the old Q-only
#                    criterion must have passed it (else the case shows nothing). Records of ss_mm sample
#                    1209461a (build/spread_ss, hold-0, Q = 0 = the cell's power-up preference), fed as a
#                    step record (ret::step_kept) and as ngspice log lines (ret::tran_parse, tran_run's path)
#   m2_flip_drv      the same sample's seven steps (45..13 mV): lowest kept supply by the Q-only criterion
#                    13 mV (16 mV from method 1's 29 mV, over ret_agree_mv), by the new one 29 mV  must agree
#   m2_q_wrong       nodes still on the stored side but Q read wrong (tt/ss gate record)      must be LOST
#   m2_both_right    nodes on the stored side and Q right                                    must be KEPT
#   m2_noise_floor   nodes on the stored side by 1e-16 V only (a 0 V hold), Q right         must be LOST
#                    (ret::NODE_RES: a difference below 1 uV is not resolved by the solver)
#   m2_no_nodes      a log without the hold-node line must be an error, not a verdict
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
# ---- method 2 verdict: storage nodes at the end of the hold AND Q after the restore
proc m2case {name s rec want} {
    # rec: {V kept(as recorded by the old run) n1 n2 q}; want: kept 0|1 under the new criterion
    lassign [ret::m2_judge $s [lindex $rec 4] [lindex $rec 2] [lindex $rec 3]] kept nodes_ok q_ok
    set sk [ret::step_kept $s $rec]
    puts "case $name (hold-$s, [lindex $rec 0] V, N1 [lindex $rec 2] N2 [lindex $rec 3] Q [lindex $rec 4]): kept $kept (nodes $nodes_ok, Q $q_ok)"
    set ok [expr {$kept == $want && $sk == $want}]
    figure damage_$name [expr {$ok ? 1 : 0}] bool "= 1 (must be [expr {$want ? "kept" : "lost"}])"
    check $ok "$name: method 2 verdict [expr {$kept ? "kept" : "lost"}], must be [expr {$want ? "kept" : "lost"}]"
    return $q_ok
}
# ss_mm sample 1209461a, hold-0, 10 s hold (build/spread_ss/ss_mm/m2_s1209461a/m2_0_*.log): Q read 0
# at every step, the nodes crossed from 28 mV down (21 mV: N1 9.518 mV > N2 9.426 mV)
set flip0 {0.02100 1 0.00951825 0.00942591 -2.89563E-08}
set qold [m2case m2_flip_hold0 0 $flip0 0]
figure damage_m2_flip_hold0_old_q_only $qold bool "= 1 (the Q-only criterion passed it: the case matters)"
check $qold "m2_flip_hold0: the old Q-only criterion would have counted it kept"
# the mirror for hold-1: Q reads 1 after the restore, N1 < N2 at the end of the hold
set flip1 {0.02100 1 0.00942591 0.00951825 1.8}
set qold [m2case m2_flip_hold1 1 $flip1 0]
check $qold "m2_flip_hold1: the old Q-only criterion would have counted it kept"
# tran_run's path: the same values as ngspice log lines
set r [ret::tran_parse "QEND 0 -2.89563E-08\nHOLDNODES 0 0.00951825 0.00942591\nQEND 1 1.8\nHOLDNODES 1 0.00942591 0.00951825\n" {0 1} synthetic]
set ok [expr {![dict get $r 0 kept] && ![dict get $r 1 kept] && [dict get $r 0 q_ok] && [dict get $r 1 q_ok]}]
figure damage_m2_flip_log [expr {$ok ? 1 : 0}] bool "= 1 (log with Q right, nodes crossed: both states lost)"
check $ok "m2_flip_log: tran_parse counts Q-right / nodes-crossed as lost ([dict get $r 0 kept] [dict get $r 1 kept])"
# the whole bisection of that sample: lowest kept supply, old vs new criterion, against method 1 (29 mV)
set steps {{0.04500 1 0.018978 0.0197753 2.0268E-08} {0.02900 1 0.0129153 0.0129198 -3.7059E-08}
           {0.02100 1 0.00951825 0.00942591 -2.89563E-08} {0.01700 1 0.0077605 0.00765891 2.1617E-08}
           {0.01500 1 0.00686961 0.00677015 2.1648E-08} {0.01400 1 0.0064221 0.00632445 2.42769E-08}
           {0.01300 1 0.00597216 0.00587813 -2.76866E-08}}
set m1drv 0.029
set lold ""; set lnew ""
foreach st $steps {
    set v [lindex $st 0]
    if {[lindex [ret::m2_judge 0 [lindex $st 4] [lindex $st 2] [lindex $st 3]] 2] && ($lold eq "" || $v < $lold)} { set lold $v }
    if {[ret::step_kept 0 $st] && ($lnew eq "" || $v < $lnew)} { set lnew $v }
}
set dold [expr {abs($lold - $m1drv)*1000}]; set dnew [expr {abs($lnew - $m1drv)*1000}]
puts [format "case m2_flip_drv: lowest kept Q-only %.1f mV (|m1-m2| %.1f), Q and nodes %.1f mV (|m1-m2| %.1f); method 1 %.1f mV" \
          [expr {$lold*1000}] $dold [expr {$lnew*1000}] $dnew [expr {$m1drv*1000}]]
figure damage_m2_flip_drv_old [format %.1f $dold] mV "> $agr (the Q-only criterion disagreed with method 1)"
figure damage_m2_flip_drv_new [format %.1f $dnew] mV "<= $agr"
check [expr {$dold > $agr && $dnew <= $agr}] "m2_flip_drv: new criterion agrees with method 1 ([format %.1f $dnew] mV), Q-only did not ([format %.1f $dold] mV)"
# nodes still on the stored side, Q read wrong (ss hold-0 at 145.31 mV of the gate run): lost
m2case m2_q_wrong 0 {0.14531 0 0.0496613 0.0576314 1.8} 0
# both right (tt hold-1 at 98.44 mV of the gate run): kept
m2case m2_both_right 1 {0.09844 1 0.058921 0.00912929 1.8} 1
# a 0 V hold (tt_mm sample 2466209b hold-1 reads Q = 1, its power-up preference): nodes 1e-16 V apart
m2case m2_noise_floor 1 {0.00000 1 -3.52973E-17 -4.63115E-17 1.8} 0
# no hold-node line: an error, never a verdict
set rc [catch {ret::tran_parse "QEND 0 -2.89563E-08\n" {0} synthetic} e]
figure damage_m2_no_nodes $rc bool "= 1 (missing hold nodes must be an error)"
check $rc "m2_no_nodes: a log without HOLDNODES is an error ($e)"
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
