# Shared helpers for the gates (tests/NN_*.tcl). Source it first: it finds the repo, loads the
# spec, refuses an unknown kit and gives figure/pass/fail/unmet reporting.
set ::REPO [file dirname [file dirname [file normalize [info script]]]]
source $::REPO/spec.tcl
source $::REPO/tools/unmet.tcl
if {[catch {spec::check_kit} err]} { puts "FAIL: $err"; exit 1 }
set ::T_FAILS {}
set ::T_UNMET 0
proc figure {name value unit {limit ""}} {
    puts [format "FIGURE %s = %s %s%s" $name $value $unit [expr {$limit ne "" ? " (limit $limit)" : ""}]]
}
proc check {cond msg} {
    if {$cond} { puts "ok   $msg" } else { puts "BAD  $msg"; lappend ::T_FAILS $msg }
    return $cond
}
proc unmet_fig {figure target measured} { unmet::say $figure $target $measured; incr ::T_UNMET }
# Run a command in the repo, return {rc output}; never throws.
proc run {args} {
    set rc [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        return [list $code $out]
    }
    return [list 0 $out]
}
proc make_target {args} {
    lassign [run make -C $::REPO {*}$args] rc out
    if {$rc} { puts $out; puts "FAIL: make $args (exit $rc)"; exit 1 }
    return $out
}
# One damage case of a judge (a command prefix taking DATA, returning dict ok, why): want PASS or
# FAIL; for FAIL, PAT (glob) must match at least one reason and every reason must match PAT or one
# of ALSO. A judge that throws is a test error, never a catch.
proc judge_case {name judge data want {pat ""} {also {}}} {
    if {[catch {{*}$judge $data} j]} {
        puts "case $name: TEST ERROR: the judge threw: $j"
        figure damage_$name 0 bool "= 1 (the judge threw: test error)"
        check 0 "$name: TEST ERROR: the judge threw ($j)"
        return
    }
    set whys [dict get $j why]
    set got [expr {[dict get $j ok] ? "PASS" : "FAIL"}]
    if {$want eq "PASS"} {
        set good [expr {$got eq "PASS"}]
        set say "must PASS[expr {$good ? "" : " (reasons: [join [lrange $whys 0 2] {; }])"}]"
    } else {
        set hit [llength [lsearch -all -glob $whys $pat]]
        set stray {}
        foreach w $whys {
            if {[string match $pat $w]} continue
            set allowed 0
            foreach a $also { if {[string match $a $w]} { set allowed 1 } }
            if {!$allowed} { lappend stray $w }
        }
        set good [expr {$got eq "FAIL" && $hit > 0 && ![llength $stray]}]
        set say "must FAIL for '$pat'[expr {[llength $stray] ? " (other reasons: [join $stray {; }])" : ""}][expr {$got eq "PASS" ? " (it passed)" : ""}]"
    }
    puts "case $name: judge $got ([join [lrange $whys 0 5] {; }])"
    figure damage_$name [expr {$good ? 1 : 0}] bool "= 1 ($say)"
    check $good "$name: judge says $got, $say"
}
proc finish {} {
    if {[llength $::T_FAILS]} { puts "FAIL: [join $::T_FAILS {; }]"; exit 1 }
    if {$::T_UNMET} { puts "UNMET: $::T_UNMET figure(s) not met yet (listed in unmet.tsv)"; exit 3 }
    puts PASS; exit 0
}
# A damage test that judges a gate's own outputs with one value changed: the outputs the gate wrote
# (RF, a Tcl dict) when RF is at least as new as every existing file of INPUTS (a list of paths),
# else measured again by COLLECT (a script run at global level, returning the dict). Says which.
proc gate_outputs {gate rf inputs collect} {
    set newest 0
    foreach x $inputs { if {[file exists $x]} { set newest [expr {max($newest, [file mtime $x])}] } }
    if {[file exists $rf] && [file mtime $rf] >= $newest} {
        set f [open $rf]; set d [read $f]; close $f
        puts "gate $gate outputs: $rf"
        return $d
    }
    puts "gate $gate outputs missing or older than their inputs: measuring them"
    return [uplevel #0 $collect]
}
