# Gate 4 (function): ret_msff plays one vector sequence (scripts/func_vectors.tcl: 17 rising
# edges, captures of 0 and 1, D toggling while CK is high and while it is low, Q held across both
# phases) in
#   - ngspice on the R+C extraction build/cells/ret_msff/ret_msff.pex.spice, corners of spec
#     ci_corners (tt ss) at ci_temp (27 C) and vdd (1.8 V), 5 fF on Q;
#   - Icarus Verilog (iverilog -gspecify) on the Verilog model cells/ret_msff/ret_msff.v, with a
#     testbench generated from the same vector list.
# Q is sampled before every falling and every rising edge (34 samples). Pass: at each corner the
# ngspice Q (0 below spec func_q_lo_frac = 20 %, 1 above func_q_hi_frac = 80 % of vdd, else X)
# equals the Icarus Q sample by sample, and both equal the expected value (D at the last rising
# edge). Icarus runs twice (as is and with -DUSE_POWER_PINS, supplies tied). The Icarus run must
# show a non-zero CK->Q delay (specify honoured) equal to the committed Liberty's
# cell_rise/cell_fall at the report point (lib_tol: 1 % or 0.5 ps), and the tt ngspice CK->Q of
# this bench (0.1 ns slew, 5 fF) must lie within spec func_ckq_tol_rel (10 %) of the Liberty table.
# The Icarus runs and the decks are procs of scripts/func_vectors.tcl (fv::icarus, fv::spice_jobs);
# the verdict is ONE proc, fv::judge, on the outputs fv::gather collects (written to
# build/func/judge_data.tcl), shared with the damage test tests/12_damage_function.tcl.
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

# ---- ngspice, both CI corners, at most 2 at a time ------------------------------------------
set jobs [fv::spice_jobs $netlist $out]
set t0 [clock milliseconds]
set res [vu::ngspice_runs $jobs 2]
figure func_ngspice_wall [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "report only"

# ---- the verdict: ONE proc, fv::judge (scripts/func_vectors.tcl), on the gathered outputs; the
# damage test (tests/12_damage_function.tcl) feeds the same proc copies of them with one value
# changed. The Liberty figures come from the committed Liberty (lib/).
set libf [file join $::REPO lib [spec::get lib_name]__[spec::get lib_corner_ci].lib]
set lib {}
if {![file exists $libf]} {
    puts "committed Liberty $libf missing"
} elseif {[catch {fv::liberty_ckq $libf $cell} lib]} { puts "Liberty $libf: $lib"; set lib {} }
set data [fv::gather $res $V $lib]
vu::write [file join $out judge_data.tcl] $data
if {[catch {fv::judge $data} j]} { vu::abort "fv::judge threw: $j" }
fv::report $j
check [dict get $j ok] "fv::judge: every term of gate 04 holds[expr {[dict get $j ok] ? "" : " ([join [dict get $j why] {; }])"}]"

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
    if {[catch {fv::judge [fv::gather $cres $CV] [dict create pfx ${cn}_ lib 0]} cj]} { check 0 "$cn: fv::judge threw: $cj"; continue }
    fv::report $cj
    check [dict get $cj ok] "$cn: fv::judge (samples only): every term holds[expr {[dict get $cj ok] ? "" : " ([join [dict get $cj why] {; }])"}]"
}
finish
