# Gate 4 (function): ret_msff plays one vector sequence (scripts/func_vectors.tcl: 17 rising
# edges, captures of 0 and 1, D toggling while CK is high and while it is low, Q held across both
# phases) in
#   - ngspice on the R+C extraction build/cells/ret_msff/ret_msff.pex.spice, corners of spec
#     ci_corners (tt ss) at ci_temp (27 C) and vdd (1.8 V), 5 fF on Q;
#   - Icarus Verilog (iverilog -gspecify) on the Verilog model cells/ret_msff/ret_msff.v, with a
#     testbench generated from the same vector list.
# Q is sampled before every falling and every rising edge (34 samples). Pass: at each corner the
# ngspice Q (0 below 20 %, 1 above 80 % of vdd, else fail) equals the Icarus Q sample by sample,
# and both equal the expected value (D at the last rising edge). Icarus runs twice (as is and with
# -DUSE_POWER_PINS, supplies tied). The Icarus run must show a non-zero CK->Q delay (specify
# honoured) equal to the committed Liberty's cell_rise/cell_fall at the report point (lib_tol: 1 %
# or 0.5 ps), and the tt ngspice CK->Q of this bench (0.1 ns slew, 5 fF) must lie within 10 % of
# the Liberty table.
# Run: tclsh tests/04_function.tcl   (folder build/func/; ESTRAY_NETLIST / ESTRAY_ALLOW_CDL=1 for a
# development run on another netlist, which fails the gate unless ESTRAY_ALLOW_CDL=1)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts verif_util.tcl]
source [file join $::REPO scripts func_vectors.tcl]
cd $::REPO
set cell ret_msff
set out [file join $::REPO build func]
file mkdir $out
vu::need_make models ext
set netlist [vu::netlist $cell]
set vdd [spec::get vdd]
puts "netlist: $netlist"
puts [fv::table]

# ---- Verilog model (or a stand-in in build/ until it exists) --------------------------------
set model [file join $::REPO cells $cell $cell.v]
if {![file exists $model]} {
    set model [file join $out standin $cell.v]
    vu::write $model "`timescale 1ns/1ps\n// STAND-IN (build only): positive-edge D flip-flop, 0.3 ns CK->Q\nmodule $cell (CK, D, Q);\n  input CK, D; output Q; reg q;\n  always @(posedge CK) q <= D;\n  specify (posedge CK => (Q +: D)) = (0.3, 0.3); endspecify\n  buf (Q, q);\nendmodule\n"
    if {[info exists ::env(ESTRAY_ALLOW_CDL)] && $::env(ESTRAY_ALLOW_CDL)} {
        vu::note "DEVELOPMENT RUN with a stand-in Verilog model $model"
    } else { vu::fail "Verilog model cells/$cell/$cell.v missing (stand-in used)" }
}
puts "model: $model"
# Two Icarus runs: the model as is, and with -DUSE_POWER_PINS (supply ports tied 1/0).
# Module name and ports come from the preprocessed model.
set vq [dict create]
set vdel {}; set vdel_0 {}; set vdel_1 {}
foreach variant {plain USE_POWER_PINS} {
    set def [expr {$variant eq "plain" ? {} : [list -D$variant]}]
    set vdir [file join $out icarus_$variant]
    file mkdir $vdir
    lassign [run iverilog -E {*}$def -o [file join $vdir model_pp.v] $model] rc txt
    if {$rc} { puts $txt; vu::abort "iverilog -E $def $model failed" }
    set pp [vu::slurp [file join $vdir model_pp.v]]
    set mod ""
    foreach {- name ports} [regexp -all -inline {module\s+(\w+)\s*(?:#\s*\([^;]*?\))?\s*\(([^;]*?)\)\s*;} $pp] {
        set pl [regsub -all {\m(input|output|inout|wire|reg|supply0|supply1)\M|\[[^\]]*\]} $ports { }]
        set pl [regsub -all {[\s,]+} [string trim $pl] { }]
        if {"CK" in $pl && "D" in $pl && "Q" in $pl} { set mod $name; set mports $pl; break }
    }
    if {$mod eq ""} { vu::abort "no module with ports CK D Q in $model" }
    set pwr {}
    foreach p {VPWR VGND VPB VNB} { if {$p in $mports} { lappend pwr $p } }
    puts "icarus $variant: module $mod ports: $mports"
    vu::write [file join $vdir tb.v] [fv::verilog_tb $mod $pwr]
    lassign [run iverilog -gspecify {*}$def -o [file join $vdir tb.vvp] [file join $vdir tb.v] $model] rc txt
    if {$rc} { puts $txt; vu::abort "iverilog -gspecify $def failed" }
    lassign [run vvp -n [file join $vdir tb.vvp]] rc vtxt
    vu::write [file join $vdir vvp.log] $vtxt
    if {$rc} { puts $vtxt; vu::abort "vvp ($variant) failed" }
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

# ---- ngspice, both CI corners, at most 2 at a time ------------------------------------------
set jobs {}
foreach c [spec::get ci_corners] {
    vu::models $c
    set dir [file join $out $c]
    file mkdir $dir
    vu::write [file join $dir func.spice] [fv::spice_deck $c $netlist]
    lappend jobs [list $dir func.spice]
}
set t0 [clock milliseconds]
set res [vu::ngspice_runs $jobs 2]
figure func_ngspice_wall [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "< 120"

# ---- compare ---------------------------------------------------------------------------------
set samples [fv::samples]
foreach r $res {
    lassign $r dir deck rc log
    set c [file tail $dir]
    if {![check [expr {$rc == 0}] "ngspice $c ran (exit $rc, $log)"]} continue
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
    foreach k {r f} { if {[dict exists $m ckq_$k] && [dict get $m ckq_$k] ne "failed"} { dict set ::spq $c $k [expr {[dict get $m ckq_$k]*1e9}]; figure func_${c}_ckq_$k [format %.4f [expr {[dict get $m ckq_$k]*1e9}]] ns "info (CK 50 % -> Q 50 %, 5 fF, first Q [expr {$k eq "r" ? "rise" : "fall"}])" } }
}
figure func_rising_edges [fv::ncyc] edges ">= 12"
check [expr {[fv::ncyc] >= 12}] "at least 12 rising edges"
set vd [lsort -real -unique $vdel]
figure func_icarus_ckq [expr {[llength $vd] ? [join $vd ,] : "none"}] ns "> 0 (specify honoured)"
check [expr {[llength $vd] && [lindex $vd 0] > 0}] "Icarus shows a non-zero CK->Q delay ($vd ns)"
# The model's specify delays come from the Liberty (report point): Icarus CK->Q rise / fall must
# equal the committed Liberty's cell_rise / cell_fall at (report_slew, report_load) within the
# spec's lib_tol (1 % or 0.5 ps).
set libf [file join $::REPO lib [spec::get lib_name]__[spec::get lib_corner_ci].lib]
if {[file exists $libf]} {
    source [file join $::REPO scripts libread.tcl]
    set root [lr::parse [vu::slurp $libf]]
    set L [lindex [lr::find $root library] 0]
    set TP [lr::templates $L]
    set C [lindex [lr::find $L cell $cell] 0]
    set Qp [lindex [lr::find $C pin Q] 0]
    foreach tm [lr::find $Qp timing] { if {[lr::attr $tm timing_type ""] eq "rising_edge"} { set arc $tm } }
    foreach {dir grp} {1 cell_rise 0 cell_fall} {
        set tab [lr::table [lindex [lr::find $arc $grp] 0] $TP]
        set lv [lr::lookup $tab [dict create input_net_transition [spec::get report_slew] total_output_net_capacitance [spec::get report_load]]]
        set vv [lsort -unique [set vdel_$dir]]
        set lim [expr {max([spec::get lib_tol_rel]*$lv, [spec::get lib_tol_abs_ns])}]
        figure func_icarus_$grp [join $vv ,] ns [format "Liberty %.5f +- %.4f (report point)" $lv $lim]
        check [expr {[llength $vv] == 1 && abs([lindex $vv 0] - $lv) <= $lim}] "Icarus $grp ($vv ns) equals the Liberty $lv ns at the report point"
    }
    # and the tt transistor-level CK->Q of this bench (CK slew 0.1 ns 10-90, 5 fF, in the middle
    # of the vector sequence) against the Liberty table: 10 % (an independent bench and history)
    foreach {k grp} {r cell_rise f cell_fall} {
        set tab [lr::table [lindex [lr::find $arc $grp] 0] $TP]
        set lv [lr::lookup $tab [dict create input_net_transition [expr {0.8*$fv::RAMP}] total_output_net_capacitance 0.005]]
        if {[info exists ::spq] && [dict exists $::spq tt $k]} {
            set sv [dict get $::spq tt $k]
            figure func_tt_ckq_${k}_vs_liberty [format %.4f $sv] ns [format "Liberty %.4f +- 10 %% (CK slew 0.1 ns, 5 fF)" $lv]
            check [expr {abs($sv-$lv) <= 0.10*$lv}] "tt ngspice CK->Q $grp [format %.4f $sv] ns within 10 % of the Liberty [format %.4f $lv] ns"
        } else { check 0 "tt ngspice CK->Q $k measured" }
    }
} else { check 0 "committed Liberty $libf missing (model delay check)" }
finish
