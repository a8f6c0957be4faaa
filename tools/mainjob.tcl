# The main job's promise (issue 16): README's section "What the main job makes (`make all`)" holds
# two tables. The first names (backticked, in its first column) exactly the targets `make all` runs;
# the second names the targets that stay out of it (its rows say which command runs each). Checked
# against make's own database (`make -p`), never against the Makefile's text:
#   row   every target of the first table is reached from `all` (prerequisites, order-only ones
#         included, followed recursively through explicit rules)
#   all   every prerequisite of `all` is a target of the first table
#   out   no target of the second table is reached from `all`
#   name  every name in either table is a target of make's database
#   both  no name is in both tables
#   phony every phony target that does something (has a recipe or prerequisites) is in one table
#         (a FORCE-style phony with neither is no job)
#   table both tables are found
# Used by tests/15_mainjob.tcl (the real README and make database) and tests/12_damage_mainjob.tcl
# (damaged copies).
namespace eval mainjob {}

# make's database text (make -p) -> dict: deps (target -> prerequisites, order-only included),
# phony (list), recipe (targets with a recipe). Throws when the text is no make database with an
# `all` rule: a tool that gave no database is a test error, never a verdict.
proc mainjob::db {text} {
    set deps [dict create]; set recipe {}; set phony {}
    set infiles 0; set cur ""; set nottarget 0
    foreach line [split $text \n] {
        if {[string match "# Files*" $line]} { set infiles 1; continue }
        if {[string match "# files hash-table stats*" $line]} { set infiles 0; continue }
        if {!$infiles} continue
        if {[string match "#  recipe to execute*" $line] && $cur ne ""} { lappend recipe $cur; continue }
        # a file named only as a prerequisite ("# Not a target:" precedes it) is no target
        if {$line eq "# Not a target:"} { set nottarget 1; continue }
        if {$line eq "" || [string match "#*" $line] || [string match "\t*" $line]} continue
        if {$nottarget} { set nottarget 0; set cur ""; continue }
        # a rule line: TARGET: PREREQS [| ORDER-ONLY]; a target-specific variable line is skipped
        if {![regexp {^([^:]+?)::?(.*)$} $line -> t rest]} continue
        if {[regexp {^\s*[^\s|]+\s*(:|::|:::|\+|\?|!)?=} $rest]} continue
        set t [string trim $t]; set cur $t
        set pre [string map {| " "} $rest]
        if {$t eq ".PHONY"} { set phony [concat $phony $pre]; continue }
        dict lappend deps $t {*}$pre
    }
    if {![dict exists $deps all]} { error "no rule for `all` in the make database (make -p gave no database?)" }
    if {"all" ni $phony} { error "`all` is not phony in the make database (no .PHONY read?)" }
    return [dict create deps $deps phony [lsort -unique $phony] recipe [lsort -unique $recipe]]
}

# every target reached from T (T excluded unless a cycle leads back to it)
proc mainjob::reach {deps t} {
    set seen [dict create]; set todo [list $t]
    while {[llength $todo]} {
        set todo [lassign $todo x]
        if {![dict exists $deps $x]} continue
        foreach p [dict get $deps $x] {
            if {![dict exists $seen $p]} { dict set seen $p 1; lappend todo $p }
        }
    }
    return [dict keys $seen]
}

# README text -> list of two lists: the backticked names in the first column of the first and of the
# second table of the section "## What the main job makes" (up to the next "## " heading). A missing
# section or table gives an empty list and the flag in the third element.
proc mainjob::readme {text} {
    set insec 0; set tables {}; set cur {}; set intable 0; set found 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} {
            if {$insec} break
            if {[string match "## What the main job makes*" $line]} { set insec 1; set found 1 }
            continue
        }
        if {!$insec} continue
        if {[string match "|*" [string trimleft $line]]} {
            if {!$intable} { set intable 1; set cur {}; set row 0 }
            incr row
            set cols [split [string trim [string trim $line] |] |]
            # row 1 is the header, row 2 the |---| line
            if {$row <= 2} continue
            foreach {- n} [regexp -all -inline {`([^`]+)`} [lindex $cols 0]] { lappend cur [string trim $n] }
        } elseif {$intable} {
            set intable 0; lappend tables $cur
        }
    }
    if {$intable} { lappend tables $cur }
    return [list [lindex $tables 0] [lindex $tables 1] [expr {$found && [llength $tables] >= 2}]]
}

# The judge: data = dict readme (README text), db (make -p text). Returns dict ok, why, counts.
proc mainjob::judge {data} {
    set D [db [dict get $data db]]
    set deps [dict get $D deps]
    lassign [readme [dict get $data readme]] main out found
    set why {}
    if {!$found} { lappend why "table: the section `What the main job makes` with its two tables (made by make all; not part of it) not found" }
    set reached [reach $deps all]
    set direct [lsort -unique [dict get $deps all]]
    set known [lsort -unique [concat [dict keys $deps] [dict get $D phony]]]
    foreach t $main {
        if {$t ni $known} { lappend why "name: $t: a row of the main-job table, not a make target"; continue }
        if {$t ni $reached} { lappend why "row: $t: a row of the main-job table that make all does not reach" }
    }
    foreach t $direct {
        if {$t ni $main} { lappend why "all: $t: a prerequisite of all that is not a row of the main-job table" }
    }
    foreach t $out {
        if {$t ni $known} { lappend why "name: $t: a row of the not-part-of-make-all table, not a make target"; continue }
        if {$t in $reached} { lappend why "out: $t: listed as not part of make all, but make all reaches it" }
    }
    foreach t [lsort -unique $main] { if {$t in $out} { lappend why "both: $t: in both tables" } }
    set jobs {}
    foreach t [dict get $D phony] {
        if {$t eq "all"} continue
        set has [expr {$t in [dict get $D recipe] || ([dict exists $deps $t] && [llength [dict get $deps $t]])}]
        if {!$has} continue
        lappend jobs $t
        if {$t ni $main && $t ni $out} { lappend why "phony: $t: a make target in neither table of the README" }
    }
    return [dict create ok [expr {![llength $why]}] why $why main $main out $out direct $direct \
        reached [llength $reached] jobs $jobs]
}

# make's database of the Makefile in DIR, read by a no-op goal (nothing is built): {rc text}
proc mainjob::make_db {dir} {
    set rc [catch {exec -ignorestderr make -C $dir -p --no-print-directory \
        --eval {__mainjob_db__: ; @:} __mainjob_db__ 2>@1} out]
    return [list $rc $out]
}

# Run directly (tclsh tools/mainjob.tcl): the check on this repo, as gate 15_mainjob runs it; like
# every entry point it refuses an unknown kit first.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set repo [file dirname [file dirname [file normalize [info script]]]]
    source [file join $repo spec.tcl]
    if {[catch {spec::check_kit} err]} { puts stderr $err; exit 1 }
    lassign [mainjob::make_db $repo] rc db
    if {$rc} { puts stderr "mainjob: make -p failed (exit $rc)"; exit 1 }
    set fh [open [file join $repo README.md]]; set readme [read $fh]; close $fh
    set j [mainjob::judge [dict create readme $readme db $db]]
    foreach w [dict get $j why] { puts $w }
    puts "MAINJOB [expr {[dict get $j ok] ? "OK" : "DIFF [llength [dict get $j why]]"}]"
    exit [expr {[dict get $j ok] ? 0 : 1}]
}
