# Damage cases for gate 9 (XOR): near-copies of the kit flip-flop (spec ref_ff, dfxtp_1), made at
# run time by scripts/xor.py mode=copy under build/xor/ctrl/run_<pid>/ (never in the repository),
# are judged by the gate itself (tclsh tests/09_xor.tcl -gds ...: same code path, same threshold
# spec xor_min_frac). A case counts only when the gate's verdict line FOR THAT CELL says what the
# case expects ("<cell> is a copy: XOR fraction ... < xor_min_frac" / "<cell> is not a copy: ...").
# A gate that did not complete (klayout error, no verdict) is a test error, never "caught".
#   ctrl_r0       renamed copy                                 -> copy (frac 0, EQUAL r0)
#   ctrl_mx       copy mirrored in X                           -> copy (frac 0, EQUAL mx)
#   ctrl_poly5nm  one poly shape moved 5 nm                    -> copy (frac > 0: resolved, still a copy)
#   ctrl_licon    one licon added under existing li1           -> copy (licon is not compared: frac 0)
#   ctrl_lilicon  one licon added with its own li1 pad         -> copy (frac > 0)
#   ctrl_below    met1 added so that frac = xor_min_frac * 0.99 -> copy      (just past the limit)
#   ctrl_above    met1 added so that frac = xor_min_frac * 1.01 -> not a copy (just inside)
# The limit cases must also MEASURE within 2 % of the limit on their side (nearest = dfxtp_1).
# Then the gate on our own cells (spec cells_views) with ctrl_below and ctrl_above among them: it
# must fail for ctrl_below alone (one BAD line) while each of our cells and ctrl_above pass.
# Run: tclsh tests/12_damage_xor.tcl
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
set out [file join $::REPO build xor ctrl run_[pid]]
file delete -force $out
file mkdir $out
set kitgds [file join $::env(PDK_ROOT) [spec::get kit] libs.ref [spec::get stdlib_ref] gds [spec::get stdlib_ref].gds]
set src [spec::get ref_ff]
set lim [spec::get xor_min_frac]
# name xform frac expected
set cases [list \
    ctrl_r0      r0      {} copy \
    ctrl_mx      mx      {} copy \
    ctrl_poly5nm shift   {} copy \
    ctrl_licon   licon   {} copy \
    ctrl_lilicon lilicon {} copy \
    ctrl_below   extra   [expr {$lim * 0.99}] copy \
    ctrl_above   extra   [expr {$lim * 1.01}] notcopy]
# a precondition that does not hold is a test error (the case proves nothing), never "caught"
proc must {cond msg} { check $cond [expr {$cond ? $msg : "TEST ERROR: $msg"}] }
set gds {}
set made 1
foreach {n xf fr exp} $cases {
    set cmd [list $::env(PYTHON_EXE) scripts/xor.py repo=$::REPO mode=copy kit=$kitgds src=$src dst=$n \
        out=$out/$n.gds xform=$xf]
    if {$fr ne ""} { lappend cmd frac=$fr }
    lassign [run {*}$cmd] rc t
    puts $t
    if {![must [expr {$rc == 0 && [file exists $out/$n.gds] && [regexp "XOR_COPY $src -> $n " $t]}] \
            "damaged copy $n ($xf) made"]} { set made 0 }
    lappend gds $out/$n.gds
}
if {!$made} { finish }
# the gate itself on all copies at once (one klayout run)
lassign [run tclsh tests/09_xor.tcl -gds [join $gds ,] -out $out] grc txt
# the gate's own output, quoted, so that its FAIL/FIGURE lines are not read as this test's
puts [regsub -all -line {^} $txt {  09| }]
puts "---- gate 09 on the damaged copies exited $grc"
# a gate that did not run to its verdicts is a test error
set ran [expr {[regexp -line {^ok   xor\.py completed \(exit 0\)$} $txt] && [regexp -line {^ok   kit GDS read with all its cells$} $txt]}]
must $ran "gate 09 ran xor.py to completion on the copies"
check [expr {$grc == 1 && [regexp -line {^FAIL: } $txt]}] "gate 09 FAILS on the damaged set (exit $grc)"
foreach {n xf fr exp} $cases {
    set bad [regexp -line "^BAD  $n is a copy: XOR fraction (\\S+) < xor_min_frac $lim \\(nearest (\\S+)," $txt -> bf bnear]
    set ok  [regexp -line "^ok   $n is not a copy: XOR fraction (\\S+) >= xor_min_frac $lim \\(nearest (\\S+)\\)" $txt -> of onear]
    set got [expr {$bad && !$ok ? "copy" : (!$bad && $ok ? "notcopy" : "none")}]
    if {![must [expr {$got ne "none"}] "one verdict of gate 09 for $n"]} continue
    if {$got eq "copy"} { set f $bf; set near $bnear } else { set f $of; set near $onear }
    set what [expr {$exp eq "copy" ? "flagged as a copy (caught)" : "not flagged (just inside the limit)"}]
    figure xor_damage_$n $f fraction "[expr {$exp eq "copy" ? "<" : ">="}] $lim, nearest $near"
    check [expr {$got eq $exp}] "$n ($xf) $what by gate 09: fraction $f, nearest $near"
    check [expr {$near eq $src}] "$n: nearest kit cell is $src"
    switch -- $xf {
        r0 - mx  { check [regexp -line "^XOR_EQUAL $n $src $xf bbox\$" $txt] "$n found EQUAL to $src ($xf, bbox alignment)" }
        licon    { check [expr {$f == 0}] "$n: XOR 0 (licon is not a compared layer), flagged as equal" }
        shift - lilicon { check [expr {$f > 0}] "$n: the change is resolved (fraction $f > 0) and still a copy" }
        extra {
            if {$exp eq "copy"} {
                check [expr {$f < $lim && $f >= 0.98 * $lim}] "$n measured just below the limit ($f in \[[expr {0.98*$lim}], $lim))"
            } else {
                check [expr {$f >= $lim && $f <= 1.02 * $lim}] "$n measured just above the limit ($f in \[$lim, [expr {1.02*$lim}]\])"
                check [expr {![regexp -line "^BAD  .*\\m$n\\M" $txt]}] "$n: no failed check of gate 09 names it"
            }
        }
    }
}
# the failure names exactly the copies: no other cell flagged, no other equal pair
set flagged [regexp -all -line {^BAD  \S+ is a copy: } $txt]
set nexp 0
foreach {n xf fr exp} $cases { if {$exp eq "copy"} { incr nexp } }
check [expr {$flagged == $nexp}] "gate 09 flagged exactly the $nexp copies ($flagged)"
regexp -line {^XOR_NEQUAL (\d+)} $txt -> neq
figure xor_ctrl_equal_pairs [expr {[info exists neq] ? $neq : -1}] pairs "6 (r0, mx, licon: each in 2 alignments)"
check [expr {[info exists neq] && $neq == 6}] "exactly the expected equal pairs"
# ---- one cell alone: the gate on our own cells (spec cells_views) with ctrl_below (just past) and
# ctrl_above (just inside) among them must fail for ctrl_below alone: every other cell passes
make_target gds
set mine [lmap c [spec::get cells_views] { file join $::REPO build cells $c $c.gds }]
set set2 [concat $mine [list $out/ctrl_below.gds $out/ctrl_above.gds]]
lassign [run tclsh tests/09_xor.tcl -gds [join $set2 ,] -out $out/one] grc2 txt2
puts [regsub -all -line {^} $txt2 {  09| }]
puts "---- gate 09 on our cells + ctrl_below + ctrl_above exited $grc2"
must [expr {[regexp -line {^ok   xor\.py completed \(exit 0\)$} $txt2] && [regexp -line "^ok   one result per cell \\([llength $set2] of [llength $set2]\\)$" $txt2]}] \
    "gate 09 ran to a verdict for each of the [llength $set2] cells"
set bads [regexp -all -inline -line {^BAD  .*$} $txt2]
figure xor_damage_one_cell_bad_lines [llength $bads] lines "= 1 (ctrl_below is a copy; nothing else)"
check [expr {$grc2 == 1 && [llength $bads] == 1 && [regexp "^BAD  ctrl_below is a copy: " [lindex $bads 0]]}] \
    "gate 09 fails for ctrl_below alone ([join $bads { | }])"
foreach g [concat $mine [list $out/ctrl_above.gds]] {
    set n [file rootname [file tail $g]]
    check [regexp -line "^ok   $n is not a copy: " $txt2] "$n passes beside the copy"
}
if {![llength $::T_FAILS]} { file delete -force $out }
finish
