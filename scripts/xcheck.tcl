# Independent re-measurement of every Liberty entry type of the cell under test (spec `cells`,
# first: ret_msff) for gate 7 (tests/07_crosscheck.tcl) and its damage test (tests/12_damage_xcheck).
# Shares no code and no number with the writer (scripts/char_lib.tcl, char_bench.tcl, char_point.tcl,
# liberty.tcl, build/lib/*.char.tcl): own decks, sources, loads, measurements and, where possible,
# another METHOD; its Liberty reader is scripts/libread.tcl (the writer's side reads with
# scripts/liberty.tcl); xc::check_independent proves it on every run. Every deck runs in its own
# folder <out>/<family>/<deck>/ with its own .spiceinit (num_threads=1), at most 2 at a time.
#
#   delay/transition  decks delay_<s> (gear integration; one DUT and its own supply each):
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
#     x2, /2: 100 %/50 % off at r1. Rise/fall swap: caught where rise and fall differ by more than
#     the band (delays at r2, transitions at r1); the measured order must match the table's
#     wherever they differ by > 10 % / 15 %. Load axis reversed (min for max): r2 (0.1 pF).
#   internal power  same decks: E = vdd x integral of the DUT's own supply current over each event
#     window. CK rise/fall (Q still, mean of D = Q = 0 / 1), D rise/fall (CK low): 10 % or 0.5 fJ
#     (CK rise/fall differ by 35 %, D rise/fall by 5x). Q PER EDGE: Q.rise_power = E(CK^, Q rises)
#     - load energy (measured charge x vdd) - E(CK^, Q still); Q.fall_power = E(CK^, Q falls) -
#     E(CK^, Q still): the same bench and integration for both edges and the subtracted CK part;
#     band spec xc_energy_q (4 % or 0.3 fJ) and the difference rise - fall within xc_energy_qd (25 %).
#     Integration error: r1 re-run at max step 1 ps / reltol 1e-5 moved Q rise/fall by 0.004 fJ
#     (0.02 %), against a rise/fall difference of 2.6 fJ (15 %): a swap moves each entry by 3-4x
#     its band and negates the difference. Deck delay_dh: D edges with CK high (the wrong state):
#     the Liberty's D power must be the CK-low one.
#   capacitance  the tight check is AC admittance (capac_*): C(V) = -Im(I)/(2 pi f) at DC bias
#     points xc_cap_ac_step apart, integrated over 0..vdd / vdd (the pin charge is a state function,
#     so this equals the charge of a full transition), per bias state (CK with D = Q = 0 / 1; D with
#     CK low and, the wrong state, CK high); band spec xc_cap_ac_rel. Second opinion (the writer's
#     method, another bench): charge through 50 kohm after a step / vdd (10 %), RC time (30 %).
#   leakage  leak_tran + leak_op: each of the 8 states (CK, D, IQ) is written by a clocked sequence
#     (transient), then a DC operating point (.op, gmin 1e-15, abstol 1e-18) is solved with every
#     node .nodeset to the end of the transient; Q and every node of the op must be within 50 mV of
#     the transient (else the op found another state), and the power of all sources is summed.
#     10 % or 1e-4 nW per state and for cell_leakage_power (mean of the 8): x2 and /2 are caught;
#     an IQ swap where the two states differ by > 20 %; cell = min state (min for max): 26 % off.
#   leakage at vret (family leakret; not a Liberty entry): the retention bench's leakage per
#     retention state at spec vret (build/retention/run/results.tcl, reports/figures.md), tt and
#     ss, re-derived by a DC operating point at vret; 15 % of the op value, and the state order.
#   setup/hold  scans (below): at two table points of the Liberty's own indices, and at the centres
#     of table cells (issue 6 item 3: the Liberty's bilinear interpolation within 5 % or 2 ps of
#     the own push-out point).
#   min_pulse_width  scans of the CK pulse width, high and low, D = 1 and 0 (below).
#   arc kinds / edges  Q rising_edge from CK, D setup_rising/hold_rising, ff clocked_on CK.
#
# Use: source after scripts/verif_util.tcl and scripts/libread.tcl; xc::run LIB NETLIST OUTDIR FAMILIES
# (xc::simulate, then the verdict xc::judge LIB M FAMILIES: gate 07's, also fed damaged copies by
# tests/12_damage_xcheck.tcl)
# Run alone: tclsh scripts/xcheck.tcl [-lib L] [-families "delay energy cap capac leak sh mid mpw leakret"]
if {![info exists ::REPO]} { set ::REPO [file dirname [file dirname [file normalize [info script]]]] }
source [file join $::REPO spec.tcl]
if {[catch {spec::check_kit} err]} { puts stderr $err; puts $err; exit 2 }
if {[info commands vu::slurp] eq ""} { source [file join $::REPO scripts verif_util.tcl] }
if {[info commands lr::parse] eq ""} { source [file join $::REPO scripts libread.tcl] }

namespace eval xc {
    # bands (why each is tight enough to catch x2, /2, a swap and the wrong state: header above
    # and spec.tcl); sh/mid/mpw use the resim tolerance (5 % or 2 ps)
    variable tol [dict create \
        resim_rel [spec::get resim_tol_rel] resim_abs [spec::get resim_tol_abs_ns] \
        corner_delay 0.08 corner_tran 0.10 shaped_delay 0.15 shaped_tran 0.20 \
        energy_rel 0.10 energy_abs 0.0005 cap_rel 0.10 cap_rc_rel 0.30 leak_rel 0.10 leak_abs 0.0001 leakret_rel 0.05 \
        energy_q_rel [spec::get xc_energy_q_rel] energy_q_abs [spec::get xc_energy_q_abs] \
        energy_qd_rel [spec::get xc_energy_qd_rel] energy_qd_abs [spec::get xc_energy_qd_abs] \
        cap_ac_rel [spec::get xc_cap_ac_rel] mpw_short [spec::get xc_mpw_short]]
    variable results [dict create]
    variable quiet 0   ;# xc::judge ... quiet: the evaluation's notes are not printed
    variable scans [dict create]   ;# scan id -> what its deck holds (sh, mid, mpw)
}

proc xc::say {msg} { if {!$xc::quiet} { puts $msg } }

# ---------------------------------------------------------------------------------------------
# Liberty access
proc xc::load_lib {path} {
    variable L; variable TP; variable CELL; variable LIBTXT
    set LIBTXT [vu::slurp $path]
    set root [lr::parse $LIBTXT]
    set L [lindex [lr::find $root library] 0]
    set TP [lr::templates $L]
    set CELL [lindex [lr::find $L cell [xc::cellname]] 0]
    if {$CELL eq ""} { error "no cell [xc::cellname] in $path" }
}
# the cell under test: the first of the spec's cells (the central flip-flop), never a literal
proc xc::cellname {} { lindex [spec::get cells] 0 }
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

# constraint table indices: {index_1 (D slew) index_2 (CK slew)}
proc xc::cons_idx {type what} {
    set t [xc::tab [xc::timing D CK $type] $what]
    list [dict get $t idx1] [dict get $t idx2]
}
# min_pulse_width of CK: level high = rise_constraint, low = fall_constraint (Liberty convention)
proc xc::mpw_grp {} { xc::timing CK CK min_pulse_width }
proc xc::mpw_what {level} { expr {$level eq "high" ? "rise_constraint" : "fall_constraint"} }
proc xc::mpw_idx {level} { dict get [xc::tab [xc::mpw_grp] [xc::mpw_what $level]] idx1 }
proc xc::mpw_val {level slew} {
    lr::lookup [xc::tab [xc::mpw_grp] [xc::mpw_what $level]] [dict create related_pin_transition $slew constrained_pin_transition $slew]
}
# Entries of the min_pulse_width tables that the Liberty marks as bounds (not measurements): a
# comment with the word "bound" in the min_pulse_width timing group. The reader (libread) drops
# comments, so this reads the raw text. A comment inside a rise_/fall_constraint group, or between
# it and the table before it, is that table's; a comment before the first table is for the tables
# it names (rise_constraint or "high", fall_constraint or "low"), else for both. Numbers in the
# comment equal to index_1 values name those entries; a comment naming none marks the whole table.
# Returns dict level -> list of slews.
proc xc::mpw_bounds {} {
    variable LIBTXT
    set out [dict create high {} low {}]
    set a [string first "min_pulse_width" $LIBTXT]
    if {$a < 0} { return $out }
    # the enclosing timing group: back to its "{", forward to the matching "}"
    set d 0; set gs -1
    for {set i $a} {$i >= 0} {incr i -1} {
        set ch [string index $LIBTXT $i]
        if {$ch eq "\}"} { incr d } elseif {$ch eq "\{"} { if {$d == 0} { set gs $i; break }; incr d -1 }
    }
    set d 0; set ge -1
    for {set i $gs} {$i < [string length $LIBTXT]} {incr i} {
        set ch [string index $LIBTXT $i]
        if {$ch eq "\{"} { incr d } elseif {$ch eq "\}"} { incr d -1; if {$d == 0} { set ge $i; break } }
    }
    set g [string range $LIBTXT $gs $ge]
    # table extents: level -> {start end} (from its header to its closing brace)
    set T {}
    foreach level {high low} {
        set s [string first "[xc::mpw_what $level] (" $g]
        if {$s >= 0} { lappend T [list $s [string first "\}" $g $s] $level] }
    }
    set T [lsort -integer -index 0 $T]
    foreach c [regexp -all -inline -indices {/\*.*?\*/} $g] {
        set txt [string range $g {*}$c]
        if {![regexp -nocase {bound} $txt]} continue
        set at [lindex $c 0]
        set levels {}; set prevend 0
        foreach t $T {
            lassign $t s e level
            # inside the table, or between the previous table and this one (not before the first)
            if {$at < $e && ($at > $s || ($prevend > 0 && $at > $prevend))} { set levels [list $level]; break }
            set prevend $e
        }
        if {![llength $levels] && [llength $T] && $at < [lindex $T 0 0]} {
            if {[regexp -nocase {rise_constraint|\mhigh\M} $txt]} { lappend levels high }
            if {[regexp -nocase {fall_constraint|\mlow\M} $txt]} { lappend levels low }
            if {![llength $levels]} { set levels {high low} }
        }
        foreach level $levels {
            set idx [xc::mpw_idx $level]
            set named {}
            foreach n [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $txt] {
                foreach x $idx { if {[string is double -strict $n] && abs($n - $x) <= 1e-9*max(1.0,abs($x))} { lappend named $x } }
            }
            dict set out $level [lsort -unique -real [concat [dict get $out $level] [expr {[llength $named] ? $named : $idx}]]]
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# deck pieces
# klu only for the scans (sh, mid, mpw: many DUT copies in one circuit): KLU halves such a deck
# (issue 22: 12.0 -> 5.8 s a sh deck, 8.9 -> 4.2 s a mpw deck; every .meas within 0.025 ps); not
# for the rest: with KLU the .op of the leakage states (nodeset from the transient) landed in
# other states (Q 1.07 V, 24 uW)
proc xc::head {title corner netlist {solver ""}} {
    set m [file join $::REPO build models $corner.spice]
    return "* $title (scripts/xcheck.tcl)\n.include \"$m\"\n.include \"$netlist\"\n.temp [spec::get ci_temp]\n.option reltol=1e-4 trtol=1 method=gear[expr {$solver eq "klu" ? " klu" : ""}]\n"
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
        append t "X$n ck_$n d_$n q_$n 0 0 vp_$n vp_$n [xc::cellname]\n"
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

# D edges with CK HIGH (master closed, Q still): the energy of the wrong state for D's internal
# power (the Liberty's is CK low, the larger one); deck delay_dh.spice, same windows as above
proc xc::dh_deck {corner netlist} {
    variable U
    set vdd [spec::get vdd]
    set t [xc::head "D edges with CK high: energy" $corner $netlist]
    append t "VP_dh vp_dh 0 $vdd\nVCK_dh ck_dh 0 [xc::pwl 0 {{1 1}} 0.1 $vdd]\n"
    append t "VD_dh d_dh 0 [xc::pwl 0 [list [list [expr {4*$U}] 1] [list [expr {12*$U}] 0]] [expr {0.1/0.8}] $vdd]\n"
    append t "Xdh ck_dh d_dh q_dh 0 0 vp_dh vp_dh [xc::cellname]\nCL_dh q_dh 0 2f\n"
    foreach {ev k} {dr 4 df 12} {
        append t ".meas tran dh_q_$ev INTEG i(vp_dh) FROM=[format %.4fn [expr {($k-0.45)*$U}]] TO=[format %.4fn [expr {($k+0.9)*$U}]]\n"
    }
    append t ".meas tran dh_qend FIND v(q_dh) AT=[format %.4fn [expr {18*$U}]]\n"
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
            dict set xc::results ${n}_point_$ev [list $slew $load]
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
    set qrel [dict get $tol energy_q_rel]; set qabs [dict get $tol energy_q_abs]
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
        # CK pin energy with Q still, measured on this bench (mean of D = Q = 0 and 1)
        set eck [expr {($E(ck1)+$E(ck0))/2}]
        dict set xc::results energy_${n}_ck [list $eck [expr {($E(ckf1)+$E(ckf0))/2}]]
        dict set xc::results energy_${n}_point [list $slew $load]
        dict set xc::results energy_${n}_d [list $E(dr) $E(df)]
        xc::check_band xc_energy_${n}_ck_rise $eck $ckr $rel $abs pJ "CK.rise_power, Q still (mean D=Q=0/1: [format %.4g/%.4g $E(ck0) $E(ck1)]); $where"
        xc::check_band xc_energy_${n}_ck_fall [expr {($E(ckf1)+$E(ckf0))/2}] $ckf $rel $abs pJ "CK.fall_power (mean Q=0/1: [format %.4g/%.4g $E(ckf0) $E(ckf1)]); $where"
        # Q internal power PER EDGE (the Liberty's Q power excludes the CK pin part): the Q-toggling
        # CK edge minus the same bench's Q-still CK edge (both edges, one bench, one integration:
        # its errors cancel) minus the load's energy (measured charge x vdd). Band energy_q (4 % or
        # 0.3 fJ) against a rise/fall difference of ~15 %: a swap moves each entry by all of it.
        set qr [expr {$E(qr) - $eload - $eck}]
        set qf [expr {$E(qf) - $eck}]
        set lqr [xc::power Q CK rise_power $slew $load]; set lqf [xc::power Q CK fall_power $slew $load]
        xc::check_band xc_energy_${n}_q_rise $qr $lqr $qrel $qabs pJ "Q.rise_power: E(CK^, Q rises) - load [format %.4g $eload] - E(CK^, Q still); $where"
        xc::check_band xc_energy_${n}_q_fall $qf $lqf $qrel $qabs pJ "Q.fall_power: E(CK^, Q falls) - E(CK^, Q still); $where"
        # the difference itself (the integration error of the two edges cancels in it)
        xc::check_band xc_energy_${n}_q_rise_minus_fall [expr {$qr - $qf}] [expr {$lqr - $lqf}] [dict get $tol energy_qd_rel] [dict get $tol energy_qd_abs] pJ \
            "Q.rise_power - Q.fall_power (a swap negates it); $where"
        figure xc_energy_${n}_q_separation [format %.2f [expr {abs($lqr-$lqf)/max($qrel*max(abs($lqr),abs($lqf)), $qabs)}]] x \
            "info: Liberty |Q rise - fall| / band (> 2: a swap moves each entry by more than twice its band)"
        dict set xc::results energy_${n}_q [list $qr $qf $lqr $lqf]
        if {$n ne "r2"} {   ;# r2: the slow CK ramps reach into the D windows
            xc::check_band xc_energy_${n}_d_rise $E(dr) [xc::power D "" rise_power 0.1] $rel $abs pJ "D.rise_power at D slew 0.1, CK low"
            xc::check_band xc_energy_${n}_d_fall $E(df) [xc::power D "" fall_power 0.1] $rel $abs pJ "D.fall_power at D slew 0.1, CK low"
        }
    }
    # D energy with CK high (master closed): the Liberty's D power must be the CK-low (larger) case
    foreach k {dh_q_dr dh_q_df dh_qend} {
        if {![dict exists $m $k] || [dict get $m $k] eq "failed"} { check 0 "energy $k failed"; return }
    }
    check [expr {[dict get $m dh_qend] < 0.1*$vdd}] "energy bench dh: Q stayed 0 with CK high ([format %.3g [dict get $m dh_qend]] V)"
    foreach {ev what} {dr rise_power df fall_power} {
        set hi [expr {-[dict get $m dh_q_$ev]*$vdd*1e12}]
        set lo [expr {-[dict get $m r1_q_$ev]*$vdd*1e12}]
        set lv [xc::power D "" $what 0.1]
        dict set xc::results energy_dhi_$what $hi
        figure xc_energy_d_${what}_ck_high [format %.4g $hi] pJ "info: D edge with CK high; CK low [format %.4g $lo]"
        if {abs($lo-$hi) > 0.2*max(abs($lo),abs($hi))} {
            check [expr {abs($lv-$lo) < abs($lv-$hi)}] "D $what is the CK-low case ([format %.4g $lo] pJ), not the CK-high one ([format %.4g $hi] pJ): Liberty [format %.4g $lv]"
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
    append t "X_ck ck_ck 0 q_ck 0 0 vp_ck vp_ck [xc::cellname]\nCQ_ck q_ck 0 2f\n"
    }
    # dlo: CK ideal, high 1-3 ns (writes Q = 0), low after 3 ns; D through R: up at 5, down at 10
    foreach {n ckw} {dlo {{1 1} {3 0}} dhi {{1 1} {3 0} {4 1}}} {
        if {$n ni $only} continue
        append t "VP_$n vp_$n 0 $vdd\nVCK_$n ck_$n 0 [xc::pwl 0 $ckw 0.05 $vdd]\n"
        append t "VS_$n s_$n 0 [xc::pwl 0 {{5 1} {10 0}} $step $vdd]\nVM_$n s_$n sx_$n 0\nR_$n sx_$n d_$n $RCAP\n"
        append t "X_$n ck_$n d_$n q_$n 0 0 vp_$n vp_$n [xc::cellname]\nCQ_$n q_$n 0 2f\n"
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
            dict set xc::results cap_q_${n}_$e $Cq(${n}_$e)
            dict set xc::results cap_rc_${n}_$e $Crc(${n}_$e)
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
        check [expr {abs($lv-$dlo) < abs($lv-$dhi)}] "second opinion (charge): D capacitance is the larger (CK-low) case, not the CK-high one"
    }
}

# ---------------------------------------------------------------------------------------------
# CAPACITANCE BY AC ADMITTANCE (the tight check; the charge bench above is the second opinion, its
# method being the writer's). The pin is held at a DC bias V with an AC source on it; C(V) =
# -Im(I)/(2 pi f) at f = 1 MHz (quasi-static: the cell's internal nodes follow). The pin's charge
# is a state function of the node voltages, so the Liberty's large-signal value (charge over a
# full transition / vdd) is (1/vdd) x the integral of C(V) from 0 to vdd along the DC path, done
# here by the trapezoid over bias points xc_cap_ac_step apart. Bias states:
#   ck0 / ck1  CK swept, D = Q = 0 / D = Q = 1 (the Liberty's CK value: mean of the two)
#   dlo        D swept, CK low (master transparent; the Liberty's D value, the larger)
#   dhi        D swept, CK high (master closed: the wrong state, the smaller)
# Every bias point is its own instance (shared ideal supplies are AC grounds), its latches set by
# .nodeset from a transient write (capac_tran: the state with the pin at 0 and at vdd), and
# verified after the .op: Q and every node that sits at one logic level at both ends of the sweep
# must stay on that side. A 2 fF capacitor calibrates the method (0.5 %).
variable xc::ACF 1e6
proc xc::capac_states {} {
    # state -> {swept pin, other pin's DC level (fraction of vdd), Q}
    return {ck0 {CK 0 0} ck1 {CK 1 1} dlo {D 0 0} dhi {D 1 0}}
}
proc xc::capac_biases {} {
    set vdd [spec::get vdd]; set st [spec::get xc_cap_ac_step]
    set n [expr {int(round($vdd/$st))}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} { lappend out [expr {$vdd*$k/double($n)}] }
    return $out
}
proc xc::capac_tran_deck {corner netlist} {
    set vdd [spec::get vdd]
    set t [xc::head "pin capacitance by AC admittance: state write (transient)" $corner $netlist]
    append t "VP vp 0 $vdd\n"
    dict for {s v} [xc::capac_states] {
        lassign $v pin other q
        foreach e {lo hi} {
            set n t_$s$e
            if {$pin eq "CK"} {
                # D = Q = other: CK^ at 2 writes Q, CKv at 4; hi: CK^ again at 6
                set ckw {{2 1} {4 0}}; if {$e eq "hi"} { lappend ckw {6 1} }
                set dw [expr {$other*$vdd}]
            } else {
                # Q = 0 written with D = 0 (CK^ at 2); CK then low after 4 (dlo) or kept high (dhi);
                # hi: D rises at 6
                set ckw [expr {$other ? {{2 1}} : {{2 1} {4 0}}}]
                set dw [expr {$e eq "hi" ? [xc::pwl 0 {{6 1}} 0.1 $vdd] : 0}]
            }
            append t "VCK_$n ck_$n 0 [xc::pwl 0 $ckw 0.1 $vdd]\nVD_$n d_$n 0 $dw\n"
            append t "X$n ck_$n d_$n q_$n 0 0 vp vp [xc::cellname]\nCQ_$n q_$n 0 2f\n"
        }
    }
    append t ".tran 5p 9n 8.9n 20p\n.control\nset filetype=ascii\nrun\nwrite capac_tran.raw\n.endc\n.end\n"
    return $t
}
# Two instances per state (the pin's lower and upper half of the sweep, each set by .nodeset from
# its own end of the write), swept in steps by `alter` inside one run: op (written, for the state
# verification), then ac. A deck with one instance per bias point and its .nodesets did not finish
# in 10 minutes (ngspice's nodeset handling grows with the square of their number).
proc xc::capac_halves {} {
    set b [xc::capac_biases]
    set m [expr {[llength $b]/2}]
    return [list [lrange $b 0 $m] [lrange $b end-$m end]]
}
proc xc::capac_op_deck {corner netlist last st} {
    variable ACF
    set vdd [spec::get vdd]
    set t [xc::head "pin capacitance by AC admittance: .op + .ac per bias point, state $st" $corner $netlist]
    append t "VP vp 0 $vdd\nVB_cal p_cal 0 DC 0 AC 1\nC_cal p_cal 0 2f\n"
    lassign [xc::capac_halves] blo bhi
    set ns ""
    dict for {s v} [xc::capac_states] {
        if {$s ne $st} continue
        lassign $v pin other q
        foreach e {lo hi} {
            set n $s$e
            set b0 [lindex [expr {$e eq "lo" ? $blo : $bhi}] 0]
            if {$pin eq "CK"} {
                append t "VB_$n ck_$n 0 DC [format %.6g $b0] AC 1\nVO_$n d_$n 0 DC [expr {$other*$vdd}]\n"
            } else {
                append t "VB_$n d_$n 0 DC [format %.6g $b0] AC 1\nVO_$n ck_$n 0 DC [expr {$other*$vdd}]\n"
            }
            append t "Xb$n ck_$n d_$n q_$n 0 0 vp vp [xc::cellname]\nCQ_$n q_$n 0 2f\n"
            # nodesets only on the nodes the sweep does not move (equal within 10 % of vdd at both
            # ends of the write): a clock node set to its end value while the pin sits mid-supply
            # pulled one op into the other state
            dict for {nm val} $last {
                if {[regexp "^v\\(xt_$n\\.(.*)\\)\$" $nm -> node] && ![string match *#* $node]} {
                    set o [dict get $last v(xt_$s[expr {$e eq "lo" ? "hi" : "lo"}].$node)]
                    if {abs($o - $val) <= 0.1*$vdd} { append ns ".nodeset v(xb$n.$node)=$val\n" }
                } elseif {$nm eq "v(q_t_$n)"} { append ns ".nodeset v(q_$n)=$val\n" }
            }
        }
    }
    append t $ns ".control\nset filetype=ascii\nset appendwrite\n"
    for {set j 0} {$j < [llength $blo]} {incr j} {
        foreach s [list $st] {
            append t "alter vb_${s}lo dc=[format %.6g [lindex $blo $j]]\nalter vb_${s}hi dc=[format %.6g [lindex $bhi $j]]\n"
        }
        append t "op\nwrite capac_op_$st.raw\nac lin 1 $ACF $ACF\n"
        if {$j == 0} { append t "let cap_cal = -imag(i(vb_cal))/(2*pi*$ACF)\nprint cap_cal\n" }
        foreach s [list $st] {
            foreach e {lo hi} {
                append t "let cap_${s}${e}_$j = -imag(i(vb_$s$e))/(2*pi*$ACF)\nprint cap_${s}${e}_$j\n"
            }
        }
    }
    append t ".endc\n.end\n"
    return $t
}
# every plot of an ascii rawfile (appended writes): list of dicts name -> value (last point)
proc xc::raw_plots {path} {
    # cached: tests/12 evaluates many Liberty copies against one simulation
    variable rawcache
    set key [list $path [file mtime $path] [file size $path]]
    if {[info exists rawcache] && [dict exists $rawcache $key]} { return [dict get $rawcache $key] }
    set txt [vu::slurp $path]
    set out {}
    foreach i [regexp -all -indices -inline {Title:} $txt] { lappend starts [lindex $i 0] }
    lappend starts [string length $txt]
    for {set k 0} {$k < [llength $starts]-1} {incr k} {
        set f [file join [file dirname $path] .plot_$k.raw]
        vu::write $f [string range $txt [lindex $starts $k] [expr {[lindex $starts $k+1]-1}]]
        lappend out [xc::raw_last $f]
        file delete $f
    }
    dict set rawcache $key $out
    return $out
}
proc xc::eval_capac {lastT ST} {
    variable tol
    set vdd [spec::get vdd]
    lassign [xc::capac_halves] blo bhi
    set cal {}
    dict for {s v} [xc::capac_states] {
        lassign $v pin other q
        if {![dict exists $ST $s]} { check 0 "cap AC state $s not simulated"; return }
        lassign [dict get $ST $s] opraw m
        if {![file exists $opraw] || ![dict exists $m cap_cal]} { check 0 "cap AC measurement of state $s failed (rawfile or cap_cal missing)"; return }
        lappend cal [dict get $m cap_cal]
        set ops [xc::raw_plots $opraw]
        if {![check [expr {[llength $ops] == [llength $blo]}] "cap AC $s: one operating point per bias step ([llength $ops] of [llength $blo])"]} return
        set bad {}; set C {}; set V {}; set nfix 0
        foreach e {lo hi} {
            set B [expr {$e eq "lo" ? $blo : $bhi}]
            # nodes at one logic level at both ends of the sweep (pin-independent): must stay there
            set fixed {}
            dict for {nm val} $lastT {
                if {![regexp "^v\\(xt_${s}lo\\.(.*)\\)\$" $nm -> node] || [string match *#* $node]} continue
                if {![dict exists $lastT v(xt_${s}hi.$node)]} continue
                set vh [dict get $lastT v(xt_${s}hi.$node)]
                if {$val < 0.1*$vdd && $vh < 0.1*$vdd} { lappend fixed $node 0 }
                if {$val > 0.9*$vdd && $vh > 0.9*$vdd} { lappend fixed $node 1 }
            }
            set nfix [expr {[llength $fixed]/2}]
            for {set j 0} {$j < [llength $B]} {incr j} {
                if {![dict exists $m cap_${s}${e}_$j]} { check 0 "cap AC measurement cap_${s}${e}_$j failed"; return }
                set op [lindex $ops $j]
                set qv [dict get $op v(q_$s$e)]
                set b [lindex $B $j]
                if {$q ? $qv < 0.9*$vdd : $qv > 0.1*$vdd} { lappend bad "Q=[format %.3f $qv] at [format %.2f $b] V" }
                foreach {node side} $fixed {
                    if {![dict exists $op v(xb$s$e.$node)]} { lappend bad "$node missing"; continue }
                    set o [dict get $op v(xb$s$e.$node)]
                    if {$side ? $o < 0.7*$vdd : $o > 0.3*$vdd} { lappend bad "$node=[format %.3f $o] at [format %.2f $b] V" }
                }
                # the middle point is swept by both halves: keep the upper half's, compare them
                if {$e eq "hi" && $j == 0} {
                    set c0 [lindex $C end]; set c1 [dict get $m cap_${s}${e}_$j]
                    set split [expr {abs($c1-$c0)/max(abs($c1),1e-30)}]
                    lset C end $c1
                    continue
                }
                lappend C [dict get $m cap_${s}${e}_$j]; lappend V $b
            }
        }
        check [expr {$nfix >= 10 && [llength $bad] == 0}] "cap AC $s: every bias point keeps the state (Q=$q, $nfix logic nodes[expr {[llength $bad] ? ", wrong: [join [lrange $bad 0 3] {; }]" : ""}])"
        check [expr {$split <= 0.01}] [format "cap AC %s: the two halves agree at mid-supply (%.2f %%)" $s [expr {100*$split}]]
        set sum 0.0
        for {set k 0} {$k < [llength $V]-1} {incr k} {
            set sum [expr {$sum + ([lindex $C $k]+[lindex $C $k+1])/2.0*([lindex $V $k+1]-[lindex $V $k])}]
        }
        set A($s) [expr {$sum/$vdd*1e12}]
        check [expr {[tcl::mathfunc::min {*}$C] > 0}] "cap AC $s: C(V) positive at every bias point (min [format %.4g [expr {[tcl::mathfunc::min {*}$C]*1e12}]] pF)"
        figure xc_cap_ac_$s [format %.5f $A($s)] pF [format "info: (1/vdd) integral of C(V), %d bias points; C(V) %.4f..%.4f pF" [llength $V] [expr {[tcl::mathfunc::min {*}$C]*1e12}] [expr {[tcl::mathfunc::max {*}$C]*1e12}]]
        dict set xc::results cap_ac_$s $A($s)
    }
    set cmax [tcl::mathfunc::max {*}[lmap c $cal {expr {abs($c - 2e-15)}}]]
    figure xc_cap_ac_calibration [format %.5f [expr {[lindex $cal 0]*1e12}]] pF "0.002 +- 0.5 % (2 fF capacitor, AC admittance at [format %g $xc::ACF] Hz, each deck)"
    check [expr {$cmax <= 0.005*2e-15}] "the AC method reads a 2 fF capacitor within 0.5 % (every deck)"
    set rel [dict get $tol cap_ac_rel]
    set P(CK) [xc::pin CK]; set P(D) [xc::pin D]
    set meas(CK) [expr {($A(ck0)+$A(ck1))/2}]; set meas(D) $A(dlo)
    foreach pin {CK D} {
        set cond [expr {$pin eq "D" ? "D swept, CK low" : "CK swept, mean of D = Q = 0 / 1 ([format %.5f/%.5f $A(ck0) $A(ck1)])"}]
        foreach att {capacitance rise_capacitance fall_capacitance} {
            set lv [lr::attr $P($pin) $att [lr::attr $P($pin) capacitance]]
            xc::check_band xc_cap_${pin}_${att}_ac $meas($pin) $lv $rel 0 pF "AC admittance, integral of C(V) / vdd, $cond"
        }
    }
    set lv [lr::attr $P(D) capacitance]
    if {abs($A(dlo)-$A(dhi)) > 0.2*$A(dlo)} {
        check [expr {abs($lv-$A(dlo)) < abs($lv-$A(dhi))}] [format "D capacitance is the CK-low case (AC %.5f pF), not the CK-high one (%.5f pF): Liberty %.5f (max, not min)" $A(dlo) $A(dhi) $lv]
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
        append t "X$n ck_$n d_$n q_$n 0 0 vp_$n vp_$n [xc::cellname]\n"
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
    dict set xc::results leak_cell [expr {$sum/8}]
    xc::check_band xc_leak_cell [expr {$sum/8}] [lr::attr $CELL cell_leakage_power] [dict get $tol leak_rel] [dict get $tol leak_abs] nW "mean of the 8 states"
}

# ---------------------------------------------------------------------------------------------
# LEAKAGE AT THE RETENTION SUPPLY (spec vret), per retention state, CI corners (tt, ss): an
# independent check of the retention bench's figures (scripts/retention.tcl leak_run: the state
# written at 1.8 V, then a .dc sweep of the supply down to vret on the extraction with its resistors
# merged; build/retention/run/results.tcl: <corner> leak <state> pret_W; reports/figures.md).
# Method here: a DC operating point at vret, not a continuation sweep, on ANOTHER NETLIST: the
# C-only extraction <cell>.c.spice (same devices and capacitors, no resistors; `make ext`). Not the
# R+C netlist: its supply nets are split by sub-ohm resistors, and fA currents through them sit
# below the rounding of the solution (ss state 0: 6.45 fA on R+C against 8.16 fA on the C-only
# netlist; the R+C answer moved 15 % with the order of its R/C lines; issue 6). (1) leakret_tran_<c>.spice writes state s
# (Q = s) at vdd with a clock edge, then D goes to the opposite value with CK high (the retention
# bench's conditions: CK = VPWR, D opposite; VGND = VNB = 0, VPB = VPWR). (2) leakret_op_<c>.spice:
# .op at VPWR = VPB = CK = vret, D = vret (state 0) or 0 (state 1), every node .nodeset to its
# end-of-write value scaled by vret/vdd, gmin = abstol = 1e-18 (fA currents: at gmin 1e-15 the
# shunts alone are fA). Verified: every node of the instance that sits at a logic level after the
# write (< 10 % or > 90 % of vdd) must be on the same side at vret (below 30 % / above 70 % of vret),
# else the op found another state. Power = vret x VPWR+VPB supply current (CK and D are other
# cells' load, as in the retention bench).
# Pass: |op - bench| <= leakret_rel (5 %; seen 0.1-0.8 % on both corners and states) of the op value per corner and state, and the state
# order (which state leaks more) equal. Node names of the C-only netlist carry Magic's '#'. The states differ by 1.5-1.6x (tt/ss): a doubled or halved figure (+100 % / -50 %)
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
        append t "Xr$s ck_r$s d_r$s q_r$s 0 0 vp_r$s vp_r$s [xc::cellname]\n"
    }
    return $t
}
# the C-only extraction beside an R+C netlist <cell>.pex.spice (make ext writes both)
proc xc::cnetlist {netlist} {
    set c [regsub {\.pex\.spice$} $netlist .c.spice]
    if {$c eq $netlist || ![file exists $c]} { error "leakret: no C-only netlist beside $netlist (make ext writes <cell>.c.spice)" }
    return $c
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
        if {[regexp {^v\((.*)\)$} $n -> nn] && ![string match m.* $nn] && ![string match *#branch $nn] && [regexp {^(xr[01]\.|q_r[01]$)} $nn]} {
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
    xc::say "  retention results: $resfile"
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
                if {![regexp "^v\\((xr$s\\..*|q_r$s)\\)\$" $k -> nn] || [string match m.* $nn] || [string match *#branch $nn] || ![dict exists $op $k]} continue
                set o [dict get $op $k]
                if {$v < 0.1*$vdd} { incr nl; if {$o > 0.3*$vr} { lappend bad "$nn=[format %.3f $o]" } }
                if {$v > 0.9*$vdd} { incr nl; if {$o < 0.7*$vr} { lappend bad "$nn=[format %.3f $o]" } }
            }
            set q [dict get $op v(q_r$s)]
            check [expr {$s ? $q > 0.7*$vr : $q < 0.3*$vr}] "leakret $c state $s: op Q = [format %.4f $q] V at vret $vr V"
            # at least Q and the two storage pairs (master N1/N2, slave) at a logic level: never a vacuous check
            check [expr {$nl >= 5 && [llength $bad] == 0}] "leakret $c state $s: op keeps the written state ($nl logic nodes checked[expr {[llength $bad] ? ", wrong: [join [lrange $bad 0 4] { }]" : ""}])"
            set p($c,$s) [expr {-[dict get $op i(vp_r$s)]*$vr}]
            dict set xc::results leakret_${c}_$s $p($c,$s)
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
# SCANS: setup/hold at table points (grid), setup/hold at cell centres (mid), min_pulse_width (mpw).
# Each deck is one scan: one DUT instance per offset (or pulse width) plus a reference, so one deck
# measures its own CK->Q push-out curve; the check interpolates the offset (width) where CK->Q
# exceeds the reference by the Liberty's criterion (char_degrade, 10 %) and compares it with the
# Liberty. The scan is centred on the Liberty that was SIMULATED (gate 07: the one under test;
# tests/12: the undamaged copy); a Liberty EVALUATED against it is read afresh, so a damaged copy
# is judged on the same simulation. A Liberty value farther from the truth than the scan reaches
# fails ("not inside the scan"); the scans reach beyond every band.
#
# Setup/hold bench. CK: rises at 1 ns (writes Q = old), falls at 3.5 ns, rises at TE (50 %).
# setup: D old -> new at TE - off; pass = Q shows new at TE + 2.5 ns.
# hold:  D -> new at TE - 1.5 ns - D ramp (whole ramp before the returning edge for any hold value
#        above -1.5 ns); back to old at TE + off; pass = Q shows new at TE + 2.5 ns.
# rise_constraint = the constrained D edge rises (setup: old 0 -> new 1; hold: D returns 0 -> 1).
# Criteria: (1) Q correct: the Liberty value and every larger offset scanned capture correctly;
# (2) own push-out point within max(resim_tol_rel x value, resim_tol_abs_ns) (5 % or 2 ps) of the
# Liberty value (grid) or of its bilinear interpolation (mid, OpenSTA's table lookup). Setup and
# hold entries differ from their rise/fall and setup/hold partners by far more than that band, and
# a factor 2 moves every entry above 4 ps by more than it: x2, /2, a rise/fall swap and setup for
# hold (min for max) are caught (tests/12_damage_xcheck.tcl prints each).
variable xc::TE 8.0
variable xc::OFFS {-0.060 -0.030 -0.015 -0.010 -0.006 -0.003 0 0.003 0.006 0.010 0.015 0.030 0.060}
variable xc::MIDF {-6 -2.5 -2 -1.5 -1 -0.6 -0.3 0 0.3 0.6 1 1.5 2 2.5 6}   ;# mid scan, in bands
variable xc::MPWF {0.5 0.7 0.85 0.92 0.97 1.0 1.03 1.08 1.15 1.3}  ;# mpw scan, x value
# grid points: two table points from the Liberty's own indices (never a fixed count)
proc xc::sh_points {} {
    lassign [xc::cons_idx setup_rising rise_constraint] i1 i2
    set n1 [llength $i1]; set n2 [llength $i2]
    lsort -unique [list [list [lindex $i1 [expr {$n1/2}]] [lindex $i2 0]] [list [lindex $i1 end] [lindex $i2 [expr {$n2/2}]]]]
}
# cell centres of one constraint table: all cells if at most xc_mid_max, else the four corner
# cells (where the curvature is largest) and the centre cell
proc xc::mid_points {type what} {
    lassign [xc::cons_idx $type $what] i1 i2
    set n1 [expr {[llength $i1]-1}]; set n2 [expr {[llength $i2]-1}]
    set cells {}
    if {$n1*$n2 <= [spec::get xc_mid_max]} {
        for {set i 0} {$i < $n1} {incr i} { for {set j 0} {$j < $n2} {incr j} { lappend cells [list $i $j] } }
    } else {
        foreach c [list {0 0} [list 0 [expr {$n2-1}]] [list [expr {$n1-1}] 0] [list [expr {$n1-1}] [expr {$n2-1}]] \
                       [list [expr {$n1/2}] [expr {$n2/2}]]] {
            if {$c ni $cells && [llength $cells] < [spec::get xc_mid_max]} { lappend cells $c }
        }
    }
    set pts {}
    foreach c $cells {
        lassign $c i j
        lappend pts [list [expr {([lindex $i1 $i]+[lindex $i1 $i+1])/2.0}] [expr {([lindex $i2 $j]+[lindex $i2 $j+1])/2.0}]]
    }
    return $pts
}
proc xc::tw {type what} { return [string index $type 0][string index $what 0] }
proc xc::tag {type what} { return "[string map {_rising ""} $type]_[string map {_constraint ""} $what]" }
proc xc::pt {x} { string map {. p - m} [format %.6g $x] }
proc xc::band {v} { variable tol; expr {max([dict get $tol resim_rel]*abs($v), [dict get $tol resim_abs])} }

# one setup/hold scan deck: offsets offs (ns) plus the reference (D 1.5 ns away)
proc xc::sh_deck {corner netlist id kind dslew ckslew type what offs} {
    variable TE
    set vdd [spec::get vdd]
    set rd [expr {$dslew/0.8}]
    set t [xc::head "setup/hold scan $id: $type $what, D slew $dslew, CK slew $ckslew" $corner $netlist klu]
    append t "VCK ck 0 [xc::pwl 0 [list {1 1} {3.5 0} [list $TE 1]] [expr {$ckslew/0.8}] $vdd]\nVP vp 0 $vdd\n"
    set inst {}
    set i 0
    foreach off [concat $offs ref] {
        set isref [expr {$off eq "ref"}]
        if {$isref} { set off 1.5 }
        set n [xc::tw $type $what]$i
        if {$type eq "setup_rising"} {
            set old [expr {$what eq "rise_constraint" ? 0 : 1}]; set new [expr {1-$old}]
            set dw [xc::pwl $old [list [list [expr {$TE - $off}] $new]] $rd $vdd]
        } else {
            set old [expr {$what eq "rise_constraint" ? 1 : 0}]; set new [expr {1-$old}]
            set dw [xc::pwl $old [list [list [expr {$TE - 1.5 - $rd}] $new] [list [expr {$TE + $off}] $old]] $rd $vdd]
        }
        append t "VD_$n d_$n 0 $dw\nX$n ck d_$n q_$n 0 0 vp vp [xc::cellname]\nCQ_$n q_$n 0 2f\n"
        append t ".meas tran ${n}_q FIND v(q_$n) AT=[expr {$TE+2.5}]n\n"
        append t ".meas tran ${n}_d TRIG v(ck) VAL=[expr {$vdd/2}] TD=[expr {$TE-1.5}]n RISE=1 TARG v(q_$n) VAL=[expr {$vdd/2}] TD=[expr {$TE-1.5}]n [expr {$new ? "RISE" : "FALL"}]=1\n"
        lappend inst [list $n [expr {$isref ? "ref" : $off}] $new]
        incr i
    }
    append t ".tran 2p [expr {$TE+2.6}]n 0 10p\n.end\n"
    dict set ::xc::scans $id [dict create kind $kind type $type what $what dslew $dslew ckslew $ckslew inst $inst]
    return $t
}

# min_pulse_width scan deck: CK pulses of width w = f x centre (50 %-50 %, the edges' slope that of
# a full ramp at the slew; a pulse narrower than the ramp is a runt triangle with the same slopes
# and 50 % crossings), for both data values (Q rising and falling), plus a long reference pulse.
# high: Q = !n written, CK low, D -> n, a high pulse of width w: Q -> n and keeps it after CK falls.
# low:  Q = !n written, CK stays high, D -> n, a low pulse of width w, CK rises: Q -> n and keeps it.
# Checks (xc::eval_mpw), every entry of both tables: the pulse of the Liberty's width (within the
# resim band) works for D = 1 and 0. A measured entry (one the Liberty does not mark a bound, see
# xc::mpw_bounds): the worst data value's own push-out point within 5 % / 2 ps of it, and a pulse
# of xc_mpw_short (0.5) x the value fails or pushes CK->Q out, so /2 and x2 are caught. Seen: the
# capture of D = 0 needs the longer pulse (a cliff: Q wrong, then a push-out of 1 %).
proc xc::mpw_pulse {tp w r v0 v1} {
    set p [list [expr {$tp - $r/2.0}] $v0]
    if {$w >= $r} {
        lappend p [expr {$tp + $r/2.0}] $v1
        if {$w > $r + 1e-6} { lappend p [expr {$tp + $w - $r/2.0}] $v1 }
    } else {
        lappend p [expr {$tp + $w/2.0}] [expr {$v0 + ($v1 - $v0)*(0.5 + $w/(2.0*$r))}]
    }
    lappend p [expr {$tp + $w + $r/2.0}] $v0
    return $p
}
proc xc::mpw_deck {corner netlist id level slew centre nv} {
    variable MPWF
    set vdd [spec::get vdd]; set h [expr {$vdd/2}]
    set r [expr {$slew/0.8}]; set T [expr {$r + 2.0}]
    set t [xc::head "min_pulse_width scan $id: CK $level pulse, CK slew $slew, D = $nv" $corner $netlist klu]
    append t "VP vp 0 $vdd\n"
    set inst {}
    set ws [lmap f $MPWF {expr {$f*$centre}}]
    set wref [expr {$r + 2.0}]
    set wmax [expr {max($wref, [lindex $ws end])}]
    set t1 [expr {1.0 + $r/2}]
    set tp [expr {$level eq "high" ? $t1 + 2*$T : $t1 + $T}]
    set tstop [expr {$tp + $wmax + $r + 3.2}]
    set i 0
    foreach w [concat $ws ref] {
        set isref [expr {$w eq "ref"}]
        if {$isref} { set w $wref }
        set n [string index $level 0]$nv$i
        set pts [list 0 0 [expr {$t1 - $r/2}] 0 [expr {$t1 + $r/2}] $vdd]
        if {$level eq "high"} {
            # D moves 0.3 ns after CK has fallen (CK low: the master follows), ~1.7 ns before the pulse
            set t2 [expr {$t1 + $T}]
            lappend pts [expr {$t2 - $r/2}] $vdd [expr {$t2 + $r/2}] 0
            set td [expr {$t2 + $r/2 + 0.3}]
            lappend pts {*}[xc::mpw_pulse $tp $w $r 0 $vdd]
            set tm [expr {$tp - $r/2 - 0.01}]
        } else {
            # D moves while CK is high (the master closed), ~1.7 ns before the low pulse
            set td [expr {$t1 + $r/2 + 0.3}]
            lappend pts {*}[xc::mpw_pulse $tp $w $r $vdd 0]
            set tm [expr {$tp + 0.001}]
        }
        set ck {}
        foreach {x y} $pts { lappend ck [format %.6fn $x] [format %.6g $y] }
        append t "VCK_$n ck_$n 0 PWL([join $ck { }])\n"
        append t "VD_$n d_$n 0 [xc::pwl [expr {1-$nv}] [list [list $td $nv]] 0.125 $vdd]\n"
        append t "X$n ck_$n d_$n q_$n 0 0 vp vp [xc::cellname]\nCQ_$n q_$n 0 2f\n"
        set te [expr {$tp + $w + $r}]
        append t ".meas tran ${n}_d TRIG v(ck_$n) VAL=$h TD=[format %.6f $tm]n RISE=1 TARG v(q_$n) VAL=$h TD=[format %.6f $tm]n [expr {$nv ? "RISE" : "FALL"}]=1\n"
        append t ".meas tran ${n}_q FIND v(q_$n) AT=[format %.6f [expr {$te + 1.0}]]n\n"
        append t ".meas tran ${n}_k FIND v(q_$n) AT=[format %.6f [expr {min($tstop - 0.05, $te + 3.0)}]]n\n"
        lappend inst [list $n [expr {$isref ? "ref" : $w}] $nv]
        incr i
    }
    append t ".tran 2p [format %.4f $tstop]n 0 10p\n.end\n"
    dict set ::xc::scans $id [dict create kind mpw level $level slew $slew nv $nv inst $inst]
    return $t
}

# push-out curve of one scan (instances of one data value): {refok d0 rows}, rows sorted by x:
# {x pass pushout ("FAIL" when Q is wrong)}
proc xc::curve {m inst {nv ""}} {
    set vdd [spec::get vdd]
    set rows {}; set ref ""
    foreach it $inst {
        lassign $it n x new
        if {$nv ne "" && $new != $nv} continue
        set q [expr {[dict exists $m ${n}_q] ? [dict get $m ${n}_q] : "failed"}]
        set d [expr {[dict exists $m ${n}_d] ? [dict get $m ${n}_d] : "failed"}]
        set pass [expr {$q ne "failed" && ($new ? $q > 0.8*$vdd : $q < 0.2*$vdd)}]
        if {[dict exists $m ${n}_k]} {
            set k [dict get $m ${n}_k]
            set pass [expr {$pass && $k ne "failed" && ($new ? $k > 0.8*$vdd : $k < 0.2*$vdd)}]
        }
        if {$x eq "ref"} { set ref [list $pass $d]; continue }
        lappend rows [list $x $pass $d]
    }
    if {$ref eq "" || ![lindex $ref 0] || [lindex $ref 1] eq "failed"} { return [list 0 "" {}] }
    set d0 [lindex $ref 1]
    set out {}
    foreach r [lsort -real -index 0 $rows] {
        lassign $r x pass d
        # "FAIL" (not "inf": expr would turn that into a number)
        if {$pass && $d ne "failed"} { set po [expr {$d/$d0 - 1}] } else { set po FAIL }
        lappend out [list $x $pass $po]
    }
    return [list 1 $d0 $out]
}
# the x where the push-out crosses the criterion, coming from the passing (large x) side; a
# failing point next to a passing one below the criterion: the middle of the two
proc xc::p10 {rows} {
    variable cliff ""   ;# set to {failing passing} when the crossing is a cliff (Q wrong, then passing)
    set c [spec::get char_degrade]
    for {set i [expr {[llength $rows]-1}]} {$i > 0} {incr i -1} {
        lassign [lindex $rows $i] x1 - y1
        lassign [lindex $rows [expr {$i-1}]] x0 - y0
        if {$y1 ne "FAIL" && $y1 <= $c && ($y0 eq "FAIL" || $y0 > $c)} {
            if {$y0 eq "FAIL"} { set cliff [list $x0 $x1]; return [expr {$x0 + 0.5*($x1-$x0)}] }
            return [expr {$x0 + ($y0-$c)/($y0-$y1)*($x1-$x0)}]
        }
    }
    return ""
}
proc xc::curve_txt {rows} {
    set txt ""
    foreach r $rows { lassign $r x pass po; append txt [format " %+.1f:%s" [expr {$x*1e3}] [expr {$po ne "FAIL" ? [format %.3f $po] : "FAIL"}]] }
    return $txt
}

proc xc::eval_sh {id m} {
    set S [dict get $::xc::scans $id]
    set type [dict get $S type]; set what [dict get $S what]
    set ds [dict get $S dslew]; set cs [dict get $S ckslew]
    set tag [xc::tag $type $what]
    set key "${tag}_[xc::pt $ds]_[xc::pt $cs]"
    set kind [dict get $S kind]
    if {$kind eq "mid"} { set key mid_$key }
    lassign [xc::curve $m [dict get $S inst]] refok d0 rows
    if {![check $refok "$key: reference (D 1.5 ns from the edge) passes"]} return
    # the Liberty under evaluation: the table value (grid) or its bilinear interpolation (mid)
    set lib [xc::cons $type $what $ds $cs]
    set lim [xc::band $lib]
    set p [xc::p10 $rows]
    set cl [expr {$xc::cliff ne "" ? [format " (a cliff between %.4f and %.4f ns: their middle)" {*}$xc::cliff] : ""}]
    xc::say "  $key: Liberty [format %.4f $lib] ns; scan offset ps : push-out (or FAIL):[xc::curve_txt $rows]"
    if {$kind eq "grid"} {
        set bad 0; set lastfail ""
        foreach r $rows { lassign $r x pass; if {$x >= $lib - 1e-9 && !$pass} { incr bad }; if {$x < $lib - 1e-9 && !$pass} { set lastfail $x } }
        check [expr {$bad == 0}] "$key: Liberty [format %.4f $lib] ns and all larger offsets capture correctly (Q-correct criterion)"
        figure xc_${key}_fail_below [expr {$lastfail eq "" ? "none_in_scan" : [format %.4f [expr {$lib - $lastfail}]]}] ns "info: Liberty minus the largest failing offset (>= 0 = Liberty in the passing region)"
        set nm xc_${key}_pushout10; set why "own scan, [expr {100*[spec::get char_degrade]}] % CK->Q push-out, D slew $ds, CK slew $cs (table point)"
    } else {
        set nm xc_${key}; set why "own scan at a cell centre, D slew $ds, CK slew $cs, vs the Liberty's bilinear interpolation (spec resim 5 %/2 ps)"
    }
    if {$p eq ""} {
        check 0 "$nm: own push-out point not inside the scan ([format "%.4f..%.4f ns" [lindex $rows 0 0] [lindex $rows end 0]]): Liberty [format %.4f $lib] ns off by more than the scan"
    } elseif {$kind eq "mid"} {
        # interpolation inside the table (issue 6 item 3): a deliverable figure of the unmet list
        # (spec deliverables, reader xc_interp_worst), judged there: the worst |direct - interp| /
        # limit of all centres goes to <out>/interp.tcl (xc::interp_write), 13_unmet reads it
        dict set xc::results $nm [list $p $lib]
        set r [expr {abs($p - $lib) / $lim}]
        figure $nm [format %.5g $p] ns [format "interpolated Liberty %.5g +- %.3g (%s); |error|/limit %.2f" $lib $lim $why$cl $r]
        lappend xc::interp [list $nm $r $p $lib $lim]
    } else {
        dict set xc::results $nm [list $p $lib]
        xc::check_band $nm $p $lib 0 $lim ns $why$cl
    }
}
# the worst interpolation error of the cell centres (eval_sh, kind mid) as a Tcl dict file:
# worst (|error|/limit), at (check name), n (centres), over (how many above 1)
variable xc::interp {}
proc xc::interp_write {file} {
    set w 0.0; set at ""; set over 0
    foreach e $xc::interp {
        lassign $e nm r
        if {$r > $w} { set w $r; set at $nm }
        if {$r > 1.0} { incr over }
    }
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f [list worst [format %.2f $w] at $at n [llength $xc::interp] over $over]
    close $f
    return [list $w $at [llength $xc::interp] $over]
}

proc xc::eval_mpw {level slew inst m} {
    variable tol
    set key "mpw_${level}_[xc::pt $slew]"
    set v [xc::mpw_val $level $slew]
    set bounds [dict get [xc::mpw_bounds] $level]
    set isbound [expr {[lsearch -exact -real $bounds $slew] >= 0}]
    set p {}
    foreach nv {1 0} {
        lassign [xc::curve $m $inst $nv] refok d0 rows
        if {![check $refok "$key D=$nv: reference pulse ([format %.3f [expr {$slew/0.8 + 2.0}]] ns) passes"]} return
        xc::say "  $key D=$nv: Liberty [format %.4f $v] ns; scan width ps : push-out (or FAIL):[xc::curve_txt $rows]"
        # works at the Liberty's width: the widest scanned pulse within the resim band above it (5 %
        # or 2 ps, the tolerance of every other comparison with another bench: at a capture cliff
        # two benches differ by a ps); whether the pulse of exactly that width works is printed
        set wb [expr {$v + [xc::band $v]}]
        set at ""; set ex ""
        foreach r $rows {
            if {[lindex $r 0] <= $wb*(1+1e-9)} { set at $r }
            if {abs([lindex $r 0] - $v) <= 1e-6*$v} { set ex $r }
        }
        if {$at eq ""} {
            # only a copy judged on another copy's scan (tests/12) gets here: gate 07 scans at the value
            check 0 [format "%s D=%d: a CK %s pulse of the Liberty's %.4f ns is not shown to work (below every scanned pulse, %.4f ns)" $key $nv $level $v [lindex $rows 0 0]]
            return
        }
        lassign $at x pass po
        set exs [expr {$ex eq "" ? "" : [format "; at exactly %.4f ns: %s" $v [expr {[lindex $ex 1] ? [format "works, push-out %.1f%%" [expr {100*[lindex $ex 2]}]] : "Q wrong"}]]}]
        check $pass [format "%s D=%d: a CK %s pulse of %.4f ns (Liberty %.4f + band) captures and keeps D (push-out %s%s)" $key $nv $level $x $v [expr {$po eq "FAIL" ? "Q wrong" : [format %.1f%% [expr {100*$po}]]}] $exs]
        lappend p [xc::p10 $rows]
        set CL($nv) $xc::cliff
        set R($nv) $rows
    }
    if {$isbound} {
        figure xc_${key}_bound 1 "" "info: the Liberty marks this entry a bound; only the working pulse is checked"
        dict lappend xc::results mpw_bounds $key
        return
    }
    # the value is a measurement: the worst data value's own push-out point, and a clearly
    # shorter pulse (xc_mpw_short x value) fails or is pushed out
    if {"" in $p} {
        check 0 "xc_${key}_pushout10: own push-out point not inside the scan (D=1: '[lindex $p 0]', D=0: '[lindex $p 1]'): Liberty [format %.4f $v] ns is not the limit"
    } else {
        set pw [tcl::mathfunc::max {*}$p]
        set wn [expr {[lindex $p 0] >= [lindex $p 1] ? 1 : 0}]
        set cl [expr {$CL($wn) ne "" ? [format "; a cliff between %.4f and %.4f ns: their middle" {*}$CL($wn)] : ""}]
        dict set xc::results xc_${key}_pushout10 [list $pw $v]
        xc::check_band xc_${key}_pushout10 $pw $v 0 [xc::band $v] ns [format "own scan, worst of D=1/D=0 (%.4f/%.4f), %g %% CK->Q push-out, CK slew %g%s" {*}$p [expr {100*[spec::get char_degrade]}] $slew $cl]
    }
    set ws [expr {[dict get $tol mpw_short]*$v}]
    set hit ""; set anybad 0
    foreach nv {1 0} {
        set at ""
        foreach r $R($nv) { if {[lindex $r 0] >= $ws*(1-1e-9)} { set at $r; break } }
        if {$at eq ""} { set hit ""; break }
        lassign $at x pass po
        set hit $x
        if {!$pass || $po > [spec::get char_degrade]} { set anybad 1 }
    }
    if {$hit eq ""} {
        # only a copy judged on another copy's scan (tests/12): gate 07's scan holds xc_mpw_short x value
        xc::say [format "  %s: no pulse scanned at or above %.4f ns: the short-pulse check is not judged on this scan" $key $ws]
        return
    }
    check $anybad [format "%s: a pulse of %.4f ns (%g x Liberty, or the next scanned above) fails or pushes CK->Q out by more than %g %%" $key $hit [dict get $tol mpw_short] [expr {100*[spec::get char_degrade]}]]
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

# The cross-check shares no code and no raw figure with the Liberty writer (scripts/char_lib.tcl,
# char_bench.tcl, char_point.tcl, liberty.tcl, build/lib/*.char.tcl): its reader is
# scripts/libread.tcl (the writer's gates read with scripts/liberty.tcl). Proved each run: no
# writer namespace is loaded in this interpreter, and neither file sources or opens a writer file.
proc xc::check_independent {} {
    set bad {}
    foreach ns {::cb ::lib} { if {[namespace exists $ns]} { lappend bad "namespace $ns loaded" } }
    foreach f {scripts/xcheck.tcl scripts/libread.tcl} {
        set n 0
        foreach line [split [vu::slurp [file join $::REPO $f]] \n] {
            incr n
            if {[regexp {^\s*#} $line] || [string match {*;# xc-self} $line]} continue
            if {[regexp {char_lib|char_bench|char_point|liberty\.tcl|\.char\.tcl|build\s+char\M|build/char/} $line]} { lappend bad "$f:$n" } ;# xc-self
        }
    }
    check [expr {![llength $bad]}] "independent of the writer: no writer code loaded, no writer file sourced or read[expr {[llength $bad] ? ": [join $bad {, }]" : ""}]"
}

# Simulate the families. Every deck runs in its own folder (<out>/<family>/<deck>/) with its own
# .spiceinit (num_threads=1), at most 2 ngspice at a time (issue 6 item 5). The decks depend on the
# Liberty only through the scan centres (sh, mid, mpw). Returns a dict: delay / cap -> merged
# .meas dict; leak, leakret, capac -> second-step data; scans -> id -> .meas dict.
# Results of decks already simulated, by content: gate 07 and 12_damage_xcheck simulate the same
# decks (the committed Liberty and the one `make lib` regenerates are the same text, so their scan
# centres are too); the second run takes the first one's outputs instead of simulating them again.
# Key: the deck's file name and text, and the text of every file it .include's (the netlist and
# the model file). An entry is written only for a run that exited 0, into a temporary folder
# renamed into place once complete; a hit copies its files into the job's own run folder.
proc xc::cache_dir {} { file join $::REPO build xcheck cache }
proc xc::cache_key {dir deck} {
    set text [vu::slurp [file join $dir $deck]]
    set key "deck [file tail $deck]\n$text"
    foreach {- inc} [regexp -all -inline -line {^\.include\s+"([^"]+)"} $text] {
        if {![file exists $inc]} { return "" }
        append key "\n== $inc\n" [vu::slurp $inc]
    }
    return $key
}
proc xc::cache_entry {key} { file join [xc::cache_dir] "[zlib crc32 $key]_[string length $key]" }
proc xc::cache_take {dir deck} {
    set key [xc::cache_key $dir $deck]
    if {$key eq ""} { return 0 }
    set e [xc::cache_entry $key]
    if {![file exists [file join $e complete]] || [vu::slurp [file join $e key]] ne $key} { return 0 }
    foreach f [glob -nocomplain -directory $e -tails *] {
        if {$f in {key complete}} continue
        file copy -force [file join $e $f] [file join $dir $f]
    }
    return 1
}
proc xc::cache_put {dir deck} {
    set key [xc::cache_key $dir $deck]
    if {$key eq ""} return
    set e [xc::cache_entry $key]
    if {[file exists [file join $e complete]]} return
    set tmp $e.tmp[pid]
    file delete -force $tmp
    file mkdir $tmp
    foreach f [glob -nocomplain -directory $dir -tails *] {
        if {$f ne ".spiceinit" && [file isfile [file join $dir $f]]} { file copy [file join $dir $f] [file join $tmp $f] }
    }
    vu::write [file join $tmp key] $key
    vu::write [file join $tmp complete] ""
    file delete -force $e
    file rename $tmp $e
}
proc xc::runs {jobs par} {
    # jobs: {dir deck}; two decks in one folder would share one .spiceinit and rawfile names
    set dirs [lmap j $jobs {file normalize [lindex $j 0]}]
    if {[llength [lsort -unique $dirs]] != [llength $dirs]} { error "xcheck: two decks in one run folder" }
    set sim {}
    set done {}
    foreach j $jobs {
        lassign $j dir deck
        if {[xc::cache_take $dir $deck]} {
            lappend done [list $dir $deck 0 [file join $dir [file rootname [file tail $deck]].log]]
        } else { lappend sim $j }
    }
    incr ::xc::cache_hits [llength $done]
    incr ::xc::cache_sims [llength $sim]
    foreach r [vu::ngspice_runs $sim $par] {
        lassign $r dir deck rc log
        if {$rc == 0} { xc::cache_put $dir $deck }
        lappend done $r
    }
    return $done
}
proc xc::deck {out f name text} {
    set dir [file join $out $f $name]
    file mkdir $dir
    vu::write [file join $dir $name.spice] $text
    return [list $dir $name.spice]
}
proc xc::simulate {lib netlist out families {corner tt}} {
    xc::load_lib $lib
    set ::xc::scans [dict create]
    set ::xc::netlist_now $netlist
    set ::xc::cache_hits 0
    set ::xc::cache_sims 0
    vu::models $corner
    set jobs {}
    foreach f $families {
        if {$f eq "energy"} continue
        file delete -force [file join $out $f]
        switch $f {
            delay {
                foreach s {r1 r2 r3 b1 b2} { lappend jobs [xc::deck $out $f delay_$s [xc::delay_deck $corner $netlist $s]] }
                lappend jobs [xc::deck $out $f delay_dh [xc::dh_deck $corner $netlist]]
            }
            cap {
                foreach s {cal ck dlo dhi} { lappend jobs [xc::deck $out $f cap_$s [xc::cap_deck $corner $netlist $s]] }
            }
            capac { lappend jobs [xc::deck $out $f capac_tran [xc::capac_tran_deck $corner $netlist]] }
            leak  { lappend jobs [xc::deck $out $f leak_tran [xc::leak_tran_deck $corner $netlist]] }
            leakret {
                foreach c [spec::get ci_corners] {
                    vu::models $c
                    lappend jobs [xc::deck $out $f leakret_tran_$c [xc::leakret_tran_deck $c [xc::cnetlist $netlist]]]
                }
            }
            sh {
                set i 0
                foreach p [xc::sh_points] {
                    lassign $p ds cs
                    foreach ty {setup_rising hold_rising} { foreach wh {rise_constraint fall_constraint} {
                        set c [xc::cons $ty $wh $ds $cs]
                        set id grid${i}_[xc::tw $ty $wh]
                        lappend jobs [xc::deck $out $f $id [xc::sh_deck $corner $netlist $id grid $ds $cs $ty $wh [lmap o $xc::OFFS {expr {$c + $o}}]]]
                    } }
                    incr i
                }
            }
            mid {
                foreach ty {setup_rising hold_rising} { foreach wh {rise_constraint fall_constraint} {
                    set i 0
                    foreach p [xc::mid_points $ty $wh] {
                        lassign $p ds cs
                        set c [xc::cons $ty $wh $ds $cs]
                        set b [xc::band $c]
                        set id mid${i}_[xc::tw $ty $wh]
                        lappend jobs [xc::deck $out $f $id [xc::sh_deck $corner $netlist $id mid $ds $cs $ty $wh [lmap o $xc::MIDF {expr {$c + $o*$b}}]]]
                        incr i
                    }
                } }
            }
            mpw {
                foreach level {high low} {
                    set i 0
                    foreach sl [xc::mpw_idx $level] {
                        foreach nv {1 0} {
                            set id mpw_${level}${i}_d$nv
                            lappend jobs [xc::deck $out $f $id [xc::mpw_deck $corner $netlist $id $level $sl [xc::mpw_val $level $sl] $nv]]
                        }
                        incr i
                    }
                }
            }
            default { error "xcheck: unknown family $f" }
        }
    }
    # long jobs first (scans), then the delay decks, then the rest
    set jobs [concat [lsearch -all -inline -regexp $jobs {/(grid|mid|mpw_)[^/]*$}] [lsearch -all -inline $jobs *delay_*] \
                     [lsearch -all -inline -not -regexp $jobs {/(grid|mid|mpw_)[^/]*$|delay_}]]
    set t0 [clock milliseconds]
    set res [xc::runs $jobs 2]
    set M [dict create]
    # second steps: DC op (leakage) / op + ac (capacitance) with nodesets from the transients
    set step2 {}
    if {"leak" in $families} {
        set raw [file join $out leak leak_tran leak_tran.raw]
        if {[file exists $raw]} {
            set last [xc::raw_last $raw]
            lappend step2 [xc::deck $out leak leak_op [xc::leak_op_deck $corner $netlist $last]]
            dict set M leak [list $last [file join $out leak leak_op leak_op.raw]]
        } else { check 0 "leakage transient wrote no rawfile" }
    }
    if {"capac" in $families} {
        set raw [file join $out capac capac_tran capac_tran.raw]
        if {[file exists $raw]} {
            set last [xc::raw_last $raw]
            foreach st [dict keys [xc::capac_states]] {
                lappend step2 [xc::deck $out capac capac_op_$st [xc::capac_op_deck $corner $netlist $last $st]]
            }
            dict set M capac [list $last {}]
        } else { check 0 "capacitance (AC) transient wrote no rawfile" }
    }
    if {"leakret" in $families} {
        set LR [dict create]
        foreach c [spec::get ci_corners] {
            set raw [file join $out leakret leakret_tran_$c leakret_tran_$c.raw]
            if {![file exists $raw]} { check 0 "leakret $c: write transient wrote no rawfile"; continue }
            set last [xc::raw_last $raw]
            lappend step2 [xc::deck $out leakret leakret_op_$c [xc::leakret_op_deck $c [xc::cnetlist $netlist] $last]]
            dict set LR $c [list $last [file join $out leakret leakret_op_$c leakret_op_$c.raw]]
        }
        dict set M leakret $LR
    }
    lappend res {*}[xc::runs $step2 2]
    figure xc_ngspice_wall [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "info ([llength $res] decks, each in its own folder, 2 at a time: $::xc::cache_sims simulated, $::xc::cache_hits taken from build/xcheck/cache)"
    foreach r $res {
        lassign $r dir deck rc log
        if {![check [expr {$rc == 0}] "ngspice $deck ran (exit $rc)"]} { puts [exec tail -20 $log]; continue }
        if {![check [expr {[llength [set w [tw::scan ngspice [vu::slurp $log] $log]]] == 0}] "ngspice $deck: no tool warning (issue 6) [join $w {; }]"]} continue
        set name [file rootname $deck]
        if {[dict exists $::xc::scans $name]} { dict set M scans $name [vu::meas $log]; continue }
        if {[regexp {^capac_op_(\w+)$} $name -> st]} {
            set c [dict get $M capac]
            lset c 1 [dict merge [lindex $c 1] [dict create $st [list [file join $dir $name.raw] [vu::meas $log]]]]
            dict set M capac $c; continue
        }
        set key [lindex [split $name _] 0]
        if {$key ni {delay cap}} continue
        dict set M $key [dict merge [expr {[dict exists $M $key] ? [dict get $M $key] : {}}] [vu::meas $log]]
    }
    dict set M scanmeta $::xc::scans
    return $M
}
proc xc::evaluate {lib M families} {
    xc::load_lib $lib
    xc::check_independent
    xc::check_attrs
    if {[dict exists $M scanmeta]} { set ::xc::scans [dict get $M scanmeta] }
    dict for {key m} $M {
        switch -glob $key {
            delay { xc::eval_delay $m; if {"energy" in $families} { xc::eval_energy $m } }
            cap { xc::eval_cap $m }
            capac { lassign $m last ST; xc::eval_capac $last $ST }
            leakret { xc::eval_leakret $m $xc::ret_results }
            leak { lassign $m last opraw; if {[file exists $opraw]} { xc::eval_leak $last $opraw } else { check 0 "leakage op rawfile missing" } }
            scans {
                set G [dict create]
                foreach id [lsort -dictionary [dict keys $m]] {
                    set S [dict get $::xc::scans $id]
                    if {[dict get $S kind] ne "mpw"} { xc::eval_sh $id [dict get $m $id]; continue }
                    # the data values of one min_pulse_width entry are judged together
                    set g [list [dict get $S level] [dict get $S slew]]
                    set have [expr {[dict exists $G $g] ? [dict get $G $g] : {{} {}}}]
                    dict set G $g [list [concat [lindex $have 0] [dict get $S inst]] [dict merge [lindex $have 1] [dict get $m $id]]]
                }
                dict for {g v} $G { xc::eval_mpw {*}$g {*}$v }
            }
        }
    }
    # what the run covered: scans simulated per kind, and the Liberty's bound entries
    foreach k {grid mid mpw} {
        set n [llength [lmap id [dict keys $::xc::scans] {expr {[dict get $::xc::scans $id kind] eq $k ? $id : [continue]}}]]
        if {$n} { figure xc_scans_$k $n decks "info" }
    }
    if {"mpw" in $families} {
        set b [xc::mpw_bounds]
        figure xc_mpw_bound_entries [expr {[llength [dict get $b high]] + [llength [dict get $b low]]}] entries \
            "info: min_pulse_width entries the Liberty marks as bounds (high: [dict get $b high]; low: [dict get $b low])"
    }
}
# The verdict of gate 07 on one Liberty and one set of measurements (xc::simulate's dict): every
# check of xc::evaluate, collected. Returns dict ok (1 when no check failed), why (the failed checks'
# messages, each naming its entry, scenario, point or state). Gate 07 and tests/12_damage_xcheck
# both call it: the damage test feeds it damaged Liberty copies and damaged retention results with
# the gate's own measurements. quiet: the passing checks and the figures are not printed. resfile:
# the retention bench's results judged by the leakret family (default xc::ret_results). A Tcl error
# in the evaluation is thrown (a test error, never a verdict).
proc xc::judge {lib M families {quiet 0} {resfile ""}} {
    set n0 [llength $::T_FAILS]
    set xc::results [dict create]
    set xc::interp {}
    set keep $xc::ret_results
    if {$resfile ne ""} { set xc::ret_results $resfile }
    if {$quiet} {
        rename ::check ::xc_check_loud; rename ::figure ::xc_figure_loud
        proc ::figure {args} {}
        proc ::check {cond msg} { if {!$cond} { lappend ::T_FAILS $msg }; return $cond }
        set xc::quiet 1
    }
    set rc [catch {xc::evaluate $lib $M $families} err opts]
    if {$quiet} {
        set xc::quiet 0
        rename ::check {}; rename ::figure {}
        rename ::xc_check_loud ::check; rename ::xc_figure_loud ::figure
    }
    set xc::ret_results $keep
    set why [lrange $::T_FAILS $n0 end]
    set ::T_FAILS [lrange $::T_FAILS 0 [expr {$n0-1}]]
    if {$rc} { return -options $opts $err }
    return [dict create ok [expr {![llength $why]}] why $why]
}
proc xc::run {lib netlist out families {corner tt}} {
    # snapshot: a Liberty rewritten by a concurrent `make lib` cannot change under the run
    file mkdir $out
    file copy -force $lib [file join $out checked.lib]
    set lib [file join $out checked.lib]
    set M [xc::simulate $lib $netlist $out $families $corner]
    set j [xc::judge $lib $M $families]
    # the judge's failures are the gate's (each was printed as a BAD line)
    foreach w [dict get $j why] { lappend ::T_FAILS $w }
    return $M
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set lib [file join $::REPO build lib [spec::get lib_name]__[spec::get lib_corner_ci].lib]
    set fams {delay energy cap capac leak sh mid mpw leakret}
    foreach {k v} $::argv { switch -- $k { -lib { set lib [file normalize $v] } -families { set fams $v } } }
    set nl [vu::netlist [xc::cellname]]
    xc::run $lib $nl [file join $::REPO build xcheck manual] $fams
    finish
}
