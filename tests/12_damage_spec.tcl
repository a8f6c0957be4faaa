# Gate 12 (damaged cases for gate 11, the block spec compare): each damaged copy must FAIL
# scripts/block_spec_check.tcl with a DIFF line that names what was damaged (the spec key for a
# value) and no DIFF line of another item (issue 19: a corner-table case may name only the damaged
# process corner's row), and the undamaged copies must pass (positive control). A checker that did not complete
# (no SPEC_CHECK verdict line) is a TEST ERROR, never a catch.
#  - the block SDC with one value moved just past the spec value, in BOTH directions (the one that
#    loosens sign-off and the one that tightens it), one value per copy; the same value written in
#    another notation (1.0e+01 for 10.0) must pass (the compare is by number, not by text);
#  - structural: a missing line, an extra derate, an extra constraint, a derate on cells only, a
#    second clock;
#  - the corner table: every process corner paired with each other RC corner (rc name, rules, tech
#    LEF and sheet resistances of that corner: each pair moved both ways), ss<->ff swapped, only the
#    rules / only the tech LEF of tt moved to min and to max, only the RC name swapped; li1 and
#    met1 ohm/sq of every corner + and - just past the kit value;
#  - the platform with the min or max tech LEF / OpenRCX rules instead of the CI corner's (nom);
#  - the sign-off summary naming the min or the max extraction corner;
#  - the CI Liberty in other units (fF, ps);
#  - a harness probe: the checker on a missing corner table must be classed as a tool error.
# Run: tclsh tests/12_damage_spec.tcl   (uses build/block from gate 10/11; copies in
# build/damage/spec/run_<pid>, removed when the test passes)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
make_target block
set blk [spec::get blk_name]
set B [file join $::REPO build block]
set D $::REPO/build/damage/spec/run_[pid]
file delete -force $D; file mkdir $D
proc rd {p} { set fh [open $p r]; set t [read $fh]; close $fh; return $t }
proc wr {p t} { set fh [open $p w]; puts -nonewline $fh $t; close $fh }
set n 0; set caught 0; set nerr 0
# Run the checker; a run without its verdict line is a tool error (counted, test fails).
proc spec_check {args} {
    lassign [run tclsh $::REPO/scripts/block_spec_check.tcl {*}$args] rc out
    set verdict ""
    regexp -line {^SPEC_CHECK (OK|DIFF \d+)$} $out -> verdict
    set diffs [lmap l [lsearch -all -inline [split $out \n] {DIFF *}] { string range $l 5 end }]
    if {$verdict eq "" || ($verdict eq "OK") != ($rc == 0) || ($rc != 0 && $rc != 1)} {
        puts $out
        return [list error $rc $diffs]
    }
    return [list [expr {$verdict eq "OK" ? "pass" : "fail"}] $rc $diffs]
}
# A damaged case: caught only when the checker fails, some DIFF line matches `want` (a glob: the
# key / item it must name) and every DIFF line names the damaged item: it matches `want` or one of
# the globs of ::ALSO (set by the caller for a damage that moves several values of one item; issue
# 19: the other items must still pass).
set ::ALSO {}
proc must_fail {what want args} {
    incr ::n
    lassign [spec_check {*}$args] v rc diffs
    if {$v eq "error"} { incr ::nerr; check 0 "TEST ERROR: $what: block_spec_check gave no verdict (exit $rc)"; return }
    set named [lsearch -all -inline $diffs $want]
    set stray {}
    foreach d $diffs {
        if {[string match $want $d]} continue
        set hit 0
        foreach a $::ALSO { if {[string match $a $d]} { set hit 1 } }
        if {!$hit} { lappend stray $d }
    }
    set ok [expr {$v eq "fail" && [llength $named] > 0 && ![llength $stray]}]
    if {$ok} { incr ::caught }
    check $ok "$what caught, DIFF names `$want`[expr {[llength $stray] ? ", but also other items: [join $stray {; }]" : " alone"}] ([join $diffs {; }])"
}
proc must_pass {what args} {
    lassign [spec_check {*}$args] v rc diffs
    if {$v eq "error"} { incr ::nerr; check 0 "TEST ERROR: $what: block_spec_check gave no verdict (exit $rc)"; return }
    check [expr {$v eq "pass"}] "$what passes ([join $diffs {; }])"
}
set sdc [rd $B/src/$blk.sdc]
set ports [list -ports $B/src/$blk.v]
set lib $B/platform/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
set rcfile $B/src/rc_corners.tsv
set rct [split [string trim [rd $rcfile]] \n]
proc row_of {rows p} { foreach r $rows { if {[lindex [split $r \t] 0] eq $p} { return [split $r \t] } }; error "no row $p" }
proc set_row {rows p new} { lmap r $rows { expr {[lindex [split $r \t] 0] eq $p ? [join $new \t] : $r} } }
# the sign-off summary line the checker reads, as block_signoff.tcl writes it (CI process -> RC)
set ci [lindex [split [spec::get lib_corner_ci] _] 0]
set citr [row_of $rct $ci]
set so_line "rc_corner\t$ci [lindex $citr 1] [file tail [lindex $citr 2]]"
wr $D/summary_control.tsv "$so_line\n"

# ---- positive controls
must_pass "control: undamaged SDC, corner table, Liberty, platform and sign-off summary" \
    -sdc $B/src/$blk.sdc {*}$ports -rc $rcfile -lib $lib -platform $B/platform -signoff $D/summary_control.tsv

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
# ---- SDC values: each moved just past the spec value both ways; "loosens" names the direction
# that would loosen sign-off (the other tightens it: both must fail, the spec is an equality)
set cases [list \
    create_clock         ""      sdc_period      0.001  + \
    set_clock_transition ""      sdc_clk_tran    0.001  - \
    set_input_delay      ""      sdc_in_delay    0.001  - \
    set_output_delay     ""      sdc_out_delay   0.001  - \
    set_input_transition {{D}}   sdc_in_tran     0.001  - \
    set_input_transition "{[spec::get sdc_clock_port]}" sdc_clk_tran 0.001 - \
    set_load             ""      sdc_load        0.0001 - \
    set_timing_derate    -early  derate_early    0.001  + \
    set_timing_derate    -late   derate_late     0.001  - \
    set_max_transition   ""      max_transition  0.001  + \
    set_max_capacitance  ""      max_capacitance 0.0001 + \
    set_max_fanout       ""      max_fanout      1      + ]
set k 0
foreach {cmd sel key d loose} $cases {
    incr k
    set v [spec::get $key]
    # just inside: the same number in another notation
    set f $D/sdc_${k}_${key}_same.sdc
    wr $f [damage_line $sdc $cmd $sel [format %.6e $v]]
    must_pass "SDC $cmd $sel $key $v written as [format %.6e $v]" -sdc $f {*}$ports
    foreach s {+ -} {
        set new [format %.10g [expr "$v $s $d"]]
        if {[string is integer -strict $v] && [string is integer -strict $d]} { set new [expr "$v $s $d"] }
        set dir [expr {$s eq $loose ? "loosens" : "tightens"}]
        set f $D/sdc_${k}_${key}_[expr {$s eq "+" ? "up" : "down"}].sdc
        wr $f [damage_line $sdc $cmd $sel $new]
        must_fail "SDC $cmd $sel $key $v -> $new ($dir)" "* $new == spec $key $v" -sdc $f {*}$ports
    }
}
# ---- structural damage
set ck [spec::get sdc_clock_port]
foreach {name want text} [list \
    missing_load     {load: set_load present} [join [lsearch -all -inline -not [split $sdc \n] {set_load *}] \n] \
    extra_derate     {derate: set_timing_derate -late 1.0 == spec derate_late *} "$sdc\nset_timing_derate -late 1.0" \
    false_path       {SDC command not understood or not allowed: set_false_path} "$sdc\nset_false_path -from \[get_ports {D}\]" \
    derate_cell_only {derate -late applies to all (no -cell_delay)} [string map [list "set_timing_derate -late" "set_timing_derate -cell_delay -late"] $sdc] \
    second_clock     {exactly one clock (2)} "$sdc\ncreate_clock -name C2 -period 20 \[get_ports {D}\]" ] {
    set f $D/sdc_$name.sdc; wr $f $text
    must_fail "SDC $name" $want -sdc $f {*}$ports
}
# ---- corner table
set rcs [lsort -unique [lmap {p r} [spec::get rc_pairs] {set r}]]
foreach r $rcs { foreach line $rct { set l [split $line \t]; if {[lindex $l 1] eq $r} { set RCROW($r) [lrange $l 1 end] } } }
foreach r $rcs { if {![info exists RCROW($r)]} { check 0 "TEST ERROR: corner table has no row of RC corner $r"; incr nerr } }
must_pass "control: corner table" -rc $rcfile
# the item of a corner-table case is the process corner's row: its name, rules, tech LEF and sheet
# resistances may all be named; a DIFF of another corner's row is not allowed
# a) each process corner paired with each other RC corner, consistently (name, files, ohm/sq)
foreach p [spec::get corners] {
    set ::ALSO [list "$p *"]
    set row [row_of $rct $p]
    foreach r $rcs {
        if {$r eq [lindex $row 1] || ![info exists RCROW($r)]} continue
        set f $D/rc_pair_${p}_$r.tsv
        wr $f [join [set_row $rct $p [concat $p $RCROW($r)]] \n]\n
        must_fail "corner table: $p paired with $r instead of [lindex $row 1]" "$p -> RC $r (spec [lindex $row 1])" -rc $f
    }
}
set ss [row_of $rct ss]; set ff [row_of $rct ff]; set tt [row_of $rct tt]
# b) ss and ff swapped (both moved at once)
set ::ALSO {{ss *} {ff *}}
set f $D/rc_pair_swap_ss_ff.tsv
wr $f [join [set_row [set_row $rct ss [concat ss [lrange $ff 1 end]]] ff [concat ff [lrange $ss 1 end]]] \n]\n
must_fail "corner table: ss and ff pairs swapped" "ff -> RC [lindex $ss 1] (spec [lindex $ff 1])" -rc $f
# c) only the rules file / only the tech LEF of tt moved to each other RC corner
set ::ALSO {{tt *}}
foreach r $rcs {
    if {$r eq [lindex $tt 1] || ![info exists RCROW($r)]} continue
    set f $D/rc_tt_rules_$r.tsv
    wr $f [join [set_row $rct tt [lreplace $tt 2 2 [lindex $RCROW($r) 1]]] \n]\n
    must_fail "corner table: tt rules of $r" "tt OpenRCX rules [file tail [lindex $RCROW($r) 1]] *" -rc $f
    set f $D/rc_tt_tlef_$r.tsv
    wr $f [join [set_row $rct tt [lreplace $tt 3 3 [lindex $RCROW($r) 2]]] \n]\n
    must_fail "corner table: tt tech LEF of $r" "tt tech LEF [file tail [lindex $RCROW($r) 2]] *" -rc $f
}
# d) only the RC name swapped between ss and ff (files unchanged)
set ::ALSO {{ss *} {ff *}}
set f $D/rc_rcname_swap.tsv
wr $f [join [set_row [set_row $rct ss [lreplace $ss 1 1 [lindex $ff 1]]] ff [lreplace $ff 1 1 [lindex $ss 1]]] \n]\n
must_fail "corner table: RC names of ss and ff swapped" "ss -> RC [lindex $ff 1] (spec [lindex $ss 1])" -rc $f
# e) sheet resistance of every corner, li1 and met1, just past the kit value both ways
array set rpsq_key {4 {li1 rc_li1_rpsq 0.01} 5 {met1 rc_met1_rpsq 0.001}}
foreach p [spec::get corners] {
    set ::ALSO [list "$p *"]
    set row [row_of $rct $p]
    foreach col {4 5} {
        lassign $rpsq_key($col) layer key d
        set v [lindex $row $col]
        foreach s {+ -} {
            set new [format %.10g [expr "$v $s $d"]]
            set f $D/rc_${p}_${layer}_[expr {$s eq "+" ? "up" : "down"}].tsv
            wr $f [join [set_row $rct $p [lreplace $row $col $col $new]] \n]\n
            must_fail "corner table: $p $layer $v -> $new ohm/sq" "$p $layer $new == spec ${key}([lindex $row 1]) *" -rc $f
        }
    }
}
set ::ALSO {}
# ---- platform: the CI corner's tech LEF and rules replaced by another corner's
set cir [lindex $citr 1]
foreach r $rcs {
    if {$r eq $cir || ![info exists RCROW($r)]} continue
    foreach {what file src} [list tlef lef/tech.tlef [lindex $RCROW($r) 2] rules rcx_rules [lindex $RCROW($r) 1]] {
        set P $D/platform_${what}_$r
        file mkdir $P/lef
        file copy -force $B/platform/lef/tech.tlef $P/lef/tech.tlef
        file copy -force $B/platform/rcx_rules $P/rcx_rules
        file copy -force $src $P/$file
        must_fail "platform with the $r [expr {$what eq "tlef" ? "tech LEF" : "OpenRCX rules"}]" \
            [expr {$what eq "tlef" ? "platform tech LEF is the kit's *" : "platform OpenRCX rules are the kit's *"}] -platform $P
    }
}
# ---- sign-off summary naming another extraction corner
foreach r $rcs {
    if {$r eq $cir || ![info exists RCROW($r)]} continue
    set f $D/summary_$r.tsv
    wr $f "rc_corner\t$ci $r [file tail [lindex $RCROW($r) 1]]\n"
    must_fail "sign-off summary with extraction corner $r" "sign-off extraction used $ci $r *" -signoff $f
}
# ---- Liberty in other units (the SDC numbers would then mean something else)
foreach {name want from to} {
    lib_cap_ff  {Liberty capacitive_load_unit (1,pf) *} {capacitive_load_unit (1, "pf")} {capacitive_load_unit (1, "ff")}
    lib_time_ps {Liberty time_unit 1ns *}               {time_unit : "1ns"} {time_unit : "1ps"}} {
    set t [rd $lib]
    regsub -all {capacitive_load_unit\s*\(\s*1\s*,\s*"?pf"?\s*\)} $t {capacitive_load_unit (1, "pf")} t
    regsub -all {time_unit\s*:\s*"?1ns"?} $t {time_unit : "1ns"} t
    set t2 [string map [list $from $to] $t]
    if {$t2 eq $t} { check 0 "TEST ERROR: Liberty $name: '$from' not found"; incr nerr; continue }
    set f $D/$name.lib; wr $f $t2
    must_fail "Liberty $name" $want -lib $f
}
# ---- harness probe: a checker that cannot read its input (a missing corner table) gives no
# verdict line and must be classed as a tool error, never as a catch
puts "probe: block_spec_check on a missing corner table (its error output follows)"
lassign [spec_check -rc $D/no_such_table.tsv] v rc diffs
figure spec_damage_probe_tool_error [expr {$v eq "error"}] bool "= 1 (exit $rc, no SPEC_CHECK line)"
check [expr {$v eq "error"}] "probe: block_spec_check on a missing corner table is classed as a tool error ($v)"
figure spec_damage_caught $caught/$n cases "all"
figure spec_damage_test_errors $nerr count "0"
if {![llength $::T_FAILS]} { file delete -force $D } else { puts "copies kept in $D" }
finish
