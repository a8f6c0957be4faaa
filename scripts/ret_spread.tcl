#!/usr/bin/env tclsh
# Failure spread of ret_msff's retention voltage under local mismatch (datasheet, item 1).
#   Monte Carlo over FIXED, widely separated seeds (a count, not a time limit): per seed and mismatch
#   section (tt_mm, ss_mm: the kit's AGAUSS Vth mismatch of every device, build/models/<sec>.spice),
#   DRV0 and DRV1 by method 1 (loop-cut DC, ret::dc_drv of scripts/ret_lib.tcl, unchanged sweep and
#   stability test); then, for the worst and the median sample, method 2 (transient bisection,
#   ret::tran_run, the gate's 10 s hold) on the SAME mismatch draw, compared with ret_agree_mv.
#
# How one draw is pinned: ngspice draws AGAUSS while it expands the netlist, device after device and
# instance after instance, from the seed of `.option seed=N` (toolchain.md; re-sourcing a deck with the
# same seed draws the same values). A deck with seed N and two benches holds two cells: a (expanded
# first) and b (second). Method 1 runs two decks per seed, the hold-0 bench first (f0) and the hold-1
# bench first (f1): cell a's DRV0 comes from f0, its DRV1 from f1, cell b's the other way round, so
# both states are measured on the same cell and a seed gives two samples. Method 2 decks put the
# re-checked cell in the same place (cell a: its bench alone; cell b: a dummy bench of the other state
# first). Every deck's draw is read back (delvto of each device, `print @m...[delvto]`) and must be the
# same for DRV0, DRV1 and the method-2 re-check of a sample: the draw is checked, not assumed. The
# spread runs on a copy of the netlist with its transistor lines in a canonical order (canon_netlist),
# so that a re-extraction that renumbers devices gives the same draw per device.
#
# Usage: tclsh scripts/ret_spread.tcl ?-netlist PATH? ?-out DIR? ?-n N? ?-sections {tt_mm ss_mm}?
#                                     ?-recheck {tt_mm ...}?
#   defaults: extracted netlist (or env RET_NETLIST), build/spread, sections = spec spread_n's, n per
#   section = spec spread_n (-n N: N for every section; n/2 seeds, the same first seeds in every
#   section), recheck = sections, the samples re-checked per section = spec spread_recheck
# Output: DIR/spread.tcl (Tcl dict: params, seeds, samples {seed pos drv0 drv1 worst same_draw
#         kept-to-vbot0 kept-to-vbot1} per section, statistics, re-check), DIR/spread.json,
#         DIR/netlist.spice (the canonical copy); worker results DIR/<sec>/s<seed>.res, m2_*.res
# Internal: tclsh scripts/ret_spread.tcl job m1|m2 ... PARAMS   (worker processes, 2 at a time)
set HERE [file dirname [file normalize [info script]]]
source [file join $HERE ret_lib.tcl]
set REPO $ret::REPO

# Fixed counts. Seeds: SEED0 + k*SEEDSTEP (a prime step: widely separated, toolchain.md).
# Method 1: the gate's sweep (scripts/retention.tcl): supply from VTOP down in 10 mV, then 1 mV steps
# (resolution 1 mV), on make sweep's DC netlist (ret::dc_netlist, see job_m1; method 2 on it too,
# ret::m2_netlist; before issue 22 on the R+C
# netlist); a state kept down to VBOT has no failure inside the sweep and is counted at VBOT;
# a sample not kept at VTOP is listed as not found (and fails the gate).
# Method 2: the gate's transient (hold 10 s, slow ramps 2 s, max step 1 ms), bisection in a window
# of +-M2WIN around the sample's method-1 DRV (from 0 V for a state kept to VBOT): the top must keep
# the state, then M2STEP halvings (resolution 2*M2WIN/2^M2STEP = 1 mV); the bottom is simulated too
# unless a halving point was already lost.
set P [dict create n 40 seed0 1000003 seedstep 104729 temp [spec::get ci_temp] \
           vtop 0.40 vbot 0.02 coarse 0.010 fine 0.001 nx 100 \
           hold 10.0 tq [spec::get ret_ramp_slow_s] tr [spec::get ret_ramp_fast_s] tmax 1e-3 m2win 0.016 m2step 5]
set ret::TQ [dict get $P tq]; set ret::TR [dict get $P tr]; set ret::TMAX [dict get $P tmax]

proc seeds {n} {
    global P
    set s {}
    for {set k 0} {$k < $n} {incr k} { lappend s [expr {[dict get $P seed0] + $k*[dict get $P seedstep]}] }
    return $s
}
proc readdict {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
proc writefile {fn txt} { set f [open $fn w]; puts -nonewline $f $txt; close $f }

# ---------------------------------------------------------------- decks with a seed
# Method 1 deck (same circuit as ret::dc_deck: cut variant, D opposite, CK = VPWR, shared XC), with
# `.option seed` and the bench of state FIRST placed first. key = <section>.<seed>.f<state>
proc ret::dc_deck {nlvar key temp dir tag} {
    variable OPTS
    lassign [split $key .] sec seed first
    set v [ret::variant $nlvar ${tag}_cut {cut 1 probes 1}]
    set m [models $sec [dict get $v text]]
    set d "* ret loop-cut $sec seed $seed $temp C\n.option seed=$seed\n.include \"$m\"\n[dict get $v text]\n"
    append d ".temp $temp\n$OPTS\n"
    append d "VDD vpwr 0 0.5\nVX xc 0 0\n"
    set i0 "[inst X0 ${tag}_cut [dict get $v ports] {CK vpwr D vpwr Q q0 VGND 0 VNB 0 VPB vpwr VPWR vpwr XC xc PN1 a0 PN2 b0}]\n"
    set i1 "[inst X1 ${tag}_cut [dict get $v ports] [dict create CK vpwr D 0 Q q1 VGND 0 VNB 0 VPB vpwr VPWR vpwr XC [ret::x1_node] PN1 a1 PN2 b1]]\n[ret::_x1_line]"
    append d [expr {$first eq "f0" ? "$i0$i1" : "$i1$i0"}]
    # issue 23: Q on its stored state's side at the first point of each x sweep (ret::sweep_deck)
    append d ".nodeset v(q0)=0 v(q1)=[spec::get sweep_vtop]\n"
    append d ".end\n"
    set fn [file join $dir dc_${key}.cir]
    set f [open $fn w]; puts -nonewline $f $d; close $f
    return $fn
}
# Method 2 deck: ret::tran_deck's deck (one bench) with `.option seed` and the draw printed
rename ret::tran_deck ret::_tran_deck_kit
proc ret::tran_deck {nl corner temp dir name vs th} {
    set fn [ret::_tran_deck_kit $nl $corner $temp $dir $name $vs $th]
    set f [open $fn]; set d [read $f]; close $f
    set i [string first \n $d]
    set d "[string range $d 0 $i].option seed=$::SEED\n[string range $d [expr {$i+1}] end]"
    set pr {}
    foreach s [dict keys $vs] { lappend pr [fp_print $nl X$s] }
    regsub {\nquit\n} $d "\n[join $pr \n]\nquit\n" d
    set f [open $fn w]; puts -nonewline $f $d; close $f
    return $fn
}
# `print` line for delvto of every device of instance INST; fp_parse reads it back (ordered list)
proc fp_print {nl inst} {
    set ps {}
    foreach f [ret::_fets [dict get $nl body]] {
        lappend ps "@m.[string tolower $inst].[string tolower [dict get $f name]].m[dict get $f model]\[delvto\]"
    }
    return "print [join $ps]"
}
proc fp_parse {log inst} {
    set out {}
    foreach {m dev v} [regexp -all -line -inline "^@m\\.[string tolower $inst]\\.(x\\d+)\\.m\\S+ = (\\S+)\\s*\$" $log] {
        lappend out $dev $v
    }
    return $out
}

# ---------------------------------------------------------------- workers
# m1: one seed = two cells. Deck f0 holds the hold-0 bench first (cell a), then the hold-1 bench
# (cell b); deck f1 the hold-1 bench first (cell a), then the hold-0 bench (cell b). Both decks in ONE
# ngspice session (ret::dc_drv), then the draw of each bench read back by `op` on the same deck file.
# Cell a: DRV0 from f0/X0, DRV1 from f1/X1; cell b: DRV0 from f1/X0, DRV1 from f0/X1.
proc job_m1 {nlpath sec seed dir outfile} {
    global P
    # the DC netlist of make sweep's method 1 (ret::dc_netlist: resistors merged, nrd = nrs = 0; at
    # DC both only drop R x I; gate 08_sweep holds it to the R+C netlist within 1 mV at tt 27 C): on
    # the R+C netlist one ss_mm seed took > 5 min of gmin and source stepping (tt_mm 24 s). Device
    # lines and their order are unchanged, so the draw is the same (read back and compared with
    # method 2's, which runs on the same DC netlist: ret::m2_netlist)
    set nl [ret::dc_netlist [ret::load_netlist $nlpath]]
    file mkdir $dir
    set t0 [clock milliseconds]
    set keys [list $sec.$seed.f0 $sec.$seed.f1]
    set r [ret::dc_drv $nl $keys [dict get $P temp] $dir m1 {*}[dict values [dict filter $P key vtop vbot coarse fine nx]]]
    set ndev [llength [ret::_fets [dict get $nl body]]]
    foreach k $keys {
        set ctl [file join $dir fp_$k.sp]
        writefile $ctl "* draw of $k\n.control\nset noaskquit\nsource dc_$k.cir\nop\n[fp_print $nl X0]\n[fp_print $nl X1]\nquit\n.endc\n.end\n"
        set log [ret::ngspice $dir $ctl]
        foreach s {0 1} {
            set fp($k,$s) [fp_parse $log X$s]
            if {[llength $fp($k,$s)] != 2*$ndev} { error "m1: draw of $k X$s not read back ($dir/fp_$k.log)" }
        }
    }
    lassign $keys k0 k1
    set res [dict create section $sec seed $seed]
    foreach pos {a b} src [list [list $k0 $k1] [list $k1 $k0]] {
        lassign $src ks0 ks1
        dict set res $pos drv0 [dict get $r $ks0 drv0]
        dict set res $pos fail0 [dict get $r $ks0 fail0]
        dict set res $pos drv1 [dict get $r $ks1 drv1]
        dict set res $pos fail1 [dict get $r $ks1 fail1]
        dict set res $pos fp0 $fp($ks0,0)
        dict set res $pos fp1 $fp($ks1,1)
        dict set res $pos same_draw [expr {$fp($ks0,0) eq $fp($ks1,1)}]
    }
    # the two cells of a seed must be different draws
    dict set res ab_differ [expr {[dict get $res a fp0] ne [dict get $res b fp0]}]
    dict set res secs [expr {([clock milliseconds]-$t0)/1000.0}]
    writefile $outfile $res
}
# m2: one state of one sample: transient bisection in [lo, hi] (both ends simulated first)
# pos a: the state's bench alone; pos b: the other state's bench first (a dummy at the same supply), then this one
proc job_m2 {nlpath sec seed pos s lo hi dir outfile} {
    global P
    set ::SEED $seed
    set nl [ret::load_netlist $nlpath]
    ret::spiceinit $dir
    set dir [file normalize $dir]
    set t0 [clock milliseconds]
    set th [dict get $P hold]
    set steps {}
    set fp {}
    set run {{v tag} {
        upvar nl nl sec sec dir dir th th s s fp fp steps steps
        upvar pos pos
        set vs [expr {$pos eq "a" ? [dict create $s $v] : [dict create [expr {1-$s}] $v $s $v]}]
        set r [ret::tran_run $nl $sec [dict get $::P temp] $dir m2_${s}_$tag $vs $th]
        set f [open [file join $dir m2_${s}_$tag.log]]; set log [read $f]; close $f
        set fpx [fp_parse $log X$s]
        if {$fp eq ""} { set fp $fpx } elseif {$fp ne $fpx} { error "m2: draw changed between runs ($dir/m2_${s}_$tag.log)" }
        set k [dict get $r $s kept]
        lappend steps [list [format %.5f $v] $k]
        return $k
    }}
    # issue 22 (make gmin_check): the same re-check's bracket at ret_gmin (env RET_HINT_FROM): on
    # this bisection's grid, its two ends simulated (drv must keep, fail must lose) give the answer
    # the bisection would (the verdict is monotonic in the supply, as the bisection assumes);
    # otherwise the whole bisection below runs
    set hint [spread_hint $sec $seed $pos $s $lo $hi [dict get $P m2step]]
    if {$hint ne ""} {
        lassign $hint hd hf
        if {[apply $run $hd hint_keep] && ![apply $run $hf hint_lose]} {
            set res [dict create section $sec seed $seed pos $pos state $s lo $lo hi $hi bracket 1 drv $hd fail $hf steps $steps fp $fp \
                         hold_s $th secs [expr {([clock milliseconds]-$t0)/1000.0}] hinted 1]
            writefile $outfile $res
            return
        }
        set steps {}
    }
    # the top must keep the state; the bottom must lose it: simulated unless a bisection point below
    # the answer was already lost (then the bottom, lower still, is lost with it)
    set khi [apply $run $hi hi]
    set H [expr {$khi ? $hi : ""}]; set L $lo
    set lostseen 0
    if {$khi} {
        for {set k 0} {$k < [dict get $P m2step]} {incr k} {
            set v [expr {($L+$H)/2.0}]
            if {[apply $run $v $k]} { set H $v } else { set L $v; set lostseen 1 }
        }
    }
    set klo [expr {$khi && !$lostseen ? [apply $run $lo lo] : 0}]
    if {$klo} { set H $lo; set L "" }
    set bracket [expr {$khi && !$klo}]
    set res [dict create section $sec seed $seed pos $pos state $s lo $lo hi $hi bracket $bracket drv $H fail $L steps $steps fp $fp \
                 hold_s $th secs [expr {([clock milliseconds]-$t0)/1000.0}]]
    writefile $outfile $res
}


# {drv fail} of the same re-check (section, seed, position, state) in the results named by env
# RET_HINT_FROM, when it lies on this bisection's grid (lo, hi, nstep); "" otherwise. fail: the
# highest lost supply below drv among its steps (the bottom lo when it was simulated lost).
proc spread_hint {sec seed pos s lo hi nstep} {
    if {![info exists ::env(RET_HINT_FROM)] || ![file exists $::env(RET_HINT_FROM)]} { return "" }
    set d [readdict $::env(RET_HINT_FROM)]
    if {![dict exists $d $sec recheck]} { return "" }
    foreach e [dict get $d $sec recheck] {
        if {[dict get $e seed] != $seed || [dict get $e pos] ne $pos || [dict get $e state] != $s} continue
        set drv [dict get $e m2]
        if {![string is double -strict $drv] || ![dict get $e bracket]} { return "" }
        set f ""
        foreach st [dict get $e steps] { lassign $st v k; if {!$k && $v < $drv && ($f eq "" || $v > $f)} { set f $v } }
        if {$f eq ""} { return "" }
        set step [expr {($hi - $lo)/2.0**$nstep}]
        set k [expr {($drv - $lo)/$step}]
        if {abs($drv - $f - $step) > 1e-6 || abs($k - round($k)) > 1e-3} { return "" }
        return [list $drv $f]
    }
    return ""
}

# Canonical device order. ngspice draws the devices' mismatch in the order of the netlist lines, and
# Magic may renumber or reorder a re-extraction (toolchain.md): the spread runs on a copy whose
# transistor lines are sorted by model, W, L and the base names of their nets (Magic names a net by
# its position, a node a_1426_47.t3 belongs to net a_1426_47), so that a re-extraction of the same
# layout gives the same draw per physical device. R and C lines follow unchanged (they draw nothing).
proc canon_netlist {src dst} {
    set nl [ret::load_netlist $src]
    set fets {}; set rest {}
    foreach l [dict get $nl body] {
        if {[regexp -nocase {^x} $l] && [regexp {sky130_fd_pr__[np]fet} $l]} { lappend fets $l } else { lappend rest $l }
    }
    set keyed {}
    foreach f [ret::_fets $fets] {
        set base {}
        foreach t {d g s b} { lappend base [regsub {\.t\d+$} [dict get $f $t] {}] }
        lassign $base d g s b
        set key [list [dict get $f model] [dict get $f par w] [dict get $f par l] $g [lsort [list $d $s]] $b]
        lappend keyed [list $key [lindex $fets [dict get $f idx]]]
    }
    set keys [lmap k $keyed {lindex $k 0}]
    if {[llength [lsort -unique $keys]] != [llength $keys]} { error "canon: two devices with the same key in $src" }
    set body [lmap k [lsort -index 0 $keyed] {lindex $k 1}]
    writefile $dst ".subckt ret_msff [join [dict get $nl ports]]\n[join $body \n]\n[join $rest \n]\n.ends ret_msff\n"
}

proc stats {xs} {
    set n [llength $xs]
    if {!$n} { return {n 0} }
    set m [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
    set v 0.0; foreach x $xs { set v [expr {$v + ($x-$m)**2}] }
    set sd [expr {$n > 1 ? sqrt($v/($n-1)) : 0.0}]
    return [dict create n $n mean $m sigma $sd min [tcl::mathfunc::min {*}$xs] max [tcl::mathfunc::max {*}$xs]]
}

# ---------------------------------------------------------------- main
if {[lindex $argv 0] eq "job"} {
    set a [lrange $argv 1 end]
    set P [dict merge $P [lindex $a end]]
    set a [lrange $a 0 end-1]
    switch -- [lindex $a 0] { m1 { job_m1 {*}[lrange $a 1 end] } m2 { job_m2 {*}[lrange $a 1 end] } }
    exit 0
}
set netlist [file join $REPO build cells ret_msff ret_msff.pex.spice]
if {[info exists ::env(RET_NETLIST)] && $::env(RET_NETLIST) ne ""} { set netlist [file normalize $::env(RET_NETLIST)] }
set out [file join $REPO build spread]
set sections [dict keys [spec::get spread_n]]
set recheck ""
set nall ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -netlist  { set netlist [file normalize [lindex $argv [incr i]]] }
        -out      { set out [file normalize [lindex $argv [incr i]]] }
        -n        { set nall [lindex $argv [incr i]] }
        -sections { set sections [lindex $argv [incr i]] }
        -recheck  { set recheck [lindex $argv [incr i]] }
        default   { puts stderr "ret_spread: unknown option [lindex $argv $i]"; exit 2 }
    }
}
if {$recheck eq ""} { set recheck $sections }
# samples per section: spec spread_n, or -n for all; the picks
# re-checked by method 2 per section: spec spread_recheck (worst, median)
set NS [dict create]; set PICKS [dict create]
foreach sec $sections {
    set nn [expr {$nall ne "" ? $nall : ([dict exists [spec::get spread_n] $sec] ? [dict get [spec::get spread_n] $sec] : "")}]
    if {![string is integer -strict $nn] || $nn < 2} { puts stderr "ret_spread: no sample count for $sec (spec spread_n or -n)"; exit 2 }
    dict set NS $sec $nn
    dict set PICKS $sec [expr {[dict exists [spec::get spread_recheck] $sec] ? [dict get [spec::get spread_recheck] $sec] : {worst median}}]
    foreach w [dict get $PICKS $sec] { if {$w ni {worst median}} { puts stderr "ret_spread: re-check pick '$w' of $sec is not worst or median"; exit 2 } }
}
dict set P n [tcl::mathfunc::max {*}[dict values $NS]]
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
if {![file exists $netlist]} { puts stderr "ret_spread: netlist $netlist not found (make ext)"; exit 1 }
foreach sec $sections { if {![string match *_mm $sec]} { puts stderr "ret_spread: $sec is not a mismatch section"; exit 2 } ; ret::models $sec }
file mkdir $out
ret::spiceinit $out
set nl [ret::load_netlist $netlist]
ret::identify $nl
set cks [lindex [exec cksum $netlist] 0]
set netlist_src $netlist
set netlist [file join $out netlist.spice]
canon_netlist $netlist_src $netlist
ret::identify [ret::load_netlist $netlist]
# two cells per seed (a, b): n samples -> ceil(n/2) seeds; a section with fewer samples takes the
# first seeds of the same list (fixed seeds; the draw itself is read back per sample, not assumed)
set seeds [seeds [expr {([dict get $P n]+1)/2}]]
set t0 [clock milliseconds]
set jobs {}
foreach sec $sections {
    file mkdir [file join $out $sec]
    foreach sd [lrange $seeds 0 [expr {([dict get $NS $sec]+1)/2 - 1}]] {
        set fn [file join $out $sec s$sd.res]
        file delete $fn
        lappend jobs [list m1 $netlist $sec $sd [file join $out $sec s$sd] $fn $P]
    }
}
set failed [ret::run_jobs [info script] $jobs]
if {[llength $failed]} { puts stderr "ret_spread: job failed:\n[join $failed \n]"; exit 1 }
set secs_m1 [expr {([clock milliseconds]-$t0)/1000.0}]
set res [dict create gmin [ret::gmin] netlist [string map [list $REPO/ {}] $netlist_src] netlist_cksum $cks params $P seeds $seeds sections $sections  temp [dict get $P temp] secs_m1 $secs_m1]
set jobs2 {}
foreach sec $sections {
    # samples: {seed pos drv0 drv1 worst same_draw}; first n of (seed a, seed b, next seed a, ...)
    set samples {}; set bad {}; set draws {}; set sames 1; set abd 1; set secs {}
    set sseeds [lrange $seeds 0 [expr {([dict get $NS $sec]+1)/2 - 1}]]
    dict set res $sec n [dict get $NS $sec]
    dict set res $sec seeds $sseeds
    dict set res $sec picks [dict get $PICKS $sec]
    foreach sd $sseeds {
        set r [readdict [file join $out $sec s$sd.res]]
        set abd [expr {$abd && [dict get $r ab_differ]}]
        lappend secs [dict get $r secs]
        foreach pos {a b} {
            if {[llength $samples] + [llength $bad] >= [dict get $NS $sec]} break
            set a [dict get $r $pos drv0]; set b [dict get $r $pos drv1]
            set sames [expr {$sames && [dict get $r $pos same_draw]}]
            if {$a eq "" || $b eq ""} { lappend bad $sd$pos; continue }
            lappend samples [list $sd $pos $a $b [expr {max($a,$b)}] [dict get $r $pos same_draw] \
                                 [expr {[dict get $r $pos fail0] eq ""}] [expr {[dict get $r $pos fail1] eq ""}]]
            dict set draws $sd$pos [dict get $r $pos fp0]
        }
    }
    dict set res $sec samples $samples
    dict set res $sec not_found $bad
    foreach q {drv0 drv1 worst} k {2 3 4} { dict set res $sec stats $q [stats [lmap x $samples {lindex $x $k}]] }
    dict set res $sec same_draw_all $sames
    dict set res $sec ab_differ_all $abd
    dict set res $sec distinct_draws [llength [lsort -unique [dict values $draws]]]
    dict set res $sec distinct_drv [llength [lsort -unique [lmap x $samples {lrange $x 2 3}]]]
    dict set res $sec secs_per_seed [stats $secs]
    # states kept down to vbot (no failure found in the sweep): counted at vbot in the statistics
    dict set res $sec censored0 [llength [lsearch -all -index 6 $samples 1]]
    dict set res $sec censored1 [llength [lsearch -all -index 7 $samples 1]]
    # samples whose worst DRV is at or above the datasheet retention supply
    dict set res $sec above_vret [llength [lmap x $samples {expr {[lindex $x 4] >= [spec::get vret] - 1e-9 ? 1 : [continue]}}]]
    # re-check samples: the worst (highest worst-of-two DRV) and the median one
    if {$sec in $recheck && [llength $samples]} {
        set byw [lsort -real -index 4 $samples]
        set pick {}
        foreach w [dict get $PICKS $sec] {
            lappend pick [lrange [lindex $byw [expr {$w eq "worst" ? "end" : ([llength $byw]-1)/2}]] 0 1] $w
        }
        dict set res $sec recheck_pick $pick
        foreach {sp why} $pick {
            lassign $sp sd pos
            set r [readdict [file join $out $sec s$sd.res]]
            foreach s {0 1} {
                set c [dict get $r $pos drv$s]
                set lo [expr {$c - [dict get $P m2win]}]; set hi [expr {$c + [dict get $P m2win]}]
                # kept down to the sweep's bottom (vbot, no failure found): method 2 from 0 V up
                if {[dict get $r $pos fail$s] eq ""} { set lo 0.0 }
                set fn [file join $out $sec m2_s$sd${pos}_$s.res]
                file delete $fn
                lappend jobs2 [list m2 $netlist $sec $sd $pos $s $lo $hi [file join $out $sec m2_s$sd$pos] $fn $P]
            }
        }
    }
}
set t1 [clock milliseconds]
set failed [ret::run_jobs [info script] $jobs2]
if {[llength $failed]} { puts stderr "ret_spread: method-2 job failed:\n[join $failed \n]"; exit 1 }
dict set res secs_m2 [expr {([clock milliseconds]-$t1)/1000.0}]
foreach sec $recheck {
    if {![dict exists $res $sec recheck_pick]} continue
    set rc {}
    foreach {sp why} [dict get $res $sec recheck_pick] {
        lassign $sp sd pos
        set r1 [readdict [file join $out $sec s$sd.res]]
        foreach s {0 1} {
            set r2 [readdict [file join $out $sec m2_s$sd${pos}_$s.res]]
            set m1 [dict get $r1 $pos drv$s]; set m2 [dict get $r2 drv]
            # a state kept to the bottom of method 1's sweep (vbot) agrees when method 2 keeps it at vbot too
            set cens [expr {[dict get $r1 $pos fail$s] eq ""}]
            if {$cens} {
                set diff [expr {$m2 eq "" ? "" : max(0.0, $m2 - [dict get $P vbot])*1000.0}]
            } else {
                set diff [expr {[dict get $r2 bracket] ? abs($m2-$m1)*1000.0 : ""}]
            }
            lappend rc [dict create seed $sd pos $pos why $why state $s m1 $m1 m2 $m2 bracket [dict get $r2 bracket] censored $cens diff_mv $diff  same_draw [expr {[dict get $r2 fp] eq [dict get $r1 $pos fp$s]}] steps [dict get $r2 steps] secs [dict get $r2 secs]]
        }
    }
    dict set res $sec recheck $rc
}
dict set res secs_total [expr {([clock milliseconds]-$t0)/1000.0}]
writefile [file join $out spread.tcl] "$res\n"
# JSON (flat figures)
set js {}
foreach sec $sections {
    foreach q {drv0 drv1 worst} {
        foreach k {n mean sigma min max} { lappend js "\"${sec}_${q}_$k\": [dict get $res $sec stats $q $k]" }
    }
}
writefile [file join $out spread.json] "{\"netlist\": \"[dict get $res netlist]\", \"seeds\": \[[join $seeds {, }]\],\n [join $js ",\n "]\n}\n"
puts "ret_spread: $out/spread.tcl ([format %.0f [dict get $res secs_total]] s; method 1 [format %.0f $secs_m1] s, method 2 [format %.0f [dict get $res secs_m2]] s)"
foreach sec $sections {
    foreach q {drv0 drv1 worst} {
        set st [dict get $res $sec stats $q]
        puts [format "  %-6s %-5s n %d  mean %.1f  sigma %.1f  min %.1f  max %.1f mV" $sec $q [dict get $st n] \
                  [expr {[dict get $st mean]*1000}] [expr {[dict get $st sigma]*1000}] [expr {[dict get $st min]*1000}] [expr {[dict get $st max]*1000}]]
    }
    if {[dict exists $res $sec recheck]} {
        foreach r [dict get $res $sec recheck] {
            puts [format "  %-6s re-check seed %s%s (%s) DRV%d  m1 %.1f  m2 %s  diff %s mV  same draw %d" $sec [dict get $r seed] [dict get $r pos] [dict get $r why] [dict get $r state] \
                      [expr {[dict get $r m1]*1000}] [expr {[dict get $r m2] eq "" ? "outside" : [format %.1f [expr {[dict get $r m2]*1000}]]}] \
                      [expr {[dict get $r diff_mv] eq "" ? "n/a" : [format %.1f [dict get $r diff_mv]]}] [dict get $r same_draw]]
        }
    }
}
