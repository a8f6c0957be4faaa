# The functional vector set of ret_msff, and the two benches made from it: an ngspice deck
# (transistor level, any netlist) and an Icarus testbench (the Verilog model). Both are made from
# the one list in tests/cases/ret_msff_vectors.tcl, so they play the same sequence; tests/04_function.tcl compares them with the
# procs fv::icarus / fv::spice_jobs / fv::gather / fv::judge at the end of this file (tests/12_damage_function.tcl
# judges its damaged copies with the same procs).
#
# Timing (ns): rising CK edge k (k = 0..N-1) at t = T0 + k*PER (50 % crossing), falling edge at
# + PER/2. CK and D ramps 0-100 % in RAMP. Each cycle lists D events as {fraction value}: the
# time is (rising edge of that cycle) + fraction*PER. Fractions in [0.15,0.35] fall while CK is
# high (the master holds, D must not reach Q), in [0.65,0.85] while CK is low (the master follows
# D, the slave holds Q). The value at the next rising edge is the last one set.
# Samples: before each falling edge (t_rise + 0.45*PER: Q held while CK high) and before the
# next rising edge (t_rise + 0.95*PER: Q held while CK low). Expected: Q = D at the last rising edge.
#
# Usage as a script: tclsh scripts/func_vectors.tcl  -> prints the vector table (kit check first).
if {![info exists ::REPO]} { set ::REPO [file dirname [file dirname [file normalize [info script]]]] }
source [file join $::REPO spec.tcl]
source [file join $::REPO scripts models_lib.tcl]
if {[catch {spec::check_kit} err]} { puts stderr $err; puts $err; exit 2 }

# the vector list itself is a test input the project writes: tests/cases/ret_msff_vectors.tcl
namespace eval fv {}
source [file join $::REPO tests cases ret_msff_vectors.tcl]

proc fv::ncyc {} { variable CYC; llength $CYC }
proc fv::edge {k} { variable T0; variable PER; expr {$T0 + $k*$PER} }
proc fv::tstop {} { variable PER; expr {[fv::edge [fv::ncyc]] - 0.5*$PER + 0.5*$PER} }

# D value at each rising edge k, and the timed D event list {t value}
proc fv::d_events {} {
    variable CYC; variable PER; variable D0
    set ev {}
    set k 0
    foreach c $CYC {
        foreach e $c {
            lassign $e fr v
            if {!(($fr >= 0.15 && $fr <= 0.35) || ($fr >= 0.65 && $fr <= 0.85))} { error "event $e too close to an edge" }
            lappend ev [list [expr {[fv::edge $k] + $fr*$PER}] $v]
        }
        incr k
    }
    return $ev
}
proc fv::d_at_edges {} {
    variable CYC; variable D0
    set d $D0
    set out {}
    foreach c $CYC {
        lappend out $d           ;# captured at this cycle's rising edge
        foreach e $c { set d [lindex $e 1] }
    }
    return $out
}
# samples: list of {name t expected_Q what}
proc fv::samples {} {
    variable PER
    set s {}
    set k 0
    foreach d [fv::d_at_edges] {
        lappend s [list h$k [expr {[fv::edge $k] + 0.45*$PER}] $d "edge $k +0.45 PER (CK high)"]
        lappend s [list l$k [expr {[fv::edge $k] + 0.95*$PER}] $d "edge $k +0.95 PER (CK low, before edge [expr {$k+1}])"]
        incr k
    }
    return $s
}

proc fv::table {} {
    variable CYC
    set out [format "%-5s %-9s %-34s %-6s" cycle edge_ns "D events (ns:value)" "Q exp"]
    set k 0
    set dd [fv::d_at_edges]
    foreach c $CYC {
        set evs {}
        foreach e $c { lappend evs [format "%.2f:%s" [expr {[fv::edge $k] + [lindex $e 0]*$fv::PER}] [lindex $e 1]] }
        append out \n [format "%-5d %-9.3f %-34s %-6s" $k [fv::edge $k] [join $evs " "] [lindex $dd $k]]
        incr k
    }
    return $out
}

# PWL text (ns) for a signal: initial value v0, list of {t_mid value} (50 % crossing at t_mid)
proc fv::pwl {v0 evs vdd} {
    variable RAMP
    set p [list 0 [expr {$v0*$vdd}]]
    set cur $v0
    foreach e $evs {
        lassign $e t v
        if {$v == $cur} continue
        lappend p [format %.4fn [expr {$t - $RAMP/2}]] [expr {$cur*$vdd}]
        lappend p [format %.4fn [expr {$t + $RAMP/2}]] [expr {$v*$vdd}]
        set cur $v
    }
    return $p
}
proc fv::ck_events {} {
    variable PER
    set ev {}
    for {set k 0} {$k < [fv::ncyc]} {incr k} {
        lappend ev [list [fv::edge $k] 1] [list [expr {[fv::edge $k] + 0.5*$PER}] 0]
    }
    return $ev
}

# ngspice deck: corner section of build/models, netlist path, load (pF) on Q, the subckt (cell)
proc fv::spice_deck {corner netlist {cload 0.005} {cell ret_msff}} {
    set vdd [spec::get vdd]
    set temp [spec::get ci_temp]
    # the size bins of the netlist's devices only (scripts/models_lib.tcl: same results, less set-up)
    set m [file join $::REPO build models $corner.spice]
    if {[file exists $m] && [file exists $netlist]} { set m [mdl::for $corner [mdl::slurp $netlist]] }
    set ck [fv::pwl 0 [fv::ck_events] $vdd]
    set d [fv::pwl $fv::D0 [fv::d_events] $vdd]
    set txt "* $cell functional vectors, corner $corner, $temp C, $vdd V (scripts/func_vectors.tcl)\n"
    append txt ".include \"$m\"\n.include \"$netlist\"\n.temp $temp\n"
    # gear: with the C-keeping extraction (couplings kept as couplings) the trapezoidal rule gave
    # "Timestep too small" at a CK edge on the D/CK-swapped damage copy (12_damage_function)
    append txt ".option reltol=1e-4 trtol=1 method=gear\n"
    append txt "VPWR vpwr 0 $vdd\nVGND vgnd 0 0\n"
    append txt "VCK ck 0 PWL([join $ck { }])\n"
    append txt "VD d 0 PWL([join $d { }])\n"
    append txt "XDUT ck d q vgnd vgnd vpwr vpwr $cell\n"
    append txt "CQ q 0 [expr {$cload*1e3}]f\n"
    append txt ".tran 5p [format %.3f [fv::tstop]]n 0 10p\n"
    foreach s [fv::samples] {
        lassign $s name t
        append txt ".meas tran q_$name FIND v(q) AT=[format %.4f $t]n\n"
    }
    # CK->Q (50 %-50 %) at the first edge where Q rises and the first where it falls
    set dd [fv::d_at_edges]
    foreach {tag want} {r 1 f 0} {
        for {set k 1} {$k < [llength $dd]} {incr k} {
            if {[lindex $dd $k] == $want && [lindex $dd [expr {$k-1}]] != $want} {
                set td [format %.4fn [expr {[fv::edge $k] - 0.5}]]
                append txt ".meas tran ckq_$tag TRIG v(ck) VAL=[expr {$vdd/2}] TD=$td RISE=1 TARG v(q) VAL=[expr {$vdd/2}] TD=$td [expr {$want ? "RISE" : "FALL"}]=1\n"
                break
            }
        }
    }
    append txt ".end\n"
    return $txt
}

# Icarus testbench: same events; prints "SAMPLE name t Q" lines. mod = module name of the model,
# pwr = list of supply ports the module has (connected to 1/0).
proc fv::verilog_tb {mod pwr} {
    set ev {}
    foreach e [fv::ck_events] { lappend ev [list [lindex $e 0] ck [lindex $e 1]] }
    foreach e [fv::d_events] { lappend ev [list [lindex $e 0] d [lindex $e 1]] }
    foreach s [fv::samples] { lappend ev [list [lindex $s 1] sample [lindex $s 0]] }
    set ev [lsort -real -index 0 $ev]
    set conn ".CK(ck), .D(d), .Q(q)"
    foreach p $pwr {
        append conn ", .${p}([expr {$p in {VPWR VPB} ? "vhi" : "vlo"}])"
    }
    set t "`timescale 1ns/1ps\n// generated by scripts/func_vectors.tcl: same vectors as the ngspice deck\n"
    append t "module tb;\n  supply1 vhi;\n  supply0 vlo;\n  reg ck = 1'b0;\n  reg d = 1'b$fv::D0;\n  wire q;\n  $mod dut ($conn);\n"
    append t "  always @(q) \$display(\"QCHG %0.4f %b\", \$realtime, q);\n"
    append t "  initial begin\n"
    set now 0.0
    foreach e $ev {
        lassign $e tt what v
        set dt [expr {$tt - $now}]
        if {$dt > 0} { append t [format "    #%.4f;\n" $dt]; set now $tt }
        if {$what eq "sample"} {
            append t "    \$display(\"SAMPLE $v %0.4f %b\", \$realtime, q);\n"
        } else { append t "    $what = 1'b$v;\n" }
    }
    append t "    \$finish;\n  end\nendmodule\n"
    return $t
}

# ---- the function gate's verdict (tests/04_function.tcl; tests/12_damage_function.tcl judges
# its damaged copies and changed results with the same procs): fv::icarus and fv::spice_jobs run
# the benches, fv::gather collects their outputs, fv::judge gives the verdict, fv::report prints it.
# Need scripts/verif_util.tcl (vu::) and the gate's check/figure (tests/testlib.tcl).

# Icarus on a Verilog model, twice (as is and with -DUSE_POWER_PINS, supply ports tied 1/0).
# Module name and ports come from the preprocessed model. Returns a dict:
#   vq      sample name -> Q ("0"/"1"/"x"; "a/b" when the two variants disagree)
#   vdel    CK->Q delays seen (ns) after a rising edge (< PER/2), vdel_0 / vdel_1 per new Q value
# Raises a Tcl error when a tool fails or no module has ports CK D Q.
proc fv::icarus {model out} {
    set vq [dict create]
    set vdel {}; set vdel_0 {}; set vdel_1 {}
    foreach variant {plain USE_POWER_PINS} {
        set def [expr {$variant eq "plain" ? {} : [list -D$variant]}]
        set vdir [file join $out icarus_$variant]
        file mkdir $vdir
        lassign [run iverilog -E {*}$def -o [file join $vdir model_pp.v] $model] rc txt
        if {$rc} { puts $txt; error "iverilog -E $def $model failed" }
        set pp [vu::slurp [file join $vdir model_pp.v]]
        set mod ""
        foreach {- name ports} [regexp -all -inline {module\s+(\w+)\s*(?:#\s*\([^;]*?\))?\s*\(([^;]*?)\)\s*;} $pp] {
            set pl [regsub -all {\m(input|output|inout|wire|reg|supply0|supply1)\M|\[[^\]]*\]} $ports { }]
            set pl [regsub -all {[\s,]+} [string trim $pl] { }]
            if {"CK" in $pl && "D" in $pl && "Q" in $pl} { set mod $name; set mports $pl; break }
        }
        if {$mod eq ""} { error "no module with ports CK D Q in $model" }
        set pwr {}
        foreach p {VPWR VGND VPB VNB} { if {$p in $mports} { lappend pwr $p } }
        puts "icarus $variant: module $mod ports: $mports"
        vu::write [file join $vdir tb.v] [fv::verilog_tb $mod $pwr]
        lassign [run iverilog -gspecify {*}$def -o [file join $vdir tb.vvp] [file join $vdir tb.v] $model] rc txt
        if {$rc} { puts $txt; error "iverilog -gspecify $def failed" }
        lassign [run vvp -n [file join $vdir tb.vvp]] rc vtxt
        vu::write [file join $vdir vvp.log] $vtxt
        if {$rc} { puts $vtxt; error "vvp ($variant) failed" }
        foreach {- n q} [regexp -all -inline -line {^SAMPLE (\w+) \S+ (\S+)$} $vtxt] { dict lappend vq $n $q }
        # CK->Q delay seen in the Verilog run (specify honoured?)
        foreach {- t q} [regexp -all -inline -line {^QCHG (\S+) (\S)$} $vtxt] {
            if {$q ni {0 1}} continue
            for {set k 0} {$k < [fv::ncyc]} {incr k} {
                set dt [expr {$t - [fv::edge $k]}]
                if {$dt >= 0 && $dt < 0.5*$fv::PER} { lappend vdel [format %.4f $dt]; lappend vdel_$q [format %.4f $dt] }
            }
        }
    }
    # a sample is the Icarus value only when both variants agree
    dict for {n l} $vq { dict set vq $n [expr {[llength [lsort -unique $l]] == 1 && [llength $l] == 2 ? [lindex $l 0] : [join $l /]}] }
    return [dict create vq $vq vdel $vdel vdel_0 $vdel_0 vdel_1 $vdel_1]
}

# ngspice decks of the vector set for every CI corner: returns the job list {dir deck} for
# vu::ngspice_runs (folders OUT/<corner>/); cell: the subckt of the netlist (a canary: its own).
proc fv::spice_jobs {netlist out {cell ret_msff}} {
    set jobs {}
    foreach c [spec::get ci_corners] {
        vu::models $c
        set dir [file join $out $c]
        file mkdir $dir
        vu::write [file join $dir func.spice] [fv::spice_deck $c $netlist 0.005 $cell]
        lappend jobs [list $dir func.spice]
        # issue 24: the corner's independent CK->Q figure (its own deck in the same folder)
        vu::write [file join $dir ref.spice] [vu::ckq_ref_deck $c $netlist $cell]
        lappend jobs [list $dir ref.spice]
    }
    return $jobs
}

# The Liberty figures the gate holds the benches to (arc CK -> Q rising_edge of CELL in the Liberty
# file LIBF): dict {report {r NS f NS} bench {r NS f NS}}: cell_rise (r) / cell_fall (f) at the
# spec's report point, and at this bench's point (CK slew 0.8 RAMP 10-90 %, 5 fF on Q).
proc fv::liberty_ckq {libf cell} {
    if {[info commands ::lr::parse] eq ""} { uplevel #0 [list source [file join $::REPO scripts libread.tcl]] }
    set root [lr::parse [vu::slurp $libf]]
    set L [lindex [lr::find $root library] 0]
    set TP [lr::templates $L]
    set C [lindex [lr::find $L cell $cell] 0]
    set Qp [lindex [lr::find $C pin Q] 0]
    set arc ""
    foreach tm [lr::find $Qp timing] { if {[lr::attr $tm timing_type ""] eq "rising_edge"} { set arc $tm } }
    if {$arc eq ""} { error "$libf: no rising_edge arc on $cell/Q" }
    variable RAMP
    set out [dict create]
    foreach {k grp} {r cell_rise f cell_fall} {
        set tab [lr::table [lindex [lr::find $arc $grp] 0] $TP]
        dict set out report $k [lr::lookup $tab [dict create input_net_transition [spec::get report_slew] total_output_net_capacitance [spec::get report_load]]]
        dict set out bench $k [lr::lookup $tab [dict create input_net_transition [expr {0.8*$RAMP}] total_output_net_capacitance 0.005]]
    }
    return $out
}

# The gate's outputs in one dict, the input of fv::judge (tests/12_damage_function.tcl feeds the
# judge copies of it with one value changed):
#   spice   corner -> {rc N log PATH warnings {..} meas {q_<sample> V ckq_r S ckq_f S}}
#           (res: the list {dir deck rc log} of vu::ngspice_runs; corner = the run folder's name)
#   icarus  the dict of fv::icarus (vq vdel vdel_0 vdel_1)
#   lib     the dict of fv::liberty_ckq, or {} (no Liberty)
#   edges   rising CK edges of the vector set
proc fv::gather {res icarus {lib {}}} {
    set sp [dict create]; set ref [dict create]
    foreach r $res {
        lassign $r dir deck rc log
        set txt [expr {[file exists $log] ? [vu::slurp $log] : ""}]
        set meas [expr {[file exists $log] ? [vu::meas $log] : [dict create]}]
        set e [dict create rc $rc log $log warnings [tw::scan ngspice $txt $log] meas $meas]
        # issue 24: the process corner of the models the deck included (its parameters_fet file)
        set dk [file join $dir [file tail $deck]]
        set inc ""
        if {[file exists $dk]} { regexp -line {^\.include\s+"([^"]*)"} [vu::slurp $dk] -> inc }
        dict set e models $inc
        dict set e models_corner [vu::models_corner $inc]
        if {[file tail $deck] eq "ref.spice"} { dict set ref [file tail $dir] $e } else { dict set sp [file tail $dir] $e }
    }
    return [dict create spice $sp ref $ref icarus $icarus lib $lib edges [fv::ncyc]]
}

# THE verdict of gate 04 on a fv::gather dict (the gate and tests/12_damage_function.tcl call it).
# opts: pfx (put before the corner in names and reasons: a canary), lib 1|0 (judge the Liberty
# terms; 0 for a canary, which has no Liberty yet). Returns dict
#   ok      1 when every term holds
#   why     one reason per failed term, "<term>: corner <c>: ..." for a per-corner term:
#             corners  the ngspice corners are exactly spec ci_corners
#             ran      ngspice exit 0 at corner c          warn   no ngspice warning outside tool_benign
#             meas     every Q sample measured at c
#             samples  at c, ngspice Q (0 below func_q_lo_frac, 1 above func_q_hi_frac of vdd, else X)
#                      equals the Icarus Q and the expected Q at every sample ("ngspice wrong at
#                      N/M (names)", "icarus wrong at N/M (names)")
#             edges    the vector set has >= func_min_edges rising edges
#             icarus_delay  Icarus shows a non-zero CK->Q (specify honoured)
#             icarus_lib    Icarus cell_rise / cell_fall equal the Liberty's at the report point
#                           (lib_tol_rel or lib_tol_abs_ns)
#             ckq / ckq_band  at the Liberty's corner (spec lib_corner_ci's process), the bench
#                           CK->Q rise and fall measured and within func_ckq_tol_rel of the Liberty
#             liberty  the Liberty figures are there
#   checks  list of {cond message} for the gate's printout; figures list of {name value unit limit};
#   tables  corner -> the printed sample table
proc fv::judge {data {opts {}}} {
    set pfx [expr {[dict exists $opts pfx] ? [dict get $opts pfx] : ""}]
    set withlib [expr {[dict exists $opts lib] ? [dict get $opts lib] : 1}]
    set vdd [spec::get vdd]
    set lo [expr {[spec::get func_q_lo_frac]*$vdd}]
    set hi [expr {[spec::get func_q_hi_frac]*$vdd}]
    set samples [fv::samples]
    set ns [llength $samples]
    set vq [dict get $data icarus vq]
    set checks {}; set why {}; set figs {}; set tables [dict create]
    # one term: cond, the message of the check line, the reason when it fails
    set T {{cond msg reason} { upvar checks checks why why; lappend checks [list $cond $msg]; if {!$cond} { lappend why $reason }; return $cond }}
    set ci [spec::get ci_corners]
    set ran [lsort [dict keys [dict get $data spice]]]
    apply $T [expr {$ran eq [lsort $ci]}] "ngspice ran exactly the CI corners {$ci} ($ran)" \
        "corners: ngspice results for {$ran}, not the CI corners {$ci}"
    set libc [lindex [split [spec::get lib_corner_ci] _] 0]
    foreach c $ci {
        if {![dict exists $data spice $c]} continue
        set S [dict get $data spice $c]
        set log [dict get $S log]
        set rc [dict get $S rc]
        if {![apply $T [expr {$rc == 0}] "ngspice $pfx$c ran (exit $rc, $log)" "ran: corner $pfx$c: ngspice exit $rc ($log)"]} continue
        set w [dict get $S warnings]
        foreach x $w { puts "TOOLWARN $x" }
        if {![apply $T [expr {[llength $w] == 0}] "ngspice $pfx$c: [llength $w] warning(s) not in spec tool_benign" \
            "warn: corner $pfx$c: [llength $w] ngspice warning(s) not in spec tool_benign ([lindex $w 0])"]} continue
        set m [dict get $S meas]
        set bads {}; set badi {}; set unm {}; set nok 0
        set rows [format "  %-4s %-9s %-4s %-8s %-6s %-5s" sample t_ns exp "ngspice" icarus ok]
        foreach s $samples {
            lassign $s n t e
            set v [expr {[dict exists $m q_$n] ? [dict get $m q_$n] : "failed"}]
            if {![string is double -strict $v]} { set sq ?; lappend unm $n } elseif {$v > $hi} { set sq 1 } elseif {$v < $lo} { set sq 0 } else { set sq X }
            set iq [expr {[dict exists $vq $n] ? [dict get $vq $n] : "?"}]
            set ok [expr {$sq eq $iq && $sq eq $e}]
            incr nok $ok
            if {$sq ne $e && $sq ne "?"} { lappend bads $n }
            if {$iq ne $e} { lappend badi $n }
            append rows \n [format "  %-4s %-9.3f %-4s %-8s %-6s %-5s" $n $t $e [expr {$sq eq "?" ? "failed" : [format "%s(%.3f)" $sq $v]}] $iq [expr {$ok ? "ok" : "BAD"}]]
        }
        dict set tables $pfx$c $rows
        lappend figs [list func_${pfx}${c}_samples_equal $nok/$ns samples "$ns/$ns ngspice == icarus == expected"]
        apply $T [expr {![llength $unm]}] "$pfx$c: ngspice measured Q at all $ns samples" \
            "meas: corner $pfx$c: ngspice Q not measured at [llength $unm]/$ns samples ($unm)"
        set parts {}
        if {[llength $bads]} { lappend parts "ngspice wrong at [llength $bads]/$ns ($bads)" }
        if {[llength $badi]} { lappend parts "icarus wrong at [llength $badi]/$ns ($badi)" }
        apply $T [expr {![llength $bads] && ![llength $badi]}] \
            "$pfx$c: ngspice Q equals Icarus Q and the expected Q at all $ns samples ([expr {$ns-[llength $bads]-[llength $unm]}] spice ok, [expr {$ns-[llength $badi]}] icarus ok)" \
            "samples: corner $pfx$c: [join $parts {; }]"
        foreach k {r f} {
            if {[dict exists $m ckq_$k] && [string is double -strict [dict get $m ckq_$k]]} {
                lappend figs [list func_${pfx}${c}_ckq_$k [format %.4f [expr {[dict get $m ckq_$k]*1e9}]] ns "info (CK 50 % -> Q 50 %, 5 fF, first Q [expr {$k eq "r" ? "rise" : "fall"}])"]
            }
        }
        # issue 24: the run is of this corner: its models (the parameters_fet file of the models
        # file its deck includes) and its CK->Q within func_ckq_tol_rel of the corner's independent
        # bench (vu::ckq_ref_deck: own deck, the corner's full models file)
        set mc [expr {[dict exists $S models_corner] ? [dict get $S models_corner] : ""}]
        apply $T [expr {$mc eq $c}] "$pfx$c: the deck's models are the $c section ([expr {[dict exists $S models] ? [dict get $S models] : "?"}])" \
            "models: corner $pfx$c: the deck includes the models of '$mc' ([expr {[dict exists $S models] ? [dict get $S models] : "?"}]), not $c"
        set tolr [spec::get func_ref_tol_rel]
        if {![apply $T [dict exists $data ref $c] "$pfx$c: the independent CK->Q bench ran" "ckq_ref: corner $pfx$c: the independent CK->Q bench is missing"]} continue
        set RF [dict get $data ref $c]
        if {![apply $T [expr {[dict get $RF rc] == 0 && ![llength [dict get $RF warnings]] && [dict get $RF models_corner] eq $c}] "$pfx$c: the independent bench ran clean on the $c models" \
            "ckq_ref: corner $pfx$c: the independent bench: exit [dict get $RF rc], [llength [dict get $RF warnings]] warning(s), models of '[dict get $RF models_corner]'"]} continue
        foreach {k grp} {r cell_rise f cell_fall} {
            set rv [expr {[dict exists $RF meas ckq_$k] ? [dict get $RF meas ckq_$k] : "failed"}]
            set fvv [expr {[dict exists $m ckq_$k] ? [dict get $m ckq_$k] : "failed"}]
            if {![apply $T [expr {[string is double -strict $rv] && [string is double -strict $fvv]}] "$pfx$c: CK->Q $grp measured by both benches" \
                "ckq_ref: corner $pfx$c: $grp: the function bench '$fvv', the independent bench '$rv'"]} continue
            set d [expr {($fvv - $rv)/$rv}]
            lappend figs [list func_${pfx}${c}_ckq_${k}_vs_ref [format %.4f [expr {$fvv*1e9}]] ns [format "independent bench %.4f +- %g %% (corner %s)" [expr {$rv*1e9}] [expr {100*$tolr}] $c]]
            apply $T [expr {abs($d) <= $tolr}] [format "%s%s: CK->Q %s %.4f ns within %g %% of the independent bench's %.4f ns (%+.2f %%)" $pfx $c $grp [expr {$fvv*1e9}] [expr {100*$tolr}] [expr {$rv*1e9}] [expr {100*$d}]] \
                [format "ckq_ref: corner %s%s: %s: the function bench %.4f ns vs the independent bench %.4f ns: %+.2f %%, outside %g %%" $pfx $c $grp [expr {$fvv*1e9}] [expr {$rv*1e9}] [expr {100*$d}] [expr {100*$tolr}]]
        }
    }
    set ne [dict get $data edges]
    set me [spec::get func_min_edges]
    lappend figs [list func_${pfx}rising_edges $ne edges ">= $me"]
    apply $T [expr {$ne >= $me}] "at least $me rising edges ($ne)" "edges: the vectors have $ne rising edges < $me"
    if {!$withlib} { return [dict create ok [expr {![llength $why]}] why $why checks $checks figures $figs tables $tables] }
    # ---- the model's delay and the Liberty (ret_msff; a canary has no Liberty yet)
    set vd [lsort -real -unique [dict get $data icarus vdel]]
    lappend figs [list func_icarus_ckq [expr {[llength $vd] ? [join $vd ,] : "none"}] ns "> 0 (specify honoured)"]
    apply $T [expr {[llength $vd] && [lindex $vd 0] > 0}] "Icarus shows a non-zero CK->Q delay ($vd ns)" \
        "icarus_delay: no non-zero CK->Q delay in the Icarus run ({$vd} ns): specify not honoured"
    set lib [dict get $data lib]
    if {![apply $T [expr {[dict exists $lib report r] && [dict exists $lib bench r]}] "the Liberty's CK->Q figures are there" \
        "liberty: no CK->Q figures from the committed Liberty"]} {
        return [dict create ok 0 why $why checks $checks figures $figs tables $tables]
    }
    # the model's specify delays come from the Liberty (report point): Icarus CK->Q rise / fall
    # equal the Liberty's cell_rise / cell_fall there within lib_tol (1 % or 0.5 ps)
    foreach {k dir grp} {r 1 cell_rise f 0 cell_fall} {
        set lv [dict get $lib report $k]
        set vv [lsort -real -unique [dict get $data icarus vdel_$dir]]
        set lim [expr {max([spec::get lib_tol_rel]*$lv, [spec::get lib_tol_abs_ns])}]
        lappend figs [list func_icarus_$grp [join $vv ,] ns [format "Liberty %.5f +- %.4f (report point)" $lv $lim]]
        apply $T [expr {[llength $vv] == 1 && abs([lindex $vv 0] - $lv) <= $lim}] "Icarus $grp ($vv ns) equals the Liberty $lv ns at the report point" \
            [format "icarus_lib: %s: Icarus {%s} ns vs the Liberty %.5f ns +- %.4f (report point)" $grp $vv $lv $lim]
    }
    # the transistor-level CK->Q of this bench at the Liberty's corner against the Liberty table:
    # func_ckq_tol_rel (an independent bench and history)
    set tol [spec::get func_ckq_tol_rel]
    foreach {k grp} {r cell_rise f cell_fall} {
        set lv [dict get $lib bench $k]
        if {![dict exists $data spice $libc]} continue
        set S [dict get $data spice $libc]
        if {[dict get $S rc] != 0 || [llength [dict get $S warnings]]} continue  ;# that corner's reason is given above
        set m [dict get $S meas]
        if {![apply $T [expr {[dict exists $m ckq_$k] && [string is double -strict [dict get $m ckq_$k]]}] "$libc ngspice CK->Q $grp measured" \
            "ckq: corner $libc: $grp not measured"]} continue
        set sv [expr {[dict get $m ckq_$k]*1e9}]
        set d [expr {($sv-$lv)/$lv}]
        lappend figs [list func_${libc}_ckq_${k}_vs_liberty [format %.4f $sv] ns [format "Liberty %.4f +- %g %% (CK slew 0.1 ns, 5 fF)" $lv [expr {100*$tol}]]]
        apply $T [expr {abs($sv-$lv) <= $tol*$lv}] [format "%s ngspice CK->Q %s %.4f ns within %g %% of the Liberty %.4f ns (%+.2f %%)" $libc $grp $sv [expr {100*$tol}] $lv [expr {100*$d}]] \
            [format "ckq_band: corner %s: %s: ngspice %.4f ns vs the Liberty %.4f ns: %+.2f %%, outside %g %%" $libc $grp $sv $lv [expr {100*$d}] [expr {100*$tol}]]
    }
    return [dict create ok [expr {![llength $why]}] why $why checks $checks figures $figs tables $tables]
}

# Print a fv::judge verdict through the gate's figure/check (tests/testlib.tcl).
proc fv::report {j} {
    dict for {c rows} [dict get $j tables] { puts "corner $c: Q samples (V in brackets)\n$rows" }
    foreach f [dict get $j figures] { figure {*}$f }
    foreach c [dict get $j checks] { check {*}$c }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts [fv::table]
    puts "samples: [llength [fv::samples]], rising edges: [fv::ncyc]"
}
