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
proc finish {} {
    if {[llength $::T_FAILS]} { puts "FAIL: [join $::T_FAILS {; }]"; exit 1 }
    if {$::T_UNMET} { puts "UNMET: $::T_UNMET figure(s) not met yet (listed in unmet.tsv)"; exit 3 }
    puts PASS; exit 0
}
