#!/usr/bin/env tclsh
# Gate 12 (lib): damaged and near-limit Liberty / Verilog copies must be caught by gates 05 and 06.
# Each case is made from a snapshot of the regenerated build/lib/<tt lib> in
# build/test/12_damage_lib/run_<pid>/ and handed to `tests/05_liberty.tcl FILE`,
# `tests/06_consistency_lib.tcl -compare DAMAGED REGEN` or `-verilog LIB V`.
#
# A. Every numeric entry of the Liberty (every attribute, complex attribute and table that holds
#    a number: cell_rise/cell_fall/rise_transition/fall_transition, setup/hold/min_pulse_width
#    rise/fall constraints, pin capacitance/rise_/fall_capacitance, leakage_power per state,
#    cell_leakage_power, internal power rise/fall per pin/arc, area, max_*, units, thresholds,
#    operating conditions, voltage_map, indexes ...) is damaged alone, one number at a time
#    (in a table: its largest |value|), on both sides of the limit gate 06 applies to it:
#      time (values of a table inside a timing group; limit 1 % or 0.5 ps) and
#      other (limit 1 %):       x1.011, x0.989 must fail; x1.009, x0.991 must pass
#      index (index_N, exact):  +-2e-9 must fail; +-0.5e-9 must pass (relative above 1)
#      zero-valued entries:     +-2e-12 must fail; +-0.5e-12 must pass (1e-12 noise guard)
#    0.5 ps floor on both sides: on the time entry with the smallest |value| (|x| < 40 ps, so
#    0.4 ps > 1 % and only the floor lets it pass): +-0.6 ps must fail, +-0.4 ps must pass.
#    A failing case counts only when gate 06 reports exactly one difference and it names the
#    damaged entry (its group path), the damaged and original numbers and the limit kind;
#    an exit other than 0/1, or no PASS/FAIL verdict, is a TEST ERROR.
# B. One delay halved (gate 06); gate-05 structural cases, each matched on the check that must
#    fail, each handed to gate 05 beside an undamaged copy (first and second: gate 05 judges two
#    files) and caught only when the gate fails naming the damaged file alone, the other ok;
#    Verilog specify not from the Liberty (gate 06 -verilog).
# C. The committed values only start make lib's searches (issue 22): one setup entry searched from
#    its own value and from 5 ps above and below returns the edge within char_cons_res_ns.
set REPO [file dirname [file dirname [file normalize [info script]]]]
cd $REPO
source spec.tcl
source scripts/liberty.tcl
if {[catch {spec::check_kit} err]} { puts "FAIL: $err"; exit 1 }
if {[catch {exec make -C $REPO lib >@ stdout 2>@ stderr} err]} { puts "FAIL: make lib: $err"; exit 1 }
set libname "[spec::get lib_name]__[spec::get lib_corner_ci]"
# one run folder per worker; a snapshot of the regenerated Liberty (a concurrent make cannot move it)
set dir [file normalize build/test/12_damage_lib/run_[pid]]
file delete -force $dir; file mkdir $dir
file copy -force build/lib/$libname.lib $dir/regen.lib
set regen $dir/regen.lib
set f [open $regen]; set orig [read $f]; close $f
set bad {}
set nerr 0
set REL [spec::get lib_tol_rel]; set ABS [spec::get lib_tol_abs_ns]

proc write {name txt} { set f [open $::dir/$name w]; puts -nonewline $f $txt; close $f; return $::dir/$name }
# run a gate: {exitcode output}; exit code 0/1 from the gate, anything else is a tool error
proc run {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "error"}]
    }
    return [list $code $out]
}
proc lines {out} { lsearch -all -inline -not [split [string trim $out] \n] {child process exited*} }
proc testerror {case why} { incr ::nerr; lappend ::bad "$case: TEST ERROR: $why"; puts "FIGURE damage_$case = test_error (limit a verdict) -- $why" }
# the gate's verdict: pass | fail | "" (no verdict: tool error)
proc verdict {code out} {
    set last [lindex [lines $out] end]
    if {$code == 0 && $last eq "PASS"} { return pass }
    if {$code == 1 && [string match "FAIL:*" $last]} { return fail }
    return ""
}
# expect: pass, or fail with every regexp of `need` matching a line of the gate's output
proc expect {case want need args} {
    lassign [run {*}$args] code out
    set v [verdict $code $out]
    set last [lindex [lines $out] end]
    if {$v eq ""} { testerror $case "no verdict (exit $code): $last"; return }
    if {$v ne $want} {
        puts "FIGURE damage_$case = $v (limit $want) -- $last"
        lappend ::bad "$case: expected $want, got $v ($last)"; return
    }
    foreach re $need {
        set hit [lsearch -regexp -inline [lines $out] $re]
        if {$hit eq ""} {
            puts "FIGURE damage_$case = fail_for_another_reason (limit fail on /$re/) -- $last"
            lappend ::bad "$case: failed, but not on /$re/ ($last)"; return
        }
        set why [string trim $hit]
    }
    puts "FIGURE damage_$case = $v (limit $want)[expr {$want eq "fail" ? " -- caught by: $why" : ""}]"
}

# ---- locate every number of the Liberty text with the group path gate 06 gives it ---------------
# Same key rules as lib::flatten (group NAME(ARGS), repeated keys numbered #2, #3 ...), but with
# the character position of every word, so that one number can be edited in place.
proc locate {txt} {
    # blank comments and line continuations (positions stay)
    foreach r [regexp -all -indices -inline {/\*.*?\*/} $txt] {
        lassign $r a b; set txt [string replace $txt $a $b [string repeat " " [expr {$b-$a+1}]]]
    }
    foreach r [regexp -all -indices -inline {\\(?=\s*\n)} $txt] { lassign $r a b; set txt [string replace $txt $a $b " "] }
    set ::L_txt $txt
    set ::L_tok [regexp -all -indices -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $txt]
    set ::L_pos 0
    set ::L_out {}
    locate_body ""
    if {$::L_pos != [llength $::L_tok]} { error "locate: stopped at token $::L_pos" }
    return $::L_out
}
proc tok {i} { string range $::L_txt {*}[lindex $::L_tok $i] }
# words of token i (quoted: split on comma/space inside) -> list of {word start end}
proc tokwords {i} {
    lassign [lindex $::L_tok $i] a b
    if {[string index $::L_txt $a] eq "\""} { incr a; incr b -1 }
    set out {}
    foreach r [regexp -all -indices -inline {[^, ]+} [string range $::L_txt $a $b]] {
        lassign $r x y
        lappend out [list [string range $::L_txt [expr {$a+$x}] [expr {$a+$y}]] [expr {$a+$x}] [expr {$a+$y}]]
    }
    return $out
}
proc locate_key {cntv key} {
    upvar $cntv cnt
    if {[info exists cnt($key)]} { incr cnt($key); return "$key#$cnt($key)" }
    set cnt($key) 1; return $key
}
proc locate_body {prefix} {
    array set cnt {}
    set n [llength $::L_tok]
    while {$::L_pos < $n} {
        set t [tok $::L_pos]
        if {$t eq "\}"} break
        set name $t; incr ::L_pos
        set nx [tok $::L_pos]
        if {$nx eq ":"} {
            incr ::L_pos
            set ws {}
            while {$::L_pos < $n && [tok $::L_pos] ni {; \}}} { lappend ws {*}[tokwords $::L_pos]; incr ::L_pos }
            if {[tok $::L_pos] eq ";"} { incr ::L_pos }
            lappend ::L_out [locate_key cnt "$prefix$name"] $ws
        } elseif {$nx eq "("} {
            incr ::L_pos
            set ws {}; set args {}
            while {$::L_pos < $n && [tok $::L_pos] ne ")"} {
                if {[tok $::L_pos] ne ","} { lappend ws {*}[tokwords $::L_pos]; lappend args [lib::unq [tok $::L_pos]] }
                incr ::L_pos
            }
            incr ::L_pos
            if {[tok $::L_pos] eq "\{"} {
                incr ::L_pos
                set key [locate_key cnt "$prefix$name\([join $args ,]\)"]
                lappend ::L_out $key {}
                locate_body "$key/"
                if {[tok $::L_pos] ne "\}"} { error "locate: unbalanced group $name" }
                incr ::L_pos
            } else {
                if {[tok $::L_pos] eq ";"} { incr ::L_pos }
                lappend ::L_out [locate_key cnt "$prefix$name"] $ws
            }
        } else { error "locate: unexpected '$nx' after '$name'" }
    }
}
proc isnum {x} { string is double -strict $x }
# the text with word {start end} replaced
proc put {txt a b new} { string replace $txt $a $b $new }
proc fmt {x} { format %.15g $x }

set LOC [locate $orig]
# the locator must give exactly gate 06's keys and words, or its cases would test nothing
set FL [lib::flatten [lib::parse $orig]]
set same [expr {[llength $LOC] == [llength $FL]}]
if {$same} {
    foreach {k w} $LOC {fk fw} $FL {
        if {$k ne $fk || [lmap x $w {lindex $x 0}] ne $fw} { set same 0; puts "  locator: '$k' [lmap x $w {lindex $x 0}] vs flatten '$fk' $fw"; break }
    }
}
if {!$same} { puts "FAIL: TEST ERROR: the locator's keys/words differ from lib::flatten's (gate 06)"; exit 1 }

# the entries: key -> {class k word start end} (k = index of the damaged word among the key's words)
set entries {}
set tsmall ""
foreach {key ws} $LOC {
    set nums {}
    for {set i 0} {$i < [llength $ws]} {incr i} { if {[isnum [lindex $ws $i 0]]} { lappend nums $i } }
    if {![llength $nums]} continue
    set last [lindex [split $key /] end]
    # class, decided here apart from gate 06: an index; a table value inside a timing() group is a
    # time (cell_*, *_transition, *_constraint incl. min_pulse_width); anything else is "other"
    if {[regexp {^index_\d+$} $last]} { set class index
    } elseif {$last eq "values" && [regexp {/timing\(\)(#\d+)?/[^/]+/values$} $key]} { set class time
    } else { set class other }
    # the damaged word: the largest |value|
    set k [lindex $nums 0]
    foreach i $nums { if {abs([lindex $ws $i 0]) > abs([lindex $ws $k 0])} { set k $i } }
    set x [lindex $ws $k 0]
    if {$class ne "index" && $x == 0} { set class zero }
    lappend entries [list $key $class {*}[lindex $ws $k]]
    if {$class eq "time"} {
        foreach i $nums {
            set y [lindex $ws $i 0]
            if {$y != 0 && ($tsmall eq "" || abs($y) < abs([lindex $tsmall 1]))} { set tsmall [list $key {*}[lindex $ws $i]] }
        }
    }
}

# a readable name for a key: the timing_type / when / related_pin of its groups
proc label {key} {
    global FLD
    set out {}
    set path ""
    foreach e [split $key /] {
        append path [expr {$path eq "" ? "" : "/"}] $e
        foreach a {timing_type when related_pin} {
            if {[dict exists $FLD $path/$a]} { lappend out "$a=[join [dict get $FLD $path/$a]]" }
        }
    }
    return [join $out " "]
}
set FLD [dict create {*}$FL]

# compare-case: the damaged copy against the snapshot; fail must name key, numbers and limit kind
proc cmp_case {case want key a b old new class} {
    set t [put $::orig $a $b $new]
    if {$t eq $::orig} { testerror $case "damaged copy equals the original"; return }
    set file [write $case.lib $t]
    lassign [run tests/06_consistency_lib.tcl -compare $file $::regen] code out
    set v [verdict $code $out]
    set last [lindex [lines $out] end]
    if {$v eq ""} { testerror $case "no verdict (exit $code): $last"; return }
    if {$v ne $want} {
        puts "FIGURE damage_$case = $v (limit $want) -- $old -> $new -- $last"
        lappend ::bad "$case: expected $want, got $v ($key $old -> $new: $last)"; return
    }
    if {$v eq "pass"} { puts "FIGURE damage_$case = pass (limit pass) -- $old -> $new"; return }
    set lk [dict get {time time: index index: other other: zero other:} $class]
    set msg "FAIL: 1 difference(s): $key: committed $new vs regenerated $old ("
    if {[string first $msg $last] != 0 || [string first "; limit $lk" $last] < 0} {
        puts "FIGURE damage_$case = fail_for_another_reason (limit fail naming $key, $lk) -- $last"
        lappend ::bad "$case: failed, but not (only) on $key ($lk): $last"; return
    }
    puts "FIGURE damage_$case = fail (limit fail) -- $old -> $new -- caught by: [string range $last 6 end]"
}

# ---- A. every numeric entry, both sides of its limit ---------------------------------------------
puts "== A. every numeric entry of [file tail $regen]: [llength $entries] entries"
set ncase 0
array set kinds {}
foreach e $entries {
    lassign $e key class x a b
    set lab [label $key]
    set last [lindex [split $key /] end]
    set kind [expr {$last in {values value} ? [lindex [split $key /] end-1] : $last}]
    regsub {\(.*$} $kind "" kind; regsub {#\d+$} $kind "" kind
    incr kinds($class:$kind)
    puts "-- $key ($class[expr {$lab ne "" ? ", $lab" : ""}]): $x"
    switch $class {
        time - other {
            if {$class eq "time" && 0.011*abs($x) <= $ABS*1.2} { testerror "$key" "largest value $x too small for the 1.1 % case"; continue }
            set cases {p1.1pct 1.011 fail m1.1pct 0.989 fail p0.9pct 1.009 pass m0.9pct 0.991 pass}
            foreach {c fct want} $cases { cmp_case "e[incr ncase]_$c" $want $key $a $b $x [fmt [expr {$x*$fct}]] $class }
        }
        index {
            set s [expr {max(1.0, abs($x))}]
            foreach {c d want} {p2e-9 2e-9 fail m2e-9 -2e-9 fail p0.5e-9 0.5e-9 pass m0.5e-9 -0.5e-9 pass} {
                cmp_case "e[incr ncase]_$c" $want $key $a $b $x [fmt [expr {$x + $d*$s}]] $class
            }
        }
        zero {
            foreach {c new want} {p2e-12 2e-12 fail m2e-12 -2e-12 fail p0.5e-12 5e-13 pass m0.5e-12 -5e-13 pass} {
                cmp_case "e[incr ncase]_$c" $want $key $a $b $x $new $class
            }
        }
    }
}
puts "== entry types covered (class:type = entries):"
foreach k [lsort [array names kinds]] { puts "   $k = $kinds($k)" }
# the brief's entry types must all be there (a Liberty that lost one would shrink the coverage)
foreach k {time:cell_rise time:cell_fall time:rise_transition time:fall_transition time:rise_constraint
           time:fall_constraint other:capacitance other:rise_capacitance other:fall_capacitance
           other:leakage_power other:cell_leakage_power other:rise_power other:fall_power} {
    if {![info exists kinds($k)]} { lappend bad "entry type $k not found in the Liberty" }
}
foreach {tt want} {setup_rising 4 hold_rising 4 min_pulse_width 2} {
    # rise+fall constraint tables of each timing type: 2 entries each (values + own index_1/2 are apart)
    set n 0
    foreach e $entries { if {[lindex $e 1] eq "time" && [string match "*timing_type=$tt*" [label [lindex $e 0]]]} { incr n } }
    puts "FIGURE damage_time_entries_$tt = $n tables (limit rise+fall = 2)"
    if {$n != 2} { lappend bad "$tt: $n constraint tables damaged, expected rise and fall" }
}
set nleak 0; foreach e $entries { if {[string match */leakage_power()*/value [lindex $e 0]]} { incr nleak } }
puts "FIGURE damage_leakage_states = $nleak states (limit 8)"
if {$nleak != 8} { lappend bad "leakage_power: $nleak states damaged, expected 8" }

# ---- A2. the 0.5 ps floor on both sides -----------------------------------------------------------
lassign $tsmall key x a b
puts "== A2. 0.5 ps floor on the smallest time value: $key ([label $key]) = $x ns"
puts "FIGURE damage_floor_entry = $x ns (limit |x| < 0.04 ns: 1 % = [format %.3g [expr {0.01*abs($x)*1e3}]] ps < 0.4 ps)"
if {abs($x) >= 0.04} { lappend bad "smallest time value $x: 1 % is not below 0.4 ps, the floor cases would not test the floor" } else {
    foreach {c d want} {floor_p0.6ps 0.0006 fail floor_m0.6ps -0.0006 fail floor_p0.4ps 0.0004 pass floor_m0.4ps -0.0004 pass} {
        cmp_case $c $want $key $a $b $x [fmt [expr {$x + $d}]] time
    }
}

# ---- B. one delay halved; gate-05 structural cases; Verilog specify -------------------------------
puts "== B. halved delay, gate 05 structural cases, Verilog specify"
# the report point of the CK->Q rise table (spec report_slew x report_load)
set si [lsearch -exact -real [spec::get char_slews] [spec::get report_slew]]
set lj [lsearch -exact -real [spec::get char_loads] [spec::get report_load]]
set kk [expr {$si*[llength [spec::get char_loads]] + $lj}]
set rk ""
foreach {key ws} $LOC { if {[regexp {/pin\(Q\)/timing\(\)(#\d+)?/cell_rise\([^)]*\)/values$} $key]} { set rk $key; set rw [lindex $ws $kk] } }
if {$rk eq ""} { lappend bad "no Q cell_rise table" } else {
    lassign $rw x a b
    cmp_case delay_halved fail $rk $a $b $x [fmt [expr {$x/2.0}]] time
}
expect undamaged_compare pass {} tests/06_consistency_lib.tcl -compare [write same.lib $orig] $regen

# gate 05 (OpenSTA accepts some of these silently): each must fail on its own check. Gate 05
# judges two files (build/lib and the committed lib/); each damaged copy is handed to it beside an
# undamaged one, first and second: the gate must fail naming the damaged file alone (its verdict
# line FAIL, the undamaged file's ok, every failed check inside the damaged file's section, the
# final line naming that file only), and fail on the check named (issue 19)
# expect2: both orders; need = regexps each matching a failed check of the damaged file
proc expect2 {case need dmg good} {
    foreach {tag files} [list first [list $dmg $good] second [list $good $dmg]] {
        set c ${case}_$tag
        lassign [run tests/05_liberty.tcl {*}$files] code out
        set v [verdict $code $out]
        set last [lindex [lines $out] end]
        if {$v eq ""} { testerror $c "no verdict (exit $code): $last"; continue }
        # the failed checks per file section ("== FILE" headers) and the files' verdict lines
        set cur ""; set F [dict create $dmg {} $good {}]; set V [dict create]
        foreach l [lines $out] {
            if {[regexp {^== (.*)$} $l -> cur]} continue
            if {[regexp {^FILE (.*): (ok|FAIL.*)$} $l -> f fv]} { dict set V $f $fv; continue }
            if {[regexp {^\s*check failed: (.*)$} $l -> m]} { dict lappend F [expr {$cur eq "" ? "(build)" : $cur}] $m }
        }
        set why {}
        if {$v ne "fail"} { lappend why "the gate passed" }
        if {![dict exists $V $dmg] || ![string match FAIL* [dict get $V $dmg]]} { lappend why "no FAIL verdict line for the damaged file" }
        if {![dict exists $V $good] || [dict get $V $good] ne "ok"} { lappend why "the undamaged file is not ok ([expr {[dict exists $V $good] ? [dict get $V $good] : "no verdict line"}])" }
        dict for {f ms} $F { if {$f ne $dmg && [llength $ms]} { lappend why "[llength $ms] failed check(s) of [file tail $f]: [lindex $ms 0]" } }
        if {![string match "FAIL: * check(s) in $dmg: *" $last]} { lappend why "final line does not name the damaged file alone: $last" }
        foreach re $need {
            set hit [lsearch -regexp -inline [dict get $F $dmg] $re]
            if {$hit eq ""} { lappend why "no failed check /$re/ of the damaged file" } else { set by $hit }
        }
        if {[llength $why]} {
            puts "FIGURE damage_$c = not_caught_alone (limit fail naming [file tail $dmg] alone) -- [join $why {; }]"
            lappend ::bad "$c: [join $why {; }]"
        } else {
            puts "FIGURE damage_$c = fail (limit fail naming [file tail $dmg] alone, [file tail $good] ok) -- caught by: $by"
        }
    }
}
expect sta_undamaged pass {} tests/05_liberty.tcl [write ok05.lib $orig]
expect sta_undamaged_two pass {} tests/05_liberty.tcl $dir/ok05.lib [write ok05b.lib $orig]
set good05 $dir/ok05.lib
set t [regsub {\n\s*delay_model : "table_lookup";} $orig ""]
expect2 no_delay_model {{^delay_model = '', expected table_lookup$}} [write nodm.lib $t] $good05
set p [string first {cell_rise ("del_7x7")} $orig]; set p [string first "values(" $orig $p]
set t [regsub {^(values\("[^,]*), [^,]*,} [string range $orig $p end] {\1,}]
expect2 row_short {{^Q cell_rise: row of 6 values, expected 7$}} [write short.lib "[string range $orig 0 [expr {$p-1}]]$t"] $good05
regexp {pin \("D"\)[^\}]*?rise_capacitance : ([-0-9.eE+]+);} $orig -> o
expect2 non_numeric [list "/pin\\(D\\)/rise_capacitance: '${o}x' is not a number\$"] [write nonnum.lib [string map [list "rise_capacitance : $o;" "rise_capacitance : ${o}x;"] $orig]] $good05
set t [regsub {ff \("IQ", "IQN"\) \{[^\}]*\}} $orig ""]
expect2 no_ff {{^ff \(IQ,IQN\) missing$}} [write noff.lib $t] $good05
set t [regsub {leakage_power \(\) \{[^\}]*\}} $orig ""]
expect2 leak_state_missing {{^leakage states .* != all 8 \(CK,D,IQ\)$}} [write noleak.lib $t] $good05
set t [regsub {timing_type : "hold_rising";} $orig {timing_type : "setup_falling";}]
expect2 no_hold {{^D: 0 hold_rising arcs$}} [write nohold.lib $t] $good05
set t [string map {{slew_lower_threshold_pct_rise : 10;} {slew_lower_threshold_pct_rise : 20;}} $orig]
expect2 wrong_threshold {{^slew_lower_threshold_pct_rise = '20', spec 10}} [write thr.lib $t] $good05

# Verilog specify not from the Liberty
set vf cells/ret_msff/ret_msff.v
set f [open $vf]; set v [read $f]; close $f
exec tclsh scripts/verilog_specify.tcl $regen [write good.v $v]
expect verilog_generated pass {} tests/06_consistency_lib.tcl -verilog $regen $dir/good.v
set f [open $dir/good.v]; set g [read $f]; close $f
if {[regexp {\(CK => Q\) = \(([0-9.]+), } $g -> r]} {
    set t [string map [list "(CK => Q) = ($r," "(CK => Q) = ([format %.6f [expr {$r + 0.001}]],"] $g]
    expect verilog_rise_1ps_off fail {{timing block differs from the one generated from}} tests/06_consistency_lib.tcl -verilog $regen [write bad.v $t]
} else { lappend bad "no specify line in generated model" }

# C. issue 22: make lib starts each constraint search at the committed Liberty's value (the hint,
#    scripts/char_bench.tcl cb::cons); a committed value that is not the edge must not come back. The
#    setup rise entry at the report point (D and CK slew report_slew, its CK index), searched again
#    on the same netlist from its own value (2 runs plus the reference; the same value back) and from
#    the value moved 5 ps up and 5 ps down: the search gives the edge within char_cons_res_ns, so a
#    committed copy so damaged differs from the regenerated Liberty (gate 06 names the entry).
source scripts/char_bench.tcl
cb::init $REPO [file normalize build/cells/ret_msff/ret_msff.pex.spice] tt [spec::get ci_temp] $dir/hint
set consd [spec::get char_cons_slews_d]; set consk [spec::get char_cons_slews_ck]
set ri [lsearch -exact -real $consd [spec::get report_slew]]; set rj [lsearch -exact -real $consk [spec::get report_slew]]
if {$ri < 0} { set ri 1 }
if {$rj < 0} { set rj 2 }
set v0 ""
set fl [lib::flatten [lib::parse $orig]]
foreach {k v} $fl {
    if {[regexp {/cell\(ret_msff\)/pin\(D\)/(timing\(\)(?:#\d+)?)/timing_type$} $k -> tg] && $v eq "setup_rising"} {
        foreach {k2 v2} $fl {
            if {[string match "*/pin(D)/$tg/rise_constraint(*)/values" $k2]} { set v0 [lindex $v2 [expr {$ri*[llength $consk] + $rj}]] }
        }
    }
}
if {![string is double -strict $v0]} { lappend bad "hint: no setup_rising rise_constraint entry ($ri, $rj) in $regen" ; set v0 0.0 }
set res [spec::get char_cons_res_ns]
foreach {nm dv} {own 0 up5ps 0.005 down5ps -0.005} {
    set h [expr {$v0 + $dv}]
    set r [cb::cons [file join $dir hint $nm] setup rise [lindex $consd $ri] [lindex $consk $rj] [spec::get char_cons_load] \
               [spec::get char_degrade] $res "" [spec::get char_cons_bracket_ns] "" [format %.6g $h]]
    set got [dict get $r value]
    set ok [expr {abs($got - $v0) <= $res + 1e-9}]
    puts "hint $nm: setup rise (D [lindex $consd $ri], CK [lindex $consk $rj] ns) from [format %.6g $h] ns: [format %.6g $got] ns in [dict get $r n] runs (regenerated [format %.6g $v0])"
    puts "FIGURE damage_lib_hint_$nm = [format %.3f [expr {abs($got - $v0)*1000}]] ps (limit <= [expr {$res*1000}] ps char_cons_res_ns from the regenerated entry)"
    if {!$ok} { lappend bad "hint $nm: the search from [format %.6g $h] ns returned [format %.6g $got] ns, the regenerated entry is [format %.6g $v0] ns" }
    if {$nm eq "own" && $got != [format %.6g $v0]} { lappend bad "hint own: its own value came back as [format %.6g $got], not [format %.6g $v0]" }
}

puts "FIGURE damage_lib_cases = [expr {$ncase + 4}] compare cases on [llength $entries] entries (limit all as expected)"
puts "FIGURE damage_lib_test_errors = $nerr (limit 0)"
if {[llength $bad]} { foreach x [lrange $bad 0 19] { puts "  $x" }; puts "FAIL: [llength $bad] case(s) not as expected: [lindex $bad 0]"; exit 1 }
puts PASS
exit 0
