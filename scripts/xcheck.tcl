# Independent re-simulation of the Liberty entries of ret_msff (gate 7 and its damage test).
# Shares no code with the Liberty bench (scripts/char_lib.tcl / char_bench.tcl): own decks, own
# sources, own measurements, and where possible another METHOD:
#
#   delay/transition  decks delay_<s>.spice (gear integration; one DUT and its own supply each):
#     r1  report point (CK slew report_slew, load report_load), ideal ramp, capacitor load: the
#         issue's "one arc re-simulated by a separate bench": |sim - table| <= max(resim_tol_rel *
#         table, resim_tol_abs_ns) (5 % / 2 ps) for CK->Q rise and fall and both transitions.
#     r2  table corner CK slew 1.5 ns / load 0.1 pF;  r3 table corner 0.01 ns / 0.5 fF (ideal ramps):
#         8 % delay, 10 % transition.
#     b1  CK shaped by three inverters from a sharp source, Q loaded by 4 inverters (n 0.64/p 1.0)
#     b2  CK from one weak inverter with 30 fF on its net (slow, non-ramp edge), Q loaded by 16
#         inverters. b1/b2: the table is looked up at the CK slew MEASURED at the pin (10-90 %) and
#         the load MEASURED as the charge into the load (0 V ammeter) / vdd; 15 % delay, 20 %
#         transition (edge shape and non-linear load differ from the table's ramp + capacitor).
#     A halved or doubled entry is 50 %/100 % off: caught at every point. Rise/fall swap: caught
#     where the table's rise and fall differ by more than the band (on the extraction: delays at
#     r2 (1.33 vs 0.90 ns) and b2, transitions at r1, r2, r3, b1, b2; at r1/r3 the two delays are
#     within 1-2 % of each other, so there a swap is invisible by nature); in addition the measured order
#     (rise > fall or not) must match the table's wherever the two differ by more than 10 % (delay) / 15 % (transition).
#   energy (internal power)  same decks: E = vdd x integral of the DUT's own supply current over
#     each event window, minus the load energy vdd x (charge into the load, measured) for a Q rise.
#     Compared with the Liberty sums (the Liberty header: Q power excludes the CK pin part):
#     Q rise: Q.rise_power + CK.rise_power; Q fall: Q.fall_power + CK.rise_power; CK rise / fall
#     with Q still: CK.rise/fall_power (mean of D = Q = 0 and 1); D edge with CK low:
#     D.rise/fall_power. 10 % or 0.5 fJ: a factor 2 is caught for every entry above 1 fJ; CK and D
#     rise/fall swaps are caught (they differ by > 40 %); the Q rise/fall sums differ by only ~10 %.
#   capacitance  decks cap_<pin>.spice: the pin is driven by a 1 ps step through R = 50 kohm.
#     C = charge through R (0 V ammeter) / vdd (10 %), and the RC-time equivalent
#     (t90 - t10) / (R ln 9) (30 %: it weights the non-linear pin capacitance differently). A 2 fF
#     capacitor calibrates both methods (1 %). CK with D = Q = 0 (Q still), D with CK low
#     (transparent master); D with CK high is printed, and the Liberty D value must be nearer the
#     larger CK-low value (max, not min).
#   leakage  leak_tran.spice + leak_op.spice: each of the 8 states (CK, D, IQ) is written by a
#     clocked sequence (transient), then a DC operating point (.op, gmin 1e-15, abstol 1e-18) is
#     solved with every node .nodeset to the end of the transient; Q and every node of the op must
#     be within 50 mV of the transient (else the op found another state), and the power of all
#     sources is summed. 10 % or 1e-4 nW per state and for cell_leakage_power (mean of the 8): a
#     factor 2 is caught; an IQ or D swap is caught where the two states differ by > 20 %.
#   leakage at vret (family leakret; not a Liberty entry): the retention bench's leakage per
#     retention state at spec vret (build/retention/run/results.tcl, reports/figures.md), tt and
#     ss, re-derived by a DC operating point at vret (state written at vdd, nodesets scaled, every
#     logic node verified on its side); 15 % of the op value, and the state order (see below).
#   setup/hold  decks sh<p>_<type>.spice: a SCAN of the D offset (13 offsets from -60 to +60 ps
#     around the Liberty value, plus a reference with D 1.5 ns away), at two table points (D slew
#     0.5 / CK 0.01 and D 1.5 / CK 0.5). (1) Q-correct criterion: the Liberty value and every larger
#     offset must capture correctly; (2) own push-out curve: the offset where CK->Q exceeds the
#     reference by 10 % (interpolated) must lie within 15 ps of the Liberty value. Every Liberty
#     value here is > 40 ps in size or > 15 ps from its rise/fall partner, so halving, doubling or a
#     rise/fall or setup/hold swap moves it out of the band; a value off by more than 60 ps makes
#     the push-out point leave the scan and fails.
#   arc kinds / edges  Q rising_edge from CK, D setup_rising/hold_rising, ff clocked_on CK.
#
# Use: source after scripts/verif_util.tcl and scripts/libread.tcl; xc::run LIB NETLIST OUTDIR FAMILIES
# Run alone: tclsh scripts/xcheck.tcl [-lib L] [-families {delay cap leak energy sh leakret}]
if {![info exists ::REPO]} { set ::REPO [file dirname [file dirname [file normalize [info script]]]] }
source [file join $::REPO spec.tcl]
if {[catch {spec::check_kit} err]} { puts stderr $err; puts $err; exit 2 }
if {[info commands vu::slurp] eq ""} { source [file join $::REPO scripts verif_util.tcl] }
if {[info commands lr::parse] eq ""} { source [file join $::REPO scripts libread.tcl] }

namespace eval xc {
    variable tol [dict create \
        resim_rel [spec::get resim_tol_rel] resim_abs [spec::get resim_tol_abs_ns] \
        corner_delay 0.08 corner_tran 0.10 shaped_delay 0.15 shaped_tran 0.20 \
        energy_rel 0.10 energy_abs 0.0005 cap_rel 0.10 cap_rc_rel 0.30 leak_rel 0.10 leak_abs 0.0001 leakret_rel 0.15 \
        sh_tol 0.015]
    variable results [dict create]
}

# ---------------------------------------------------------------------------------------------
# Liberty access
proc xc::load_lib {path} {
    variable L; variable TP; variable CELL
    set root [lr::parse [vu::slurp $path]]
    set L [lindex [lr::find $root library] 0]
    set TP [lr::templates $L]
    set CELL [lindex [lr::find $L cell ret_msff] 0]
    if {$CELL eq ""} { error "no cell ret_msff in $path" }
}
proc xc::pin {name} { variable CELL; lindex [lr::find $CELL pin $name] 0 }
proc xc::timing {pin rel type} {
    foreach t [lr::find [xc::pin $pin] timing] {
        if {[lr::attr $t related_pin ""] eq $rel && [lr::attr $t timing_type ""] eq $type} { return $t }
    }
    return ""
}
proc xc::tab {grp name} { variable TP; lr::table [lindex [lr::find $grp $name] 0] $TP }
# CK->Q table value: what in {cell_rise cell_fall rise_transition fall_transition}
proc xc::arc {what slew load} {
    set t [xc::tab [xc::timing Q CK rising_edge] $what]
    lr::lookup $t [dict create input_net_transition $slew total_output_net_capacitance $load \
        input_transition_time $slew]
}
proc xc::cons {type what dslew ckslew} {
    set t [xc::tab [xc::timing D CK $type] $what]
    lr::lookup $t [dict create constrained_pin_transition $dslew related_pin_transition $ckslew]
}
proc xc::power {pin rel what slew {load 0}} {
    foreach ip [lr::find [xc::pin $pin] internal_power] {
        if {[lr::attr $ip related_pin ""] eq $rel} {
            set t [xc::tab $ip $what]
            return [lr::lookup $t [dict create input_transition_time $slew total_output_net_capacitance $load]]
        }
    }
    error "no internal_power $what on $pin (related '$rel')"
}
proc xc::leak {when} {
    variable CELL
    foreach g [lr::find $CELL leakage_power] {
        set w [string map {" " ""} [lr::attr $g when ""]]
        if {$w eq $when} { return [lr::attr $g value] }
    }
    error "no leakage_power when $when"
}

# ---------------------------------------------------------------------------------------------
# deck pieces
proc xc::head {title corner netlist} {
    set m [file join $::REPO build models $corner.spice]
    return "* $title (scripts/xcheck.tcl)\n.include \"$m\"\n.include \"$netlist\"\n.temp [spec::get ci_temp]\n.option reltol=1e-4 trtol=1 method=gear\n"
}
proc xc::inv_subckt {} {
    # own inverters (same device types as the cell): x1 = n 0.42/p 0.64, x2 = n 0.64/p 1.0
    return ".subckt xcinv1 a y vp\nXN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXP y a vp vp sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n.ends\n.subckt xcinv2 a y vp\nXN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\nXP y a vp vp sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n.ends\n"
}
# PWL of a ramp sequence: edges {t_mid value}, ramp = 0-100 % time
proc xc::pwl {v0 edges ramp vdd} {
    set p [list 0 [expr {$v0*$vdd}]]
    set cur $v0
    foreach e $edges {
        lassign $e t v
        if {$v == $cur} continue
        lappend p [format %.5fn [expr {$t - $ramp/2.0}]] [expr {$cur*$vdd}] [format %.5fn [expr {$t + $ramp/2.0}]] [expr {$v*$vdd}]
        set cur $v
    }
    return "PWL([join $p { }])"
}

# ---------------------------------------------------------------------------------------------
# DELAY + ENERGY deck. Timeline in units U (ns): CK rises at 1,5,9,13,17 U, falls at 3,7,11,15,19 U;
# D rises at 4U (CK low) and falls at 12U. Edges: 5U Q rises, 9U CK-only (D=Q=1), 13U Q falls,
# 17U CK-only (D=Q=0); CK falls at 7U (Q=1) and 15U (Q=0).
variable xc::U 4.0
proc xc::delay_deck {corner netlist {only {}}} {
    variable U
    set vdd [spec::get vdd]
    set s0 [spec::get report_slew]; set c0 [spec::get report_load]
    set ckev {}
    foreach k {1 5 9 13 17} { lappend ckev [list [expr {$k*$U}] 1] [list [expr {($k+2)*$U}] 0] }
    set dev [list [list [expr {4*$U}] 1] [list [expr {12*$U}] 0]]
    # scenarios: name kind ckslew load (kind ideal|b1|b2); D slew 0.1 ns everywhere
    set sc [list [list r1 ideal $s0 $c0] [list r2 ideal 1.5 0.1] [list r3 ideal 0.01 0.0005] \
                 [list b1 b1 - 4] [list b2 b2 - 16]]
    if {[llength $only]} { set sc [lmap s $sc {expr {[lindex $s 0] in $only ? $s : [continue]}}] }
    set t [xc::head "CK->Q delay / transition / energy" $corner $netlist]
    append t [xc::inv_subckt]
    append t "VDRV vdrv 0 $vdd\n"
    set meas ""
    foreach s $sc {
        lassign $s n kind slew load
        append t "* scenario $n\nVP_$n vp_$n 0 $vdd\n"
        append t "VD_$n d_$n 0 [xc::pwl 0 $dev [expr {0.1/0.8}] $vdd]\n"
        switch $kind {
            ideal { append t "VCK_$n ck_$n 0 [xc::pwl 0 $ckev [expr {$slew/0.8}] $vdd]\n" }
            b1 {
                append t "VS_$n s_$n 0 [xc::pwl 1 [lmap e $ckev {list [lindex $e 0] [expr {1-[lindex $e 1]}]}] 0.02 $vdd]\n"
                append t "XI1_$n s_$n m_$n vdrv xcinv2\nXI2_$n m_$n m2_$n vdrv xcinv1\nXI3_$n m2_$n ck_$n vdrv xcinv1\n"
                # two inversions after the first: polarity s -> m (inv) -> m2 -> ck = inv of m2 = s inverted 3x
            }
            b2 {
                append t "VS_$n s_$n 0 [xc::pwl 1 [lmap e $ckev {list [lindex $e 0] [expr {1-[lindex $e 1]}]}] 0.02 $vdd]\n"
                append t "XI1_$n s_$n ck_$n vdrv xcinv1\nCCK_$n ck_$n 0 30f\n"
            }
        }
        append t "X$n ck_$n d_$n q_$n 0 0 vp_$n vp_$n ret_msff\n"
        append t "VAM_$n q_$n l_$n 0\n"
        if {$kind eq "ideal"} {
            append t "CL_$n l_$n 0 [expr {$load*1e3}]f\n"
        } else {
            for {set i 0} {$i < $load} {incr i} { append t "XL${i}_$n l_$n lo${i}_$n vdrv xcinv2\nCLO${i}_$n lo${i}_$n 0 2f\n" }
        }
        set h [expr {$vdd/2}]; set lo [expr {0.1*$vdd}]; set hi [expr {0.9*$vdd}]
        foreach {ev k dir} {qr 5 rise qf 13 fall} {
            set td [format %.4fn [expr {($k-1)*$U}]]
            append meas ".meas tran ${n}_d_$ev TRIG v(ck_$n) VAL=$h TD=$td RISE=1 TARG v(q_$n) VAL=$h TD=$td [string toupper $dir]=1\n"
            append meas ".meas tran ${n}_t_$ev TRIG v(q_$n) VAL=[expr {$dir eq "rise" ? $lo : $hi}] TD=$td [string toupper $dir]=1 TARG v(q_$n) VAL=[expr {$dir eq "rise" ? $hi : $lo}] TD=$td [string toupper $dir]=1\n"
            append meas ".meas tran ${n}_ck_$ev TRIG v(ck_$n) VAL=$lo TD=$td RISE=1 TARG v(ck_$n) VAL=$hi TD=$td RISE=1\n"
        }
        # energy windows [k-1, k+1) U around each event; charge into the load during the Q rise
        foreach {ev k} {dr 4 qr 5 ckf1 7 ck1 9 df 12 qf 13 ckf0 15 ck0 17} {
            set a [format %.4fn [expr {($k-0.45)*$U}]]; set b [format %.4fn [expr {($k+0.9)*$U}]]
            append meas ".meas tran ${n}_q_$ev INTEG i(vp_$n) FROM=$a TO=$b\n"
        }
        append meas ".meas tran ${n}_ql_qr INTEG i(vam_$n) FROM=[format %.4fn [expr {4.1*$U}]] TO=[format %.4fn [expr {5.9*$U}]]\n"
    }
    append t $meas
    append t ".tran 2p [format %.3fn [expr {20*$U}]] 0 5p\n.end\n"
    return $t
}

proc xc::check_band {name meas ref rel abs unit why} {
    set err [expr {$meas - $ref}]
    set lim [expr {max($rel*abs($ref), $abs)}]
    figure $name [format %.5g $meas] $unit [format "Liberty %.5g +- %.3g (%s)" $ref $lim $why]
    check [expr {abs($err) <= $lim}] [format "%s: sim %.5g vs Liberty %.5g (%+.1f %%, limit %.3g)" $name $meas $ref [expr {$ref != 0 ? 100.0*$err/abs($ref) : 0}] $lim]
}

proc xc::eval_delay {m} {
    variable tol
    set vdd [spec::get vdd]
    set ok 1
    # no CK->Q rising_edge arc: a failed check that says so (check_attrs names the edge), not a
    # Tcl error in the table lookup below
    if {[xc::timing Q CK rising_edge] eq ""} {
        check 0 "delay comparison: the Liberty has no Q arc from CK with timing_type rising_edge (nothing to compare the simulated delays with)"
        return
    }
    foreach n {r1 r2 r3 b1 b2} {
        foreach ev {qr qf} { foreach k {d t ck} {
            if {![dict exists $m ${n}_${k}_$ev] || [dict get $m ${n}_${k}_$ev] eq "failed"} {
                check 0 "measurement ${n}_${k}_$ev failed"; return
            }
        } }
    }
    set s0 [spec::get report_slew]; set c0 [spec::get report_load]
    set sc [dict create r1 [list $s0 $c0 resim] r2 {1.5 0.1 corner} r3 {0.01 0.0005 corner} b1 {- - shaped} b2 {- - shaped}]
    dict for {n v} $sc {
        lassign $v slew load kind
        foreach {ev arcd arct} {qr cell_rise rise_transition qf cell_fall fall_transition} {
            set d [expr {[dict get $m ${n}_d_$ev]*1e9}]
            set tr [expr {[dict get $m ${n}_t_$ev]*1e9}]
            set cks [expr {[dict get $m ${n}_ck_$ev]*1e9}]
            if {$kind eq "shaped"} {
                set slew $cks
                set load [expr {abs([dict get $m ${n}_ql_qr])/$vdd*1e12}]   ;# C (pF) = Q/V
                dict set xc::results ${n}_load $load
            }
            set ld [xc::arc $arcd $slew $load]
            set lt [xc::arc $arct $slew $load]
            dict set xc::results ${n}_$arcd [list $d $ld]
            dict set xc::results ${n}_$arct [list $tr $lt]
            set where [format "%s, CK slew %.4g ns (pin %.4g), load %.4g pF" $n $slew $cks $load]
            switch $kind {
                resim {
                    xc::check_band xc_resim_${n}_$arcd $d $ld [dict get $tol resim_rel] [dict get $tol resim_abs] ns "spec resim 5 %/2 ps; $where"
                    xc::check_band xc_resim_${n}_$arct $tr $lt [dict get $tol resim_rel] [dict get $tol resim_abs] ns "5 %/2 ps; $where"
                }
                corner {
                    xc::check_band xc_${n}_$arcd $d $ld [dict get $tol corner_delay] 0.002 ns "table corner; $where"
                    xc::check_band xc_${n}_$arct $tr $lt [dict get $tol corner_tran] 0.002 ns "table corner; $where"
                }
                shaped {
                    xc::check_band xc_${n}_$arcd $d $ld [dict get $tol shaped_delay] 0.002 ns "inverter-driven CK, inverter load; $where"
                    xc::check_band xc_${n}_$arct $tr $lt [dict get $tol shaped_tran] 0.002 ns "inverter-driven CK, inverter load; $where"
                }
            }
        }
        # rise/fall order: where the table's rise and fall differ by more than the band, the
        # simulation must show the same order
        foreach {a b band} {cell_rise cell_fall 0.10 rise_transition fall_transition 0.15} {
            lassign [dict get $xc::results ${n}_$a] sa la
            lassign [dict get $xc::results ${n}_$b] sb lb
            if {abs($la-$lb) > $band*max($la,$lb)} {
                check [expr {($sa > $sb) == ($la > $lb)}] [format "%s order %s %s %s: sim %.4g/%.4g, Liberty %.4g/%.4g" $n $a [expr {$la > $lb ? ">" : "<"}] $b $sa $sb $la $lb]
            }
        }
    }
}

proc xc::eval_energy {m} {
    variable tol
    set vdd [spec::get vdd]
    set s0 [spec::get report_slew]; set c0 [spec::get report_load]
    set rel [dict get $tol energy_rel]; set abs [dict get $tol energy_abs]
    foreach {n slew load} [list r1 $s0 $c0 r2 1.5 0.1 b1 - -] {
        foreach k {dr qr ckf1 ck1 df qf ckf0 ck0} {
            if {![dict exists $m ${n}_q_$k] || [dict get $m ${n}_q_$k] eq "failed"} { check 0 "energy ${n}_q_$k failed"; return }
            # charge delivered by the supply (i of a V source is negative when it delivers) -> pJ
            set E($k) [expr {-[dict get $m ${n}_q_$k]*$vdd*1e12}]
        }
        set qload [expr {[dict get $m ${n}_ql_qr]}]
        if {$slew eq "-"} {
            set slew [expr {[dict get $m ${n}_ck_qr]*1e9}]
            set load [expr {abs($qload)/$vdd*1e12}]
        }
        set eload [expr {abs($qload)*$vdd*1e12}]
        set ckr [xc::power CK "" rise_power $slew]
        set ckf [xc::power CK "" fall_power $slew]
        set where [format "%s, CK slew %.4g ns, load %.4g pF" $n $slew $load]
        xc::check_band xc_energy_${n}_q_rise [expr {$E(qr) - $eload}] [expr {[xc::power Q CK rise_power $slew $load] + $ckr}] $rel $abs pJ \
            "Q.rise_power + CK.rise_power; supply energy minus load energy [format %.4g $eload] pJ; $where"
        xc::check_band xc_energy_${n}_q_fall $E(qf) [expr {[xc::power Q CK fall_power $slew $load] + $ckr}] $rel $abs pJ "Q.fall_power + CK.rise_power; $where"
        xc::check_band xc_energy_${n}_ck_rise [expr {($E(ck1)+$E(ck0))/2}] $ckr $rel $abs pJ "CK.rise_power, Q still (mean D=Q=0/1: [format %.4g/%.4g $E(ck0) $E(ck1)]); $where"
        xc::check_band xc_energy_${n}_ck_fall [expr {($E(ckf1)+$E(ckf0))/2}] $ckf $rel $abs pJ "CK.fall_power (mean Q=0/1: [format %.4g/%.4g $E(ckf0) $E(ckf1)]); $where"
        if {$n ne "r2"} {   ;# r2: the slow CK ramps reach into the D windows
            xc::check_band xc_energy_${n}_d_rise $E(dr) [xc::power D "" rise_power 0.1] $rel $abs pJ "D.rise_power at D slew 0.1, CK low"
            xc::check_band xc_energy_${n}_d_fall $E(df) [xc::power D "" fall_power 0.1] $rel $abs pJ "D.fall_power at D slew 0.1, CK low"
        }
    }
}

# ---------------------------------------------------------------------------------------------
# CAPACITANCE by RC time: pin driven through R from a 1 ps step; C = (t90 - t10)/(R ln 9).
# Instances: cal (2 fF capacitor), ck (D = 0: Q stays 0 on the measured edges), dlo (CK low),
# dhi (CK high). Timeline: a first CK edge at 1 ns writes Q = 0, then the measured edges.
variable xc::RCAP 50e3
proc xc::cap_deck {corner netlist {only {cal ck dlo dhi}}} {
    variable RCAP
    set vdd [spec::get vdd]
    set t [xc::head "pin capacitance by RC time" $corner $netlist]
    set step 0.001
    # cal: step at 5 ns up, 10 ns down
    if {"cal" in $only} {
        append t "VS_cal s_cal 0 [xc::pwl 0 {{5 1} {10 0}} $step $vdd]\nVM_cal s_cal sx_cal 0\nR_cal sx_cal p_cal $RCAP\nC_cal p_cal 0 2f\n"
    }
    # ck: CK through R; D = 0; edges 1 (write), 3 (fall), 5 (rise, measured), 10 (fall, measured)
    if {"ck" in $only} {
    append t "VP_ck vp_ck 0 $vdd\nVS_ck s_ck 0 [xc::pwl 0 {{1 1} {3 0} {5 1} {10 0}} $step $vdd]\nVM_ck s_ck sx_ck 0\nR_ck sx_ck ck_ck $RCAP\n"
    append t "X_ck ck_ck 0 q_ck 0 0 vp_ck vp_ck ret_msff\nCQ_ck q_ck 0 2f\n"
    }
    # dlo: CK ideal, high 1-3 ns (writes Q = 0), low after 3 ns; D through R: up at 5, down at 10
    foreach {n ckw} {dlo {{1 1} {3 0}} dhi {{1 1} {3 0} {4 1}}} {
        if {$n ni $only} continue
        append t "VP_$n vp_$n 0 $vdd\nVCK_$n ck_$n 0 [xc::pwl 0 $ckw 0.05 $vdd]\n"
        append t "VS_$n s_$n 0 [xc::pwl 0 {{5 1} {10 0}} $step $vdd]\nVM_$n s_$n sx_$n 0\nR_$n sx_$n d_$n $RCAP\n"
        append t "X_$n ck_$n d_$n q_$n 0 0 vp_$n vp_$n ret_msff\nCQ_$n q_$n 0 2f\n"
    }
    set lo [expr {0.1*$vdd}]; set hi [expr {0.9*$vdd}]
    foreach {n node} {cal p_cal ck ck_ck dlo d_dlo dhi d_dhi} {
        if {$n ni $only} continue
        append t ".meas tran ${n}_r TRIG v($node) VAL=$lo TD=4.9n RISE=1 TARG v($node) VAL=$hi TD=4.9n RISE=1\n"
        append t ".meas tran ${n}_f TRIG v($node) VAL=$hi TD=9.9n FALL=1 TARG v($node) VAL=$lo TD=9.9n FALL=1\n"
        append t ".meas tran ${n}_cr INTEG i(vm_$n) FROM=4.9n TO=9.9n\n.meas tran ${n}_cf INTEG i(vm_$n) FROM=9.9n TO=14.9n\n"
        if {$n ne "cal"} { append t ".meas tran ${n}_q FIND v(q_$n) AT=14n\n" }
    }
    append t ".tran 0.5p 15n 0 1p\n.end\n"
    return $t
}
proc xc::eval_cap {m} {
    variable RCAP; variable tol
    set vdd [spec::get vdd]
    set k [expr {1.0/($RCAP*log(9.0))*1e12}]   ;# s -> pF
    foreach n {cal ck dlo dhi} {
        foreach e {r f} {
            foreach x [list ${n}_$e ${n}_c$e] {
                if {![dict exists $m $x] || [dict get $m $x] eq "failed"} { check 0 "cap measurement $x failed"; return }
            }
            set Crc(${n}_$e) [expr {[dict get $m ${n}_$e]*$k}]
            # charge through R (0 V ammeter in series): integral of i / vdd -> pF
            set Cq(${n}_$e) [expr {abs([dict get $m ${n}_c$e])/$vdd*1e12}]
        }
    }
    foreach e {r f} {
        figure xc_cap_calibration_$e [format "%.5f/%.5f" $Cq(cal_$e) $Crc(cal_$e)] pF "0.002 +- 1 % (2 fF capacitor; charge / RC time)"
        check [expr {abs($Cq(cal_$e)-0.002) <= 0.01*0.002 && abs($Crc(cal_$e)-0.002) <= 0.01*0.002}] "both capacitance methods read a 2 fF capacitor within 1 %"
    }
    foreach n {ck dlo dhi} { check [expr {[dict get $m ${n}_q] < 0.2*$vdd}] "cap bench $n: Q stayed 0 ([format %.3g [dict get $m ${n}_q]] V)" }
    set rel [dict get $tol cap_rel]; set relrc [dict get $tol cap_rc_rel]
    set P(CK) [xc::pin CK]; set P(D) [xc::pin D]
    foreach {pin n} {CK ck D dlo} {
        set cond [expr {$pin eq "D" ? "CK low" : "D = Q = 0"}]
        foreach {att e} {rise_capacitance r fall_capacitance f} {
            set lv [lr::attr $P($pin) $att [lr::attr $P($pin) capacitance]]
            xc::check_band xc_cap_${pin}_$att $Cq(${n}_$e) $lv $rel 0 pF "charge through 50 kohm after a step / vdd, $cond"
            xc::check_band xc_cap_${pin}_${att}_rctime $Crc(${n}_$e) $lv $relrc 0 pF "RC-time equivalent (t10-90 / R ln 9), $cond"
        }
        set lv [lr::attr $P($pin) capacitance]
        xc::check_band xc_cap_${pin}_capacitance [expr {($Cq(${n}_r)+$Cq(${n}_f))/2}] $lv $rel 0 pF "charge method, mean of rise/fall"
    }
    set dlo [expr {($Cq(dlo_r)+$Cq(dlo_f))/2}]; set dhi [expr {($Cq(dhi_r)+$Cq(dhi_f))/2}]
    figure xc_cap_D_ck_high [format %.5f $dhi] pF "info: D with CK high (master closed); CK low [format %.5f $dlo]"
    set lv [lr::attr $P(D) capacitance]
    if {abs($dlo-$dhi) > 0.2*$dlo} {
        check [expr {abs($lv-$dlo) < abs($lv-$dhi)}] "D capacitance is the larger (CK-low) case, not the CK-high one (max, not min)"
    }
}

# ---------------------------------------------------------------------------------------------
# LEAKAGE: 8 states written by a clocked sequence, then DC op with .nodeset from the transient.
proc xc::states {} {
    set s {}
    foreach ck {0 1} { foreach d {0 1} { foreach iq {0 1} { lappend s [list $ck $d $iq] } } }
    return $s
}
proc xc::leak_net {netlist corner final} {
    set vdd [spec::get vdd]
    set t ""
    foreach st [xc::states] {
        lassign $st ck d iq
        set n s$ck$d$iq
        if {$final} {
            append t "VP_$n vp_$n 0 $vdd\nVCK_$n ck_$n 0 [expr {$ck*$vdd}]\nVD_$n d_$n 0 [expr {$d*$vdd}]\n"
        } else {
            # write IQ: D = iq, CK rises at 2 ns, falls at 4 ns, rises at 6 ns; D -> d at 7 ns (CK
            # high, master closed), CK -> ck at 8 ns
            set ckw [list {2 1} {4 0} {6 1}]
            if {!$ck} { lappend ckw {8 0} }
            append t "VP_$n vp_$n 0 $vdd\nVCK_$n ck_$n 0 [xc::pwl 0 $ckw 0.1 $vdd]\nVD_$n d_$n 0 [xc::pwl $iq [list [list 7 $d]] 0.1 $vdd]\n"
        }
        append t "X$n ck_$n d_$n q_$n 0 0 vp_$n vp_$n ret_msff\n"
    }
    return $t
}
proc xc::leak_tran_deck {corner netlist} {
    set t [xc::head "leakage: state write (transient)" $corner $netlist]
    append t [xc::leak_net $netlist $corner 0]
    append t ".tran 5p 20n 19.9n 20p\n.control\nset filetype=ascii\nrun\nwrite leak_tran.raw\n.endc\n.end\n"
    return $t
}
# last point of an ascii rawfile: dict name -> value
proc xc::raw_last {path} {
    set txt [vu::slurp $path]
    regexp {No. Variables:\s*(\d+)} $txt -> nv
    regexp {No. Points:\s*(\d+)} $txt -> np
    set names {}
    set i [string first "Variables:\n" $txt]
    set vi [string first "Values:\n" $txt]
    foreach line [lrange [split [string range $txt [expr {$i+11}] [expr {$vi-1}]] \n] 0 [expr {$nv-1}]] {
        lappend names [lindex $line 1]
    }
    set vals [regexp -all -inline {\S+} [string range $txt [expr {$vi+8}] end]]
    # each point: index then nv values
    set last [lrange $vals end-[expr {$nv-1}] end]
    set d [dict create]
    foreach n $names v $last { dict set d $n $v }
    return $d
}
proc xc::leak_op_deck {corner netlist last} {
    set t [xc::head "leakage: DC operating point per state" $corner $netlist]
    append t ".option gmin=1e-15 abstol=1e-18\n"
    append t [xc::leak_net $netlist $corner 1]
    set ns ""
    dict for {n v} $last {
        if {[regexp {^v\((.*)\)$} $n -> nn] && ![string match m.* $nn] && ![string match *#*body* $nn] && ![string match {*#branch} $nn]} {
            append ns ".nodeset v($nn)=$v\n"
        }
    }
    append t $ns
    append t ".control\nop\n"
    foreach st [xc::states] {
        set n s[join $st ""]
        append t "print i(vp_$n) i(vck_$n) i(vd_$n) v(q_$n)\n"
    }
    append t "set filetype=ascii\nwrite leak_op.raw\n.endc\n.end\n"
    return $t
}
proc xc::eval_leak {lastT opraw} {
    variable tol
    set vdd [spec::get vdd]
    set op [xc::raw_last $opraw]
    set when {}
    foreach st [xc::states] {
        lassign $st ck d iq
        set n s$ck$d$iq
        set w [join [list [expr {$ck ? "CK" : "!CK"}] [expr {$d ? "D" : "!D"}] [expr {$iq ? "IQ" : "!IQ"}]] &]
        set q [dict get $op v(q_$n)]
        check [expr {$iq ? $q > 0.9*$vdd : $q < 0.1*$vdd}] "leak state $w: op Q = [format %.4f $q] V"
        # every node of this instance: op within 50 mV of the transient
        set worst 0; set ncmp 0
        dict for {k v} $lastT {
            if {([string match -nocase "v(x$n.*" $k] || $k eq "v(q_$n)") && ![string match *#*body* $k] && [dict exists $op $k]} {
                set worst [expr {max($worst, abs($v - [dict get $op $k]))}]; incr ncmp
            }
        }
        check [expr {$ncmp > 0 && $worst < 0.05}] "leak state $w: op equals the written state ($ncmp nodes, max difference [format %.4f $worst] V)"
        set p 0.0
        foreach src [list vp_$n vck_$n vd_$n] node [list vp_$n ck_$n d_$n] {
            set i [dict get $op i($src)]
            set v [expr {$src eq "vp_$n" ? $vdd : ($src eq "vck_$n" ? $ck*$vdd : $d*$vdd)}]
            set p [expr {$p - $v*$i}]
        }
        set pnw [expr {$p*1e9}]
        dict set xc::results leak_$w $pnw
        xc::check_band xc_leak_[string map {! n & _} $w] $pnw [xc::leak $w] [dict get $tol leak_rel] [dict get $tol leak_abs] nW "DC op after a clocked write, all sources"
    }
    # the cell value: mean of the states (the Liberty header says so)
    set sum 0.0
    foreach st [xc::states] { lassign $st ck d iq; set sum [expr {$sum + [dict get $xc::results leak_[join [list [expr {$ck ? "CK" : "!CK"}] [expr {$d ? "D" : "!D"}] [expr {$iq ? "IQ" : "!IQ"}]] &]]}] }
    variable CELL
    xc::check_band xc_leak_cell [expr {$sum/8}] [lr::attr $CELL cell_leakage_power] [dict get $tol leak_rel] [dict get $tol leak_abs] nW "mean of the 8 states"
}

# ---------------------------------------------------------------------------------------------
# LEAKAGE AT THE RETENTION SUPPLY (spec vret), per retention state, CI corners (tt, ss): an
# independent check of the retention bench's figures (scripts/retention.tcl: the state written at
# 1.8 V, the supply ramped to vret, a 10 s transient hold, VPWR+VPB current averaged over its last
# 1 s; build/retention/run/results.tcl: <corner> leak <state> pret_W; reports/figures.md).
# Method here: a DC operating point, not a transient. (1) leakret_tran_<c>.spice writes state s
# (Q = s) at vdd with a clock edge, then D goes to the opposite value with CK high (the retention
# bench's conditions: CK = VPWR, D opposite; VGND = VNB = 0, VPB = VPWR). (2) leakret_op_<c>.spice:
# .op at VPWR = VPB = CK = vret, D = vret (state 0) or 0 (state 1), every node .nodeset to its
# end-of-write value scaled by vret/vdd, gmin = abstol = 1e-18 (fA currents: at gmin 1e-15 the
# shunts alone are fA). Verified: every node of the instance that sits at a logic level after the
# write (< 10 % or > 90 % of vdd) must be on the same side at vret (below 30 % / above 70 % of vret),
# else the op found another state. Power = vret x VPWR+VPB supply current (CK and D are other
# cells' load, as in the retention bench).
# Pass: |op - bench| <= leakret_rel (15 %) of the op value per corner and state, and the state
# order (which state leaks more) equal. Seen on the extraction: op within 1.7 % (tt) and 7.6 % (ss)
# of the bench. The states differ by 1.5-1.6x (tt/ss): a doubled or halved figure (+100 % / -50 %)
# and a swap of the states (bench off by -30 % / +60 % or more, and the order) are caught
# (tests/12_damage_xcheck.tcl).
variable xc::ret_results [file join $::REPO build retention run results.tcl]
proc xc::leakret_net {corner final} {
    set vdd [spec::get vdd]
    set vr [spec::get vret]
    set t ""
    foreach s {0 1} {
        if {$final} {
            append t "VP_r$s vp_r$s 0 $vr\nVCK_r$s ck_r$s 0 $vr\nVD_r$s d_r$s 0 [expr {(1-$s)*$vr}]\n"
        } else {
            # D = s; CK rises at 2 ns (Q = s), D -> opposite at 4 ns while CK is high
            append t "VP_r$s vp_r$s 0 $vdd\nVCK_r$s ck_r$s 0 [xc::pwl 0 {{2 1}} 0.1 $vdd]\nVD_r$s d_r$s 0 [xc::pwl $s [list [list 4 [expr {1-$s}]]] 0.1 $vdd]\n"
        }
        append t "Xr$s ck_r$s d_r$s q_r$s 0 0 vp_r$s vp_r$s ret_msff\n"
    }
    return $t
}
proc xc::leakret_tran_deck {corner netlist} {
    set t [xc::head "leakage at vret: state write at vdd (transient), $corner" $corner $netlist]
    append t [xc::leakret_net $corner 0]
    append t ".tran 5p 8n 7.9n 20p\n.control\nset filetype=ascii\nrun\nwrite leakret_tran_$corner.raw\n.endc\n.end\n"
    return $t
}
proc xc::leakret_op_deck {corner netlist last} {
    set k [expr {[spec::get vret]/[spec::get vdd]}]
    set t [xc::head "leakage at vret: DC operating point per retention state, $corner" $corner $netlist]
    append t ".option gmin=1e-18 abstol=1e-18 vntol=1e-9\n"
    append t [xc::leakret_net $corner 1]
    dict for {n v} $last {
        if {[regexp {^v\((.*)\)$} $n -> nn] && ![string match m.* $nn] && ![string match *#* $nn] && [regexp {^(xr[01]\.|q_r[01]$)} $nn]} {
            append t ".nodeset v($nn)=[format %.6g [expr {$v*$k}]]\n"
        }
    }
    append t ".control\nop\nprint i(vp_r0) i(vp_r1) v(q_r0) v(q_r1)\nset filetype=ascii\nwrite leakret_op_$corner.raw\n.endc\n.end\n"
    return $t
}
# results of the retention bench (a Tcl dict file)
proc xc::ret_results_load {path} {
    if {![file exists $path]} { error "retention results $path missing (make retention)" }
    return [vu::slurp $path]
}
proc xc::eval_leakret {M resfile} {
    variable tol
    set vdd [spec::get vdd]; set vr [spec::get vret]
    set rel [dict get $tol leakret_rel]
    if {[catch {xc::ret_results_load $resfile} R]} { check 0 $R; return }
    puts "  retention results: $resfile"
    check [expr {[dict exists $R vret] && abs([dict get $R vret] - $vr) < 1e-9}] "retention results are at spec vret = $vr V ([expr {[dict exists $R vret] ? [dict get $R vret] : "none"}])"
    check [expr {[dict exists $R temp] && [dict get $R temp] == [spec::get ci_temp]}] "retention results at ci_temp [spec::get ci_temp] C"
    if {[info exists xc::netlist_now] && [dict exists $R netlist_cksum]} {
        set ck [lindex [exec cksum $xc::netlist_now] 0]
        check [expr {$ck eq [dict get $R netlist_cksum]}] "retention results made from the netlist simulated here (cksum $ck)"
    }
    dict for {c m} $M {
        lassign $m last opraw
        if {![file exists $opraw]} { check 0 "leakret $c: op rawfile missing (op did not converge?)"; continue }
        set op [xc::raw_last $opraw]
        foreach s {0 1} {
            # state verification: every node at a logic level after the write keeps its side at vret
            set nl 0; set bad {}
            dict for {k v} $last {
                if {![regexp "^v\\((xr$s\\..*|q_r$s)\\)\$" $k -> nn] || [string match *#* $nn] || ![dict exists $op $k]} continue
                set o [dict get $op $k]
                if {$v < 0.1*$vdd} { incr nl; if {$o > 0.3*$vr} { lappend bad "$nn=[format %.3f $o]" } }
                if {$v > 0.9*$vdd} { incr nl; if {$o < 0.7*$vr} { lappend bad "$nn=[format %.3f $o]" } }
            }
            set q [dict get $op v(q_r$s)]
            check [expr {$s ? $q > 0.7*$vr : $q < 0.3*$vr}] "leakret $c state $s: op Q = [format %.4f $q] V at vret $vr V"
            check [expr {$nl >= 10 && [llength $bad] == 0}] "leakret $c state $s: op keeps the written state ($nl logic nodes checked[expr {[llength $bad] ? ", wrong: [join [lrange $bad 0 4] { }]" : ""}])"
            set p($c,$s) [expr {-[dict get $op i(vp_r$s)]*$vr}]
            if {![dict exists $R $c leak $s pret_W]} { check 0 "retention results: no $c leak $s pret_W"; set b($c,$s) ""; continue }
            set b($c,$s) [dict get $R $c leak $s pret_W]
            set err [expr {$b($c,$s) - $p($c,$s)}]
            set lim [expr {$rel*abs($p($c,$s))}]
            figure xc_leakret_${c}_state$s [format %.4g [expr {$p($c,$s)*1e15}]] fW [format "retention bench %.4g +- %.3g (DC op at vret %g V, VPWR+VPB)" [expr {$b($c,$s)*1e15}] [expr {$lim*1e15}] $vr]
            check [expr {$p($c,$s) > 0 && abs($err) <= $lim}] [format "leakret %s state %s: op %.4g fW vs retention bench %.4g fW (bench - op %+.1f %% of op, limit %.0f %%)" $c $s [expr {$p($c,$s)*1e15}] [expr {$b($c,$s)*1e15}] [expr {$p($c,$s) != 0 ? 100.0*$err/abs($p($c,$s)) : 0}] [expr {100*$rel}]]
        }
        if {[info exists p($c,0)] && [info exists p($c,1)] && $b($c,0) ne "" && $b($c,1) ne ""} {
            set ro [expr {$p($c,1)/$p($c,0)}]; set rb [expr {$b($c,1)/$b($c,0)}]
            figure xc_leakret_${c}_ratio_1_0 [format %.3f $ro] ratio [format "retention bench %.3f, same side of 1 (state order)" $rb]
            check [expr {($ro > 1) == ($rb > 1)}] [format "leakret %s: state order equal (op state1/state0 %.3f, bench %.3f)" $c $ro $rb]
        }
    }
}

# ---------------------------------------------------------------------------------------------
# SETUP / HOLD scan. One deck per (D slew, CK slew) point holding all four types, one DUT per D
# offset (a scan, not a bisection). CK: rises at 1 ns, falls at 3 ns, rises at TE = 6 ns (50 %).
# Every instance makes Q move at TE (the edge captures the "new" value over an old Q):
# setup: D old -> new at TE - off (first edge wrote Q = old); pass = Q shows new at TE + 2.5 ns.
# hold:  first edge writes Q = old; D -> new at TE - 2 ns; back to old at TE + off; pass = Q shows
#        new (the value before the edge) at TE + 2.5 ns.
# rise_constraint = the constrained D edge rises (setup: old 0 -> new 1; hold: D returns 0 -> 1).
# Two criteria: (1) Q correct: the Liberty value must lie in the passing region; (2) own push-out
# curve: CK->Q at each offset over the reference (D 1.5 ns away); the offset where it crosses +10 %
# (linear interpolation between scan points) must be within sh_tol of the Liberty value.
variable xc::TE 6.0
variable xc::OFFS {-0.060 -0.030 -0.015 -0.010 -0.006 -0.003 0 0.003 0.006 0.010 0.015 0.030 0.060}
proc xc::sh_points {} { return {{0.5 0.01} {1.5 0.5}} }
proc xc::sh_deck {corner netlist dslew ckslew idx {types {setup_rising hold_rising}} {whats {rise_constraint fall_constraint}}} {
    variable TE; variable OFFS
    set vdd [spec::get vdd]
    set t [xc::head "setup/hold scan, D slew $dslew, CK slew $ckslew" $corner $netlist]
    append t "VCK ck 0 [xc::pwl 0 [list {1 1} {3 0} [list $TE 1]] [expr {$ckslew/0.8}] $vdd]\nVP vp 0 $vdd\n"
    foreach type $types {
        foreach what $whats {
            set lib [xc::cons $type $what $dslew $ckslew]
            set i 0
            foreach o [concat $OFFS ref] {
                set off [expr {$o eq "ref" ? 1.5 : $lib + $o}]
                set n [string index $type 0][string index $what 0]$i
                if {$type eq "setup_rising"} {
                    set old [expr {$what eq "rise_constraint" ? 0 : 1}]; set new [expr {1-$old}]
                    set dw [xc::pwl $old [list [list [expr {$TE - $off}] $new]] [expr {$dslew/0.8}] $vdd]
                } else {
                    # D returns to old after the edge: rise_constraint = that return edge rises
                    set old [expr {$what eq "rise_constraint" ? 1 : 0}]; set new [expr {1-$old}]
                    set dw [xc::pwl $old [list [list [expr {$TE - 2.0}] $new] [list [expr {$TE + $off}] $old]] [expr {$dslew/0.8}] $vdd]
                }
                append t "VD_$n d_$n 0 $dw\nX$n ck d_$n q_$n 0 0 vp vp ret_msff\nCQ_$n q_$n 0 2f\n"
                append t ".meas tran ${n}_q FIND v(q_$n) AT=[expr {$TE+2.5}]n\n"
                append t ".meas tran ${n}_d TRIG v(ck) VAL=[expr {$vdd/2}] TD=[expr {$TE-1.5}]n RISE=1 TARG v(q_$n) VAL=[expr {$vdd/2}] TD=[expr {$TE-1.5}]n [expr {$new ? "RISE" : "FALL"}]=1\n"
                dict set xc::shmap $idx $n [list $type $what $o $off $lib $new]
                incr i
            }
        }
    }
    append t ".tran 2p [expr {$TE+2.6}]n 0 10p\n.end\n"
    return $t
}
proc xc::eval_sh {m dslew ckslew idx} {
    variable tol
    set vdd [spec::get vdd]
    set M [dict get $tol sh_tol]
    set where "D slew $dslew, CK slew $ckslew"
    foreach type {setup_rising hold_rising} {
        foreach what {rise_constraint fall_constraint} {
            set rows {}; set ref ""; set lib ""
            dict for {n v} [dict get $xc::shmap $idx] {
                lassign $v ty wh o off l new
                if {$ty ne $type || $wh ne $what} continue
                set lib $l
                set q [expr {[dict exists $m ${n}_q] ? [dict get $m ${n}_q] : "failed"}]
                set d [expr {[dict exists $m ${n}_d] ? [dict get $m ${n}_d] : "failed"}]
                set pass [expr {$q ne "failed" && ($new ? $q > 0.8*$vdd : $q < 0.2*$vdd)}]
                if {$o eq "ref"} { set ref [list $off $pass $d]; continue }
                lappend rows [list $off $pass $d]
            }
            set tag "[string map {_rising ""} $type]_[string map {_constraint ""} $what]"
            set key "${tag}_[string map {. p} $dslew]_[string map {. p} $ckslew]"
            if {![check [expr {$ref ne "" && [lindex $ref 1] && [lindex $ref 2] ne "failed"}] "$key: reference (D 1.5 ns from the edge) passes"]} continue
            set d0 [lindex $ref 2]
            set rows [lsort -real -index 0 $rows]
            set txt ""
            set badabove 0; set lastfail ""
            set pts {}
            foreach r $rows {
                lassign $r off pass d
                set po [expr {$pass && $d ne "failed" ? $d/$d0 - 1 : "inf"}]
                append txt [format " %+.0f:%s" [expr {$off*1e3}] [expr {$pass ? [format %.3f $po] : "FAIL"}]]
                if {$off >= $lib - 1e-9 && !$pass} { incr badabove }
                if {$off < $lib - 1e-9 && !$pass} { set lastfail $off }
                lappend pts [list $off $po]
            }
            puts "  $key: Liberty [format %.4f $lib] ns; scan offset ps : push-out (or FAIL):$txt"
            check [expr {$badabove == 0}] "$key: Liberty [format %.4f $lib] ns and all larger offsets capture correctly (Q-correct criterion)"
            figure xc_${key}_fail_below [expr {$lastfail eq "" ? "none_in_scan" : [format %.4f [expr {$lib - $lastfail}]]}] ns "info: Liberty minus the largest failing offset (>= 0 = Liberty in the passing region)"
            # own 10 % push-out point: largest offset where push-out > 10 %, interpolate to the next
            set p10 ""
            for {set i [expr {[llength $pts]-1}]} {$i > 0} {incr i -1} {
                lassign [lindex $pts $i] x1 y1
                lassign [lindex $pts [expr {$i-1}]] x0 y0
                if {$y1 ne "inf" && $y1 <= 0.10 && ($y0 eq "inf" || $y0 > 0.10)} {
                    set p10 [expr {$y0 eq "inf" ? $x0 + 0.5*($x1-$x0) : $x0 + ($y0-0.10)/($y0-$y1)*($x1-$x0)}]
                    break
                }
            }
            if {$p10 eq ""} {
                check 0 "$key: own 10 % push-out point not inside the scan (Liberty [format %.4f $lib] +-60 ps): Liberty off by > 60 ps"
            } else {
                xc::check_band xc_${key}_pushout10 $p10 $lib 0 $M ns "own scan, 10 % CK->Q push-out, $where"
            }
        }
    }
}

# ---------------------------------------------------------------------------------------------
# ---------------------------------------------------------------------------------------------
# run the families: returns nothing, reports through figure/check
# Attribute checks that need no simulation: the arc kinds and edges.
proc xc::check_attrs {} {
    variable CELL
    set ff [lindex [lr::find $CELL ff] 0]
    check [expr {$ff ne "" && [lr::attr $ff clocked_on ""] eq "CK" && [lr::attr $ff next_state ""] eq "D"}] "ff group: clocked_on CK (rising), next_state D"
    check [expr {[lr::attr [xc::pin CK] clock ""] eq "true"}] "CK is a clock pin"
    check [expr {[xc::timing Q CK rising_edge] ne ""}] "Q arc from CK is rising_edge"
    check [expr {[xc::timing D CK setup_rising] ne "" && [xc::timing D CK hold_rising] ne ""}] "D has setup_rising and hold_rising to CK"
    check [expr {[lr::attr [xc::pin Q] function ""] in {IQ (IQ)}}] "Q function is IQ"
}

# Simulate the families (decks depend on the Liberty only through the setup/hold scan centres).
# Returns a dict: family key -> merged .meas dict; leak -> {last oprawpath}.
proc xc::simulate {lib netlist out families {corner tt}} {
    xc::load_lib $lib
    set ::xc::shmap [dict create]
    set ::xc::netlist_now $netlist
    vu::models $corner
    # one small deck per scenario / instance / scan: breakpoints of one instance do not slow the
    # others; at most 2 ngspice at a time
    set jobs {}
    foreach f $families {
        set dir [file join $out $f]
        file delete -force $dir
        file mkdir $dir
        switch $f {
            delay {
                foreach s {r1 r2 r3 b1 b2} { vu::write $dir/delay_$s.spice [xc::delay_deck $corner $netlist $s]; lappend jobs [list $dir delay_$s.spice] }
            }
            cap {
                foreach s {cal ck dlo dhi} { vu::write $dir/cap_$s.spice [xc::cap_deck $corner $netlist $s]; lappend jobs [list $dir cap_$s.spice] }
            }
            leak  { vu::write $dir/leak_tran.spice [xc::leak_tran_deck $corner $netlist]; lappend jobs [list $dir leak_tran.spice] }
            leakret {
                foreach c [spec::get ci_corners] {
                    vu::models $c
                    vu::write $dir/leakret_tran_$c.spice [xc::leakret_tran_deck $c $netlist]; lappend jobs [list $dir leakret_tran_$c.spice]
                }
            }
            sh {
                set i 0
                foreach p [xc::sh_points] {
                    foreach ty {setup_rising hold_rising} { foreach wh {rise_constraint fall_constraint} {
                        set nm sh${i}_[string index $ty 0][string index $wh 0].spice
                        vu::write $dir/$nm [xc::sh_deck $corner $netlist {*}$p $i $ty $wh]; lappend jobs [list $dir $nm]
                    } }
                    incr i
                }
            }
        }
    }
    # long jobs first
    set jobs [concat [lsearch -all -inline $jobs *sh*] [lsearch -all -inline $jobs *delay*] [lsearch -all -inline -not [lsearch -all -inline -not $jobs *sh*] *delay*]]
    set t0 [clock milliseconds]
    set res [vu::ngspice_runs $jobs 2]
    set M [dict create]
    # leakage second step (op with nodesets from the transient)
    if {"leak" in $families} {
        set dir [file join $out leak]
        if {[file exists $dir/leak_tran.raw]} {
            set last [xc::raw_last $dir/leak_tran.raw]
            vu::write $dir/leak_op.spice [xc::leak_op_deck $corner $netlist $last]
            lappend res {*}[vu::ngspice_runs [list [list $dir leak_op.spice]] 1]
            dict set M leak [list $last $dir/leak_op.raw]
        } else { check 0 "leakage transient wrote no rawfile" }
    }
    # leakage at vret, second step (op at vret with nodesets from the write), CI corners
    if {"leakret" in $families} {
        set dir [file join $out leakret]
        set opjobs {}; set LR [dict create]
        foreach c [spec::get ci_corners] {
            if {![file exists $dir/leakret_tran_$c.raw]} { check 0 "leakret $c: write transient wrote no rawfile"; continue }
            set last [xc::raw_last $dir/leakret_tran_$c.raw]
            vu::write $dir/leakret_op_$c.spice [xc::leakret_op_deck $c $netlist $last]
            lappend opjobs [list $dir leakret_op_$c.spice]
            dict set LR $c [list $last $dir/leakret_op_$c.raw]
        }
        lappend res {*}[vu::ngspice_runs $opjobs 2]
        dict set M leakret $LR
    }
    figure xc_ngspice_wall [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "info ([llength $res] ngspice runs, 2 at a time)"
    foreach r $res {
        lassign $r dir deck rc log
        if {![check [expr {$rc == 0}] "ngspice $deck ran (exit $rc)"]} { puts [exec tail -20 $log]; continue }
        if {![check [expr {[llength [set w [tw::scan ngspice [vu::slurp $log] $log]]] == 0}] "ngspice $deck: no tool warning (issue 6) [join $w {; }]"]} continue
        set key [lindex [split [file rootname $deck] _] 0]
        if {$key in {leak leakret}} continue
        dict set M $key [dict merge [expr {[dict exists $M $key] ? [dict get $M $key] : {}}] [vu::meas $log]]
    }
    return $M
}
proc xc::evaluate {lib M families} {
    xc::load_lib $lib
    xc::check_attrs
    dict for {key m} $M {
        switch -glob $key {
            delay { xc::eval_delay $m; if {"energy" in $families} { xc::eval_energy $m } }
            cap { xc::eval_cap $m }
            leakret { xc::eval_leakret $m $xc::ret_results }
            leak { lassign $m last opraw; if {[file exists $opraw]} { xc::eval_leak $last $opraw } else { check 0 "leakage op rawfile missing" } }
            sh* {
                regexp {sh(\d+)} $key -> i
                xc::eval_sh $m {*}[lindex [xc::sh_points] $i] $i
            }
        }
    }
}
proc xc::run {lib netlist out families {corner tt}} {
    # snapshot: a Liberty rewritten by a concurrent `make lib` cannot change under the run
    file mkdir $out
    file copy -force $lib [file join $out checked.lib]
    set lib [file join $out checked.lib]
    set M [xc::simulate $lib $netlist $out $families $corner]
    xc::evaluate $lib $M $families
    return $M
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set lib [file join $::REPO build lib [spec::get lib_name]__[spec::get lib_corner_ci].lib]
    set fams {delay energy cap leak sh leakret}
    foreach {k v} $::argv { switch -- $k { -lib { set lib [file normalize $v] } -families { set fams $v } } }
    set nl [vu::netlist ret_msff]
    xc::run $lib $nl [file join $::REPO build xcheck manual] $fams
    finish
}
