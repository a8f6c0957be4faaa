# Gate 11 (block spec): the SDC as generated (build/block/src/<blk>.sdc, the flow's SDC_FILE and
# the sign-off STA's) and as written by the flow (1_synth.sdc, 6_final.sdc) carries exactly the
# spec's clock, delays, load, transitions, derates (-early/-late) and limits; the corner table
# pairs every process corner with the spec's RC corner, the kit's OpenRCX calibre rules and tech
# LEF of that corner, whose li1/met1 sheet resistance (read from the kit's tech LEF) is the spec's;
# the run's platform and the sign-off extraction used the CI corner's files.
# Damaged copies that must fail: tests/12_damage_spec.tcl.  Run: tclsh tests/11_spec.tcl
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
make_target block
run make -C $::REPO block_signoff   ;# for the extraction corner it used (its own verdict is gate 10's)
set blk [spec::get blk_name]
set B [file join $::REPO build block]
set R $B/run/results/estray_canary/$blk/base
set args [list -sdc $B/src/$blk.sdc -sdc $R/1_synth.sdc -sdc $R/6_final.sdc -rc $B/src/rc_corners.tsv \
    -lib $B/platform/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib -ports $B/src/$blk.v \
    -platform $B/platform -signoff $B/signoff/summary.tsv]
foreach f [list $R/1_synth.sdc $R/6_final.sdc $B/signoff/summary.tsv] { check [file exists $f] "exists: $f" }
lassign [run tclsh $::REPO/scripts/block_spec_check.tcl {*}$args] rc out
puts $out
set nok [regexp -all -line {^ok } $out]; set ndiff [regexp -all -line {^DIFF } $out]
figure spec_items_checked $nok items "> 100"
figure spec_differences $ndiff items "== 0"
check [expr {$rc == 0 && $ndiff == 0 && [regexp {SPEC_CHECK OK} $out]}] "block SDC, derates, limits and RC pairs equal the spec"
check [expr {$nok > 100}] "enough items compared ($nok)"
finish
