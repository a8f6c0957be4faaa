#!/usr/bin/env tclsh
# Gate 05: the Liberty view is complete and OpenSTA reads it cleanly and correctly.
#   tclsh tests/05_liberty.tcl            builds `make lib`, checks build/lib/<tt lib> and, if it
#                                         exists, the committed lib/<tt lib>
#   tclsh tests/05_liberty.tcl FILE...    checks the given Liberty files only (no make; used by
#                                         tests/12_damage_lib.tcl)
# Checks, per file:
#   1. structure (own Tcl parser, scripts/liberty.tcl): library name, units, delay_model
#      table_lookup, operating conditions, thresholds = spec, voltage_map, ret_msff with area,
#      pg_pins, ff (IQ,IQN) next_state D clocked_on CK, Q function IQ, CK clock, pin caps
#      (capacitance / rise / fall) on CK and D, CK->Q rising_edge with cell_rise/cell_fall/
#      rise_transition/fall_transition 7x7 over spec char_slews x char_loads, setup_rising and
#      hold_rising with rise+fall constraints >= 3x3, leakage_power for all 8 (CK,D,IQ) states and
#      cell_leakage_power = their mean, internal_power on Q (7x7, related CK), CK and D;
#      tap_slice / fill_slice with area, pg_pins, no logic pins. Every number is a number.
#   2. OpenSTA 3.1 reads it with no warning and no error.
#   3. OpenSTA read-back (one-instance netlist, get_property on timing edges) equals the Liberty
#      text: every CK->Q table entry (rise/fall), every setup/hold entry (rise/fall), the
#      min_pulse_width entries, the D/CK pin capacitance.
#   4. a 3-flop chain timed under the spec SDC (period, in/out delay, load, input and clock
#      transition, derates early/late) has no setup/hold/pulse-width/slew/capacitance violation.
# Verdict per file: "FILE <file>: ok" or "FILE <file>: FAIL (n check(s))", and the final FAIL line
# names every failing file (tests/12_damage_lib.tcl hands it a damaged copy beside an undamaged one:
# the damaged file alone must fail).
set REPO [file dirname [file dirname [file normalize [info script]]]]
cd $REPO
source spec.tcl
source scripts/liberty.tcl
if {[catch {spec::check_kit} err]} { puts "FAIL: $err"; exit 1 }

# every failed check belongs to the file being checked (::curfile; "" before the first): the
# verdict names each failing file, and a file with no failed check is said to pass
set fails {}
set curfile ""
proc fail {msg} { lappend ::fails [list $::curfile $msg]; puts "  check failed: $msg" }
proc figure {name val unit limit} { puts "FIGURE $name = $val $unit (limit $limit)" }
proc near {a b {rel 1e-5} {abs 1e-9}} { expr {abs($a - $b) <= max($abs, $rel*abs($b))} }
proc isnum {x} { string is double -strict $x }

set libname "[spec::get lib_name]__[spec::get lib_corner_ci]"
set files $argv
if {![llength $files]} {
    if {[catch {exec make -C $REPO lib >@ stdout 2>@ stderr} err]} { puts "FAIL: make lib: $err"; exit 1 }
    set files [list build/lib/$libname.lib]
    if {[file exists lib/$libname.lib]} { lappend files lib/$libname.lib }
    # what the Liberty cost (issue 7 item 7), from char_lib's raw figures
    set cf [open build/lib/$libname.lib.char.tcl]; set raw [read $cf]; close $cf
    if {[dict exists $raw cost]} {
        set c [dict get $raw cost]
        figure char_ngspice_runs [dict get $c ngspice_runs] runs "info ([dict get $c tasks_costed] of [dict get $c tasks] tasks costed)"
        figure char_core_s [dict get $c core_s] core-s "info (ngspice wall time summed, one thread each)"
    } else { fail "build/lib/$libname.lib.char.tcl has no cost" }
}
set slews [spec::get char_slews]; set loads [spec::get char_loads]
set vdd [spec::get vdd]
set work [file join $REPO build test 05_liberty]
file mkdir $work

proc attr {stmts name} { set a [lib::find $stmts [list $name]]; if {$a eq "" || [lindex $a 0] ne "attr"} { return "" }; return [lindex $a 2] }
proc cplx {stmts name} {
    set out {}
    foreach s $stmts { if {[lindex $s 0] eq "complex" && [lindex $s 1] eq $name} { lappend out [lindex $s 2] } }
    return $out
}
proc same_list {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {![isnum $x] || ![near $x $y 1e-9 1e-12]} { return 0 } }
    return 1
}
# a table group -> checks its shape and numbers; returns lib::table dict
proc chk_table {where g n1 n2 {i1 ""} {i2 ""}} {
    if {$g eq ""} { fail "$where: table missing"; return "" }
    set t [lib::table $g]
    set v [dict get $t values]
    if {[llength [dict get $t index_1]] < $n1} { fail "$where: index_1 has [llength [dict get $t index_1]] < $n1 entries" }
    if {$n2 > 0 && [llength [dict get $t index_2]] < $n2} { fail "$where: index_2 has [llength [dict get $t index_2]] < $n2 entries" }
    if {$i1 ne "" && ![same_list [dict get $t index_1] $i1]} { fail "$where: index_1 [dict get $t index_1] != spec $i1" }
    if {$i2 ne "" && ![same_list [dict get $t index_2] $i2]} { fail "$where: index_2 [dict get $t index_2] != spec $i2" }
    set nr [expr {$n2 > 0 ? [llength [dict get $t index_1]] : 1}]
    set nc [expr {$n2 > 0 ? [llength [dict get $t index_2]] : [llength [dict get $t index_1]]}]
    if {[llength $v] != $nr} { fail "$where: [llength $v] rows, expected $nr" }
    foreach row $v {
        if {[llength $row] != $nc} { fail "$where: row of [llength $row] values, expected $nc" }
        foreach x $row { if {![isnum $x]} { fail "$where: value '$x' is not a number" } }
    }
    foreach x [concat [dict get $t index_1] [dict get $t index_2]] { if {![isnum $x]} { fail "$where: index '$x' not a number" } }
    return $t
}

proc check_structure {file} {
    global slews loads vdd libname
    set f [open $file]; set txt [read $f]; close $f
    if {[catch {lib::parse $txt} st]} { fail "$file: parse error: $st"; return }
    set libs [lib::groups $st library]
    if {[llength $libs] != 1} { fail "$file: [llength $libs] library groups"; return }
    set L [lindex $libs 0]; set B [lindex $L 3]
    if {[lindex $L 2 0] ne $libname} { fail "library name '[lindex $L 2 0]' != $libname" }
    foreach {a want} [list delay_model table_lookup time_unit 1ns voltage_unit 1V leakage_power_unit 1nW] {
        if {[attr $B $a] ne $want} { fail "$a = '[attr $B $a]', expected $want" }
    }
    if {[attr $B current_unit] ni {1mA 1uA}} { fail "current_unit '[attr $B current_unit]'" }
    if {[lindex [cplx $B capacitive_load_unit] 0] ne {1 pf}} { fail "capacitive_load_unit [cplx $B capacitive_load_unit] != (1, pf)" }
    set oc [lib::groups $B operating_conditions]
    if {[llength $oc] != 1} { fail "operating_conditions groups: [llength $oc]" } else {
        set ocb [lindex $oc 0 3]
        if {![isnum [attr $ocb voltage]] || ![near [attr $ocb voltage] $vdd]} { fail "operating voltage [attr $ocb voltage]" }
        if {![isnum [attr $ocb temperature]] || ![near [attr $ocb temperature] [spec::get ci_temp]]} { fail "operating temperature [attr $ocb temperature]" }
        if {![isnum [attr $ocb process]]} { fail "operating process [attr $ocb process]" }
        if {[attr $B default_operating_conditions] ne [lindex $oc 0 2 0]} { fail "default_operating_conditions != [lindex $oc 0 2 0]" }
    }
    foreach {a key} {slew_lower_threshold_pct_rise slew_lo slew_lower_threshold_pct_fall slew_lo
                     slew_upper_threshold_pct_rise slew_hi slew_upper_threshold_pct_fall slew_hi
                     input_threshold_pct_rise delay_th input_threshold_pct_fall delay_th
                     output_threshold_pct_rise delay_th output_threshold_pct_fall delay_th} {
        set v [attr $B $a]
        if {![isnum $v] || ![near $v [expr {100.0*[spec::get $key]}]]} { fail "$a = '$v', spec [expr {100.0*[spec::get $key]}]" }
    }
    array set vm {}
    foreach a [cplx $B voltage_map] { set vm([lindex $a 0]) [lindex $a 1] }
    foreach {p v} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        if {![info exists vm($p)] || ![isnum $vm($p)] || ![near $vm($p) $v]} { fail "voltage_map $p" }
    }
    array set C {}
    foreach c [lib::groups $B cell] { set C([lindex $c 2 0]) [lindex $c 3] }
    foreach c [spec::get cells] { if {![info exists C($c)]} { fail "cell $c missing" } }
    if {![info exists C(ret_msff)]} return
    set cb $C(ret_msff)
    # pg pins
    foreach c [array names C] {
        set pg {}
        foreach g [lib::groups $C($c) pg_pin] { dict set pg [lindex $g 2 0] [attr [lindex $g 3] pg_type] }
        foreach {p t} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
            if {![dict exists $pg $p] || [dict get $pg $p] ne $t} { fail "$c: pg_pin $p (pg_type $t) missing" }
        }
        set a [attr $C($c) area]
        if {![isnum $a] || $a <= 0} { fail "$c: area '$a'" } else { figure area_$c $a um2 "> 0" }
    }
    foreach c {tap_slice fill_slice} {
        if {![info exists C($c)]} continue
        if {[llength [lib::groups $C($c) pin]]} { fail "$c has logic pins" }
        if {[attr $C($c) dont_touch] ne "true"} { fail "$c: dont_touch not true" }
    }
    # ff
    set ff [lib::groups $cb ff]
    if {[llength $ff] != 1 || [lindex $ff 0 2] ne {IQ IQN}} { fail "ff (IQ,IQN) missing" } else {
        set fb [lindex $ff 0 3]
        if {[attr $fb next_state] ne "D"} { fail "ff next_state '[attr $fb next_state]'" }
        if {[attr $fb clocked_on] ne "CK"} { fail "ff clocked_on '[attr $fb clocked_on]'" }
    }
    array set P {}
    foreach p [lib::groups $cb pin] { set P([lindex $p 2 0]) [lindex $p 3] }
    foreach p {CK D Q} { if {![info exists P($p)]} { fail "pin $p missing"; return } }
    if {[attr $P(Q) function] ne "IQ"} { fail "Q function '[attr $P(Q) function]'" }
    if {[attr $P(Q) direction] ne "output"} { fail "Q direction" }
    if {[attr $P(CK) clock] ne "true"} { fail "CK clock not true" }
    foreach p {CK D} {
        if {[attr $P($p) direction] ne "input"} { fail "$p direction" }
        foreach a {capacitance rise_capacitance fall_capacitance} {
            set v [attr $P($p) $a]
            if {![isnum $v] || $v < 1e-4 || $v > 0.02} { fail "$p $a '$v' outside 0.1..20 fF" } else { figure ${p}_$a $v pF "0.0001..0.02" }
        }
    }
    # CK->Q arc
    set arcs [lib::groups $P(Q) timing timing_type rising_edge]
    if {[llength $arcs] != 1} { fail "Q: [llength $arcs] rising_edge arcs" } else {
        set ab [lindex $arcs 0 3]
        if {[attr $ab related_pin] ne "CK"} { fail "rising_edge related_pin" }
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            set t [chk_table "Q $k" [lindex [lib::groups $ab $k] 0] 7 7 $slews $loads]
            if {$t eq ""} continue
            foreach row [dict get $t values] {
                set prev -1
                foreach x $row {
                    if {[isnum $x] && ($x <= 0 || $x < $prev)} { fail "Q $k: not positive / not rising with load: $row"; break }
                    set prev $x
                }
            }
        }
    }
    # constraints
    foreach kind {setup hold} {
        set arcs [lib::groups $P(D) timing timing_type ${kind}_rising]
        if {[llength $arcs] != 1} { fail "D: [llength $arcs] ${kind}_rising arcs"; continue }
        set ab [lindex $arcs 0 3]
        if {[attr $ab related_pin] ne "CK"} { fail "${kind}_rising related_pin" }
        foreach e {rise fall} {
            set t [chk_table "D ${kind} ${e}_constraint" [lindex [lib::groups $ab ${e}_constraint] 0] 3 3]
            if {$t ne ""} { figure ${kind}_${e}_00 [lindex [dict get $t values] 0 0] ns "table >= 3x3" }
        }
    }
    set mpw [lib::groups $P(CK) timing timing_type min_pulse_width]
    foreach g $mpw { foreach e {rise fall} { chk_table "CK min_pulse_width $e" [lindex [lib::groups [lindex $g 3] ${e}_constraint] 0] 3 0 } }
    # leakage
    set states {}
    set sum 0.0
    foreach g [lib::groups $cb leakage_power] {
        set w [attr [lindex $g 3] when]; set v [attr [lindex $g 3] value]
        if {![isnum $v] || $v < 0} { fail "leakage '$w' value '$v'"; continue }
        set key [lsort [split $w &]]
        lappend states $key
        set sum [expr {$sum + $v}]
    }
    set want {}
    foreach ck {!CK CK} { foreach d {!D D} { foreach q {!IQ IQ} { lappend want [lsort [list $ck $d $q]] } } }
    if {[lsort $states] ne [lsort $want]} { fail "leakage states [lsort $states] != all 8 (CK,D,IQ)" }
    set cl [attr $cb cell_leakage_power]
    if {![isnum $cl] || [llength $states] == 0 || ![near $cl [expr {$sum/[llength $states]}] 1e-4 1e-9]} { fail "cell_leakage_power '$cl' != mean of states" } else { figure cell_leakage_power $cl nW "mean of 8 states" }
    # internal power
    set ip [lib::groups $P(Q) internal_power]
    if {[llength $ip] != 1 || [attr [lindex $ip 0 3] related_pin] ne "CK"} { fail "Q internal_power (related CK) missing" } else {
        foreach e {rise_power fall_power} { chk_table "Q internal $e" [lindex [lib::groups [lindex $ip 0 3] $e] 0] 7 7 $slews $loads }
    }
    foreach p {CK D} {
        set ip [lib::groups $P($p) internal_power]
        if {[llength $ip] != 1} { fail "$p internal_power missing"; continue }
        foreach e {rise_power fall_power} { chk_table "$p internal $e" [lindex [lib::groups [lindex $ip 0 3] $e] 0] 7 0 $slews }
    }
    # every number-looking word really is a number (OpenSTA accepts garbage silently)
    foreach {k v} [lib::flatten $st] {
        if {[regexp {(index_\d|values|value|capacitance|area|voltage$|temperature|process|_pct_|max_|leakage_power$)} [lindex [split $k /] end]] && ![string match *_unit* $k]} {
            foreach x $v { if {![isnum $x] && ![regexp {^[!&A-Za-z_]+$} $x]} { fail "$k: '$x' is not a number" } }
        }
    }
    return $st
}

proc run_sta {file} {
    global work slews loads REPO
    set f [open $file]; set txt [read $f]; close $f
    set st [lib::parse $txt]
    set L [lindex [lib::groups $st library] 0]
    set lname [lindex $L 2 0]
    set cb ""; foreach c [lib::groups [lindex $L 3] cell] { if {[lindex $c 2 0] eq "ret_msff"} { set cb [lindex $c 3] } }
    array set P {}
    foreach p [lib::groups $cb pin] { set P([lindex $p 2 0]) [lindex $p 3] }
    set tag [string map {/ _ . _} [file tail [file dirname $file]]_[file tail $file]]
    set dir [file join $work $tag]; file mkdir $dir
    set v [open $dir/one.v w]
    puts $v "module one (CK, D, Q);\n  input CK, D;\n  output Q;\n  ret_msff u1 (.CK(CK), .D(D), .Q(Q));\nendmodule"
    close $v
    set nb 3
    set v [open $dir/chain.v w]
    puts $v "module chain (CK, D, Q);\n  input CK, D;\n  output Q;\n  wire n0, n1, n2, n3;\n  assign n0 = D;"
    puts $v "  ret_msff u1 (.CK(CK), .D(D), .Q(n1));\n  ret_msff u2 (.CK(CK), .D(n1), .Q(n2));\n  ret_msff u3 (.CK(CK), .D(n2), .Q(Q));\n  tap_slice t1 ();\n  fill_slice f1 ();\nendmodule"
    close $v
    set consd [spec::get char_cons_slews_d]; set consk [spec::get char_cons_slews_ck]
    set s [open $dir/sta.tcl w]
    puts $s "read_liberty [file normalize $file]"
    puts $s "read_verilog $dir/one.v\nlink_design one"
    puts $s "create_clock -name clk -period 10 \[get_ports CK\]"
    puts $s "set e_ckq \[get_timing_edges -from u1/CK -to u1/Q\]"
    puts $s "foreach s {$slews} { foreach c {$loads} {"
    puts $s "  set_clock_transition \$s \[get_clocks clk\]; set_load \$c \[get_ports Q\]"
    puts $s "  puts \"RB ckq \$s \$c \[get_property \$e_ckq delay_max_rise\] \[get_property \$e_ckq delay_max_fall\]\" } }"
    puts $s "set_load [lindex $loads 0] \[get_ports Q\]"
    puts $s "foreach sd {$consd} { foreach sc {$consk} {"
    puts $s "  set_clock_transition \$sc \[get_clocks clk\]; set_input_transition \$sd \[get_ports D\]"
    puts $s "  foreach e \[get_timing_edges -from u1/CK -to u1/D\] { puts \"RB \[lindex \[get_property \$e full_name\] end\] \$sd \$sc \[get_property \$e delay_max_rise\] \[get_property \$e delay_max_fall\]\" } } }"
    puts $s "foreach sc {$consk} { set_clock_transition \$sc \[get_clocks clk\]"
    puts $s "  foreach e \[get_timing_edges -from u1/CK -to u1/CK\] { puts \"RB mpw \$sc \[get_property \$e delay_max_rise\] \[get_property \$e delay_max_fall\]\" } }"
    puts $s "foreach p {CK D} { puts \"RB cap \$p \[get_property \[get_lib_pins $lname/ret_msff/\$p\] capacitance\]\" }"
    # the chain under the spec SDC
    puts $s "read_verilog $dir/chain.v\nlink_design chain"
    puts $s "create_clock -name clk -period [spec::get sdc_period] \[get_ports [spec::get sdc_clock_port]\]"
    puts $s "set_clock_transition [spec::get sdc_clk_tran] \[get_clocks clk\]"
    puts $s "set_input_delay [spec::get sdc_in_delay] -clock clk \[get_ports D\]"
    puts $s "set_output_delay [spec::get sdc_out_delay] -clock clk \[get_ports Q\]"
    puts $s "set_input_transition [spec::get sdc_in_tran] \[get_ports D\]"
    puts $s "set_load [spec::get sdc_load] \[get_ports Q\]"
    puts $s "set_timing_derate -early [spec::get derate_early]\nset_timing_derate -late [spec::get derate_late]"
    puts $s "set_max_transition [spec::get max_transition] \[current_design\]"
    puts $s "set_max_capacitance [spec::get max_capacitance] \[current_design\]"
    puts $s "set_max_fanout [spec::get max_fanout] \[current_design\]"
    puts $s "report_checks -path_delay max -fields {slew cap input_pins} -digits 4"
    puts $s "report_checks -path_delay min -fields {slew cap input_pins} -digits 4"
    puts $s "puts \"RB wns_max \[worst_slack -max\]\""
    puts $s "puts \"RB wns_min \[worst_slack -min\]\""
    puts $s "puts \"RB npaths \[llength \[find_timing_paths -path_delay min_max -group_path_count 100 -endpoint_path_count 10\]\]\""
    puts $s "report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators"
    puts $s "puts RB_VIOL_END"
    puts $s "report_check_types -min_pulse_width -verbose"
    puts $s "puts STA_DONE"
    close $s
    set rc [catch {exec sta -no_init -exit $dir/sta.tcl 2>@1} out]
    set f [open $dir/sta.log w]; puts $f $out; close $f
    if {$rc || ![string match *STA_DONE* $out]} { fail "$file: sta did not complete (see $dir/sta.log): [lindex [split $out \n] end]"; return }
    set warn [regexp -all -inline -line {^.*(Warning|Error|warning|error).*$} $out]
    if {[llength $warn]} { fail "$file: OpenSTA printed [llength $warn] warning/error lines: [lindex $warn 0]" }
    figure sta_warnings [llength $warn] lines "0"
    # read-back vs text
    set arc [lindex [lib::groups $P(Q) timing timing_type rising_edge] 0 3]
    set tr [lib::table [lindex [lib::groups $arc cell_rise] 0]]; set tf [lib::table [lindex [lib::groups $arc cell_fall] 0]]
    foreach k {setup hold} {
        set a [lindex [lib::groups $P(D) timing timing_type ${k}_rising] 0 3]
        set CT($k,rise) [lib::table [lindex [lib::groups $a rise_constraint] 0]]
        set CT($k,fall) [lib::table [lindex [lib::groups $a fall_constraint] 0]]
    }
    set mp [lindex [lib::groups $P(CK) timing timing_type min_pulse_width] 0 3]
    set n 0; set bad 0
    foreach line [split $out \n] {
        if {![string match "RB *" $line]} continue
        set w [lrange $line 1 end]
        switch [lindex $w 0] {
            ckq {
                lassign $w - s c r fl
                set i [lsearch -exact -real $slews $s]; set j [lsearch -exact -real $loads $c]
                foreach {got t e} [list $r $tr rise $fl $tf fall] {
                    set want [lindex [dict get $t values] $i $j]
                    incr n
                    if {![isnum $got] || ![isnum $want] || ![near $got $want 0 6e-7]} { incr bad; fail "readback CK->Q $e s=$s c=$c: sta $got, text $want" }
                }
                if {$s == [spec::get report_slew] && $c == [spec::get report_load]} {
                    figure sta_ckq_rise $r ns "= text [lindex [dict get $tr values] $i $j]"
                    figure sta_ckq_fall $fl ns "= text [lindex [dict get $tf values] $i $j]"
                }
            }
            setup - hold {
                lassign $w k sd sc r fl
                foreach {got e} [list $r rise $fl fall] {
                    set t $CT($k,$e)
                    set ii [lsearch -exact -real [dict get $t index_1] $sd]; set jj [lsearch -exact -real [dict get $t index_2] $sc]
                    set want [lindex [dict get $t values] $ii $jj]
                    incr n
                    if {![isnum $got] || ![isnum $want] || ![near $got $want 0 6e-7]} { incr bad; fail "readback $k $e sd=$sd sc=$sc: sta $got, text $want" }
                }
            }
            mpw {
                lassign $w - sc r fl
                if {$mp eq ""} continue
                # OpenSTA's width edge: delay_max_rise is the check closing at the CK rise = the
                # low pulse = fall_constraint; delay_max_fall = the high pulse = rise_constraint
                # (same mapping seen on the kit's dfxtp_1)
                foreach {got e} [list $r fall $fl rise] {
                    set t [lib::table [lindex [lib::groups $mp ${e}_constraint] 0]]
                    set want [lindex [dict get $t values] 0 [lsearch -exact -real [dict get $t index_1] $sc]]
                    incr n
                    if {![isnum $got] || ![isnum $want] || ![near $got $want 0 6e-7]} { incr bad; fail "readback min_pulse_width $e sc=$sc: sta $got, text $want" }
                }
            }
            cap {
                lassign $w - p got
                set c [attr $P($p) capacitance]; set cr [attr $P($p) rise_capacitance]; set cf [attr $P($p) fall_capacitance]
                incr n
                if {![isnum $got] || !([near $got $c 0 6e-7] || [near $got $cr 0 6e-7] || [near $got $cf 0 6e-7])} { incr bad; fail "readback cap $p: sta $got, text $c/$cr/$cf" }
            }
            wns_max - wns_min {
                set k [lindex $w 0]; set v [lindex $w 1]
                figure chain_$k $v ns ">= 0"
                if {![isnum $v] || $v < 0} { fail "chain: $k = $v < 0" }
            }
            npaths {
                figure chain_paths [lindex $w 1] "" "> 0"
                if {[lindex $w 1] < 1} { fail "chain: no timing path found" }
            }
        }
    }
    figure sta_readback_values $n "" "all equal the text ([expr {49*2 + 9*4}] or more)"
    if {$n < 49*2 + 9*4} { fail "only $n values read back" }
    # violators section must be empty
    if {[regexp {RB wns_min[^\n]*\n(.*)RB_VIOL_END} $out -> vio]} {
        if {[regexp -nocase {VIOLATED|violat} $vio]} { fail "chain: report_check_types shows violators" }
    } else { fail "chain: check report missing" }
    if {[regexp {VIOLATED} $out]} { fail "chain: VIOLATED in reports" }
}

foreach file $files {
    puts "== $file"
    set curfile $file
    set n0 [llength $fails]
    if {![file exists $file]} { fail "$file missing" } else {
        if {[catch {check_structure $file} err]} { fail "$file: structure check stopped: $err" }
        if {[catch {run_sta $file} err]} { fail "$file: OpenSTA check stopped: $err" }
    }
    set n [expr {[llength $fails] - $n0}]
    # one verdict line per file (tests/12_damage_lib.tcl reads them: a damaged file must fail, the
    # other must pass)
    puts "FILE $file: [expr {$n ? "FAIL ($n check(s))" : "ok"}]"
}
if {[llength $fails]} {
    set bad [lsort -unique [lmap x $fails { expr {[lindex $x 0] eq "" ? "(build)" : [lindex $x 0]} }]]
    puts "FAIL: [llength $fails] check(s) in [join $bad {, }]: [lindex $fails 0 1]"
    exit 1
}
puts PASS
exit 0
