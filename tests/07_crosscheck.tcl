# Gate 7 (Liberty cross-check): every Liberty entry type of ret_msff re-simulated by benches of
# their own (scripts/xcheck.tcl: other decks, sources, loads, measurements and, where possible,
# other methods than scripts/char_lib.tcl), on the R+C extraction, tt 27 C 1.8 V:
#   delay + transition  report point (the issue's resim: 5 % or 2 ps, spec resim_tol_rel /
#                       resim_tol_abs_ns), two table corners (8 % / 10 %), two benches with an
#                       inverter-driven CK and an inverter fan-out load (15 % / 20 %, table looked up
#                       at the measured pin slew and load); rise/fall order
#   internal power      supply energy per event minus load energy (10 % or 0.5 fJ)
#   capacitance         charge through 50 kohm after a step (10 %) and RC-time equivalent (30 %)
#   leakage             DC operating point per state, state written by a clocked sequence (10 %)
#   leakage at vret     not a Liberty entry: the retention bench's leakage per retention state at
#                       spec vret (build/retention/run/results.tcl, `make retention`; reports/
#                       figures.md) at tt and ss, re-derived by a DC operating point at vret
#                       (state written at vdd, nodes verified on their side): 15 % of the op value,
#                       and the same state order
#   setup / hold        scan of the D offset: Liberty value in the Q-correct region, own 10 %
#                       push-out point within 15 ps of the Liberty value (2 table points)
#   arc kinds / edges   rising_edge, setup_rising, hold_rising, ff clocked_on CK
# Checked Liberty: the committed lib/<lib_name>__tt_027C_1v80.lib (built by `make lib`, committed by
# `make lib_commit`). Damage cases: tests/12_damage_xcheck.tcl.
# Run: tclsh tests/07_crosscheck.tcl   (folder build/xcheck/tt/, leakret for tt and ss; ESTRAY_ALLOW_CDL=1 for a
# development run on the CDL)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts verif_util.tcl]
source [file join $::REPO scripts libread.tcl]
source [file join $::REPO scripts xcheck.tcl]
cd $::REPO
vu::need_make models ext lib retention
set netlist [vu::netlist ret_msff]
set libname [spec::get lib_name]__[spec::get lib_corner_ci].lib
set lib [file join $::REPO lib $libname]
if {![file exists $lib]} { vu::abort "committed Liberty $lib missing" }
puts "netlist: $netlist\nLiberty: $lib"
# the Liberty must come from the same netlist kind (its header names the netlist)
set head [string range [vu::slurp $lib] 0 2000]
set from_pex [regexp {ret_msff\.pex\.spice} $head]
figure xc_liberty_from_extraction $from_pex bool "1 (Liberty header names ret_msff.pex.spice)"
if {!$from_pex} {
    if {[info exists ::env(ESTRAY_ALLOW_CDL)] && $::env(ESTRAY_ALLOW_CDL)} {
        vu::note "DEVELOPMENT RUN: the Liberty was not characterised on the extraction"
    } else { check 0 "Liberty characterised on the R+C extraction (header)" }
}
set t0 [clock milliseconds]
xc::run $lib $netlist [file join $::REPO build xcheck tt] {delay energy cap leak sh leakret}
figure xc_time [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "report only"
finish
