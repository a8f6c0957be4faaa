# The one ngspice bench for ret_msff characterisation (sourced by char_lib.tcl, char_task.tcl
# and char_point.tcl, so that the library and any single re-simulation use the same decks).
#
# Conventions (all times in ns, caps in pF, energies in pJ, powers in nW):
#   - inputs are ideal linear ramps; a Liberty slew s (slew_lo..slew_hi of vdd) is a 0..100 % ramp
#     of s / (slew_hi - slew_lo); a transition is placed by its delay_th (50 %) time.
#   - delays: input delay_th crossing to output delay_th crossing; transitions slew_lo..slew_hi.
#   - transient: max step = (event window) / 300, .option trtol=1 reltol=1e-4 (toolchain.md).
#   - supplies VPWR and VPB at vdd, VGND and VNB at 0; the DUT is `.subckt ret_msff CK D Q VGND
#     VNB VPB VPWR` from the netlist given (CDL or the extracted R+C netlist).
#   - one run folder per task, `set num_threads=1` in its .spiceinit.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools toolwarn.tcl] ;# issue 6 (H4 hook)

namespace eval cb {
    variable C
    array set C {}
    # solver options of the leakage runs (toolchain.md: gmin 1e-15; leakage-level transients)
    variable LEAKOPTS "gmin=1e-15 abstol=1e-18 chgtol=1e-18 method=gear"
}

# repo, netlist path, process corner (build/models/<corner>.spice), temperature (C)
proc cb::init {repo netlist corner temp rundir} {
    variable C
    if {![namespace exists ::spec]} { source [file join $repo spec.tcl] }
    set C(repo)    $repo
    set C(corner)  $corner
    set C(temp)    $temp
    set C(vdd)     [spec::get vdd]
    set C(lo)      [spec::get slew_lo]
    set C(hi)      [spec::get slew_hi]
    set C(th)      [spec::get delay_th]
    set C(models)  [file normalize [file join $repo build models $corner.spice]]
    set C(netlist) [file normalize $netlist]
    set C(rundir)  [file normalize $rundir]
    file mkdir $C(rundir)
    if {![file exists $C(models)]} { error "models file $C(models) missing (make models)" }
    if {![file exists $C(netlist)]} { error "netlist $C(netlist) missing" }
    # run-time copy of the DUT netlist: ngspice rejects Magic's ' **FLOATING' tails and a
    # top-level .end inside an include would end the deck.
    set f [open $C(netlist)]; set txt [read $f]; close $f
    set out {}
    foreach line [split $txt \n] {
        regsub {\s+\*\*FLOATING\s*$} $line {} line
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        lappend out $line
    }
    set C(dut) [file join $C(rundir) dut.spice]
    set new [join $out \n]
    set old ""
    if {[file exists $C(dut)]} { set f [open $C(dut)]; set old [read $f]; close $f }
    if {$old ne $new} { set f [open $C(dut) w]; puts -nonewline $f $new; close $f }
}

proc cb::ramp {slew} { variable C; expr {$slew / ($C(hi) - $C(lo))} }
proc cb::fmt {x} { format %.10g $x }

# PWL text: v0 at t=0, then transitions {t50 vnew ramp} in time order
proc cb::pwl {v0 trans} {
    set pts [list 0 $v0]
    set v $v0
    set tl -1
    foreach tr $trans {
        lassign $tr t50 vn r
        set t0 [expr {$t50 - $r/2.0}]; set t1 [expr {$t50 + $r/2.0}]
        if {$t0 <= $tl} { error "PWL not monotonic at $t0 (last $tl)" }
        lappend pts "[fmt $t0]n" $v "[fmt $t1]n" $vn
        set v $vn; set tl $t1
    }
    return "PWL([join $pts { }])"
}

# Deck: srcs = dict of {ck {v0 trans} d {v0 trans}}; meas = list of .meas lines
proc cb::deck {title srcs load tstop tmax meas {opts ""}} {
    variable C
    set L {}
    lappend L "* $title" "* netlist: $C(netlist)"
    lappend L ".include \"$C(models)\"" ".include \"$C(dut)\"" ".temp $C(temp)"
    lappend L ".option trtol=1 reltol=1e-4 $opts"
    lappend L "VPWR vpwr 0 $C(vdd)" "VPB vpb 0 $C(vdd)" "VGND vgnd 0 0" "VNB vnb 0 0"
    lappend L "VCK ck 0 [pwl {*}[dict get $srcs ck]]"
    lappend L "VD d 0 [pwl {*}[dict get $srcs d]]"
    lappend L "XDUT ck d q vgnd vnb vpb vpwr ret_msff"
    lappend L "CL q 0 [fmt $load]p"
    lappend L ".tran [fmt [expr {$tmax}]]n [fmt $tstop]n 0 [fmt $tmax]n"
    foreach m $meas { lappend L $m }
    lappend L ".end"
    return [join $L \n]\n
}

# Run one deck in folder dir (name.sp), return dict of .meas results (missing = failed)
proc cb::run {dir name deck} {
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]; puts $f "set num_threads=1"; close $f
    set sp [file join $dir $name.sp]
    set f [open $sp w]; puts -nonewline $f $deck; close $f
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $name.sp >& $name.out} err]
    cd $here
    set f [open [file join $dir $name.out]]; set log [read $f]; close $f
    tw::assert ngspice $log [file join [file normalize $dir] $name.out] ;# issue 6: tool warnings (H4 hook)
    if {[regexp -line {^\s*(Error|ERROR)\b.*$} $log m] || [string match "*simulation(s) aborted*" $log]
        || [string match "*Timestep too small*" $log]} {
        error "ngspice failed in $dir/$name.sp: $m"
    }
    set res [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)} $line -> k v]} {
            if {[string is double -strict $v]} { dict set res $k $v }
        }
    }
    return $res
}

proc cb::mv {k {edge rise} {td 0} {n 1}} {
    # helper for a crossing spec: "v(k) val=.. rise=n td=.."
    return "v($k) val=VAL $edge=$n td=[fmt $td]n"
}

# ------------------------------------------------------------------------------------------
# CK->Q point: the arc bench. CK slew s (D uses the same slew), load c.
# Phases (each T long, starting with one ramp): 1 CK^ (init, D=0 -> Q=0), 2 CKv, 3 D^,
# 4 CK^ (Q rises), 5 CKv, 6 CK^ (D=Q=1, no change), 7 CKv, 8 Dv, 9 CK^ (Q falls), 10 CKv,
# 11 CK^ (D=Q=0, no change), 12 CKv.
# Returns dict: d_rise d_fall t_rise t_fall (ns); e<k> supply energy (VPWR+VPB) of phase k (pJ);
# qck<k>, qd<k> charge into CK / D pins in phase k (pC).
proc cb::ckq_times {s c} {
    set r [ramp $s]
    set win [expr {$r + 0.3 + 20.0*$c}]      ;# the event window: input ramp + output response
    set T   [expr {$r + 1.0 + 60.0*$c}]      ;# phase length (output settled for energies)
    return [list $r $win $T]
}
proc cb::ckq {dir s c {div 300}} {
    variable C
    lassign [ckq_times $s $c] r win T
    set V $C(vdd)
    set t0 1.0
    # phase k starts its ramp at ts(k) = t0 + (k-1)*T
    for {set k 1} {$k <= 12} {incr k} { set ts($k) [expr {$t0 + ($k-1)*$T}] }
    set ck {}
    foreach k {1 4 6 9 11} { lappend ck [list [expr {$ts($k)+$r/2}] $V $r] }
    foreach k {2 5 7 10 12} { lappend ck [list [expr {$ts($k)+$r/2}] 0 $r] }
    set ck [lsort -real -index 0 $ck]
    set d [list [list [expr {$ts(3)+$r/2}] $V $r] [list [expr {$ts(8)+$r/2}] 0 $r]]
    set tstop [expr {$t0 + 12*$T}]
    set vth [fmt [expr {$C(th)*$V}]]; set vlo [fmt [expr {$C(lo)*$V}]]; set vhi [fmt [expr {$C(hi)*$V}]]
    set m {}
    set td4 [fmt [expr {$ts(4)-0.01}]]n; set td9 [fmt [expr {$ts(9)-0.01}]]n
    lappend m ".meas tran d_rise trig v(ck) val=$vth rise=1 td=$td4 targ v(q) val=$vth rise=1 td=$td4"
    lappend m ".meas tran t_rise trig v(q) val=$vlo rise=1 td=$td4 targ v(q) val=$vhi rise=1 td=$td4"
    lappend m ".meas tran d_fall trig v(ck) val=$vth rise=1 td=$td9 targ v(q) val=$vth fall=1 td=$td9"
    lappend m ".meas tran t_fall trig v(q) val=$vhi fall=1 td=$td9 targ v(q) val=$vlo fall=1 td=$td9"
    for {set k 1} {$k <= 12} {incr k} {
        set a [fmt $ts($k)]n; set b [fmt [expr {$ts($k)+$T}]]n
        lappend m ".meas tran qp$k integ i(vpwr) from=$a to=$b" ".meas tran qb$k integ i(vpb) from=$a to=$b"
        lappend m ".meas tran qck$k integ i(vck) from=$a to=$b" ".meas tran qd$k integ i(vd) from=$a to=$b"
    }
    foreach k {3 5 8 10} { lappend m ".meas tran vq$k find v(q) at=[fmt [expr {$ts($k)+$T*0.99}]]n" }
    set deck [deck "ret_msff CK->Q s=$s c=$c" [dict create ck [list 0 $ck] d [list 0 $d]] $c $tstop [expr {$win/double($div)}] $m]
    set R [run $dir ckq $deck]
    foreach k {d_rise t_rise d_fall t_fall vq3 vq5 vq8 vq10} {
        if {![dict exists $R $k]} { error "ckq s=$s c=$c: measurement $k failed ($dir)" }
    }
    # functional check of the bench itself
    if {[dict get $R vq3] > 0.1*$V || [dict get $R vq5] < 0.9*$V || [dict get $R vq8] < 0.9*$V || [dict get $R vq10] > 0.1*$V} {
        error "ckq s=$s c=$c: Q sequence wrong ($R)"
    }
    set out [dict create]
    foreach k {d_rise t_rise d_fall t_fall} { dict set out $k [expr {[dict get $R $k]*1e9}] }
    for {set k 1} {$k <= 12} {incr k} {
        # energy delivered by the supplies, pJ (source current is negative when delivering)
        dict set out e$k [expr {-$V*([dict get $R qp$k] + [dict get $R qb$k])*1e12}]
        dict set out qck$k [expr {-[dict get $R qck$k]*1e12}]
        dict set out qd$k  [expr {-[dict get $R qd$k]*1e12}]
    }
    dict set out T $T; dict set out win $win
    return $out
}

# ------------------------------------------------------------------------------------------
# Constraint bench: kind setup|hold, dedge rise|fall (the D transition being checked),
# sd = D slew, sc = CK slew, off = offset (setup: tCK50 - tD50; hold: tD50 - tCK50), c = load.
# Setup: Q starts at the old value, D moves to the new value off before CK; pass = Q moves to the new
# value with CK->Q <= (1+degrade) x reference and ends right. Hold: Q starts opposite to the old D,
# D holds the old value over CK^ and moves off after it; pass = Q moves to the old value likewise.
proc cb::cons_sim {dir name kind dedge sd sc off c} {
    variable C
    set V $C(vdd)
    set rd [ramp $sd]; set rc [ramp $sc]
    set win [expr {$rd + $rc + 0.5}]
    set T [expr {$rc + 2.0*$rd + 1.0 + 60.0*$c}]
    set newv [expr {$dedge eq "rise" ? $V : 0}]
    set oldv [expr {$dedge eq "rise" ? 0 : $V}]
    # CK: init edge at T1, fall at T2, test edge at tck
    set t1 [expr {1.0 + $rc/2}]
    set t2 [expr {$t1 + $T}]
    set span [expr {$rd + $rc + 1.0}]   ;# largest |offset| the bench allows
    set tck [expr {$t2 + $T + $span}]
    set ck [list [list $t1 $V $rc] [list $t2 0 $rc] [list $tck $V $rc]]
    if {$kind eq "setup"} {
        # Q starts old: D = old at the init edge
        set qinit $oldv; set qwant $newv
        set d [list [list [expr {$tck - $off}] $newv $rd]]
        set dv0 $oldv
    } else {
        # Q starts at new (= !old): D = new at init edge, goes to old while CK low, back to new off after CK^
        set qinit $newv; set qwant $oldv
        set d [list [list [expr {$t2 + $T/2.0}] $oldv $rd] [list [expr {$tck + $off}] $newv $rd]]
        set dv0 $newv
    }
    set tstop [expr {$tck + $span + $T}]
    set vth [fmt [expr {$C(th)*$V}]]
    set qe [expr {$qwant > 0 ? "rise" : "fall"}]
    set td [fmt [expr {$tck - $rc/2 - 0.001}]]n
    set m [list ".meas tran dq trig v(ck) val=$vth rise=1 td=$td targ v(q) val=$vth $qe=1 td=$td" \
               ".meas tran qend find v(q) at=[fmt [expr {$tstop - 0.01}]]n" \
               ".meas tran qini find v(q) at=[fmt [expr {$t2 + $T*0.9}]]n"]
    set deck [deck "ret_msff $kind D$dedge sd=$sd sc=$sc off=$off" [dict create ck [list 0 $ck] d [list $dv0 $d]] $c $tstop [expr {$win/300.0}] $m]
    set R [run $dir $name $deck]
    if {abs([dict get $R qini] - $qinit) > 0.1*$V} { error "cons bench: Q did not start at $qinit ($dir/$name)" }
    set ok [expr {abs([dict get $R qend] - $qwant) < 0.1*$V}]
    set dq [expr {[dict exists $R dq] ? [dict get $R dq]*1e9 : ""}]
    return [list $ok $dq]
}

# Bisection of the offset: returns dict value, ref delay, n sims, bracket.
proc cb::cons {dir kind dedge sd sc c degrade res} {
    variable C
    set rd [ramp $sd]; set rc [ramp $sc]
    set span [expr {$rd + $rc + 1.0}]
    lassign [cons_sim $dir ref $kind $dedge $sd $sc $span $c] ok ref
    if {!$ok || $ref eq ""} { error "cons $kind $dedge: reference run fails ($dir)" }
    set lim [expr {(1.0+$degrade)*$ref}]
    set n 1
    set pass {{ok dq lim} { expr {$ok && $dq ne "" && $dq <= $lim} }}
    set hi $span; set lo [expr {-$span}]
    lassign [cons_sim $dir lo $kind $dedge $sd $sc $lo $c] ok dq; incr n
    if {[apply $pass $ok $dq $lim]} { error "cons $kind $dedge: offset $lo still passes ($dir)" }
    while {$hi - $lo > $res} {
        set mid [expr {($hi + $lo)/2.0}]
        lassign [cons_sim $dir mid $kind $dedge $sd $sc $mid $c] ok dq; incr n
        if {[apply $pass $ok $dq $lim]} { set hi $mid } else { set lo $mid }
    }
    return [dict create value $hi ref $ref n $n lo $lo]
}

# ------------------------------------------------------------------------------------------
# Minimum pulse width on CK (level high|low), CK slew sc: bisection of the pulse width (delay_th to
# delay_th) for which the flop still captures correctly with CK->Q <= (1+degrade) x reference.
# high: D=1 set long before, CK pulse high of width w -> Q must rise (slave captures through it).
# low : CK high at start with Q=0, D goes 1 while CK high, CK low pulse of width w, CK^ -> Q must rise.
proc cb::mpw_sim {dir name level sc w c} {
    variable C
    set V $C(vdd)
    set rc [ramp $sc]
    set T [expr {$rc + 1.0 + 60.0*$c}]
    set win [expr {$rc + 0.5}]
    set vth [fmt [expr {$C(th)*$V}]]
    set t1 [expr {1.0 + $rc/2}]
    if {$level eq "high"} {
        # init edge with D=0, fall, D rises, pulse
        set t2 [expr {$t1 + $T}]
        set td0 [expr {$t2 + $T/2.0}]
        set tp [expr {$t2 + $T}]
        set ck [list [list $t1 $V $rc] [list $t2 0 $rc] [list $tp $V $rc] [list [expr {$tp + $w}] 0 $rc]]
        set d [list [list $td0 $V $rc]]
        set tm $tp
    } else {
        # init edge with D=0 (Q=0) and CK stays high; D rises while CK high; low pulse; CK^ at tp+w
        set td0 [expr {$t1 + $T/2.0}]
        set tp [expr {$t1 + $T}]
        set ck [list [list $t1 $V $rc] [list $tp 0 $rc] [list [expr {$tp + $w}] $V $rc]]
        set d [list [list $td0 $V $rc]]
        set tm [expr {$tp + $w}]
    }
    set tstop [expr {$tm + $w + 2*$T}]
    set td [fmt [expr {$tm - $rc/2 - 0.001}]]n
    set m [list ".meas tran dq trig v(ck) val=$vth rise=1 td=$td targ v(q) val=$vth rise=1 td=$td" \
               ".meas tran qend find v(q) at=[fmt [expr {$tstop - 0.01}]]n"]
    set deck [deck "ret_msff mpw $level sc=$sc w=$w" [dict create ck [list 0 $ck] d [list 0 $d]] $c $tstop [expr {$win/300.0}] $m]
    set R [run $dir $name $deck]
    set ok [expr {[dict get $R qend] > 0.9*$V}]
    set dq [expr {[dict exists $R dq] ? [dict get $R dq]*1e9 : ""}]
    return [list $ok $dq]
}
proc cb::mpw {dir level sc c degrade res} {
    set rc [ramp $sc]
    set big [expr {$rc + 3.0}]
    lassign [mpw_sim $dir ref $level $sc $big $c] ok ref
    if {!$ok || $ref eq ""} { error "mpw $level: reference fails ($dir)" }
    set lim [expr {(1.0+$degrade)*$ref}]
    set hi $big; set lo [expr {$rc + 0.002}]   ;# a pulse narrower than one ramp never reaches the rail
    lassign [mpw_sim $dir lo $level $sc $lo $c] ok dq
    set n 2
    if {$ok && $dq ne "" && $dq <= $lim} { return [dict create value $lo ref $ref n $n lo $lo floor 1] }
    while {$hi - $lo > $res} {
        set mid [expr {($hi + $lo)/2.0}]
        lassign [mpw_sim $dir mid $level $sc $mid $c] ok dq; incr n
        if {$ok && $dq ne "" && $dq <= $lim} { set hi $mid } else { set lo $mid }
    }
    return [dict create value $hi ref $ref n $n lo $lo floor 0]
}

# ------------------------------------------------------------------------------------------
# Leakage in state (ck, d, iq): set the state by clocking, hold quiet for thold ns, read each
# source's mean current over the last 100 ns and over the 100 ns before (settling check).
# gmin 1e-15, method=gear (trapezoidal rings at this current level; toolchain.md).
# Returns dict: p (nW, total power delivered by all sources), p_early, q (final Q voltage).
proc cb::leak {dir ck d iq {thold 300.0}} {
    variable C
    set V $C(vdd)
    set r [ramp 0.05]
    set T 2.0
    set t1 [expr {1.0 + $r/2}]
    set cktr [list [list $t1 $V $r]]
    set dtr {}
    set t [expr {$t1 + $T}]
    if {!$ck} { lappend cktr [list $t 0 $r]; set t [expr {$t + $T}] }
    if {$d != $iq} { lappend dtr [list $t [expr {$d*$V}] $r]; set t [expr {$t + $T}] }
    set tend [expr {$t + $thold}]
    set m {}
    foreach src {vpwr vpb vck vd} {
        lappend m ".meas tran ${src}_e avg i($src) from=[fmt [expr {$tend - 100.0}]]n to=[fmt $tend]n"
        lappend m ".meas tran ${src}_m avg i($src) from=[fmt [expr {$tend - 200.0}]]n to=[fmt [expr {$tend - 100.0}]]n"
    }
    lappend m ".meas tran qend find v(q) at=[fmt $tend]n"
    set deck [deck "ret_msff leakage CK=$ck D=$d IQ=$iq" \
        [dict create ck [list 0 $cktr] d [list [expr {$iq*$V}] $dtr]] 0.0005 $tend 0.5 $m \
        $::cb::LEAKOPTS]
    set R [run $dir leak_${ck}${d}${iq} $deck]
    set vck [expr {$ck*$V}]; set vd [expr {$d*$V}]
    set pe [expr {-($V*[dict get $R vpwr_e] + $V*[dict get $R vpb_e] + $vck*[dict get $R vck_e] + $vd*[dict get $R vd_e])*1e9}]
    set pm [expr {-($V*[dict get $R vpwr_m] + $V*[dict get $R vpb_m] + $vck*[dict get $R vck_m] + $vd*[dict get $R vd_m])*1e9}]
    set q [dict get $R qend]
    if {abs($q - $iq*$V) > 0.1*$V} { error "leak state CK=$ck D=$d IQ=$iq: Q=$q ($dir)" }
    if {abs($pe - $pm) > 0.02*abs($pe)} { error "leak state CK=$ck D=$d IQ=$iq not settled: $pm then $pe nW ($dir)" }
    return [dict create p $pe p_early $pm q $q]
}
