# Gate 15 (the main job, issue 16): `make all` runs exactly what README's section "What the main job
# makes (`make all`)" says. From make's own database (`make -p` on a no-op goal: nothing is built)
# and the README's two tables (tools/mainjob.tcl):
#   - every target of the first table is reached from `all` (through prerequisites, recursively);
#   - every prerequisite of `all` is a target of the first table;
#   - no target of the second table (not part of make all: commits, studies, test, clean) is reached;
#   - every name is a make target, none in both tables, and every phony target that does something
#     is in one of them (a new target cannot stay undocumented).
# Damaged copies that must fail (and the just-inside ones that must pass): tests/12_damage_mainjob.tcl.
# Run: tclsh tests/15_mainjob.tcl
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO tools mainjob.tcl]
cd $::REPO
lassign [mainjob::make_db $::REPO] rc db
if {$rc} { puts [join [lrange [split $db \n] end-20 end] \n]; puts "FAIL: make -p (exit $rc): no database"; exit 1 }
set fh [open [file join $::REPO README.md]]; set readme [read $fh]; close $fh
if {[catch {mainjob::judge [dict create readme $readme db $db]} j]} { puts "FAIL: TEST ERROR: $j"; exit 1 }
foreach w [dict get $j why] { puts "  $w" }
puts "make all: [join [dict get $j direct] { }]"
puts "README main-job table: [join [dict get $j main] { }]"
puts "README not part of make all: [join [dict get $j out] { }]"
figure mainjob_table_targets [llength [dict get $j main]] targets "each reached from all"
figure mainjob_all_prereqs [llength [dict get $j direct]] targets "each a row of the main-job table"
figure mainjob_out_targets [llength [dict get $j out]] targets "none reached from all"
figure mainjob_phony_jobs [llength [dict get $j jobs]] targets "each in one table"
figure mainjob_reached [dict get $j reached] targets "report only (files and targets make all reaches)"
figure mainjob_disagreements [llength [dict get $j why]] items "== 0"
check [expr {[llength [dict get $j main]] > 0 && [llength [dict get $j direct]] > 0}] "both sides non-empty"
check [dict get $j ok] "make all runs exactly the README's main-job table ([llength [dict get $j why]] disagreements)"
finish
