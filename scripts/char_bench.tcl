# The one ngspice bench for ret_msff characterisation (sourced by char_lib.tcl, char_task.tcl
# and char_point.tcl, so that the library and any single re-simulation use the same decks).
#
# Conventions (all times in ns, caps in pF, energies in pJ, powers in nW):
#   - inputs are ideal linear ramps; a Liberty slew s (slew_lo..slew_hi of vdd) is a 0..100 % ramp
#     of s / (slew_hi - slew_lo); a transition is placed by its delay_th (50 %) time.
#   - delays: input delay_th crossing to output delay_th crossing; transitions slew_lo..slew_hi.
#   - transient: max step = (event window) / 300, .option trtol=1 reltol=1e-4 klu (toolchain.md).
#   - edges that only set a state (init edges of the constraint and pulse benches) have the fastest
#     table slew, so the deck is not as long as the slowest ramp requires (issue 6 item 3: CI time).
#   - supplies VPWR and VPB at vdd, VGND and VNB at 0; the DUT is `.subckt ret_msff CK D Q VGND
#     VNB VPB VPWR` from the netlist given (CDL or the extracted R+C netlist).
#   - one run folder per task, `set num_threads=1` in its .spiceinit.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools toolwarn.tcl] ;# issue 6 (H4 hook)
source [file join [file dirname [file normalize [info script]]] models_lib.tcl] ;# issue 22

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
    set C(slew_min) [tcl::mathfunc::min {*}[spec::get char_slews]]
    set C(models)  [file normalize [file join $repo build models $corner.spice]]
    if {[file exists $C(models)] && [file exists $netlist]} {
        # the size bins of the DUT's devices only (scripts/models_lib.tcl: same results, less set-up)
        set C(models) [mdl::for $corner [mdl::slurp $netlist]]
    }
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
    # named by its content and written by rename: processes that run at the same time with
    # different netlists (e.g. a damaged copy) never share, nor see half of, one DUT file
    set new [join $out \n]
    set C(dut) [file join $C(rundir) dut_[format %08x [zlib crc32 $new]]_[string length $new].spice]
    if {![file exists $C(dut)]} {
        set tmp $C(dut).[pid].tmp
        set f [open $tmp w]; puts -nonewline $f $new; close $f
        file rename -force $tmp $C(dut)
    }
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
    # klu: ngspice's KLU sparse solver; on the R+C netlist (165 R, 207 C) it factors 2.4x faster than
    # the default (Sparse 1.3) with the same answers (issue 6 item 3: measured on 4 constraint searches,
    # every value equal to 0.01 ps)
    lappend L ".option trtol=1 reltol=1e-4 klu $opts"
    lappend L "VPWR vpwr 0 $C(vdd)" "VPB vpb 0 $C(vdd)" "VGND vgnd 0 0" "VNB vnb 0 0"
    # a source is {v0 transitions} (whole ramps) or {raw PWL-TEXT}
    foreach {n k} {VCK ck VD d} {
        set sv [dict get $srcs $k]
        lappend L "$n $k 0 [expr {[lindex $sv 0] eq "raw" ? [lindex $sv 1] : [pwl {*}$sv]}]"
    }
    lappend L "XDUT ck d q vgnd vnb vpb vpwr ret_msff"
    lappend L "CL q 0 [fmt $load]p"
    lappend L ".tran [fmt [expr {$tmax}]]n [fmt $tstop]n 0 [fmt $tmax]n"
    foreach m $meas { lappend L $m }
    lappend L ".end"
    return [join $L \n]\n
}

# write and run one deck in dir (its .spiceinit written by cb::run); returns the log text
# cost of a task (issue 7 item 7): ngspice runs and their wall time (one thread each = core time)
set ::cb::nsim 0
set ::cb::sim_ms 0
proc cb::run1 {dir name deck} {
    set f [open [file join $dir $name.sp] w]; puts -nonewline $f $deck; close $f
    set here [pwd]
    cd $dir
    set t0 [clock milliseconds]
    set rc [catch {exec ngspice -b $name.sp >& $name.out} err]
    incr ::cb::nsim
    incr ::cb::sim_ms [expr {[clock milliseconds] - $t0}]
    cd $here
    set f [open [file join $dir $name.out]]; set log [read $f]; close $f
    return $log
}
# Run one deck in folder dir (name.sp), return dict of .meas results (missing = failed)
proc cb::run {dir name deck} {
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]; puts $f "set num_threads=1"; close $f
    set sp [file join $dir $name.sp]
    set log [run1 $dir $name $deck]
    # ngspice 45 can stop with "Timestep too small" at a PWL corner that falls on a half multiple
    # of the step (seen: hold deck, D corner at 3.805 ns = 1141.5 steps of 3.333 ps). Run such a
    # deck once more with the step 0.1 % smaller (same accuracy); the first log is kept as
    # <name>.out.1. A second failure is an error.
    if {[string match "*Timestep too small*" $log]} {
        file rename -force [file join $dir $name.out] [file join $dir $name.out.1]
        set n 0
        set deck [join [lmap l [split $deck \n] {
            if {[regexp {^\.tran (\S+)n (\S+)n 0 (\S+)n$} $l -> a b c]} {
                incr n; set l ".tran [fmt [expr {$a*0.999}]]n ${b}n 0 [fmt [expr {$c*0.999}]]n"
            }
            set l
        }] \n]
        if {$n != 1} { error "ngspice failed in $dir/$name.sp: Timestep too small (no .tran line to adjust)" }
        set log [run1 $dir $name $deck]
    }
    tw::assert ngspice $log [file join [file normalize $dir] $name.out] ;# issue 6: tool warnings (H4 hook)
    set m "simulation aborted"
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
    # the init edges only set the state: fastest table slew; phase Ti after them
    set ri [ramp $C(slew_min)]
    set Ti [expr {2.0*$rd + 1.0 + 60.0*$c}]
    set newv [expr {$dedge eq "rise" ? $V : 0}]
    set oldv [expr {$dedge eq "rise" ? 0 : $V}]
    # CK: init edge at t1, fall at t2, test edge (slew sc) at tck
    set t1 [expr {0.2 + $ri/2}]
    set t2 [expr {$t1 + $Ti}]
    set span [expr {$rd + $rc + 1.0}]   ;# largest |offset| the bench allows
    if {abs($off) > $span + 1e-12} { error "cons bench: offset $off outside +-$span" }
    # the deck is as long as this offset needs: idle time before the test edge (D moving early)
    # and after it (D moving late) only adds steps of the max step (window/300, the same for every
    # offset of a point, so the reference and the trials keep one accuracy); values equal to
    # 0.01 ps with the longest layout (span on both sides) at 6 points, 11-20 runs each
    set dpre  [expr {$kind eq "setup" ? $off : -$off}]
    set tck [expr {$t2 + $Ti + max($rc/2.0, $dpre)}]
    set ck [list [list $t1 $V $ri] [list $t2 0 $ri] [list $tck $V $rc]]
    if {$kind eq "setup"} {
        # Q starts old: D = old at the init edge
        set qinit $oldv; set qwant $newv
        set d [list [list [expr {$tck - $off}] $newv $rd]]
        set dv0 $oldv
    } else {
        # Q starts at new (= !old): D = new at init edge, goes to old while CK low, back to new off after CK^
        set qinit $newv; set qwant $oldv
        set d [list [list [expr {$t2 + $Ti/2.0}] $oldv $rd] [list [expr {$tck + $off}] $newv $rd]]
        set dv0 $newv
    }
    # Q has switched within the CK ramp + 0.5 ns; D's late move ends rd/2 after tck - dpre
    set tstop [expr {$tck + max($rc/2.0, -$dpre + $rd/2.0) + 1.0 + 60.0*$c}]
    set vth [fmt [expr {$C(th)*$V}]]
    set qe [expr {$qwant > 0 ? "rise" : "fall"}]
    set td [fmt [expr {$tck - $rc/2 - 0.001}]]n
    set m [list ".meas tran dq trig v(ck) val=$vth rise=1 td=$td targ v(q) val=$vth $qe=1 td=$td" \
               ".meas tran qend find v(q) at=[fmt [expr {$tstop - 0.01}]]n" \
               ".meas tran qini find v(q) at=[fmt [expr {$t2 + $Ti*0.9}]]n"]
    set deck [deck "ret_msff $kind D$dedge sd=$sd sc=$sc off=$off" [dict create ck [list 0 $ck] d [list $dv0 $d]] $c $tstop [expr {$win/300.0}] $m]
    set R [run $dir $name $deck]
    if {abs([dict get $R qini] - $qinit) > 0.1*$V} { error "cons bench: Q did not start at $qinit ($dir/$name)" }
    set ok [expr {abs([dict get $R qend] - $qwant) < 0.1*$V}]
    set dq [expr {[dict exists $R dq] ? [dict get $R dq]*1e9 : ""}]
    return [list $ok $dq]
}

# Search for the edge between failing (below) and passing (above) of a test that is monotonic in
# x, to a bracket of res: returns dict value (the smallest passing x found = upper end of the final
# bracket), lo (its failing lower end), n (simulations), bound (1 when x = lmin still passes).
#   test: command prefix; {*}$test x returns {pass g}: g = a number that is <= 0 when passing and
#         grows as the test fails further (CK->Q minus its limit), "" when unknown (Q wrong).
#   lo, hi: first guess of the bracket (from a neighbouring point's answer); it widens x4 per step
#         on the side that does not bracket, within [lmin, hmax].
#   known: {x pass g ...} results already simulated (the reference run).
# The bracket shrinks by ITP (interpolate, truncate, project: Oliveira & Takahashi, ACM TOMS 2020):
# regula falsi on g where both ends have one, kept within the bisection's guarantee, so it never
# takes more than one step beyond plain bisection and is usually far faster. The answer is the
# same as bisection's to within res (same pass/fail definition, same final bracket width).
proc cb::search {test lo hi lmin hmax res {known {}}} {
    set n 0
    array set K {}
    foreach {x p g} $known { set K($x) [list $p $g] }
    set ev {{test x nv} {
        upvar $nv n
        incr n
        return [{*}$test $x]
    }}
    set lo [expr {max($lmin, $lo)}]; set hi [expr {min($hmax, $hi)}]
    if {$hi <= $lo} { set lo $lmin; set hi $hmax }
    # upper end: must pass
    if {[info exists K($hi)]} { lassign $K($hi) p g } else { lassign [apply $ev $test $hi n] p g }
    set w [expr {$hi - $lo}]
    set glo ""; set lo_done 0
    while {!$p} {
        if {$hi >= $hmax} { error "search: no passing x up to $hmax" }
        set lo $hi; set glo $g; set lo_done 1
        set w [expr {4.0*$w}]
        set hi [expr {min($hmax, $hi + $w)}]
        if {[info exists K($hi)]} { lassign $K($hi) p g } else { lassign [apply $ev $test $hi n] p g }
    }
    set ghi $g
    # lower end: must fail
    if {!$lo_done} {
        lassign [apply $ev $test $lo n] p g
        while {$p} {
            set hi $lo; set ghi $g
            if {$lo <= $lmin} { return [dict create value $lmin lo $lmin n $n bound 1] }
            set w [expr {4.0*$w}]
            set lo [expr {max($lmin, $lo - $w)}]
            lassign [apply $ev $test $lo n] p g
        }
        set glo $g
    }
    # ITP with eps = res/2, n0 = 1, kappa1 = 0.2/(initial width), kappa2 = 2
    set w0 [expr {$hi - $lo}]
    set nmax [expr {max(0, int(ceil(log($w0/$res)/log(2.0)))) + 1}]
    set k1 [expr {0.2/$w0}]
    set j 0
    while {$hi - $lo > $res} {
        set xh [expr {($lo + $hi)/2.0}]
        set r [expr {max(0.0, $res/2.0*pow(2, $nmax - $j) - ($hi - $lo)/2.0)}]
        set d [expr {$k1*($hi - $lo)*($hi - $lo)}]
        if {$glo ne "" && $ghi ne "" && $glo > $ghi} {
            set xf [expr {($glo*$hi - $ghi*$lo)/($glo - $ghi)}]
        } else { set xf $xh }
        set sg [expr {$xh > $xf ? 1 : ($xh < $xf ? -1 : 0)}]
        set xt [expr {$d <= abs($xh - $xf) ? $xf + $sg*$d : $xh}]
        set x [expr {abs($xt - $xh) <= $r ? $xt : $xh - $sg*$r}]
        # keep strictly inside the bracket
        if {$x <= $lo || $x >= $hi} { set x $xh }
        lassign [apply $ev $test $x n] p g
        if {$p} { set hi $x; set ghi $g } else { set lo $x; set glo $g }
        incr j
    }
    return [dict create value $hi lo $lo n $n bound 0]
}

# pass/fail of one constraint or pulse simulation against the CK->Q limit: {pass g}
proc cb::judge {ok dq lim} {
    set pass [expr {$ok && $dq ne "" && $dq <= $lim}]
    set g [expr {$ok && $dq ne "" ? $dq - $lim : ""}]
    return [list $pass $g]
}
proc cb::cons_test {dir kind dedge sd sc c lim off} {
    lassign [cons_sim $dir try $kind $dedge $sd $sc $off $c] ok dq
    return [judge $ok $dq $lim]
}

# Setup/hold offset of one table point: returns dict value (smallest passing offset), ref (CK->Q
# with D far away), n (sims), lo (failing end of the final bracket).
# pred: the expected answer (a neighbouring point's, or the table's interpolation), searched first
# within pred +- bracket; "" = the whole range the bench allows (+-span).
# ref: the reference CK->Q when already simulated with this point's deck; "" = run it.
# hint (issue 22): the committed Liberty's value of this point, printed to 6 digits (%.6g); the
# search then starts with the bracket [hint + q - 0.999 res, hint + q], q = half a unit of the
# printed last digit (the search's answer is often within femtoseconds of the edge, and the printed
# value may lie just below it): both ends simulated. When the upper end passes and the lower end
# fails, the answer is the edge within res and it is reported as the printed hint (q is 1e-6 of res
# or less); otherwise the search widens from there as from any first guess.
proc cb::hint_q {v} {
    if {$v == 0} { return 1e-12 }
    return [expr {0.5*pow(10, floor(log10(abs($v))) - 5)}]
}
proc cb::cons {dir kind dedge sd sc c degrade res {pred ""} {bracket 0.01} {ref ""} {hint ""}} {
    variable C
    set rd [ramp $sd]; set rc [ramp $sc]
    set span [expr {$rd + $rc + 1.0}]
    set nref 0
    if {$ref eq ""} {
        lassign [cons_sim $dir ref $kind $dedge $sd $sc $span $c] ok ref
        if {!$ok || $ref eq ""} { error "cons $kind $dedge: reference run fails ($dir)" }
        set nref 1
    }
    set lim [expr {(1.0+$degrade)*$ref}]
    if {$hint ne ""} {
        set hi [expr {$hint + [hint_q $hint]}]; set lo [expr {$hi - 0.999*$res}]
    } elseif {$pred eq ""} { set lo [expr {-$span}]; set hi $span } else {
        set lo [expr {$pred - $bracket}]; set hi [expr {$pred + $bracket}]
    }
    set r [search [list cb::cons_test $dir $kind $dedge $sd $sc $c $lim] $lo $hi [expr {-$span}] $span $res \
               [list $span 1 [expr {$ref - $lim}]]]
    if {[dict get $r bound]} { error "cons $kind $dedge: offset -$span still passes ($dir)" }
    if {$hint ne "" && [dict get $r value] == $hi && [dict get $r lo] == $lo} { dict set r value $hint }
    return [dict create value [dict get $r value] ref $ref n [expr {[dict get $r n] + $nref}] lo [dict get $r lo]]
}

# A whole constraint table (kind, D edge): D slews sds (index_1) x CK slews scs (index_2), in
# one process so that each point's search is bracketed from its computed neighbours: the first
# point searches the whole range; along the first line the previous two extrapolate linearly;
# inside, v(i-1,j) + v(i,j-1) - v(i-1,j-1). Each point has its own folder p<i>_<j> and its own
# reference run: the reference CK->Q does not depend on the D slew, but its deck's step does
# (window/300), and a reference from another point's deck moved a hold entry by 1.5 ps (hold rise
# at D 1.5 / CK 0.05 ns: the reference differed by 0.13 ps, and CK->Q rises slowly there).
# Returns a list of {i j result}.
# hints: "" or the committed table (rows = D slews, columns = CK slews; cb::cons's hint)
proc cb::cons_table {dir kind dedge sds scs c degrade res bracket {hints ""}} {
    set out {}
    for {set j 0} {$j < [llength $scs]} {incr j} {
        for {set i 0} {$i < [llength $sds]} {incr i} {
            if {$j == 0} {
                set pred [row_pred $sds [lmap k [lrange $out 0 end] {lindex $k 2}] $i]
            } elseif {$i == 0} {
                set col {}; foreach k $out { if {[lindex $k 0] == 0} { lappend col [lindex $k 2] } }
                set pred [row_pred $scs $col $j]
            } else {
                set pred [expr {[dict get $V([expr {$i-1}],$j) value] + [dict get $V($i,[expr {$j-1}]) value]
                                - [dict get $V([expr {$i-1}],[expr {$j-1}]) value]}]
            }
            set h [expr {$hints eq "" ? "" : [lindex $hints $i $j]}]
            set r [cons [file join $dir p${i}_$j] $kind $dedge [lindex $sds $i] [lindex $scs $j] $c $degrade $res $pred $bracket "" $h]
            set V($i,$j) $r
            lappend out [list $i $j $r]
        }
    }
    return $out
}
proc cb::row_pred {xs done i} {
    if {$i == 0} { return "" }
    set y1 [dict get [lindex $done end] value]
    if {$i == 1} { return $y1 }
    set y0 [dict get [lindex $done end-1] value]
    set x0 [lindex $xs [expr {$i-2}]]; set x1 [lindex $xs [expr {$i-1}]]; set x [lindex $xs $i]
    return [expr {$y1 + ($y1 - $y0)*($x - $x1)/double($x1 - $x0)}]
}

# ------------------------------------------------------------------------------------------
# Minimum pulse width on CK (level high|low) at CK slew sc: the shortest pulse (width w from the
# delay_th crossing of its first edge to that of its second) after which the flop holds the right
# value with CK->Q <= (1+degrade) x reference (a long pulse) -- the setup/hold criterion -- for
# BOTH data values (a 0 needed a longer pulse than a 1 at CK slew 0.01 ns: gate 07 saw Q wrong for
# D=0 at a width where D=1 passed), each against its own reference.
# high: D=dv set long before (Q holds !dv); CK pulse high of width w -> Q must go to dv.
# low : CK high at start with Q=!dv, D goes dv while CK high, CK low pulse of width w, CK^ -> Q = dv.
# Both edges have the slope of a full ramp at slew sc. A pulse narrower than the ramp time cannot
# reach the other rail at that slope: it is then a runt (a triangle with the same slopes and the
# same delay_th crossings), so the width is measured below the ramp time too, never floored there.
proc cb::pulse_pts {tp w r v0 v1} {
    # points of one pulse from v0 to v1 and back, first delay_th crossing at tp (th = 50 %)
    set pts [list [expr {$tp - $r/2.0}] $v0]
    if {$w >= $r} {
        lappend pts [expr {$tp + $r/2.0}] $v1
        if {$w > $r} { lappend pts [expr {$tp + $w - $r/2.0}] $v1 }
    } else {
        lappend pts [expr {$tp + $w/2.0}] [expr {$v0 + ($v1 - $v0)*(0.5 + $w/(2.0*$r))}]
    }
    lappend pts [expr {$tp + $w + $r/2.0}] $v0
    return $pts
}
proc cb::mpw_sim {dir name level sc w c {dv 1}} {
    variable C
    set V $C(vdd)
    if {abs($C(th) - 0.5) > 1e-9} { error "mpw bench assumes delay_th = 0.5" }
    set rc [ramp $sc]
    # init edges and D: fastest table slew (they only set the state); T1 after each, and the
    # pulse's first ramp starts T1 after the last of them
    set ri [ramp $C(slew_min)]
    set T1 [expr {$ri + 1.0 + 60.0*$c}]
    set win [expr {$rc + 0.5}]
    set vth [fmt [expr {$C(th)*$V}]]
    set t1 [expr {0.2 + $ri/2}]
    # init edge (D=0 -> Q=0) at t1
    set pts [list 0 0 [expr {$t1 - $ri/2}] 0 [expr {$t1 + $ri/2}] $V]
    set td0 [expr {$t1 + $T1/2.0}]
    if {$level eq "high"} {
        # CK falls at t2, D rises, then the high pulse at tp
        set t2 [expr {$t1 + $T1}]
        lappend pts [expr {$t2 - $ri/2}] $V [expr {$t2 + $ri/2}] 0
        set td0 [expr {$t2 + $T1/2.0}]
        set tp [expr {$t2 + $T1 + $rc/2}]
        lappend pts {*}[pulse_pts $tp $w $rc 0 $V]
        set tm $tp
    } else {
        # CK stays high; D rises while CK is high; the low pulse at tp, CK^ at tp+w
        set tp [expr {$t1 + $T1 + $rc/2}]
        lappend pts {*}[pulse_pts $tp $w $rc $V 0]
        set tm [expr {$tp + $w}]
    }
    set ckpwl {}
    foreach {t v} $pts { lappend ckpwl "[fmt $t]n" [fmt $v] }
    # after the pulse's last edge: its ramp and Q's settling
    set tstop [expr {$tp + $w + $rc/2 + 2*$T1}]
    set td [fmt [expr {$tm - $rc/2 - 0.001}]]n
    set qe [expr {$dv ? "rise" : "fall"}]
    set m [list ".meas tran dq trig v(ck) val=$vth rise=1 td=$td targ v(q) val=$vth $qe=1 td=$td" \
               ".meas tran qend find v(q) at=[fmt [expr {$tstop - 0.01}]]n"]
    # CK from its points (cb::pwl takes whole ramps only); D starts at !dv (the init edge stores it)
    set d0 [expr {$dv ? 0 : $V}]; set d1 [expr {$dv ? $V : 0}]
    set deck [deck "ret_msff mpw $level sc=$sc w=$w D=$dv" [dict create ck [list raw "PWL([join $ckpwl { }])"] \
                  d [list $d0 [list [list $td0 $d1 $ri]]]] $c $tstop [expr {$win/300.0}] $m]
    set R [run $dir $name$dv $deck]
    set ok [expr {$dv ? [dict get $R qend] > 0.9*$V : [dict get $R qend] < 0.1*$V}]
    set dq [expr {[dict exists $R dq] ? [dict get $R dq]*1e9 : ""}]
    return [list $ok $dq]
}
# passes only when both data values pass; the margin is the worse (larger) of the two
proc cb::mpw_test {dir level sc c lims w} {
    set pass 1; set gs {}
    foreach dv {1 0} lim $lims {
        lassign [mpw_sim $dir try $level $sc $w $c $dv] ok dq
        lassign [judge $ok $dq $lim] p gi
        if {!$p} { set pass 0 }
        lappend gs $gi
    }
    return [list $pass [expr {"" in $gs ? "" : [tcl::mathfunc::max {*}$gs]}]]
}
# returns dict value ref n lo bound ramp: bound 1 = even the narrowest pulse tried (wmin) passes,
# so value is an upper bound; ramp = the 0-100 % ramp time at sc (a full-swing pulse is >= ramp).
# hint: as cb::cons's (none for an entry that was an upper bound: wmin passed)
proc cb::mpw {dir level sc c degrade res {pred ""} {bracket 0.01} {wmin 0.001} {hint ""}} {
    set rc [ramp $sc]
    set big [expr {$rc + 3.0}]
    set lims {}; set refs {}; set g0 ""
    foreach dv {1 0} {
        lassign [mpw_sim $dir ref $level $sc $big $c $dv] ok r0
        if {!$ok || $r0 eq ""} { error "mpw $level D=$dv: reference fails ($dir)" }
        lappend refs $r0; lappend lims [expr {(1.0+$degrade)*$r0}]
        set gi [expr {$r0 - (1.0+$degrade)*$r0}]
        set g0 [expr {$g0 eq "" ? $gi : max($g0, $gi)}]
    }
    set ref [lindex $refs 0]
    set usehint [expr {$hint ne "" && $hint + [hint_q $hint] - 0.999*$res > $wmin}]
    if {$usehint} {
        set hi [expr {$hint + [hint_q $hint]}]; set lo [expr {$hi - 0.999*$res}]
    } elseif {$pred eq ""} { set lo $wmin; set hi $big } else {
        set lo [expr {$pred - $bracket}]; set hi [expr {$pred + $bracket}]
    }
    set r [search [list cb::mpw_test $dir $level $sc $c $lims] $lo $hi $wmin $big $res [list $big 1 $g0]]
    if {$usehint && ![dict get $r bound] && [dict get $r value] == $hi && [dict get $r lo] == $lo} { dict set r value $hint }
    return [dict create value [dict get $r value] ref $ref ref0 [lindex $refs 1] n [expr {2*[dict get $r n] + 2}] lo [dict get $r lo] \
                bound [dict get $r bound] ramp $rc]
}
proc cb::mpw_row {dir level scs c degrade res bracket wmin {hints ""}} {
    set out {}
    for {set i 0} {$i < [llength $scs]} {incr i} {
        set pred [row_pred $scs $out $i]
        set h [expr {$hints eq "" ? "" : [lindex $hints $i]}]
        lappend out [mpw [file join $dir p$i] $level [lindex $scs $i] $c $degrade $res $pred $bracket $wmin $h]
    }
    return $out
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
