#!/usr/bin/env tclsh
# Retention gate of ret_msff: DRV0/DRV1 at the CI corners by two independent methods, and leakage.
#   method 1: loop-cut stability (I1's gate cut), supply swept down (10 mV, then 1 mV) in ONE ngspice
#             session for all CI corners and both states (scripts/ret_lib.tcl ret::dc_drv)
#   method 2: transient write / droop / hold / restore / read, bisection per corner (both states in
#             one deck per step), then a hold-time check: the kept point held HOLD_LONG must stay kept
#   leakage : supply current (VPWR+VPB) per state at 1.8 V and at spec vret, tt and ss, by a DC
#             continuation of the supply from the written state (leak_run)
# Usage: tclsh scripts/retention.tcl ?-netlist PATH? ?-out DIR? ?-report? ?-snapshot? ?-hold S? ?-holdlong S?
#        tclsh scripts/retention.tcl -rewrite DIR    (reports/retention.md again from DIR/results.tcl)
#   default netlist: build/cells/ret_msff/ret_msff.pex.spice (env RET_NETLIST overrides; a netlist
#   without AD/AS gets junction areas added, see ret_lib.tcl)
#   -report also writes reports/retention.md (committed) and runs the hold/step study
# Output: DIR/results.tcl (Tcl dict) and DIR/results.json (default DIR build/retention/run)
# Internal: tclsh scripts/retention.tcl job m2 CORNER ... (worker processes, 2 at a time)
set HERE [file dirname [file normalize [info script]]]
source [file join $HERE ret_lib.tcl]
set REPO $ret::REPO

# fixed counts (CI run time): method 2 bisection 9 steps on [0, 0.40] V -> 0.78 mV
# method 2: hold 10 s at V, slow ramps (TQ) between V and V+0.2 V, fast (TR) above, max step 1 ms
# (spec ret_ramp_*); hold check at DRV + 2 mV with HOLDLONG 30 s (a 3x longer hold moves the answer
# by < 2 mV); the report also bisects with 1 s and 100 s holds.
# m2f (issue 17): method 2 again with the fast restore (V -> 1.8 V in spec ret_restore_fast_s, the
# droop unchanged), same bisection and hold check: the restore is a condition of the DRV (a stored 0
# is lost while the supply comes back); gate 08 holds spec vret to the rule over both restores
set P [dict create hold 10.0 holdlong 30.0 lo 0.0 hi 0.40 nstep 9 holdlong_dv 0.002 \
           tq [spec::get ret_ramp_slow_s] tr [spec::get ret_ramp_fast_s] vq [spec::get ret_ramp_dv] tmax 1e-3 \
           restore "" restore_fast [spec::get ret_restore_fast_s] \
           vtop 0.40 vbot 0.02 coarse 0.010 fine 0.001 nx 100 leak_step 0.0005]
set ret::TQ [dict get $P tq]; set ret::TR [dict get $P tr]; set ret::VQ [dict get $P vq]; set ret::TMAX [dict get $P tmax]

proc default_netlist {} {
    global REPO
    if {[info exists ::env(RET_NETLIST)] && $::env(RET_NETLIST) ne ""} { return [file normalize $::env(RET_NETLIST)] }
    return [file join $REPO build cells ret_msff ret_msff.pex.spice]
}

# ---------------------------------------------------------------- leakage: DC supply continuation
# (1) leak_w_<c>.cir: each state written at vdd (CK rises with D = s, then D goes opposite), 100 ns
# transient; its last point is the written state. (2) leak_dc_<c>.cir: VPWR = VPB = CK (and D when
# high) = one source VS swept `dc VS vdd vret -step`, .nodeset = the written state (exact, at vdd):
# each point starts from the previous solution, so the stored-state branch is followed down to vret,
# and every point must keep the state (ret::leak_kept: Q and the master's storage nodes on their
# side). Leakage = VPWR+VPB current (0 V ammeters) at the first point (vdd) and the last (vret).
# Netlist: ret::dc_merge (every resistor merged). Why not the old transient average (last 10 % of a
# 10 s hold) on the R+C netlist: its sub-ohm supply resistors bias fA currents. Measured, ss 27 C,
# at vret, state 0 / 1 (fA): this method 8.22 / 13.70 (1 mV steps 8.17 / 13.67, R/C lines reversed
# 8.18 / 13.63); the C-only extraction, 1 mV steps 8.17 / 13.67, its transient average 8.24 / 13.69
# (gear 8.16 / 13.69); the unmerged R+C netlist: transient 10.32 / 15.55 (the old figure; gear
# 8.65 / 14.40), DC 6.56 / 11.65, DC with its R/C lines reversed 7.57 / 13.43, with only its
# resistors < 1 ohm merged 8.16 / 13.62. tt: this method 25.49 / 42.28, C-only (1 mV) 25.44 / 42.26,
# old transient 27.33 / 43.97. Tighter tolerances (reltol 1e-6, vntol 1e-10, abstol 1e-21) left the
# unmerged DC unchanged to 5 digits: roundoff, not convergence. A 10 mV step (and 5 mV at tt) jumped
# state: step <= spec ret_leak_step_mv, and a run with a point off the state is repeated once at
# step/4. Gate 07 (leakret) stays an independent method: an .op at vret with scaled nodesets.
proc leak_dc_deck {head v dir name vdd vret step nodesets} {
    set d "$head\nVS vs 0 $vdd\n"
    foreach s {0 1} {
        append d "VA$s vs vp$s 0\n"
        append d "[ret::inst X$s lk_c [dict get $v ports] [dict create CK vs D [expr {$s ? 0 : "vs"}] Q q$s VGND 0 VNB 0 VPB vp$s VPWR vp$s PN1 n1_$s PN2 n2_$s]]\n"
    }
    append d $nodesets
    append d ".control\nset noaskquit\ndc VS $vdd $vret -[format %.9g $step]\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append d "wrdata $name.txt i(va0) i(va1) v(q0) v(q1) v(n1_0) v(n2_0) v(n1_1) v(n2_1)\necho DCDONE\nquit\n.endc\n.end\n"
    set fn [file join $dir $name.cir]
    set f [open $fn w]; puts -nonewline $f $d; close $f
    file delete [file join $dir $name.txt]
    set log [ret::ngspice $dir $fn]
    if {![regexp -line {^DCDONE} $log] || [regexp -line {^.*(Error|aborted).*$} $log m] || ![file exists [file join $dir $name.txt]]} {
        error "leakage: DC continuation did not run ([file rootname $fn].log)"
    }
    set f [open [file join $dir $name.txt]]; gets $f; set rows {}
    while {[gets $f l] >= 0} { if {[llength $l] == 9} { lappend rows $l } }
    close $f
    set n [expr {round(($vdd - $vret)/$step) + 1}]
    if {[llength $rows] != $n || abs([lindex $rows 0 0] - $vdd) > 1e-9 || abs([lindex $rows end 0] - $vret) > 1e-9} {
        error "leakage: DC continuation gave [llength $rows] points ([lindex $rows 0 0] .. [lindex $rows end 0] V), expected $n from $vdd to $vret V ($dir/$name.txt)"
    }
    return $rows
}
proc leak_run {nl corner temp dir vret step} {
    set vdd [spec::get vdd]
    ret::spiceinit $dir
    set lk [ret::dc_merge $nl]
    set v [ret::variant $lk lk_c {cut 0 probes 1}]
    set head "* ret leakage $corner $temp C\n.include \"[ret::models $corner [dict get $v text]]\"\n[dict get $v text]\n.temp $temp\n$ret::OPTS\n"
    # (1) write
    set d $head
    foreach s {0 1} {
        append d "VP$s vp$s 0 $vdd\nVC$s ck$s 0 PWL(0 0 5e-9 0 6e-9 $vdd)\n"
        append d [expr {$s ? "VD1 d1 0 PWL(0 $vdd 10e-9 $vdd 11e-9 0)\n" : "VD0 d0 0 PWL(0 0 10e-9 0 11e-9 $vdd)\n"}]
        append d "[ret::inst X$s lk_c [dict get $v ports] [dict create CK ck$s D d$s Q q$s VGND 0 VNB 0 VPB vp$s VPWR vp$s PN1 n1_$s PN2 n2_$s]]\n"
    }
    append d ".control\nset noaskquit\ntran 1n 100n\nlet tlast = time\[length(time)-1\]\nif tlast ge 9.99e-8\n echo SIMOK\nend\n"
    append d "set filetype=ascii\nwrite leak_w_$corner.raw\nquit\n.endc\n.end\n"
    set fn [file join $dir leak_w_$corner.cir]
    set f [open $fn w]; puts -nonewline $f $d; close $f
    file delete [file join $dir leak_w_$corner.raw]
    set log [ret::ngspice_retry $dir $fn {^SIMOK}]
    if {![regexp -line {^SIMOK} $log]} { error "leakage: write transient did not complete ($dir/leak_w_$corner.log)" }
    set last [ret::raw_last [file join $dir leak_w_$corner.raw]]
    foreach s {0 1} {
        lassign [lmap k [list q$s n1_$s n2_$s] {dict get $last v($k)}] q n1 n2
        if {![ret::leak_kept $s $vdd $q $n1 $n2]} { error "leakage: state $s not written (Q $q N1 $n1 N2 $n2; $dir/leak_w_$corner.log)" }
    }
    set ns ""
    dict for {k x} $last {
        if {[regexp {^v\((.*)\)$} $k -> nn] && ![string match *#* $nn] && [regexp {^(x[01]\.|q[01]$|n[12]_[01]$)} $nn]} {
            append ns ".nodeset v($nn)=[format %.12g $x]\n"
        }
    }
    # (2) continuation; once more at step/4 if a point left the stored state
    set rows [leak_dc_deck $head $v $dir leak_dc_$corner $vdd $vret $step $ns]
    set off [leak_off $rows]
    if {[lindex $off 0] + [lindex $off 1] > 0} {
        set step [expr {$step/4.0}]
        set rows [leak_dc_deck $head $v $dir leak_dc4_$corner $vdd $vret $step $ns]
        set off [leak_off $rows]
    }
    set out [dict create]
    set r0 [lindex $rows 0]; set r1 [lindex $rows end]
    foreach s {0 1} {
        set i18 [lindex $r0 [expr {1+$s}]]; set iret [lindex $r1 [expr {1+$s}]]
        set ok [ret::leak_kept $s [lindex $r1 0] [lindex $r1 [expr {3+$s}]] [lindex $r1 [expr {5+2*$s}]] [lindex $r1 [expr {6+2*$s}]]]
        dict set out $s [dict create i18_A $i18 iret_A $iret p18_W [expr {$i18*$vdd}] pret_W [expr {$iret*$vret}] \
            state_ok $ok off [lindex $off $s] npts [llength $rows] step_V $step v18_V [lindex $r0 0] vret_V [lindex $r1 0] \
            rsum_ohm [dict get $lk rsum] method "dc continuation"]
    }
    return $out
}
# points of a continuation (rows: V i0 i1 q0 q1 n1_0 n2_0 n1_1 n2_1) off the stored state, per state
proc leak_off {rows} {
    set o {0 0}
    foreach r $rows {
        lassign $r vv i0 i1 q0 q1 a0 b0 a1 b1
        if {![ret::leak_kept 0 $vv $q0 $a0 $b0]} { lset o 0 [expr {[lindex $o 0]+1}] }
        if {![ret::leak_kept 1 $vv $q1 $a1 $b1]} { lset o 1 [expr {[lindex $o 1]+1}] }
    }
    return $o
}

# ---------------------------------------------------------------- worker: method 2 for one corner
proc apply_overrides {ov} {
    global P
    set P [dict merge $P $ov]
    set ret::TMAX [dict get $P tmax]
    set ret::TQ [dict get $P tq]
    set ret::TR [dict get $P tr]
    set ret::RESTORE [dict get $P restore]
}
proc job_m2 {nlpath corner temp dir outfile vret {ov {}} {extra 1}} {
    global P
    apply_overrides $ov
    set nl [ret::load_netlist $nlpath]
    file mkdir $dir
    set t0 [clock milliseconds]
    # make gmin_check (issue 22): the bisection starts from its answer at ret_gmin (ret::HINT)
    if {[regexp {^(m2f?)_(.+)$} [file rootname [file tail $outfile]] -> mk c] && $c eq $corner} { set ret::HINT [ret::hint_from $corner $mk] }
    set r [ret::tran_drv $nl $corner $temp $dir [dict get $P hold] [dict get $P lo] [dict get $P hi] [dict get $P nstep] m2]
    set res [dict create corner $corner hold_s [dict get $P hold] tmax_s $ret::TMAX tq_s $ret::TQ nstep [dict get $P nstep] \
                 restore_s $ret::RESTORE profile [ret::profile_text]]
    foreach s {0 1} { dict set res drv$s [dict get $r $s drv]; dict set res fail$s [dict get $r $s fail]; dict set res steps$s [dict get $r $s steps] }
    if {$extra} {
        # hold check: HOLDLONG_DV above the lowest kept supply, a HOLDLONG hold must still keep the
        # state, i.e. a longer hold moves the answer by less than HOLDLONG_DV
        set vs [dict create]
        foreach s {0 1} { if {[dict get $r $s drv] ne ""} { dict set vs $s [expr {[dict get $r $s drv] + [dict get $P holdlong_dv]}] } }
        if {[dict size $vs]} {
            set h [ret::tran_run $nl $corner $temp $dir m2_${corner}_holdlong $vs [dict get $P holdlong]]
            dict for {s v} $vs { dict set res holdlong_kept$s [dict get $h $s kept] }
        }
    }
    dict set res secs_m2 [expr {([clock milliseconds]-$t0)/1000.0}]
    if {$extra && $vret ne ""} {
        set t0 [clock milliseconds]
        dict set res leak [leak_run $nl $corner $temp [file join $dir leak] $vret [dict get $P leak_step]]
        dict set res secs_leak [expr {([clock milliseconds]-$t0)/1000.0}]
    }
    set f [open $outfile w]; puts $f $res; close $f
}
# one transient point (both states, own supplies v0 v1) with overrides: for the report's study
proc job_pt {nlpath corner temp dir outfile ov v0 v1} {
    global P
    apply_overrides $ov
    set nl [ret::load_netlist $nlpath]
    ret::spiceinit $dir
    set t0 [clock milliseconds]
    set r [ret::tran_run $nl $corner $temp $dir pt_[file rootname [file tail $outfile]] [dict create 0 $v0 1 $v1] [dict get $P hold]]
    set res [dict create kept0 [dict get $r 0 kept] kept1 [dict get $r 1 kept] secs [expr {([clock milliseconds]-$t0)/1000.0}]]
    set f [open $outfile w]; puts $f $res; close $f
}
proc job_m1 {nlpath corners temp dir outfile} {
    global P
    set nl [ret::load_netlist $nlpath]
    set t0 [clock milliseconds]
    set r [ret::dc_drv $nl $corners $temp $dir m1 {*}[dict values [dict filter $P key vtop vbot coarse fine nx]]]
    set res [dict create secs_m1 [expr {([clock milliseconds]-$t0)/1000.0}] results $r]
    set f [open $outfile w]; puts $f $res; close $f
}


proc readdict {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }

# ---------------------------------------------------------------- report (reports/retention.md)
proc mv {v} { expr {$v eq "" ? "n/a" : [format %.1f [expr {$v*1000}]]} }
proc write_report {res out} {
    global REPO argv
    set P [dict get $res params]
    set bal [spec::get ret_balance_mv]; set agr [spec::get ret_agree_mv]
    set j [ret::judge [ret::figs_of $res]]
    set nlrel [string map [list $REPO/ {}] [dict get $res netlist]]
    set md "# ret_msff retention (DRV0 / DRV1) and leakage\n\n"
    append md "Netlist: `$nlrel` (cksum [dict get $res netlist_cksum]; run on a copy taken at the start: `[string map [list $REPO/ {}] [dict get $res netlist_run]]`)[expr {[dict get $res junctions_in_netlist] ? "" : " (no junction areas in it: AD/AS = W x 0.29 um, PD/PS = 2 (W + 0.29 um) added)"}].\n"
    append md "Widths found by topology (um): [dict get $res widths].\n"
    append md "Conditions: [join [dict get $res corners] {, }] at [dict get $res temp] C; hold-0 = Q (N1) stores 0, hold-1 = stores 1;\n"
    append md "D opposite to the stored state (D follows VPWR when high), CK at its hold level (CK = VPWR), VPB = VPWR, VNB = VGND = 0;\n"
    append md "`.option gmin=[ret::_get $res gmin] abstol=[spec::get ret_abstol] chgtol=1e-18 reltol=1e-4` (spec ret_gmin, ret_abstol). DRV = lowest supply at which the state is kept.\n\n"
    append md "Command: `make retention_report` = `tclsh scripts/retention.tcl -netlist $nlrel -out build/retention/report -report -snapshot`\n"
    append md "(the CI gate: `tclsh tests/08_retention.tcl` runs `make retention`, same methods without the study).\n\n"
    append md "## DRV by two methods\n\n"
    append md "Method 1 (m1): the master loop N1 -> I1 -> N2 -> I3 -> N5 -> T2 -> N1 is cut at I1's gate; at each supply the cut input is\n"
    append md "swept 0..V ([dict get $P nx] points) and the state is kept while a stable point (map crossing the diagonal downward) lies on\n"
    append md "its side (N1 > N2 for 1). Supply swept down from [dict get $P vtop] V in [expr {[dict get $P coarse]*1000}] mV steps, then [expr {[dict get $P fine]*1000}] mV below the last kept\n"
    append md "point; one ngspice session for all corners and both states. Resolution [expr {[dict get $P fine]*1000}] mV.\n"
    append md "Method 2 (m2): transient: write at 1.8 V (CK low, D = state, CK rises), D goes opposite, the supply (with CK and a high D)\n"
    append md "ramps 1.8 V -> V+0.2 V in [expr {[dict get $P tr]*1e6}] us, V+0.2 V -> V in [dict get $P tq] s, holds [dict get $P hold] s (max step [dict get $P tmax] s), ramps back the same way,\n"
    append md "Q read 1 us after 1.8 V is reached; [dict get $P nstep]-step bisection on \[[dict get $P lo], [dict get $P hi]\] V (resolution [format %.2f [expr {([dict get $P hi]-[dict get $P lo])/pow(2,[dict get $P nstep])*1000}]] mV).\n"
    append md "The slow ramp segments keep the displacement currents C dV/dt (about 0.2 fA) below the cell's leakage in the\n"
    append md "weak-latch range: with a plain 10 us restore the extracted cell read its power-up preference (Q = 0) after any\n"
    append md "droop, i.e. hold-0 'passed' down to 0 V although the latch had flipped to 1 during the hold (first extraction,\n"
    append md "I1N 0.425 um: method 1 lost hold-0 at 89 mV at tt, the 10 us transient never).\n"
    append md "Kept (method 2, `ret::m2_judge` in scripts/ret_lib.tcl) = BOTH (a) the master's storage nodes at the end of the hold\n"
    append md "are still on the stored side by more than 1 uV (N2 - N1 > 1 uV for 0, N1 - N2 > 1 uV for 1; N1 at T2, N2 at I1's output;\n"
    append md "1 uV = 10 x vntol, `ret::NODE_RES`: a 0 V hold leaves the nodes 1e-16 V apart, on either side) AND (b) Q read after the\n"
    append md "restore is the stored value (Q < 0.9 V for 0, > 0.9 V for 1). Q alone is not enough: under ss_mm mismatch, sample\n"
    append md "1209461a read Q = 0 (the power-up preference) after 10 s holds at 21..13 mV although N1 > N2 at the end of each hold\n"
    append md "(method 2 'DRV0' 13 mV against method 1's 29 mV); with both conditions method 2 gives 29 mV. Nodes alone are not enough\n"
    append md "either: at ss hold-0 145.3 mV the nodes were still on side 0 but too close, and Q read 1. Near DRV the node\n"
    append md "separation is small (that sample: N2 - N1 = 4.5 uV at 29 mV kept, N1 - N2 = 16 uV at 28 mV lost).\n"
    append md "Figures below: m1 = lowest kept supply (fails 1 mV lower); m2 = lowest kept supply of the bisection.\n\n"
    append md "| corner | m1 DRV0 | m1 DRV1 | m1 imb | m2 DRV0 | m2 DRV1 | m2 imb | agree DRV0 | agree DRV1 |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
    foreach c [dict get $res corners] {
        set a0 [dict get $res $c m1 drv0]; set a1 [dict get $res $c m1 drv1]
        set b0 [dict get $res $c m2 drv0]; set b1 [dict get $res $c m2 drv1]
        append md "| $c | [mv $a0] | [mv $a1] | [format %.1f [expr {abs($a1-$a0)*1000}]] | [mv $b0] | [mv $b1] | [format %.1f [expr {abs($b1-$b0)*1000}]] | [format %.1f [expr {abs($a0-$b0)*1000}]] | [format %.1f [expr {abs($a1-$b1)*1000}]] |\n"
    }
    append md "\nAll in mV. Limits: imbalance <= $bal mV (ret_balance_mv), agreement <= $agr mV (ret_agree_mv), resolution <= [spec::get ret_res_mv] mV.\n"
    append md "Judge: [expr {[dict get $j ok] ? "PASS" : "FAIL: [join [dict get $j why] {; }]"}].\n\n"
    if {[dict exists $res study]} {
        append md "## Hold time, ramp and step (method 2)\n\n"
        append md "Defaults: hold [dict get $P hold] s, slow ramps [dict get $P tq] s between V and V+0.2 V, [expr {[dict get $P tr]*1e6}] us above, max step [dict get $P tmax] s.\n"
        append md "Point checks use the gate's DRV (lowest kept supply): kept at +2 mV and lost at -1 mV means the answer moved by less than that.\n\n"
        append md "| corner | run | hold-0 (DRV0 mV or state) | hold-1 (DRV1 mV or state) | run s |\n| --- | --- | --- | --- | --- |\n"
        foreach r [dict get $res study] {
            lassign $r c lab d0 d1 secs
            append md "| $c | $lab | $d0 | $d1 | $secs |\n"
        }
        set txt {}
        foreach c [dict get $res corners] {
            set f1 [file join $out m2_${c}_h1.res]; set f100 [file join $out m2_${c}_h100.res]
            if {![file exists $f1] || ![file exists $f100]} continue
            set h1 [readdict $f1]; set h100 [readdict $f100]
            set d1 0; set d100 0; set dm 0
            foreach st {0 1} {
                set v10 [dict get $res $c m2 drv$st]
                set d1 [expr {max($d1, abs($v10 - [dict get $h1 drv$st])*1000)}]
                set d100 [expr {max($d100, abs($v10 - [dict get $h100 drv$st])*1000)}]
                set dm [expr {max($dm, abs([dict get $h100 drv$st] - [dict get $res $c m1 drv$st])*1000)}]
            }
            lappend txt [format "%s: 1 s vs 10 s %.1f mV, 10 s vs 100 s %.1f mV, 100 s vs method 1 %.1f mV" $c $d1 $d100 $dm]
        }
        append md "\nLargest change over the states: [join $txt {; }].\n"
        append md "A too short hold reads low; from 10 s on the transient converges from below onto the loop-cut stability limit\n"
        append md "(near its fold the latch leaves the lost state slowly). The gate uses 10 s for run time and checks per corner and\n"
        append md "state that a 3x longer hold at DRV + [expr {[dict get $P holdlong_dv]*1000}] mV still keeps the state.\n"
        append md "\nThe gate also holds [dict get $P holdlong] s at DRV + [expr {[dict get $P holdlong_dv]*1000}] mV per state and corner: "
        set hl {}
        foreach c [dict get $res corners] { foreach s {0 1} { lappend hl "$c hold-$s [expr {[dict exists $res $c m2 holdlong_kept$s] && [dict get $res $c m2 holdlong_kept$s] ? "kept" : "LOST"}]" } }
        append md "[join $hl {, }].\n\n"
    }
    append md "## Leakage (VPWR + VPB current, state written at 1.8 V, D opposite, CK = VPWR)\n\n"
    append md "DC supply continuation: the state written at 1.8 V (transient), then `dc` of VPWR = VPB = CK (= D when high) from 1.8 V down to\n"
    append md "vret = [dict get $res vret] V (spec key `vret`) in [expr {[dict get $P leak_step]*1000}] mV steps from the written state, every point checked on the stored state\n"
    append md "(Q and the master's storage nodes); the current at 1.8 V and at vret. On the netlist with every resistor merged\n"
    append md "(`ret::dc_merge`; a DC short: sum of R x current < [spec::get ret_leak_rdrop_uv] uV): its sub-ohm supply resistors bias fA currents\n"
    append md "(the old 10 s transient average on the R+C netlist read ss state 0 at 10.3 fA, the C-only extraction 8.2 fA; see leak_run).\n\n"
    append md "| corner | state | I at 1.8 V pA | P at 1.8 V pW | I at vret pA | P at vret pW | state at vret |\n| --- | --- | --- | --- | --- | --- | --- |\n"
    foreach c [dict get $res corners] {
        if {![dict exists $res $c leak]} continue
        foreach s {0 1} {
            set L [dict get $res $c leak $s]
            append md "| $c | $s | [format %.3g [expr {[dict get $L i18_A]*1e12}]] | [format %.3g [expr {[dict get $L p18_W]*1e12}]] | [format %.3g [expr {[dict get $L iret_A]*1e12}]] | [format %.3g [expr {[dict get $L pret_W]*1e12}]] | [expr {[dict get $L state_ok] ? "kept" : "LOST"}] |\n"
        }
    }
    append md "\nvret = worst DRV over states, corners and methods + 100 mV, rounded up to 50 mV.\n"
    append md "Run time of this report: [format %.0f [dict get $res secs_total]] s ([expr {[dict exists $res jobs] ? [dict get $res jobs] : 2}] ngspice processes at a time).\n"
    set f [open [file join $REPO reports retention.md] w]; puts -nonewline $f $md; close $f
    puts "retention: reports/retention.md written"
}

# ---------------------------------------------------------------- main
if {[lindex $argv 0] eq "job"} {
    set a [lrange $argv 1 end]
    switch -- [lindex $a 0] { m2 { job_m2 {*}[lrange $a 1 end] } m1 { job_m1 {*}[lrange $a 1 end] } pt { job_pt {*}[lrange $a 1 end] } }
    exit 0
}
set netlist [default_netlist]
set out [file join $REPO build retention run]
set report 0
set snapshot 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -netlist  { set netlist [file normalize [lindex $argv [incr i]]] }
        -out      { set out [file normalize [lindex $argv [incr i]]] }
        -report   { set report 1 }
        -snapshot { set snapshot 1 }
        -hold     { dict set P hold [lindex $argv [incr i]] }
        -holdlong { dict set P holdlong [lindex $argv [incr i]] }
        -rewrite  { set rw [file normalize [lindex $argv [incr i]]]
                    write_report [readdict [file join $rw results.tcl]] $rw; exit 0 }
        default   { puts stderr "retention: unknown option [lindex $argv $i]"; exit 2 }
    }
}
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
if {![file exists $netlist]} { puts stderr "retention: netlist $netlist not found (make ext, or RET_NETLIST=...)"; exit 1 }
# -snapshot: run on a copy (DIR/netlist.spice), so that a re-extraction during a long run cannot mix
# netlists; results and report name the original path and the copy's checksum
set netlist_src $netlist
file mkdir $out
if {$snapshot} {
    file copy -force $netlist [file join $out netlist.spice]
    set netlist [file join $out netlist.spice]
}
set cks [lindex [exec cksum $netlist] 0]
set corners [spec::get ci_corners]
set temp [spec::get ci_temp]
# ngspice runs at a time (make passes JOBS; one thread each)
set njobs [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0 ? $::env(JOBS) : 2}]
set vret [expr {[info exists spec::S(vret)] ? [spec::get vret] : ""}]
file mkdir $out
ret::spiceinit $out
foreach c $corners { ret::models $c }
# identify the cell first (fails early on a netlist that is not this flip-flop)
set nl [ret::load_netlist $netlist]
set id [ret::identify $nl]
set widths [ret::widths $nl]
set hasj [regexp -nocase {\mad=} [join [dict get $nl body] \n]]
set t0 [clock milliseconds]
set jobs {}
foreach c $corners {
    file delete [file join $out m2_$c.res]
    lappend jobs [list m2 $netlist $c $temp [file join $out m2_$c] [file join $out m2_$c.res] $vret [dict filter $P key hold holdlong]]
}
# the fast restore (no leakage bench: the same cell at the same vret)
foreach c $corners {
    file delete [file join $out m2f_$c.res]
    lappend jobs [list m2 $netlist $c $temp [file join $out m2f_$c] [file join $out m2f_$c.res] {} \
        [dict create hold [dict get $P hold] holdlong [dict get $P holdlong] restore [dict get $P restore_fast]]]
}
file delete [file join $out m1.res]
lappend jobs [list m1 $netlist $corners $temp [file join $out m1] [file join $out m1.res]]
# report mode: a 1 s hold bisection (does a shorter hold move the answer?)
if {$report} {
    foreach c $corners {
        file delete [file join $out m2_${c}_h1.res]
        lappend jobs [list m2 $netlist $c $temp [file join $out m2_${c}_h1] [file join $out m2_${c}_h1.res] {} {hold 1.0} 0]
    }
}
set failed [ret::run_jobs [info script] $jobs $njobs]
if {[llength $failed]} { puts stderr "retention: job failed:\n[join $failed \n]"; exit 1 }
# report mode, second round (needs method 2's DRV):
#   bisection with a 100 s hold in [DRV10 - 2 mV, DRV10 + 14 mV] (5 steps, 0.5 mV; a state lost with
#   10 s is lost with 100 s); point checks at DRV10 + 2 mV (kept?) and DRV10 - 1 mV (lost?) with
#   slow ramps of 10 s instead of 2 s, and with a max step of 0.1 ms instead of 1 ms
set study {tq10 {tq 10.0} {2 -1} tmax1e-4 {tmax 1e-4} {2 -1}}
if {$report} {
    set jobs2 {}
    foreach c $corners {
        set m2 [readdict [file join $out m2_$c.res]]
        set lo [expr {min([dict get $m2 drv0],[dict get $m2 drv1]) - 0.002}]
        set hi [expr {max([dict get $m2 drv0],[dict get $m2 drv1]) + 0.014}]
        file delete [file join $out m2_${c}_h100.res]
        lappend jobs2 [list m2 $netlist $c $temp [file join $out m2_${c}_h100] [file join $out m2_${c}_h100.res] {} [list hold 100.0 lo $lo hi $hi nstep 5] 0]
    }
    foreach c $corners {
        set m2 [readdict [file join $out m2_$c.res]]
        foreach {nm ov sides} $study {
            foreach sd $sides {
                set v0 [expr {[dict get $m2 drv0] + $sd*0.001}]; set v1 [expr {[dict get $m2 drv1] + $sd*0.001}]
                set fn [file join $out pt_${c}_${nm}_$sd.res]
                file delete $fn
                lappend jobs2 [list pt $netlist $c $temp [file join $out pt_$c] $fn $ov $v0 $v1]
            }
        }
    }
    set failed [ret::run_jobs [info script] $jobs2 $njobs]
    if {[llength $failed]} { puts stderr "retention: study job failed:\n[join $failed \n]"; exit 1 }
}
set m1 [readdict [file join $out m1.res]]
dict set P profile_m2 [ret::profile_text]
set ret::RESTORE [dict get $P restore_fast]; dict set P profile_m2f [ret::profile_text]; set ret::RESTORE [dict get $P restore]
set res [dict create gmin [ret::gmin] netlist $netlist_src netlist_cksum $cks netlist_run $netlist junctions_in_netlist $hasj widths $widths corners $corners temp $temp \
             vret $vret params $P secs_total [expr {([clock milliseconds]-$t0)/1000.0}] secs_m1 [dict get $m1 secs_m1] jobs $njobs]
foreach c $corners {
    set m2 [readdict [file join $out m2_$c.res]]
    foreach s {0 1} {
        dict set res $c m1 drv$s [dict get $m1 results $c drv$s]
        dict set res $c m1 fail$s [dict get $m1 results $c fail$s]
        dict set res $c m1 trace$s [dict get $m1 results $c trace$s]
        dict set res $c m2 drv$s [dict get $m2 drv$s]
        dict set res $c m2 fail$s [dict get $m2 fail$s]
        dict set res $c m2 steps$s [dict get $m2 steps$s]
        if {[dict exists $m2 holdlong_kept$s]} { dict set res $c m2 holdlong_kept$s [dict get $m2 holdlong_kept$s] }
    }
    if {[dict exists $m2 leak]} { dict set res $c leak [dict get $m2 leak] }
    dict set res $c secs_m2 [dict get $m2 secs_m2]
    set m2f [readdict [file join $out m2f_$c.res]]
    foreach s {0 1} {
        foreach k {drv fail steps holdlong_kept} { if {[dict exists $m2f $k$s]} { dict set res $c m2f $k$s [dict get $m2f $k$s] } }
    }
    dict set res $c m2f restore_s [dict get $m2f restore_s]
    dict set res $c secs_m2f [dict get $m2f secs_m2]
}
set f [open [file join $out results.tcl] w]; puts $f $res; close $f
# JSON (flat figures)
set js {}
foreach c $corners {
    foreach m {m1 m2 m2f} { foreach s {0 1} {
        set v [dict get $res $c $m drv$s]
        lappend js "\"${c}_${m}_drv$s\": [expr {$v eq "" ? "null" : $v}]"
    } }
    if {[dict exists $res $c leak]} {
        foreach s {0 1} { foreach k {i18_A iret_A} { lappend js "\"${c}_leak${s}_$k\": [dict get $res $c leak $s $k]" } }
    }
}
set f [open [file join $out results.json] w]
puts $f "{\"netlist\": \"$netlist\", \"vret\": [expr {$vret eq "" ? "null" : $vret}],\n [join $js ",\n "]\n}"
close $f
puts "retention: results in $out/results.tcl ([format %.0f [dict get $res secs_total]] s)"
foreach c $corners {
    puts [format "  %s  method1 DRV0 %s DRV1 %s   method2 DRV0 %s DRV1 %s   method2, fast restore DRV0 %s DRV1 %s" $c \
        [dict get $res $c m1 drv0] [dict get $res $c m1 drv1] [dict get $res $c m2 drv0] [dict get $res $c m2 drv1] [dict get $res $c m2f drv0] [dict get $res $c m2f drv1]]
}
if {$report} {
    set st {}
    foreach c $corners {
        set h1 [readdict [file join $out m2_${c}_h1.res]]
        lappend st [list $c "bisection, hold 1 s" [mv [dict get $h1 drv0]] [mv [dict get $h1 drv1]] [format %.0f [dict get $h1 secs_m2]]]
        lappend st [list $c "bisection, hold [dict get $P hold] s (the gate)" [mv [dict get $res $c m2 drv0]] [mv [dict get $res $c m2 drv1]] [format %.0f [dict get $res $c secs_m2]]]
        set h100 [readdict [file join $out m2_${c}_h100.res]]
        lappend st [list $c "bisection, hold 100 s (5 steps from DRV10 -2/+14 mV)" [mv [dict get $h100 drv0]] [mv [dict get $h100 drv1]] [format %.0f [dict get $h100 secs_m2]]]
        foreach {nm ov sides} $study {
            foreach sd $sides {
                set d [readdict [file join $out pt_${c}_${nm}_$sd.res]]
                set lab "$ov, hold [dict get $P hold] s, at DRV[expr {$sd > 0 ? "+" : ""}]$sd mV"
                lappend st [list $c $lab [expr {[dict get $d kept0] ? "kept" : "lost"}] [expr {[dict get $d kept1] ? "kept" : "lost"}] [format %.0f [dict get $d secs]]]
            }
        }
    }
    dict set res study $st
    set f [open [file join $out results.tcl] w]; puts $f $res; close $f
    write_report $res $out
}
