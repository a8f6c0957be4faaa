# Gate 12 (damaged cases for gate 11, the block spec compare): each damaged copy must FAIL
# scripts/block_spec_check.tcl, and the undamaged copies must pass (positive control).
#  - the block SDC with one value moved just past the spec value, in the direction that would
#    loosen sign-off (longer period, smaller delays/load/transitions, derates towards 1, larger
#    limits), one value per copy; also a missing line, an extra derate, an extra constraint;
#  - the corner table with an RC pair swapped (ss<->ff), a rules file or tech LEF swapped, a
#    sheet resistance changed; a platform whose tech LEF is another corner's.
# Run: tclsh tests/12_damage_spec.tcl   (uses build/block from gate 10/11; folder build/block/damage)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
make_target block
set blk [spec::get blk_name]
set B [file join $::REPO build block]
set D $B/damage
file delete -force $D; file mkdir $D
proc rd {p} { set fh [open $p r]; set t [read $fh]; close $fh; return $t }
proc wr {p t} { set fh [open $p w]; puts -nonewline $fh $t; close $fh }
proc spec_check {args} {
    lassign [run tclsh $::REPO/scripts/block_spec_check.tcl {*}$args] rc out
    return [list $rc [lsearch -all -inline [split $out \n] {DIFF*}]]
}
set sdc [rd $B/src/$blk.sdc]
set ports [list -ports $B/src/$blk.v]
# positive control
lassign [spec_check -sdc $B/src/$blk.sdc {*}$ports -rc $B/src/rc_corners.tsv -platform $B/platform] rc diffs
check [expr {$rc == 0}] "control: undamaged SDC, corner table and platform pass ($diffs)"

# replace the value of the first line that starts with CMD (and contains SEL) by NEW
proc damage_line {text cmd sel new} {
    set out {}; set done 0
    foreach line [split $text \n] {
        if {!$done && [string match "$cmd *" $line] && ($sel eq "" || [string first $sel $line] >= 0)} {
            set words [split $line " "]
            for {set k 1} {$k < [llength $words]} {incr k} {
                if {[string is double -strict [lindex $words $k]]} { lset words $k $new; set done 1; break }
            }
            set line [join $words " "]
        }
        lappend out $line
    }
    if {!$done} { error "no line $cmd $sel" }
    return [join $out \n]
}
set cases [list \
    create_clock         ""      sdc_period      +0.001 \
    set_clock_transition ""      sdc_clk_tran    -0.001 \
    set_input_delay      ""      sdc_in_delay    -0.001 \
    set_output_delay     ""      sdc_out_delay   -0.001 \
    set_input_transition {{D}}   sdc_in_tran     -0.001 \
    set_input_transition "{[spec::get sdc_clock_port]}" sdc_clk_tran -0.001 \
    set_load             ""      sdc_load        -0.0001 \
    set_timing_derate    -early  derate_early    +0.001 \
    set_timing_derate    -late   derate_late     -0.001 \
    set_max_transition   ""      max_transition  +0.001 \
    set_max_capacitance  ""      max_capacitance +0.0001 \
    set_max_fanout       ""      max_fanout      +1 ]
set n 0; set caught 0
foreach {cmd sel key d} $cases {
    set v [spec::get $key]
    set new [format %.10g [expr {$v + $d}]]
    if {[string is integer -strict $v] && [string is integer -strict $d]} { set new [expr {$v + $d}] }
    set f $D/sdc_$key.sdc
    wr $f [damage_line $sdc $cmd $sel $new]
    lassign [spec_check -sdc $f {*}$ports] rc diffs
    incr n; if {$rc} { incr caught }
    check [expr {$rc != 0}] "SDC $cmd $sel $key $v -> $new caught ([join $diffs {; }])"
}
# structural damage
set extra [list \
    missing_load  [join [lsearch -all -inline -not [split $sdc \n] {set_load *}] \n] \
    extra_derate  "$sdc\nset_timing_derate -late 1.0" \
    false_path    "$sdc\nset_false_path -from \[get_ports {D}\]" \
    derate_cell_only [string map [list "set_timing_derate -late" "set_timing_derate -cell_delay -late"] $sdc] \
    second_clock  "$sdc\ncreate_clock -name C2 -period 20 \[get_ports {D}\]" ]
foreach {name text} $extra {
    set f $D/sdc_$name.sdc; wr $f $text
    lassign [spec_check -sdc $f {*}$ports] rc diffs
    incr n; if {$rc} { incr caught }
    check [expr {$rc != 0}] "SDC $name caught ([join $diffs {; }])"
}
# corner table
set rct [split [string trim [rd $B/src/rc_corners.tsv]] \n]
proc row_of {rows p} { foreach r $rows { if {[lindex [split $r \t] 0] eq $p} { return [split $r \t] } }; error "no row $p" }
proc set_row {rows p new} { lmap r $rows { expr {[lindex [split $r \t] 0] eq $p ? [join $new \t] : $r} } }
set ss [row_of $rct ss]; set ff [row_of $rct ff]; set tt [row_of $rct tt]
# a) pair swapped: ss gets ff's RC corner (rules, tech LEF, resistances) and ff gets ss's
set a [set_row [set_row $rct ss [concat ss [lrange $ff 1 end]]] ff [concat ff [lrange $ss 1 end]]]
# b) only the rules file swapped between ss and ff
set b [set_row [set_row $rct ss [lreplace $ss 2 2 [lindex $ff 2]]] ff [lreplace $ff 2 2 [lindex $ss 2]]]
# c) tt given the max tech LEF
set c [set_row $rct tt [lreplace $tt 3 3 [lindex $ss 3]]]
# d) tt li1 sheet resistance off by 0.1 ohm/sq
set d [set_row $rct tt [lreplace $tt 4 4 [expr {[lindex $tt 4] + 0.1}]]]
# e) only the RC name swapped (files unchanged)
set e [set_row [set_row $rct ss [lreplace $ss 1 1 [lindex $ff 1]]] ff [lreplace $ff 1 1 [lindex $ss 1]]]
foreach {name rows} [list pair_swap_ss_ff $a rules_swap_ss_ff $b tt_tlef_max $c tt_li1_off $d rcname_swap $e] {
    set f $D/rc_$name.tsv; wr $f [join $rows \n]\n
    lassign [spec_check -rc $f] rc diffs
    incr n; if {$rc} { incr caught }
    check [expr {$rc != 0}] "corner table $name caught ([join $diffs {; }])"
}
# platform with another corner's tech LEF
file mkdir $D/platform/lef
file copy -force [lindex $ss 3] $D/platform/lef/tech.tlef
file copy -force $B/platform/rcx_rules $D/platform/rcx_rules
lassign [spec_check -platform $D/platform] rc diffs
incr n; if {$rc} { incr caught }
check [expr {$rc != 0}] "platform with the max tech LEF caught ([join $diffs {; }])"
# Liberty in other units (the SDC numbers would then mean something else)
set lib $B/platform/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
foreach {name from to} {lib_cap_ff {capacitive_load_unit (1, "pf")} {capacitive_load_unit (1, "ff")}
                        lib_time_ps {time_unit : "1ns"} {time_unit : "1ps"}} {
    set t [rd $lib]
    regsub -all {capacitive_load_unit\s*\(\s*1\s*,\s*"?pf"?\s*\)} $t {capacitive_load_unit (1, "pf")} t
    regsub -all {time_unit\s*:\s*"?1ns"?} $t {time_unit : "1ns"} t
    set f $D/$name.lib; wr $f [string map [list $from $to] $t]
    lassign [spec_check -lib $f] rc diffs
    incr n; if {$rc} { incr caught }
    check [expr {$rc != 0}] "Liberty $name caught ([join $diffs {; }])"
}
figure spec_damage_caught $caught/$n cases "all"
finish
