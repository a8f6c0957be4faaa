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

# ---- the deliverables (spec `deliverables`): what the unmet list is derived from ----------------
# unmet::probe REPO PROBE -> {met measured}: does the probe hold now, and what is measured now.
# The probes are documented with the list in spec.tcl. They read the repository (committed files,
# make's rules) and, for `figure`, the build outputs named by its reader.
proc unmet::slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
proc unmet::probe {repo probe} {
    set args [lassign $probe kind]
    switch -- $kind {
        cell {
            set c [lindex $args 0]
            if {![file isdirectory $repo/cells/$c]} { return {0 "not built"} }
            set miss {}
            if {$c ni [spec::get cells]} {
                # a canary in cells_views: its layout views, function and retention are gated, but it
                # has no Liberty (gate 05 wants every cell of `cells` in the Liberty)
                lappend miss [expr {$c in [spec::get cells_views] ? "not in spec cells (gated so far: DRC, LVS, pex, LEF, XOR, function tt/ss, sweep)" : "not in spec cells (not gated)"}]
            }
            foreach v [list $c.cdl $c.lef $c.v] { if {![file exists $repo/cells/$c/$v]} { lappend miss $v } }
            if {![file exists $repo/cells/$c/$c.mag] && ![file exists $repo/cells/$c/${c}_lay.tcl]} { lappend miss "layout" }
            set lib $repo/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
            if {![file exists $lib] || ![regexp "cell\\s*\\(\\s*\"?$c\"?\\s*\\)" [slurp $lib]]} { lappend miss "Liberty" }
            if {[llength $miss]} { return [list 0 "missing: [join $miss {, }]"] }
            return {1 built}
        }
        datasheet {
            set c [lindex $args 0]
            if {[file exists $repo/cells/$c/datasheet.md]} { return {1 committed} }
            return {0 "no datasheet"}
        }
        assembly {
            set a [lindex $args 0]
            set d $repo/assemblies/$a
            if {![file isdirectory $d]} { return {0 "not built"} }
            set miss {}
            if {$a ni [spec::get assemblies]} { lappend miss "not in spec assemblies (not gated)" }
            if {![file exists $d/$a.cdl]} { lappend miss $a.cdl }
            if {![file exists $d/$a.mag] && ![file exists $d/${a}_lay.tcl]} { lappend miss "layout" }
            if {[llength $miss]} { return [list 0 "missing: [join $miss {, }]"] }
            return {1 built}
        }
        file {
            if {[file exists $repo/[lindex $args 0]]} { return {1 present} }
            return {0 missing}
        }
        rule {
            # make knows a rule for the file (a dry run; nothing is built)
            set t [lindex $args 0]
            if {[catch {exec make -C $repo -n -s $repo/$t 2>@1} out]} {
                if {[regexp {No rule to make target} $out]} { return {0 "no make rule"} }
                error "unmet: make -n $t: $out"
            }
            return {1 "make rule"}
        }
        gate {
            if {[file exists $repo/tests/[lindex $args 0].tcl]} { return {1 "gate exists"} }
            return [list 0 "no gate (tests/[lindex $args 0].tcl)"]
        }
        grep {
            lassign $args globs re
            set files {}
            foreach g $globs { lappend files {*}[glob -nocomplain -directory $repo $g] }
            foreach f [lsort -unique $files] { if {[regexp -- $re [slurp $f]]} { return [list 1 "in [string range $f [string length $repo/] end]"] } }
            return {0 absent}
        }
        figure {
            lassign $args reader op limit
            set v [unmet::read_figure $repo $reader]
            if {$v eq ""} { return [list 0 "not measured ([unmet::reader_source $reader] missing)"] }
            set ok [expr "\$v $op \$limit"]
            return [list $ok [expr {$reader eq "xc_interp_worst" ? [format "%.2f x limit" $v] : [format "%.1f mV" $v]}]]
        }
        default { error "unmet: unknown probe kind '$kind' in spec deliverables" }
    }
}
# Readers of measured figures (mV). A reader returns "" when its source is not built.
proc unmet::reader_source {reader} {
    switch -glob -- $reader {
        ret_*   { return build/retention/run/results.tcl }
        xc_interp_worst { return build/xcheck/tt/interp.tcl }
        sweep_* { return build/sweep/results.tcl }
        canary_* { return build/sweep/[lindex [spec::get canary_cells] 0]/results.tcl }
        default { error "unmet: unknown figure reader '$reader'" }
    }
}
proc unmet::read_figure {repo reader} {
    set src $repo/[unmet::reader_source $reader]
    if {![file exists $src]} { return "" }
    if {[string match canary_* $reader]} {
        # the canaries' sweep results (scripts/sweep_canary.tcl) carry the figure by name (mV); the
        # smallest over every canary of spec canary_cells ("" when one is not built)
        set k [string range $reader 7 end]
        set w ""
        foreach c [spec::get canary_cells] {
            if {![file exists $repo/build/sweep/$c/results.tcl]} { return "" }
            set r [slurp $repo/build/sweep/$c/results.tcl]
            if {![dict exists $r figures $k]} { error "unmet: build/sweep/$c/results.tcl has no figure '$k'" }
            set v [dict get $r figures $k]
            if {$v eq ""} { return "" }
            if {$w eq "" || $v < $w} { set w $v }
        }
        return $w
    }
    set res [slurp $src]
    switch -glob -- $reader {
        ret_worst_* {
            # worst DRV over both states and every method at one corner (27 C), mV: m1, m2 (slow
            # restore) and m2f (fast restore, issue 17) where the results carry it
            set c [string range $reader 10 end]
            set w ""
            foreach m [expr {[dict exists $res $c m2f] ? {m1 m2 m2f} : {m1 m2}}] { foreach s {0 1} {
                set v [dict get $res $c $m drv$s]
                if {$v eq ""} { error "unmet: $src: no $c $m DRV$s" }
                if {$w eq "" || $v > $w} { set w $v }
            } }
            return [expr {$w * 1000.0}]
        }
        xc_interp_worst {
            # gate 07's cell centres of the constraint tables: worst |direct - interpolated| / limit
            if {![dict exists $res worst]} { error "unmet: $src has no worst" }
            return [dict get $res worst]
        }
        sweep_* {
            # the sweep's results (issue 7) carry these figures by name, mV
            set k [string range $reader 6 end]
            if {![dict exists $res figures $k]} { error "unmet: $src has no figure '$k'" }
            return [dict get $res figures $k]
        }
    }
}
# The unmet rows derived from the spec's deliverables: {check figure target measured} each, and
# the count of deliverables met. `check` is the gate that reports them (13_unmet).
proc unmet::derive {repo} {
    set rows {}; set met 0
    foreach d [spec::get deliverables] {
        lassign $d kind name target probe
        lassign [unmet::probe $repo $probe] ok measured
        if {$ok} { incr met; continue }
        lappend rows [list 13_unmet "$kind $name" $target $measured]
    }
    return [list $rows $met]
}
# unmet.tsv text from derived rows
proc unmet::tsv {rows} {
    set out "# check\tfigure\ttarget\tmeasured\n"
    append out "# Derived from spec.tcl `deliverables` by `make unmet` (tools/unmet.tcl); gate 13_unmet checks it.\n"
    foreach r $rows { append out [join $r \t]\n }
    return $out
}
# Run as a script: tclsh tools/unmet.tcl -write FILE   (make unmet) | -print
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set repo [file dirname [file dirname [file normalize [info script]]]]
    source $repo/spec.tcl
    if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }
    lassign $::argv mode out
    lassign [unmet::derive $repo] rows met
    set txt [unmet::tsv $rows]
    switch -- $mode {
        -write { set f [open $out w]; puts -nonewline $f $txt; close $f
                 puts "unmet: [llength $rows] rows written to $out ($met deliverables met)" }
        -print { puts -nonewline $txt }
        default { puts stderr "usage: tclsh tools/unmet.tcl -write FILE | -print"; exit 2 }
    }
}
