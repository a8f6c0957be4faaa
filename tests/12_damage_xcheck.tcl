# Damage cases for gate 7 (Liberty cross-check): copies of the committed Liberty with one defect
# each (under build/xcheck/damage/) must be caught by the re-simulation comparison
# (scripts/xcheck.tcl, the same delay benches as tests/07_crosscheck.tcl, simulated once):
#   half_rise   cell_rise at (report_slew, report_load) halved (one table entry)
#   swap_rf     cell_rise and cell_fall tables exchanged
#   swap_tr     rise_transition and fall_transition tables exchanged
#   edge        Q arc timing_type rising_edge -> falling_edge
# and the undamaged copy must pass the same comparison (no false alarm).
# Run: tclsh tests/12_damage_xcheck.tcl
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts verif_util.tcl]
source [file join $::REPO scripts libread.tcl]
source [file join $::REPO scripts xcheck.tcl]
cd $::REPO
vu::need_make models ext lib
set netlist [vu::netlist ret_msff]
set lib [file join $::REPO lib [spec::get lib_name]__[spec::get lib_corner_ci].lib]
if {![file exists $lib]} { vu::abort "committed Liberty $lib missing" }
set out [file join $::REPO build xcheck damage]
file delete -force $out
file mkdir $out
set txt [vu::slurp $lib]

# the values() block of the first group NAME ( inside the Q rising_edge timing: replace entry i,j
proc edit_entry {txt group i j fn} {
    set a [string first "timing_type : \"rising_edge\"" $txt]
    if {$a < 0} { set a [string first "timing_type : rising_edge" $txt] }
    set g [string first "$group (" $txt $a]
    set v [string first "values" $txt $g]
    set e [string first ";" $txt $v]
    set block [string range $txt $v $e]
    set rows [regexp -all -inline {"[^"]*"} $block]
    set row [string trim [lindex $rows $i] \"]
    set vals [regsub -all {\s} $row {}]
    set vals [split $vals ,]
    set old [lindex $vals $j]
    lset vals $j [$fn $old]
    set newrow "\"[join $vals {, }]\""
    set block2 [string map [list [lindex $rows $i] $newrow] $block]
    return [list [string replace $txt $v $e $block2] $old [lindex $vals $j]]
}
proc half {x} { format %.6g [expr {$x/2.0}] }
set si [lsearch -real [spec::get char_slews] [spec::get report_slew]]
set li [lsearch -real [spec::get char_loads] [spec::get report_load]]
lassign [edit_entry $txt cell_rise $si $li half] t_half old new
puts "half_rise: cell_rise\[$si,$li\] $old -> $new"
set cases [dict create \
    good $txt \
    half_rise $t_half \
    swap_rf [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $txt] \
    swap_tr [string map {"rise_transition (" "fall_transition (" "fall_transition (" "rise_transition ("} $txt] \
    edge [regsub {timing_type : "?rising_edge"?} $txt {timing_type : "falling_edge"}]]
dict for {c t} $cases {
    vu::write $out/$c.lib $t
    if {$c ne "good"} { check [expr {$t ne $txt}] "damaged copy $c differs from the Liberty" }
}
# simulate once (delay benches do not depend on the Liberty), then judge each copy
set M [xc::simulate $out/good.lib $netlist $out/sim {delay}]
set base [llength $::T_FAILS]
dict for {c t} $cases {
    set n0 [llength $::T_FAILS]
    puts "---- Liberty copy: $c"
    if {[catch {xc::evaluate $out/$c.lib $M {delay}} err]} {
        puts "  evaluation error: $err"
        lappend ::T_FAILS "evaluation error ($c): $err"
    }
    set caught [lrange $::T_FAILS $n0 end]
    set ::T_FAILS [lrange $::T_FAILS 0 [expr {$n0-1}]]
    figure xc_damage_${c}_flags [llength $caught] checks [expr {$c eq "good" ? "0 (no false alarm)" : ">= 1 (caught)"}]
    if {$c eq "good"} {
        check [expr {[llength $caught] == 0}] "undamaged Liberty passes the comparison"
    } else {
        check [expr {[llength $caught] > 0}] "damage '$c' caught: [join [lrange $caught 0 2] { | }]"
    }
}
finish
