# Gate 08 datasheet: ret_msff's one-page datasheet and its retention failure spread.
#   spread   `make spread` (scripts/ret_spread.tcl): Monte Carlo of DRV0/DRV1 under local mismatch (the
#            sections of spec spread_n: tt_mm and ss_mm, ci_temp, fixed seeds, 2 cells per seed), method 1
#            per sample, on the extracted netlist; method 2 re-check on the same draw of the samples of
#            spec spread_recheck (tt_mm: worst and median; ss_mm: worst)
#   judged   (scripts/datasheet.tcl spread_judge) every spec section there with its sample count;
#            mismatch applied (every sample its own draw, sigma > 1 mV); DRV0 and DRV1 of a sample on one
#            draw; re-check |m1 - m2| <= ret_agree_mv on the same draw;
#            determinism: per section, one seed simulated again in another folder gives identical DRVs
#            and draw;
#            the committed cells/ret_msff/datasheet.md equals the regenerated one (`make datasheet`):
#            same text, integers equal, other numbers within 1 % or 1 mV.
# Run: tclsh tests/08_datasheet.tcl     (builds through `make datasheet`; reuses up-to-date outputs)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/datasheet.tcl
set t0 [clock milliseconds]
make_target datasheet
set f [open $::REPO/build/spread/spread.tcl]; set S [read $f]; close $f
puts "spread: [dict get $S netlist] (cksum [dict get $S netlist_cksum]), sections [dict get $S sections], seeds [dict get $S seeds]"
set j [spread_judge $S]
puts [join [dict get $j lines] \n]
dict for {sec n} [spec::get spread_n] {
    set got [expr {[dict exists $S $sec samples] ? [llength [dict get $S $sec samples]] : 0}]
    check [expr {$got == $n}] "$sec: spread of $n samples (spec spread_n; $got)"
}
check [dict get $j ok] "spread judged: [expr {[dict get $j ok] ? "mismatch applied, re-check agrees" : [join [dict get $j why] {; }]}]"
# determinism: per section, its first seed again, in another folder, same canonical netlist
foreach sec [dict get $S sections] {
    set seed [lindex [dict get $S $sec seeds] 0]
    set D $::REPO/build/tests/08_datasheet_det/$sec
    file delete -force $D; file mkdir $D
    lassign [run tclsh $::REPO/scripts/ret_spread.tcl job m1 $::REPO/build/spread/netlist.spice $sec $seed $D/s $D/s.res [dict get $S params]] rc out
    if {$rc} { puts $out }
    set same 0
    if {!$rc && [file exists $D/s.res]} {
        set f [open $D/s.res]; set r2 [read $f]; close $f
        set f [open $::REPO/build/spread/$sec/s$seed.res]; set r1 [read $f]; close $f
        set same 1
        foreach pos {a b} {
            foreach k {drv0 drv1 fail0 fail1 fp0 fp1} {
                if {[dict get $r1 $pos $k] ne [dict get $r2 $pos $k]} { set same 0; puts "$sec seed $seed $pos $k: [dict get $r1 $pos $k] vs [dict get $r2 $pos $k]" }
            }
        }
        puts "$sec seed $seed again: a DRV0 [dict get $r2 a drv0] DRV1 [dict get $r2 a drv1], b DRV0 [dict get $r2 b drv0] DRV1 [dict get $r2 b drv1]"
    }
    figure ${sec}_seed_repeat_identical $same bool "= 1 (seed $seed simulated twice)"
    check $same "$sec: seed $seed simulated again gives identical DRVs and the same draw"
}
# committed datasheet vs regenerated
set committed $::REPO/cells/ret_msff/datasheet.md
set built $::REPO/build/datasheet/ret_msff/datasheet.md
if {![file exists $committed]} {
    check 0 "cells/ret_msff/datasheet.md missing (make datasheet_commit)"
} else {
    set why [ds_compare $committed $built]
    foreach w $why { puts "  differs: $w" }
    figure datasheet_differences [llength $why] count "= 0 (1 % or 1 mV)"
    check [expr {![llength $why]}] "committed datasheet equals the regenerated one"
    lassign [ds_one_page [readf $committed]] nl ok
    figure datasheet_lines $nl lines "<= [spec::get ds_max_lines] (spec ds_max_lines, one page)"
    check $ok "datasheet fits one page ($nl lines)"
}
figure run_time [format %.0f [expr {([clock milliseconds]-$t0)/1000.0}]] s "report only"
finish
