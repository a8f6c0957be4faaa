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
# The Icarus runs, the decks and the sample comparison are procs of scripts/func_vectors.tcl
# (fv::icarus, fv::spice_jobs, fv::compare), shared with the damage test tests/12_damage_function.tcl.
# Each canary of spec canary_cells plays the same vectors on its own extraction and Verilog model
# (samples only: it has no Liberty yet), folder build/func/<canary>/.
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
# Icarus twice (as is and with -DUSE_POWER_PINS, supplies tied): scripts/func_vectors.tcl fv::icarus
if {[catch {fv::icarus $model $out} V]} { vu::abort $V }
set vq [dict get $V vq]
foreach k {vdel vdel_0 vdel_1} { set $k [dict get $V $k] }

# ---- ngspice, both CI corners, at most 2 at a time ------------------------------------------
set jobs [fv::spice_jobs $netlist $out]
set t0 [clock milliseconds]
set res [vu::ngspice_runs $jobs 2]
figure func_ngspice_wall [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "report only"

# ---- compare (fv::compare: also used by tests/12_damage_function.tcl) -------------------------
set spq [fv::compare $res $vq]
if {[dict size $spq]} { set ::spq $spq }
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

# ---- canaries (spec canary_cells, issue 7 item 6): the same vectors on each canary's own R+C
# extraction at the CI corners and on its own Verilog model, sample by sample as above. No Liberty
# checks: a canary has no Liberty yet (its model carries ret_msff's delays; unmet.tsv).
foreach cn [spec::get canary_cells] {
    set cout [file join $out $cn]
    file mkdir $cout
    set cnl [file join $::REPO build cells $cn $cn.pex.spice]
    check [file exists $cnl] "$cn: extraction $cnl exists (make ext)"
    set cmodel [file join $::REPO cells $cn $cn.v]
    if {![check [file exists $cmodel] "$cn: Verilog model cells/$cn/$cn.v exists"]} continue
    puts "canary $cn: netlist $cnl, model $cmodel"
    if {[catch {fv::icarus $cmodel $cout} CV]} { vu::abort $CV }
    set t0 [clock milliseconds]
    set cres [vu::ngspice_runs [fv::spice_jobs $cnl $cout $cn] 2]
    figure func_${cn}_ngspice_wall [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "report only"
    fv::compare $cres [dict get $CV vq] ${cn}_
}
finish
