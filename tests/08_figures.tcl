# Gate 08 figures (issue 6 item 4): every reported figure is regenerated and compared.
#   regenerated  `make figures_build` writes build/figures/figures.md from the build outputs; the
#                committed reports/figures.md must equal it number by number (fig::compare: lines
#                aligned on their text, integers equal, other numbers within spec fig_tol_rel, so a
#                number off by 1 % is named with its line; a dropped or added line is named)
#   repeated     the figures that reports/figures.md, cells/ret_msff/datasheet.md and the committed
#                lib/<lib>__<ci corner>.lib share agree (fig::repeat): CK->Q, setup and hold at the
#                report point with the slew thresholds stated, area, leakage, DRV, energy; each printed
#                copy within spec fig_repeat_ulp of its last digit of the Liberty's value (two printed
#                copies of a figure the Liberty does not hold: equal at equal digits)
#   commands     every section of both files that carries a number names a command that reproduces it
#                (a make target that exists, a script that exists)
# The datasheet itself is compared with its regenerated copy by gate 08_datasheet.
# Run: tclsh tests/08_figures.tcl     (builds through `make figures_build`; reuses up-to-date outputs)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/report_figures.tcl
set t0 [clock milliseconds]
make_target figures_build
set committed $::REPO/reports/figures.md
set built $::REPO/build/figures/figures.md
set ds $::REPO/cells/ret_msff/datasheet.md
set lib $::REPO/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
foreach f [list $committed $built $ds $lib] {
    if {![file exists $f]} { puts "FAIL: $f missing"; exit 1 }
}
# committed vs regenerated
set why [fig::compare $committed $built]
foreach w $why { puts "  differs: $w" }
figure figures_differences [llength $why] count "= 0 (integers equal, numbers within [expr {100*[spec::get fig_tol_rel]}] %, spec fig_tol_rel)"
check [expr {![llength $why]}] "committed reports/figures.md equals the regenerated one"
# the same figure everywhere it is reported
if {[catch {fig::repeat $committed $ds $lib} res]} {
    check 0 "TEST ERROR: repeated figures not read: $res"
} else {
    lassign $res lines why
    puts [join $lines \n]
    foreach w $why { puts "  disagrees: $w" }
    figure repeat_disagreements [llength $why] count "= 0 (within [spec::get fig_repeat_ulp] of the last printed digit, spec fig_repeat_ulp)"
    figure repeat_figures [llength $lines] count "report only"
    check [expr {![llength $why]}] "figures.md, the datasheet and the committed Liberty give one value per figure"
}
# each number with its command
foreach f [list $committed $ds] {
    set why [fig::commands [fig::slurp $f]]
    foreach w $why { puts "  [file tail $f]: $w" }
    figure [file rootname [file tail $f]]_sections_without_command [llength $why] count "= 0"
    check [expr {![llength $why]}] "every section of [file tail $f] with a number names its command"
}
figure run_time [format %.0f [expr {([clock milliseconds]-$t0)/1000.0}]] s "report only"
finish
