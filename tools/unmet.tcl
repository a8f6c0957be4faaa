# The unmet list: unmet.tsv, one row a figure not yet met: check<TAB>figure<TAB>target<TAB>measured.
# `check` is the test that reports it (tests/<check>.tcl). Lines starting with # are comments.
namespace eval unmet {}
proc unmet::rows {file} {
    set rows {}
    if {![file exists $file]} { return $rows }
    set f [open $file]; set txt [read $f]; close $f
    set n 0
    foreach line [split $txt \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* $line]} continue
        set cols [split $line \t]
        if {[llength $cols] != 4 || [lsearch $cols ""] >= 0} {
            error "unmet.tsv line $n: need 4 tab-separated fields (check figure target measured): $line"
        }
        lappend rows $cols
    }
    return $rows
}
proc unmet::checks {file} {
    set c {}
    foreach r [rows $file] { if {[lindex $r 0] ni $c} { lappend c [lindex $r 0] } }
    return $c
}
proc unmet::show {file} {
    set out [format "%-24s %-40s %-24s %s" check figure target measured]
    foreach r [rows $file] { append out \n [format "%-24s %-40s %-24s %s" {*}$r] }
    return $out
}
proc unmet::figures {file check} {
    set c {}
    foreach r [rows $file] { if {[lindex $r 0] eq $check} { lappend c [lindex $r 1] } }
    return $c
}
# For tests: report a figure as unmet (the runner matches it against unmet.tsv).
proc unmet::say {figure target measured} {
    puts "UNMET-FIGURE: $figure | target $target | measured $measured"
}
# The runner's verdict on one test: its exit code (0 pass, 3 unmet, other fail), the figures it
# reported unmet, and the rows unmet.tsv lists for it. Returns PASS, UNMET or "FAIL (why)".
proc unmet::judge {code said rows} {
    set extra {}; set stale {}
    foreach x $said { if {$x ni $rows} { lappend extra $x } }
    foreach x $rows { if {$x ni $said} { lappend stale $x } }
    if {$code == 0 && ![llength $rows]} { return PASS }
    if {$code == 0} { return "FAIL (stale unmet rows: the check passes: [join $rows {; }])" }
    if {$code != 3} { return "FAIL (exit $code)" }
    if {[llength $extra]} { return "FAIL (unmet but not on the unmet list: [join $extra {; }])" }
    if {[llength $stale]} { return "FAIL (stale unmet rows, now met: [join $stale {; }])" }
    if {![llength $said]} { return "FAIL (exit 3 without an UNMET-FIGURE line)" }
    return UNMET
}
