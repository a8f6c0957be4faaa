# Damage cases for gate 08_figures (issue 6 item 4). No simulation: the checks of
# scripts/report_figures.tcl are fed damaged copies of the committed reports/figures.md,
# cells/ret_msff/datasheet.md and lib/<lib>.lib. A case counts as caught only when the check it names
# fails with the line it names; a copy the test cannot make is a TEST ERROR, never a catch.
#   compare (fig::compare, committed copy vs build/figures/figures.md; numbers within spec fig_tol_rel):
#     num1pct_{up,down}        our CK->Q rise edited by 1 %                    FAIL "number ..."
#     <fig>_{up,down}_over     a number moved by 1.2 x fig_tol_rel             FAIL "number ..."
#     <fig>_{up,down}_under    the same moved by 0.8 x fig_tol_rel             PASS
#                              (<fig>: our CK->Q rise, the kit's setup D fall, leakage tt 1 at vret)
#     int_{up,down}            the block's fill cell count +1 / -1             FAIL "integer ..."
#     line_dropped / line_added  a leakage row dropped / a copy of it added      FAIL, naming the line
#     kit_other_thresholds     the kit's row looked up at 0.05 ns in its own 20-80 % thresholds (our
#                              10-90 % figure taken as its own, the old table)  FAIL "number ..."
#   repeat (fig::repeat: figures.md, datasheet, committed Liberty give one value per figure):
#     stale_fig / stale_ds     our setup/hold as the old compare gave them (OpenSTA read the kit first
#                              and took our D slew in the kit's 20-80 % thresholds) in figures.md /
#                              in the datasheet                                FAIL "setup_rise_ps: ..."
#     thr_fig                  the stated thresholds of our row 10-90 -> 20-80 FAIL "thresholds: ..."
#     ds_<fig>_{up,down}       a datasheet figure one unit of its last digit off figures.md or the
#                              Liberty (DRV0 tt m1, CK->Q rise, energy Q rise, leakage ss 1 at vret)
#                                                                              FAIL "<key>: ..."
#     lib_leak / lib_area /   the committed Liberty's cell_leakage_power x 1.01 / area + 0.1 /
#     lib_setup                its setup table for D rise + 0.2 ps             FAIL "<key>: ..."
#     ds_missing               the datasheet's timing line dropped             FAIL "not found in"
#     agree_*                  the rule itself at its limit: a printed copy 0.49 / 0.51 of its last
#                              unit from the Liberty's value, both sides (PASS / FAIL); two printed
#                              copies equal / one unit apart / at other digits
#   commands (fig::commands): a section's commands removed; a command naming no make target: FAIL
# Run: tclsh tests/12_damage_figures.tcl   (builds through `make figures_build`; copies in
# build/damage/figures/run_<pid>, removed when the test passes)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/report_figures.tcl
make_target figures_build
set committed $::REPO/reports/figures.md
set built $::REPO/build/figures/figures.md
set dsf $::REPO/cells/ret_msff/datasheet.md
set libf $::REPO/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
foreach f [list $committed $built $dsf $libf] { if {![file exists $f]} { puts "FAIL: $f missing"; exit 1 } }
set D $::REPO/build/damage/figures/run_[pid]
file delete -force $D; file mkdir $D
proc lines_of {f} { split [string trimright [fig::slurp $f] \n] \n }
set FL [lines_of $committed]; set DL [lines_of $dsf]; set LT [fig::slurp $libf]
set ncase 0; set nright 0
proc tally {ok} { incr ::ncase; if {$ok} { incr ::nright } }
proc terr {msg} { check 0 "TEST ERROR: $msg"; incr ::ncase }
proc wfile {name text} { set f [open $::D/$name w]; puts -nonewline $f $text; close $f; return $::D/$name }

# ---- compare: a copy of figures.md against the regenerated one; PASS, or FAIL where every difference
# matches one of the globs in `pats` and each glob matches a difference
proc compare_case {name lines want pats} {
    set f [wfile $name.md [join $lines \n]\n]
    set why [fig::compare $f $::built]
    if {$want eq "PASS"} { set ok [expr {![llength $why]}] } else {
        set ok [expr {[llength $why] > 0}]
        foreach p $pats { if {![llength [lsearch -all -glob $why $p]]} { set ok 0 } }
        foreach w $why {
            set hit 0; foreach p $pats { if {[string match $p $w]} { set hit 1 } }
            if {!$hit} { set ok 0 }
        }
    }
    tally $ok
    figure damage_$name [expr {$ok ? 1 : 0}] bool "= 1 (compare must $want[expr {$want eq "FAIL" ? " with `[join $pats {`, `}]`" : ""}])"
    check $ok "$name: compare says [expr {[llength $why] ? "FAIL ([join $why {; }])" : "PASS"}], must $want"
}
# ---- repeat: copies of figures.md / datasheet / Liberty; FAIL when a disagreement matches `pat`
# and every disagreement names one of the keys in `keys`
proc repeat_case {name fig ds lib want {pat ""} {keys ""}} {
    if {[catch {fig::repeat $fig $ds $lib} res]} { terr "$name: repeat check did not run: $res"; return }
    set why [lindex $res 1]
    if {$want eq "PASS"} { set ok [expr {![llength $why]}] } else {
        set ok [expr {[llength [lsearch -all -glob $why $pat]] > 0}]
        foreach w $why { regexp {^(\w+)} $w -> key; if {[lsearch -exact $keys $key] < 0} { set ok 0 } }
    }
    tally $ok
    figure damage_$name [expr {$ok ? 1 : 0}] bool "= 1 (repeat must $want[expr {$want eq "FAIL" ? " with `$pat`" : ""}])"
    check $ok "$name: repeat says [expr {[llength $why] ? "FAIL ([join $why {; }])" : "PASS"}], must $want"
}
# the first line matching `linere`, its `col`-th number (0 = first) replaced by `new`
proc edit_num {lines linere col newproc} {
    set k [lsearch -regexp $lines $linere]
    if {$k < 0} { return "" }
    set l [lindex $lines $k]
    set ix [lindex [regexp -all -inline -indices -- $::fig::NUMRE $l] $col]
    if {$ix eq ""} { return "" }
    set v [string range $l {*}$ix]
    set nv [{*}$newproc $v]
    set nl [string replace $l {*}$ix $nv]
    return [list [lreplace $lines $k $k $nl] $v $nv $l $nl]
}
# the first table row matching `linere`, its cell `col` (0 = first cell) replaced by newproc of it
proc edit_cell {lines linere col newproc} {
    set k [lsearch -regexp $lines $linere]
    if {$k < 0} { return "" }
    set l [lindex $lines $k]
    set c [split [string trim $l |] |]
    set v [string trim [lindex $c $col]]
    if {![string is double -strict $v]} { return "" }
    set nv [{*}$newproc $v]
    lset c $col " $nv "
    set nl "|[join $c |]|"
    return [list [lreplace $lines $k $k $nl] $v $nv $l $nl]
}
proc decimals {v} { set k [string first . $v]; expr {$k < 0 ? 0 : [string length $v] - $k - 1} }
proc scaled {f v} { format %.[decimals $v]f [expr {$v * $f}] }
proc shifted {d v} { format %.[decimals $v]f [expr {$v + $d * pow(10, -[decimals $v])}] }

compare_case fig_control $FL PASS {}
set tol [spec::get fig_tol_rel]
# a number edited by 1 %
foreach {dir s} {up 1 down -1} {
    set r [edit_cell $FL {^\| ret_msff \| .*%} 4 [list scaled [expr {1 + $s*0.01}]]]
    if {$r eq ""} { terr "num1pct_$dir: no ret_msff timing row"; continue }
    lassign $r out v nv l nl
    puts "case num1pct_$dir: `$v` -> `$nv` in: $l"
    compare_case num1pct_$dir $out FAIL [list "number $nv vs $v (off by * %, limit * %) in `$nl`"]
}
# just past / just inside fig_tol_rel, both sides, on three figures
foreach {name linere col} [list ckq_rise {^\| ret_msff \| .*%} 4 kit_setup_fall "^\\| [spec::get ref_ff] \\| .*%" 7 leak_vret {^\| tt \| 1 \| } 3] {
    foreach {dir s} {up 1 down -1} {
        foreach {kind fac want} {over 1.2 FAIL under 0.8 PASS} {
            set c ${name}_${dir}_$kind
            set r [edit_cell $FL $linere $col [list scaled [expr {1 + $s*$fac*$tol}]]]
            if {$r eq ""} { terr "$c: no line matches $linere"; continue }
            lassign $r out v nv l nl
            # the rounded copy must lie on the intended side of the limit, or the case proves nothing
            set d [expr {abs($nv - $v)}]; set lim [expr {$tol * max(abs($v), abs($nv))}]
            if {$d == 0 || ($want eq "FAIL") != ($d > $lim)} { terr "$c: `$v` -> `$nv` is not just [expr {$want eq "FAIL" ? "past" : "inside"}] the limit [format %.4g $lim]"; continue }
            puts "case $c: `$v` -> `$nv` (change [format %.4g $d], limit [format %.4g $lim])"
            compare_case $c $out $want [list "number $nv vs $v * in `$nl`"]
        }
    }
}
# an integer
foreach {dir s} {up 1 down -1} {
    set r [edit_cell $FL {^\| cells_fill_slice \| } 1 [list apply {{s v} { expr {$v + $s} }} $s]]
    if {$r eq ""} { terr "int_$dir: no cells_fill_slice row"; continue }
    lassign $r out v nv l nl
    compare_case int_$dir $out FAIL [list "integer $nv vs $v in `$nl`"]
}
# a line dropped, a line added
set k [lsearch -regexp $FL {^\| tt \| 1 \| }]
if {$k < 0} { terr "line_dropped: no leakage row tt 1" } else {
    set l [lindex $FL $k]; set n [llength $FL]
    compare_case line_dropped [lreplace $FL $k $k] FAIL [list "line count [expr {$n-1}] vs $n" "line [expr {$k+1}] of figures.md (figures) not in line_dropped.md: `$l`"]
    compare_case line_added [linsert $FL $k $l] FAIL [list "line count [expr {$n+1}] vs $n" "line * of line_added.md not in figures.md (figures): `$l`"]
}
# the kit's row at 0.05 ns taken in its own 20-80 % thresholds (one OpenSTA run, the kit alone)
set kit $::env(PDK_ROOT)/[spec::get kit]/libs.ref/[spec::get stdlib_ref]/lib/[spec::get stdlib_ref]__tt_025C_1v80.lib
set rs [spec::get report_slew]
set h [open $D/kit_wrong.v w]; puts $h "module w (CK, D, Q); input CK, D; output Q;\n  [spec::get ref_ff] u (.CLK(CK), .D(D), .Q(Q));\nendmodule"; close $h
set h [open $D/kit_wrong.tcl w]
puts $h "read_liberty {$kit}\nread_verilog {$D/kit_wrong.v}\nlink_design w\ncreate_clock -name clk -period 10 \[get_ports CK\]"
puts $h "set_clock_transition $rs \[get_clocks clk\]\nset_input_transition $rs \[get_ports D\]\nset_load [spec::get report_load] \[get_ports Q\]"
puts $h "foreach e \[get_timing_edges -from u/CLK -to u/D\] { puts \"KW \[lindex \[get_property \$e full_name\] end\] \[get_property \$e delay_max_rise\] \[get_property \$e delay_max_fall\]\" }"
close $h
lassign [run sta -no_init -exit $D/kit_wrong.tcl] rc out
set KW {}
foreach l [split $out \n] { if {[regexp {^KW (\w+) (\S+) (\S+)$} $l -> kk a b]} { dict set KW ${kk}_rise $a; dict set KW ${kk}_fall $b } }
if {$rc || [dict size $KW] != 4 || [regexp -nocase {warning|error} $out]} { terr "kit_other_thresholds: sta gave no clean answer: $out" } else {
    set k [lsearch -regexp $FL "^\\| [spec::get ref_ff] \\| .*%"]
    set l [lindex $FL $k]
    set c [split [string trim $l |] |]
    set i 6
    foreach key {setup_rise setup_fall hold_rise hold_fall} { lset c $i " [format %.1f [expr {[dict get $KW $key]*1000}]] "; incr i }
    set nl "|[join $c |]|"
    if {$nl eq $l} { terr "kit_other_thresholds: the wrong thresholds give the same printed figures" } else {
        puts "case kit_other_thresholds: $nl"
        compare_case kit_other_thresholds [lreplace $FL $k $k $nl] FAIL [list "number * in `$nl`"]
    }
}

# ---- repeat
repeat_case rep_control $committed $dsf $libf PASS
# our setup/hold as the old compare gave them: D slew report_slew given in the kit's thresholds and
# converted by OpenSTA to ours (x (hi-lo)/(kit hi - kit lo)), CK slew not converted
set h [open $kit]; set kt [read $h 400000]; close $h
if {![regexp {slew_lower_threshold_pct_rise\s*:\s*([0-9.]+)} $kt -> klo] || ![regexp {slew_upper_threshold_pct_rise\s*:\s*([0-9.]+)} $kt -> khi]} {
    terr "stale: no slew thresholds in the kit Liberty"
} else {
    set dslew [expr {$rs * ([spec::get slew_hi] - [spec::get slew_lo]) / (($khi - $klo)/100.0)}]
    set st [lib::parse $LT]
    foreach cell [lib::groups [lindex [lib::groups $st library] 0 3] cell] { if {[lindex $cell 2 0] eq "ret_msff"} break }
    foreach p [lib::groups [lindex $cell 3] pin] { if {[lindex $p 2 0] eq "D"} { set PD $p } }
    set ST {}
    foreach kind {setup hold} {
        set arc [lindex [lib::groups [lindex $PD 3] timing timing_type ${kind}_rising] 0]
        foreach e {rise fall} { dict set ST ${kind}_$e [format %.1f [expr {1000*[lib::interp2 [lib::table [lindex [lib::groups [lindex $arc 3] ${e}_constraint] 0]] $dslew $rs]}]] }
    }
    puts "stale (D slew [format %.4f $dslew] ns 10-90 %, CK $rs ns): $ST"
    set V [fig::from_figures [join $FL \n]]
    if {[dict get $ST setup_rise] eq [dict get $V setup_rise_ps]} { terr "stale: the stale setup D rise rounds to the right one" } else {
        set k [lsearch -regexp $FL {^\| ret_msff \| .*%}]
        set c [split [string trim [lindex $FL $k] |] |]
        set i 6
        foreach key {setup_rise setup_fall hold_rise hold_fall} { lset c $i " [dict get $ST $key] "; incr i }
        set f [wfile stale_fig.md [join [lreplace $FL $k $k "|[join $c |]|"] \n]\n]
        repeat_case stale_fig $f $dsf $libf FAIL "setup_rise_ps: stale_fig.md [dict get $ST setup_rise] vs *" {setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps}
        set k [lsearch -regexp $DL {^CK->Q rise }]
        set l [lindex $DL $k]
        regsub {setup D rise \S+ ps, fall \S+ ps; hold D rise \S+ ps, fall \S+ ps} $l "setup D rise [dict get $ST setup_rise] ps, fall [dict get $ST setup_fall] ps; hold D rise [dict get $ST hold_rise] ps, fall [dict get $ST hold_fall] ps" nl
        set f [wfile stale_ds.md [join [lreplace $DL $k $k $nl] \n]\n]
        repeat_case stale_ds $committed $f $libf FAIL "setup_rise_ps: stale_ds.md [dict get $ST setup_rise] vs *" {setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps}
    }
}
# the stated thresholds
set k [lsearch -regexp $FL {^\| ret_msff \| .*%}]
set f [wfile thr_fig.md [join [lreplace $FL $k $k [string map {{10-90 %} {20-80 %}} [lindex $FL $k]]] \n]\n]
repeat_case thr_fig $f $dsf $libf FAIL "thresholds: thr_fig.md 20-80 % vs *" {thresholds}
# a datasheet figure one unit of its last digit off (figures.md or the Liberty holds the other copy);
# leak_ss1: the 12th number of the make-retention leakage line (ss, state 1, at vret)
foreach {name linere col key} {drv_tt {^\| tt \| [0-9.]+ mV} 0 drv0_tt_m1_mV ckq {^CK->Q rise } 0 ckq_rise_ps
                               energy {^Energy: } 0 e_qrise_fJ leak_ss1 {^tt [0-9.]+ pW / } 11 leak_ss_1_vret_fW} {
    foreach {dir s} {up 1 down -1} {
        set r [edit_num $DL $linere $col [list shifted $s]]
        if {$r eq ""} { terr "ds_${name}_$dir: no datasheet line $linere"; continue }
        lassign $r out v nv l nl
        puts "case ds_${name}_$dir: `$v` -> `$nv` in: $l"
        set f [wfile ds_${name}_$dir.md [join $out \n]\n]
        repeat_case ds_${name}_$dir $committed $f $libf FAIL "$key: * $nv*" [list $key]
    }
}
# the committed Liberty off
# (in ret_msff's cell group: the first such attribute after `cell ("ret_msff")`)
set c0 [string first {cell ("ret_msff")} $LT]
foreach {name re key fn} {lib_leak {\mcell_leakage_power\s*:\s*([0-9.eE+-]+)} leak_mean_pW {apply {v {expr {$v*1.01}}}}
                          lib_area {\marea\s*:\s*([0-9.eE+-]+)} area_um2 {apply {v {expr {$v+0.1}}}}} {
    if {$c0 < 0 || ![regexp -indices -start $c0 $re $LT -> ix]} { terr "$name: no match of $re in ret_msff of the Liberty"; continue }
    set nv [{*}$fn [string range $LT {*}$ix]]
    set f [wfile $name.lib [string replace $LT {*}$ix $nv]]
    repeat_case $name $committed $dsf $f FAIL "$key: * vs [file tail $f] *" [list $key]
}
# the committed Liberty's setup table (D rise) + 0.2 ps everywhere (two units of the reports' last digit;
# bilinear interpolation moves the report point by exactly that): the reports no longer give its value
set k0 [string first {"setup_rising"} $LT]
set k1 [expr {$k0 < 0 ? -1 : [string first "values(" $LT $k0]}]
set k2 [expr {$k1 < 0 ? -1 : [string first ";" $LT $k1]}]
if {$k2 < 0} { terr "lib_setup: no setup_rising table in the Liberty" } else {
    set tb [string range $LT $k1 $k2]
    regsub -all {(-?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?)} $tb {[format %.7g [expr {\1 + 0.0002}]]} tb
    set f [wfile lib_setup.lib [string replace $LT $k1 $k2 [subst -novariables -nobackslashes $tb]]]
    repeat_case lib_setup $committed $dsf $f FAIL "setup_rise_ps: * vs lib_setup.lib *" {setup_rise_ps}
}
# a figure missing from the datasheet
set k [lsearch -regexp $DL {^CK->Q rise }]
set f [wfile ds_missing.md [join [lreplace $DL $k $k] \n]\n]
repeat_case ds_missing $committed $f $libf FAIL "ckq_rise_ps not found in ds_missing.md" {ckq_rise_ps ckq_fall_ps setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps}
# the agreement rule at its limit (fig_repeat_ulp of the last printed digit)
set u [spec::get fig_repeat_ulp]
foreach {name a b lib want} [list \
    agree_lib_up_under 1.23 [expr {1.23 + 0.98*$u*0.01}] 1 1  agree_lib_up_over 1.23 [expr {1.23 + 1.02*$u*0.01}] 1 0 \
    agree_lib_down_under 1.23 [expr {1.23 - 0.98*$u*0.01}] 1 1  agree_lib_down_over 1.23 [expr {1.23 - 1.02*$u*0.01}] 1 0 \
    agree_pair_equal 93.0 93.0 0 1  agree_pair_up 93.0 93.1 0 0  agree_pair_down 93.0 92.9 0 0 \
    agree_pair_digits_under 18.5 18.54 0 1  agree_pair_digits_over 18.5 18.56 0 0] {
    set got [fig::agree x $a $b $lib]
    set ok [expr {$got == $want}]
    tally $ok
    figure damage_$name [expr {$ok ? 1 : 0}] bool "= 1 ($a vs $b[expr {$lib ? " (Liberty)" : ""}] must [expr {$want ? "agree" : "disagree"}])"
    check $ok "$name: $a vs $b [expr {$got ? "agree" : "disagree"}], must [expr {$want ? "agree" : "disagree"}]"
}

# ---- commands
proc cmd_case {name lines pat} {
    set why [fig::commands [join $lines \n]]
    set ok [expr {[llength $why] >= 1 && [llength [lsearch -all -glob $why $pat]] == [llength $why]}]
    tally $ok
    figure damage_$name [expr {$ok ? 1 : 0}] bool "= 1 (commands check must FAIL with `$pat`)"
    check $ok "$name: commands check says [expr {[llength $why] ? "FAIL ([join $why {; }])" : "PASS"}], must FAIL"
}
set k [lsearch -regexp $FL {^## Retention}]
if {$k < 0} { terr "cmd: no Retention section" } else {
    set h [lindex $FL $k]; regsub -all {`[^`]*`} $h {the bench} nh
    cmd_case cmd_removed [lreplace $FL $k $k $nh] "section `[string range $nh 3 end]` has numbers and no command *"
    cmd_case cmd_no_target [lreplace $FL $k $k [string map {{`make retention`} {`make retention_nosuch`}} $h]] "section `*`: `make retention_nosuch`: no make target retention_nosuch"
}
figure figures_damage_right $nright/$ncase cases "all (each caught by the check it names, or passed when just inside)"
if {![llength $::T_FAILS]} { file delete -force $D } else { puts "copies kept in $D" }
finish
