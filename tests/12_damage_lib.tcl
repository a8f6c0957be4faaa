#!/usr/bin/env tclsh
# Gate 12 (lib): damaged and near-limit Liberty / Verilog copies must be caught by gates 05 and 06.
# Each case is made from the regenerated build/lib/<tt lib> in build/test/12_damage_lib/ and
# handed to `tests/05_liberty.tcl FILE` or `tests/06_consistency_lib.tcl -compare DAMAGED REGEN`
# or `-verilog LIB V`. A case that must fail and passes (or must pass and fails) fails this test.
set REPO [file dirname [file dirname [file normalize [info script]]]]
cd $REPO
source spec.tcl
if {[catch {spec::check_kit} err]} { puts "FAIL: $err"; exit 1 }
if {[catch {exec make -C $REPO lib >@ stdout 2>@ stderr} err]} { puts "FAIL: make lib: $err"; exit 1 }
set libname "[spec::get lib_name]__[spec::get lib_corner_ci]"
set regen [file normalize build/lib/$libname.lib]
set dir [file normalize build/test/12_damage_lib]; file mkdir $dir
set f [open $regen]; set orig [read $f]; close $f
set bad {}

# the k-th number (row-major, from 0) of the values(...) of the n-th group matching `head`
# (a literal string) after the first occurrence of `after`; returns {text old new}
proc edit_value {txt after head k fn} {
    set p0 [string first $after $txt]
    if {$p0 < 0} { error "no '$after'" }
    set p1 [string first $head $txt $p0]
    if {$p1 < 0} { error "no '$head'" }
    set v0 [string first "values(" $txt $p1]
    set v1 [string first ");" $txt $v0]
    set seg [string range $txt $v0 $v1]
    set nums [regexp -all -indices -inline -- {-?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?} $seg]
    if {$k eq "minabs"} {
        set k 0; set best 1e99
        for {set i 0} {$i < [llength $nums]} {incr i} {
            set x [string range $seg {*}[lindex $nums $i]]
            if {abs($x) < $best} { set best [expr {abs($x)}]; set k $i }
        }
    }
    lassign [lindex $nums $k] a b
    set old [string range $seg $a $b]
    set new [format %.6g [apply [list x $fn] $old]]
    set seg [string replace $seg $a $b $new]
    return [list "[string range $txt 0 [expr {$v0-1}]]$seg[string range $txt [expr {$v1+1}] end]" $old $new]
}
proc edit_attr {txt after attr fn} {
    set p0 [string first $after $txt]
    if {![regexp -indices -start $p0 "$attr : (\[-0-9.eE+\]+);" $txt -> r]} { error "no $attr" }
    set old [string range $txt {*}$r]
    set new [format %.6g [apply [list x $fn] $old]]
    return [list [string replace $txt {*}$r $new] $old $new]
}
proc write {name txt} { set f [open $::dir/$name w]; puts -nonewline $f $txt; close $f; return $::dir/$name }
proc run {args} { set rc [catch {exec tclsh {*}$args 2>@1} out]; return [list $rc $out] }
# expect: fail | pass
proc expect {case want args} {
    lassign [run {*}$args] rc out
    set got [expr {$rc ? "fail" : "pass"}]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] {child process exited*}]
    set last [lindex $lines end]
    puts "FIGURE damage_$case = $got (limit $want) -- $last"
    if {$got ne $want} { lappend ::bad "$case: expected $want, got $got ($last)" }
}

# the report point of the CK->Q rise table (spec report_slew x report_load) as a flat index
set si [lsearch -real [spec::get char_slews] [spec::get report_slew]]
set lj [lsearch -real [spec::get char_loads] [spec::get report_load]]
set kk [expr {$si*[llength [spec::get char_loads]] + $lj}]
set qpin {pin ("Q")}

# 0. the undamaged copy passes both
expect undamaged_compare pass tests/06_consistency_lib.tcl -compare [write same.lib $orig] $regen

# 1. one delay halved
lassign [edit_value $orig $qpin {cell_rise ("del_7x7")} $kk {expr {$x/2.0}}] t o n
puts "  halved CK->Q rise $o -> $n"
expect delay_halved fail tests/06_consistency_lib.tcl -compare [write halved.lib $t] $regen

# 2. near-limit: a time figure (CK->Q rise at the report point, large enough that 1.1 % > 0.5 ps)
lassign [edit_value $orig $qpin {cell_rise ("del_7x7")} $kk {expr {$x}}] - o -
if {0.011*$o <= [spec::get lib_tol_abs_ns]} { lappend bad "report-point delay $o too small for the 1.1 % case" }
foreach {case fn want} {
    time_plus_1.1pct  {expr {$x*1.011}} fail
    time_minus_1.1pct {expr {$x*0.989}} fail
    time_plus_0.9pct  {expr {$x*1.009}} pass
    time_minus_0.9pct {expr {$x*0.991}} pass
} {
    lassign [edit_value $orig $qpin {cell_fall ("del_7x7")} $kk $fn] t o n
    expect $case $want tests/06_consistency_lib.tcl -compare [write $case.lib $t] $regen
}
# 3. near-limit: a non-time figure (D rise_capacitance)
foreach {case fn want} {
    cap_plus_1.1pct  {expr {$x*1.011}} fail
    cap_minus_1.1pct {expr {$x*0.989}} fail
    cap_plus_0.9pct  {expr {$x*1.009}} pass
    cap_minus_0.9pct {expr {$x*0.991}} pass
} {
    lassign [edit_attr $orig {pin ("D")} rise_capacitance $fn] t o n
    expect $case $want tests/06_consistency_lib.tcl -compare [write $case.lib $t] $regen
}
# 3b. time values pass within 1 % OR 0.5 ps: on the smallest setup entry (|x| < 50 ps, so 1 % < 0.5 ps)
#     +1 ps must fail, +0.4 ps must pass
lassign [edit_value $orig {timing_type : "setup_rising"} {rise_constraint ("cons_3x3")} minabs {expr {$x + 0.001}}] t o n
puts "  setup entry $o -> $n"
if {abs($o) >= 0.05} { lappend bad "smallest setup entry $o too large for the abs-tolerance case" }
expect setup_plus_1ps fail tests/06_consistency_lib.tcl -compare [write setup1ps.lib $t] $regen
lassign [edit_value $orig {timing_type : "setup_rising"} {rise_constraint ("cons_3x3")} minabs {expr {$x + 0.0004}}] t o n
expect setup_plus_0.4ps pass tests/06_consistency_lib.tcl -compare [write setup04ps.lib $t] $regen

# 4. gate 05 on damaged copies (OpenSTA accepts some of these silently)
expect sta_undamaged pass tests/05_liberty.tcl [write ok05.lib $orig]
set t [regsub {\n\s*delay_model : "table_lookup";} $orig ""]
expect no_delay_model fail tests/05_liberty.tcl [write nodm.lib $t]
set p [string first {cell_rise ("del_7x7")} $orig]; set p [string first "values(" $orig $p]
set t [regsub {^(values\("[^,]*), [^,]*,} [string range $orig $p end] {\1,}]
expect row_short fail tests/05_liberty.tcl [write short.lib "[string range $orig 0 [expr {$p-1}]]$t"]
lassign [edit_attr $orig {pin ("D")} rise_capacitance {expr {$x}}] - o -
expect non_numeric fail tests/05_liberty.tcl [write nonnum.lib [string map [list "rise_capacitance : $o;" "rise_capacitance : ${o}x;"] $orig]]
set t [regsub {ff \("IQ", "IQN"\) \{[^\}]*\}} $orig ""]
expect no_ff fail tests/05_liberty.tcl [write noff.lib $t]
set t [regsub {leakage_power \(\) \{[^\}]*\}} $orig ""]
expect leak_state_missing fail tests/05_liberty.tcl [write noleak.lib $t]
set t [regsub {timing_type : "hold_rising";} $orig {timing_type : "setup_falling";}]
expect no_hold fail tests/05_liberty.tcl [write nohold.lib $t]
set t [string map {{slew_lower_threshold_pct_rise : 10;} {slew_lower_threshold_pct_rise : 20;}} $orig]
expect wrong_threshold fail tests/05_liberty.tcl [write thr.lib $t]

# 5. Verilog specify not from the Liberty
set vf cells/ret_msff/ret_msff.v
set f [open $vf]; set v [read $f]; close $f
file copy -force $regen $dir/ref.lib
exec tclsh scripts/verilog_specify.tcl $dir/ref.lib [write good.v $v]
expect verilog_generated pass tests/06_consistency_lib.tcl -verilog $dir/ref.lib $dir/good.v
set f [open $dir/good.v]; set g [read $f]; close $f
if {[regexp {\(CK => Q\) = \(([0-9.]+), } $g -> r]} {
    set t [string map [list "(CK => Q) = ($r," "(CK => Q) = ([format %.6f [expr {$r + 0.001}]],"] $g]
    expect verilog_rise_1ps_off fail tests/06_consistency_lib.tcl -verilog $dir/ref.lib [write bad.v $t]
} else { lappend bad "no specify line in generated model" }

if {[llength $bad]} { puts "FAIL: [llength $bad] case(s) not as expected: [lindex $bad 0]"; exit 1 }
puts PASS
exit 0
