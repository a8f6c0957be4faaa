#!/usr/bin/env tclsh
# Compare the block's timing set-up with spec.tcl; exit 1 on any difference.
#   tclsh scripts/block_spec_check.tcl ?-sdc FILE?... ?-rc rc_corners.tsv? ?-lib LIBERTY?
#                                      ?-ports BLOCK.v? ?-platform DIR? ?-signoff summary.tsv?
# -sdc       an SDC (generated, or as written by the flow): clock port/period, clock transition,
#            input/output delay on every data port, input transition, load, derates
#            (set_timing_derate -early/-late), max transition/capacitance/fanout. Each value must
#            be present, appear with one value only, and equal the spec's; any other command fails.
# -rc        the corner table: for every process corner of the spec, the RC corner of rc_pairs,
#            the kit's OpenRCX calibre rules and tech LEF of that RC corner, and li1/met1 ohm/sq,
#            read again here from the kit's tech LEF, equal to rc_li1_rpsq / rc_met1_rpsq.
# -lib       Liberty units must be the spec's (ns, pF), so SDC numbers mean what the spec says.
# -ports     the block's Verilog: which ports are inputs/outputs (delays must cover all).
# -platform  the platform the run used: its tech LEF and OpenRCX rules must be the CI corner's.
# -signoff   sign-off summary: the extraction corner used must be the CI corner's.
set repo [file normalize [file join [file dirname [info script]] ..]]
source $repo/spec.tcl
set kit [spec::check_kit]
set pdk $::env(PDK_ROOT)/$kit
set bad 0
proc ok {cond msg} {
    if {$cond} { puts "ok   $msg" } else { puts "DIFF $msg"; incr ::bad }
    return $cond
}
proc rd {p} { set fh [open $p r]; set t [read $fh]; close $fh; return $t }
proc num_eq {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-12)}]
}
set sdcs {}; set rc ""; set lib ""; set ports ""; set plat ""; set so ""
foreach {k v} $argv {
    switch -- $k {
        -sdc { lappend sdcs $v } -rc { set rc $v } -lib { set lib $v } -ports { set ports $v }
        -platform { set plat $v } -signoff { set so $v }
        default { puts "usage: see header"; exit 2 }
    }
}
set ck [spec::get sdc_clock_port]
set ins {}; set outs {}
if {$ports ne ""} {
    set v [rd $ports]
    foreach {- l} [regexp -all -inline {\minput\s+([^;]+);} $v] { foreach p [split $l ", "] { if {$p ne ""} { lappend ins $p } } }
    foreach {- l} [regexp -all -inline {\moutput\s+([^;]+);} $v] { foreach p [split $l ", "] { if {$p ne ""} { lappend outs $p } } }
    ok [expr {$ck in $ins}] "clock port $ck is an input of [file tail $ports]"
    set ins [lsearch -all -inline -not -exact $ins $ck]
}

# ---- SDC: evaluated in a safe interpreter with stubs that record every value
proc sdc_read {file} {
    set i [interp create -safe]
    $i eval {
        set ::rec {}
        proc get_ports {args} { return [list port {*}[lindex $args end]] }
        proc get_clocks {args} { return [list clock {*}[lindex $args end]] }
        proc current_design {args} { if {[llength $args]} { lappend ::rec [list current_design {} [lindex $args 0]] }; return [list design] }
        proc all_inputs {args} { return [list port *in] }
        proc all_outputs {args} { return [list port *out] }
        proc set_propagated_clock {args} { }
        proc rec {cmd opts val objs} { lappend ::rec [list $cmd $opts $val $objs] }
        proc create_clock {args} {
            set name ""; set per ""; set objs {}
            for {set k 0} {$k < [llength $args]} {incr k} {
                set a [lindex $args $k]
                switch -- $a { -name { set name [lindex $args [incr k]] } -period { set per [lindex $args [incr k]] }
                    -waveform { lappend ::rec [list clock_waveform {} [lindex $args [incr k]] {}] }
                    default { set objs $a } }
            }
            rec create_clock $name $per $objs
        }
        # generic: first non-option word is the value, options (-x or -x v) kept, last word = objects
        proc generic {cmd valopts args} {
            set opts {}; set val {}; set objs {}
            for {set k 0} {$k < [llength $args]} {incr k} {
                set a [lindex $args $k]
                if {[string match -* $a] && ![string is double -strict $a]} {
                    if {$a in $valopts} { lappend opts $a [lindex $args [incr k]] } else { lappend opts $a }
                } elseif {$val eq {}} { set val $a } else { set objs $a }
            }
            rec $cmd $opts $val $objs
        }
        foreach c {set_clock_transition set_input_transition set_load set_timing_derate
                   set_max_transition set_max_capacitance set_max_fanout} {
            proc $c {args} "generic $c {} {*}\$args"
        }
        foreach c {set_input_delay set_output_delay} { proc $c {args} "generic $c {-clock -reference_pin} {*}\$args" }
        proc unknown {args} { rec UNKNOWN {} [lindex $args 0] {} }
    }
    if {[catch {$i eval [rd $file]} err]} { interp delete $i; return [list [list ERROR {} $err {}]] }
    set r [$i eval {set ::rec}]
    interp delete $i
    return $r
}
proc sdc_vals {rec cmd {opt ""}} {      ;# values of cmd (optionally only with option opt)
    set out {}
    foreach r $rec {
        lassign $r c o v objs
        if {$c ne $cmd} continue
        if {$opt ne "" && [lsearch -exact $o $opt] < 0} continue
        lappend out [list $v $o $objs]
    }
    return $out
}
proc one_value {rec cmd key what {opt ""}} {
    set vs [sdc_vals $rec $cmd $opt]
    set want [spec::get $key]
    if {![ok [expr {[llength $vs] > 0}] "$what: $cmd$opt present"]} { return {} }
    foreach v $vs {
        ok [num_eq [lindex $v 0] $want] "$what: $cmd $opt [lindex $v 0] == spec $key $want"
    }
    return $vs
}
foreach f $sdcs {
    puts "---- SDC [file tail $f] ($f)"
    set rec [sdc_read $f]
    foreach r $rec {
        lassign $r c o v
        if {$c in {ERROR UNKNOWN}} { ok 0 "SDC command not understood or not allowed: $v" }
    }
    set cd [sdc_vals $rec current_design]
    ok [expr {[llength $cd] == 0 || [lindex $cd 0 0] eq [spec::get blk_name]}] "current_design is [spec::get blk_name]"
    set cl [sdc_vals $rec create_clock]
    if {[ok [expr {[llength $cl] == 1}] "exactly one clock ([llength $cl])"]} {
        lassign [lindex $cl 0] per name objs
        ok [num_eq $per [spec::get sdc_period]] "clock period $per == spec sdc_period [spec::get sdc_period]"
        ok [expr {$objs eq [list port $ck]}] "clock on port $ck ($objs)"
    }
    ok [expr {[llength [sdc_vals $rec clock_waveform]] == 0}] "no -waveform (50 % duty, rising at 0)"
    one_value $rec set_clock_transition sdc_clk_tran "clock transition"
    foreach {cmd key dir plist} [list set_input_delay sdc_in_delay input $ins set_output_delay sdc_out_delay output $outs] {
        set vs [one_value $rec $cmd $key "$dir delay"]
        set covered {}
        foreach v $vs {
            lassign $v val o objs
            set ci [lsearch -exact $o -clock]
            ok [expr {$ci >= 0 && [lindex $o [expr {$ci+1}]] eq [list clock $ck]}] "$dir delay relative to clock $ck"
            foreach x {-min -max -rise -fall -network_latency_included -source_latency_included} {
                ok [expr {$x ni $o}] "$dir delay without $x"
            }
            lappend covered {*}[lrange $objs 1 end]
        }
        if {$ports ne ""} {
            ok [expr {[lsort -unique $covered] eq [lsort -unique $plist]}] "$dir delay on every $dir port {$plist} (have {$covered})"
        }
    }
    # input transition: the clock port's is sdc_clk_tran (a propagated clock takes its slew from
    # the port), every data input's is sdc_in_tran
    set nck 0; set ndat 0; set covered {}
    foreach v [sdc_vals $rec set_input_transition] {
        lassign $v val o objs
        foreach x {-min -max -rise -fall} { ok [expr {$x ni $o}] "input transition without $x" }
        if {[lrange $objs 1 end] eq [list $ck]} {
            incr nck
            ok [num_eq $val [spec::get sdc_clk_tran]] "clock port input transition $val == spec sdc_clk_tran [spec::get sdc_clk_tran]"
        } else {
            incr ndat
            ok [expr {$ck ni [lrange $objs 1 end]}] "data input transition not on the clock port"
            ok [num_eq $val [spec::get sdc_in_tran]] "input transition $val == spec sdc_in_tran [spec::get sdc_in_tran]"
            lappend covered {*}[lrange $objs 1 end]
        }
    }
    ok [expr {$nck == 1}] "one input transition on the clock port $ck ($nck)"
    ok [expr {$ndat >= 1}] "input transition on the data inputs ($ndat)"
    if {$ports ne ""} { ok [expr {[lsort -unique $covered] eq [lsort $ins]}] "input transition on every data input {$ins} (have {$covered})" }
    foreach v [one_value $rec set_load sdc_load "load"] {
        if {$ports ne ""} { ok [expr {[lsort [lrange [lindex $v 2] 1 end]] eq [lsort $outs]}] "load on {$outs}" }
        foreach x {-min -max -rise -fall -wire_load} { ok [expr {$x ni [lindex $v 1]}] "load without $x" }
    }
    foreach {opt key} {-early derate_early -late derate_late} {
        foreach v [one_value $rec set_timing_derate $key "derate" $opt] {
            foreach x {-rise -fall -clock -data -cell_delay -net_delay -cell_check} {
                ok [expr {$x ni [lindex $v 1]}] "derate $opt applies to all (no $x)"
            }
            ok [expr {[lindex $v 2] eq {}}] "derate $opt on the whole design"
        }
    }
    foreach d [sdc_vals $rec set_timing_derate] {
        ok [expr {"-early" in [lindex $d 1] || "-late" in [lindex $d 1]}] "derate [lindex $d 0] has -early or -late"
    }
    foreach {cmd key} {set_max_transition max_transition set_max_capacitance max_capacitance set_max_fanout max_fanout} {
        foreach v [one_value $rec $cmd $key "limit"] {
            ok [expr {[lindex $v 2] eq "design"}] "$cmd on current_design"
            foreach x {-clock_path -data_path -rise -fall} { ok [expr {$x ni [lindex $v 1]}] "$cmd without $x" }
        }
    }
}

# ---- Liberty units
if {$lib ne ""} {
    set t [rd $lib]
    ok [regexp -nocase {time_unit\s*:\s*"?1ns"?\s*;} $t] "Liberty time_unit 1ns (spec unit ns)"
    ok [regexp -nocase {capacitive_load_unit\s*\(\s*1\s*,\s*"?pf"?\s*\)} $t] "Liberty capacitive_load_unit (1,pf) (spec unit pF)"
}

# ---- RC corners
proc tlef_rpsq {file layer} {
    set in 0
    foreach line [split [rd $file] \n] {
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> l]} { set in [expr {$l eq $layer}] }
        if {$in && [regexp {RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)} $line -> r]} { return $r }
    }
    return none
}
set sref [spec::get stdlib_ref]
proc kit_rules {rc} { return $::pdk/libs.tech/openlane/rules.openrcx.$::kit.$rc.calibre }
proc kit_tlef {rc}  { return $::pdk/libs.ref/$::sref/techlef/${::sref}__$rc.tlef }
array set pairs [spec::get rc_pairs]
array set li [spec::get rc_li1_rpsq]
array set m1 [spec::get rc_met1_rpsq]
foreach c [spec::get corners] { ok [info exists pairs($c)] "spec rc_pairs has process corner $c" }
foreach r [lsort -unique [lmap {p r} [spec::get rc_pairs] {set r}]] {
    ok [file exists [kit_rules $r]] "kit OpenRCX rules for $r exist"
    ok [file exists [kit_tlef $r]] "kit tech LEF for $r exists"
    if {[file exists [kit_tlef $r]]} {
        set kl [tlef_rpsq [kit_tlef $r] li1]; set km [tlef_rpsq [kit_tlef $r] met1]
        ok [expr {[info exists li($r)] && [num_eq $kl $li($r)]}] "kit $r li1 $kl ohm/sq == spec rc_li1_rpsq([expr {[info exists li($r)] ? $li($r) : "?"}])"
        ok [expr {[info exists m1($r)] && [num_eq $km $m1($r)]}] "kit $r met1 $km ohm/sq == spec rc_met1_rpsq([expr {[info exists m1($r)] ? $m1($r) : "?"}])"
    }
}
# R ordering: min < nom < max in the kit (guards against a swapped file)
if {[info exists li(min)] && [info exists li(nom)] && [info exists li(max)]} {
    ok [expr {$li(min) < $li(nom) && $li(nom) < $li(max)}] "spec li1 ohm/sq min < nom < max"
}
if {$rc ne ""} {
    puts "---- RC corners [file tail $rc] ($rc)"
    set lines [split [string trim [rd $rc]] \n]
    ok [expr {[lindex $lines 0] eq "process\trc\trcx_rules\ttech_lef\tli1_rpsq\tmet1_rpsq"}] "corner table header"
    set seen {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line \t] p r rules tlef l1 mm
        lappend seen $p
        if {![ok [info exists pairs($p)] "table corner $p is in spec rc_pairs"]} continue
        ok [expr {$r eq $pairs($p)}] "$p -> RC $r (spec $pairs($p))"
        ok [expr {$rules eq [kit_rules $pairs($p)]}] "$p OpenRCX rules [file tail $rules] (spec RC: [file tail [kit_rules $pairs($p)]])"
        ok [expr {$tlef eq [kit_tlef $pairs($p)]}] "$p tech LEF [file tail $tlef] (spec RC: [file tail [kit_tlef $pairs($p)]])"
        if {[file exists $tlef]} {
            ok [num_eq $l1 [tlef_rpsq $tlef li1]] "$p li1 $l1 ohm/sq == [file tail $tlef]"
            ok [num_eq $mm [tlef_rpsq $tlef met1]] "$p met1 $mm ohm/sq == [file tail $tlef]"
        }
        if {[info exists li($pairs($p))]} {
            ok [num_eq $l1 $li($pairs($p))] "$p li1 $l1 == spec rc_li1_rpsq($pairs($p)) $li($pairs($p))"
            ok [num_eq $mm $m1($pairs($p))] "$p met1 $mm == spec rc_met1_rpsq($pairs($p)) $m1($pairs($p))"
        }
    }
    ok [expr {[lsort $seen] eq [lsort [array names pairs]] && [llength $seen] == [llength [lsort -unique $seen]]}] "table covers each spec corner once ({$seen})"
}
set ci [lindex [split [spec::get lib_corner_ci] _] 0]
if {$plat ne ""} {
    puts "---- platform $plat (CI corner $ci -> $pairs($ci))"
    ok [expr {[rd $plat/lef/tech.tlef] eq [rd [kit_tlef $pairs($ci)]]}] "platform tech LEF is the kit's [file tail [kit_tlef $pairs($ci)]]"
    ok [expr {[rd $plat/rcx_rules] eq [rd [kit_rules $pairs($ci)]]}] "platform OpenRCX rules are the kit's [file tail [kit_rules $pairs($ci)]]"
}
if {$so ne ""} {
    set used ""
    regexp -line {^rc_corner\t(.*)$} [rd $so] -> used
    ok [expr {$used eq "$ci $pairs($ci) [file tail [kit_rules $pairs($ci)]]"}] "sign-off extraction used $used"
}
puts [expr {$bad ? "SPEC_CHECK DIFF $bad" : "SPEC_CHECK OK"}]
exit [expr {$bad ? 1 : 0}]
