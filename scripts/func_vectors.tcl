# The functional vector set of ret_msff, and the two benches made from it: an ngspice deck
# (transistor level, any netlist) and an Icarus testbench (the Verilog model). Both are made from
# the one list in tests/cases/ret_msff_vectors.tcl, so they play the same sequence; tests/04_function.tcl compares them with the
# procs fv::icarus / fv::spice_jobs / fv::compare at the end of this file (tests/12_damage_function.tcl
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
    set m [file join $::REPO build models $corner.spice]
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

# ---- the function gate's comparison (tests/04_function.tcl; tests/12_damage_function.tcl judges
# its damaged copies with the same procs). Need scripts/verif_util.tcl (vu::) and the gate's
# check/figure (tests/testlib.tcl).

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
    }
    return $jobs
}

# The comparison: for each ngspice result {dir deck rc log}, Q (0 below 20 %, 1 above 80 % of vdd,
# else X) must equal the Icarus sample (vq) and the expected value at every sample. Reports
# through figure/check; returns a dict corner -> {r ckq_ns f ckq_ns} (the CK->Q of the bench).
# pfx: put before the corner in figure names and checks (another cell than ret_msff, e.g. "canary0_c2_")
proc fv::compare {res vq {pfx ""}} {
    set vdd [spec::get vdd]
    set spq [dict create]
    set samples [fv::samples]
    foreach r $res {
        lassign $r dir deck rc log
        set c $pfx[file tail $dir]
        if {![check [expr {$rc == 0}] "ngspice $c ran (exit $rc, $log)"]} continue
        # issue 6: a warning of ngspice not in spec tool_benign fails the bench, naming log and line
        set w [tw::scan ngspice [vu::slurp $log] $log]
        foreach x $w { puts "TOOLWARN $x" }
        if {![check [expr {[llength $w] == 0}] "ngspice $c: [llength $w] warning(s) not in spec tool_benign"]} continue
        set m [vu::meas $log]
        set nok 0; set nspice 0; set nver 0
        set rows [format "  %-4s %-9s %-4s %-8s %-6s %-5s" sample t_ns exp "ngspice" icarus ok]
        foreach s $samples {
            lassign $s n t e
            set v [expr {[dict exists $m q_$n] ? [dict get $m q_$n] : "failed"}]
            if {$v eq "failed"} { set sq ? } elseif {$v > 0.8*$vdd} { set sq 1 } elseif {$v < 0.2*$vdd} { set sq 0 } else { set sq X }
            set iq [expr {[dict exists $vq $n] ? [dict get $vq $n] : "?"}]
            set ok [expr {$sq eq $iq && $sq eq $e}]
            incr nok $ok
            incr nspice [expr {$sq eq $e}]
            incr nver [expr {$iq eq $e}]
            append rows \n [format "  %-4s %-9.3f %-4s %-8s %-6s %-5s" $n $t $e [expr {$v eq "failed" ? $v : [format "%s(%.3f)" $sq $v]}] $iq [expr {$ok ? "ok" : "BAD"}]]
        }
        puts "corner $c: Q samples (V in brackets)\n$rows"
        set ns [llength $samples]
        figure func_${c}_samples_equal $nok/$ns samples "$ns/$ns ngspice == icarus == expected"
        check [expr {$nok == $ns}] "$c: ngspice Q equals Icarus Q and the expected Q at all $ns samples ($nspice spice ok, $nver icarus ok)"
        foreach k {r f} { if {[dict exists $m ckq_$k] && [dict get $m ckq_$k] ne "failed"} { dict set spq $c $k [expr {[dict get $m ckq_$k]*1e9}]; figure func_${c}_ckq_$k [format %.4f [expr {[dict get $m ckq_$k]*1e9}]] ns "info (CK 50 % -> Q 50 %, 5 fF, first Q [expr {$k eq "r" ? "rise" : "fall"}])" } }
    }
    return $spq
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts [fv::table]
    puts "samples: [llength [fv::samples]], rising edges: [fv::ncyc]"
}
