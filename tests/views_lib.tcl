# Helpers for the view gates (02, 03, 06, 12_damage_drc/lvs/lef): sourced, not run.
# Builds on tests/testlib.tcl (figure, run, make_target, finish).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
# spec cells_views: spec cells + canary_cells (canaries gated for their layout views before they
# have a Liberty)
set ::CELLS [spec::get cells_views]
proc make_targets {args} {
    lassign [run make -s -C $::REPO {*}$args] rc out
    if {$rc} { puts $out; puts "FAIL: make $args failed"; exit 1 }
}
# number after "TAG name =" at a line start in output, or "" if absent
proc tagged {out tag name} {
    if {[regexp -line "^$tag $name = (\\d+)" $out -> n]} { return $n }
    return ""
}
proc magic {script args} { return [run $::REPO/tools/magic.sh $script {*}$args] }
