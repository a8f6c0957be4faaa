# Damage cases for gate 15_mainjob (issue 16): the judge tools/mainjob.tcl is fed damaged copies of
# README.md (with make's real database) and make databases of damaged copies of the Makefile and
# mk/*.mk (with the real README). Never edits the committed files. A case counts as caught only when
# the check it names fails for the target it names (testlib judge_case); a judge that throws is a
# test error.
#   true_files                 the committed README and make files                      PASS
#   README side:
#     readme_unmet_in_main     the `unmet` row moved into the main-job table             FAIL "row: unmet"
#     readme_figures_in_main   `figures` (writes reports/) beside `figures_build`        FAIL "row: figures"
#     readme_verif_dropped     the `verif` row dropped                                   FAIL "all: verif"
#     readme_verif_moved_out   the `verif` row moved to the not-part table               FAIL "out: verif"
#     readme_typo              `blocks` for `block`                                      FAIL "name: blocks"
#     readme_commit_dropped    `lib_commit` dropped from the not-part table (the `lib` row
#                              still names `make lib_commit` in its second column)       FAIL "phony: lib_commit"
#     readme_in_both           `lib` also in the not-part table                          FAIL "both: lib"
#     readme_no_section        the section heading renamed                              FAIL "table:"
#     readme_no_out_table      the not-part table removed                                FAIL "table:"
#     readme_reordered         (just inside) main rows reversed, two rows joined, spaces PASS
#   make side (copies of Makefile and mk/ in build/damage/mainjob/run_<pid>/<case>, the rest linked):
#     make_verif_not_in_all    `all: verif` removed                                      FAIL "row: verif"
#     make_sweep_not_in_all    `sweep` removed from all (its core file is still reached
#                              through the datasheet; the target, with the canaries, not) FAIL "row: sweep"
#     make_block_via_signoff   (just inside) `block` removed from all, reached through
#                              block_signoff                                             PASS
#     make_verif_order_only    (just inside) `all: | verif` (order-only still runs it)    PASS
#     make_cons_interp_in_all  `all: cons_interp` added (a study of the not-part table)  FAIL "all: cons_interp"
#     make_figures_in_all      `all: figures` for `all: figures_build` (writes reports/) FAIL "out: figures"
#     make_new_prereq          a new phony target added to all                           FAIL "all: extra_view"
#     make_new_phony           a new phony target with a recipe, in no table             FAIL "phony: extra_job"
#     make_force_phony         (just inside) a phony FORCE target (no recipe, no prerequisite) PASS
#   harness: the judge on an empty database and on one without .PHONY must throw (test error).
# Run: tclsh tests/12_damage_mainjob.tcl   (copies in build/damage/mainjob/run_<pid>, removed when
# the test passes)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO tools mainjob.tcl]
cd $::REPO
set D $::REPO/build/damage/mainjob/run_[pid]
file delete -force $D; file mkdir $D
proc rd {p} { set fh [open $p r]; set t [read $fh]; close $fh; return $t }
proc wr {p t} { file mkdir [file dirname $p]; set fh [open $p w]; puts -nonewline $fh $t; close $fh }
# replace exactly one occurrence of A by B in TEXT; a copy the test cannot make is a test error
proc sub1 {what text a b} {
    set n [llength [regexp -all -inline -indices ***=$a $text]]
    if {$n != 1} { puts "FAIL: TEST ERROR: $what: `$a` found $n times (need 1)"; exit 1 }
    return [string map [list $a $b] $text]
}
lassign [mainjob::make_db $::REPO] rc DB
if {$rc} { puts $DB; puts "FAIL: TEST ERROR: make -p on the repo (exit $rc)"; exit 1 }
set README [rd $::REPO/README.md]
proc J {data} { mainjob::judge $data }
set ncase 0; set nright 0
proc kcase {name readme db want {pat ""} {also {}}} {
    incr ::ncase
    set before [llength $::T_FAILS]
    judge_case $name J [dict create readme $readme db $db] $want $pat $also
    if {[llength $::T_FAILS] == $before} { incr ::nright }
}
# a damaged copy of the make files: EDIT is a list of {file a b} (file relative to the repo; a = ""
# appends b); returns make's database of the copy
proc make_copy {name edits} {
    set dir $::D/$name
    file mkdir $dir/mk
    foreach e [glob -directory $::REPO -tails *] {
        if {$e in {Makefile mk build}} continue
        file link -symbolic $dir/$e $::REPO/$e
    }
    file copy $::REPO/Makefile $dir/Makefile
    foreach f [glob -directory $::REPO/mk *.mk] { file copy $f $dir/mk/ }
    foreach e $edits {
        lassign $e f a b
        set t [rd $dir/$f]
        if {$a eq ""} { append t $b } else { set t [sub1 $name $t $a $b] }
        wr $dir/$f $t
    }
    lassign [mainjob::make_db $dir] rc db
    if {$rc} { puts $db; puts "FAIL: TEST ERROR: $name: make -p on the copy (exit $rc)"; exit 1 }
    return $db
}

# ---- positive control
kcase true_files $README $DB PASS

# ---- README side (make's real database)
set unmet_row [lindex [regexp -inline -line {^\| `unmet` \|.*$} $README] 0]
set verif_row [lindex [regexp -inline -line {^\| `verif` \|.*$} $README] 0]
set fig_row   [lindex [regexp -inline -line {^\| `figures_build` \|.*$} $README] 0]
set out_head  "| target | makes | run by |\n|---|---|---|\n"
foreach {v r} [list unmet $unmet_row verif $verif_row figures_build $fig_row] {
    if {$r eq ""} { puts "FAIL: TEST ERROR: no `$v` row in README.md"; exit 1 }
}
set r [sub1 unmet_in_main $README "$unmet_row\n" ""]
kcase readme_unmet_in_main [sub1 unmet_in_main $r "$fig_row\n" "$fig_row\n$unmet_row\n"] $DB FAIL "row: unmet: *"
set r [sub1 figures_in_main $README "| `figures_build` |" "| `figures_build`, `figures` |"]
kcase readme_figures_in_main [sub1 figures_in_main $r "\n| `figures` |" "\n| figures |"] $DB FAIL "row: figures: *"
kcase readme_verif_dropped [sub1 verif_dropped $README "$verif_row\n" ""] $DB FAIL "all: verif: *" {{phony: verif: *}}
set r [sub1 verif_moved_out $README "$verif_row\n" ""]
kcase readme_verif_moved_out [sub1 verif_moved_out $r $out_head "$out_head$verif_row\n"] $DB FAIL "out: verif: *" {{all: verif: *}}
kcase readme_typo [sub1 typo $README "| `block`, `block_signoff` |" "| `blocks`, `block_signoff` |"] $DB \
    FAIL "name: blocks: *" {{all: block: *} {phony: block: *}}
kcase readme_commit_dropped [sub1 commit_dropped $README "`mag_commit`, `lib_commit`, " "`mag_commit`, "] $DB \
    FAIL "phony: lib_commit: *"
kcase readme_in_both [sub1 in_both $README "| `lib_ss` |" "| `lib_ss`, `lib` |"] $DB FAIL "both: lib: *" {{out: lib: *}}
kcase readme_no_section [sub1 no_section $README "## What the main job makes" "## What the job makes"] $DB \
    FAIL "table: *" {{all: *} {phony: *}}
set sec [lindex [regexp -inline {\| target \| makes \| run by \|\n(\|[^\n]*\n)+} $README] 0]
if {$sec eq ""} { puts "FAIL: TEST ERROR: no not-part table in README.md"; exit 1 }
kcase readme_no_out_table [sub1 no_out_table $README $sec ""] $DB FAIL "table: *" {{phony: *}}
# just inside: the same targets in another order, two rows joined, cells padded
set main [lindex [regexp -inline {\| target \| makes \| where \|\n\|---\|---\|---\|\n((\|[^\n]*\n)+)} $README] 1]
set rows [lreverse [split [string trimright $main \n] \n]]
set rows [lmap x $rows { string map {"| " "|   "} $x }]
set r [sub1 reordered $README $main "[join $rows \n]\n"]
set r [sub1 reordered $r "|   `sweep` |" "|   `sweep`,`spread` |"]
kcase readme_reordered [sub1 reordered $r "|   `spread`, `datasheet` |" "|   `datasheet` |"] $DB PASS

# ---- make side (the real README)
kcase make_verif_not_in_all $README [make_copy verif_not_in_all {{mk/verif.mk "all: verif\n" ""}}] FAIL "row: verif: *"
kcase make_sweep_not_in_all $README [make_copy sweep_not_in_all {{mk/retention.mk "all: retention sweep\n" "all: retention\n"}}] \
    FAIL "row: sweep: *"
kcase make_block_via_signoff $README [make_copy block_via_signoff {{mk/block.mk "all: block block_signoff\n" "all: block_signoff\n"}}] PASS
kcase make_verif_order_only $README [make_copy verif_order_only {{mk/verif.mk "all: verif\n" "all: | verif\n"}}] PASS
kcase make_cons_interp_in_all $README [make_copy cons_interp_in_all {{Makefile "" "all: cons_interp\n"}}] \
    FAIL "all: cons_interp: *" {{out: cons_interp: *}}
kcase make_figures_in_all $README [make_copy figures_in_all {{mk/report.mk "all: figures_build\n" "all: figures\n"}}] \
    FAIL "out: figures: *" {{all: figures: *}}
kcase make_new_prereq $README [make_copy new_prereq {{Makefile "" ".PHONY: extra_view\nextra_view: ; @:\nall: extra_view\n"}}] \
    FAIL "all: extra_view: *" {{phony: extra_view: *}}
kcase make_new_phony $README [make_copy new_phony {{Makefile "" ".PHONY: extra_job\nextra_job: ; @echo extra\n"}}] \
    FAIL "phony: extra_job: *"
kcase make_force_phony $README [make_copy force_phony {{Makefile "" ".PHONY: FORCE_EXTRA\nFORCE_EXTRA:\n"}}] PASS

# ---- harness: no database is a test error (the judge throws), never a verdict
set e1 [catch {mainjob::judge [dict create readme $README db ""]} m1]
check $e1 "judge on an empty make database throws ($m1)"
set nophony [join [lsearch -all -inline -not -glob [split $DB \n] {.PHONY:*}] \n]
set e2 [catch {mainjob::judge [dict create readme $README db $nophony]} m2]
check $e2 "judge on a database without .PHONY throws ($m2)"

figure mainjob_damage_right $nright/$ncase cases "all (each caught by the check it names, or passed when just inside)"
if {![llength $::T_FAILS]} { file delete -force $D }
finish
