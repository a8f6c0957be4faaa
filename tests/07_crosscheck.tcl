# Gate 7 (Liberty cross-check): every Liberty entry type of the cell under test (spec `cells`,
# first) re-measured by benches of its own (scripts/xcheck.tcl: own decks, sources, loads,
# measurements, methods and its own Liberty reader scripts/libread.tcl; no code or raw figure of the
# writer, proved by a check), on the R+C extraction, tt 27 C 1.8 V:
#   delay + transition  report point (the issue's resim: 5 % or 2 ps, spec resim_tol_rel /
#                       resim_tol_abs_ns), two table corners (8 % / 10 %), two benches with an
#                       inverter-driven CK and an inverter fan-out load (15 % / 20 %, table looked up
#                       at the measured pin slew and load); rise/fall order
#   internal power      supply energy per event: CK and D pins 10 % or 0.5 fJ; Q per edge (the
#                       Q-toggling CK edge minus the Q-still one on the same bench, minus the load)
#                       spec xc_energy_q (4 % / 0.3 fJ) and Q rise - fall (25 %); D power is the
#                       CK-low case (a bench with CK high)
#   capacitance         AC admittance: (1/vdd) x integral of C(V) over DC bias points (spec
#                       xc_cap_ac_rel 8 %); second opinion: charge through 50 kohm (10 %), RC time (30 %)
#   leakage             DC operating point per state, state written by a clocked sequence (10 %)
#   leakage at vret     not a Liberty entry: the retention bench's leakage per retention state at
#                       spec vret (build/retention/run/results.tcl, `make retention`; reports/
#                       figures.md) at tt and ss, re-derived by a DC operating point at vret
#                       (state written at vdd, nodes verified on their side): 15 % of the op value,
#                       and the same state order
#   setup / hold        own scan of the D offset at two table points: Liberty value in the Q-correct
#                       region, own 10 % push-out point within 5 % / 2 ps of it; and at the centres
#                       of table cells (spec xc_mid_max per table: corners and centre): own push-out
#                       point within 5 % / 2 ps of the Liberty's bilinear interpolation (issue 6 item 3)
#   min_pulse_width     every entry, high and low, D = 1 and D = 0: a CK pulse of the Liberty's
#                       width (within the 5 % / 2 ps band; exactly that width is printed) captures and
#                       keeps D; for a measured entry (not marked a bound in the Liberty) the worst
#                       data value's own push-out point within 5 % / 2 ps, and a pulse of spec
#                       xc_mpw_short (0.5) x the value fails or pushes CK->Q out
#   arc kinds / edges   rising_edge, setup_rising, hold_rising, ff clocked_on CK
# One run folder per ngspice deck (build/xcheck/tt/<family>/<deck>/), one thread each, 2 at a time;
# a deck already simulated with the same text, netlist and models is taken from build/xcheck/cache.
# The verdict is one proc, xc::judge (every check of xc::evaluate on the Liberty and the measurements),
# which tests/12_damage_xcheck.tcl feeds the gate's measurements with one Liberty entry (or one
# retention figure) changed: each case must fail naming that entry alone, or pass just inside.
# Checked Liberty: the committed lib/<lib_name>__tt_027C_1v80.lib (built by `make lib`, committed by
# `make lib_commit`). Damage cases: tests/12_damage_xcheck.tcl.
# Run: tclsh tests/07_crosscheck.tcl   (ESTRAY_ALLOW_CDL=1 for a development run on the CDL)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts verif_util.tcl]
source [file join $::REPO scripts libread.tcl]
source [file join $::REPO scripts xcheck.tcl]
cd $::REPO
vu::need_make models ext lib retention
set netlist [vu::netlist [xc::cellname]]
set libname [spec::get lib_name]__[spec::get lib_corner_ci].lib
set lib [file join $::REPO lib $libname]
if {![file exists $lib]} { vu::abort "committed Liberty $lib missing" }
puts "netlist: $netlist\nLiberty: $lib"
# the Liberty must come from the same netlist kind (its header names the netlist)
set head [string range [vu::slurp $lib] 0 2000]
set from_pex [regexp "[xc::cellname]\\.pex\\.spice" $head]
figure xc_liberty_from_extraction $from_pex bool "1 (Liberty header names [xc::cellname].pex.spice)"
if {!$from_pex} {
    if {[info exists ::env(ESTRAY_ALLOW_CDL)] && $::env(ESTRAY_ALLOW_CDL)} {
        vu::note "DEVELOPMENT RUN: the Liberty was not characterised on the extraction"
    } else { check 0 "Liberty characterised on the R+C extraction (header)" }
}
set t0 [clock milliseconds]
xc::run $lib $netlist [file join $::REPO build xcheck tt] {delay energy cap capac leak sh mid mpw leakret}
# interpolation inside the constraint tables: reported here, judged as a deliverable of the unmet
# list (spec deliverables "constraint tables interpolation", reader xc_interp_worst; gate 13_unmet)
lassign [xc::interp_write [file join $::REPO build xcheck tt interp.tcl]] w at n over
check [expr {$n > 0}] "cell centres of the constraint tables simulated ($n)"
figure xc_interp_worst [format %.2f $w] "x limit" "<= 1.00 (5 % or 2 ps) at $n centres; worst $at; $over above (deliverable on the unmet list while > 1)"
figure xc_time [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "report only"
finish
