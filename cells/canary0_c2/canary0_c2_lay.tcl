# canary0_c2 layout: ret_msff's generator (cells/ret_msff/ret_msff_lay.tcl) reading this cell's own
# CDL, so I1 is drawn at the CDL's widths (XI1N 1.00, XI1P 0.42) and every other device as ret_msff.
# Run (mk/views.mk does): tools/magic.sh cells/canary0_c2/canary0_c2_lay.tcl OUTDIR
# Writes OUTDIR/canary0_c2.mag. No width override here: the CDL is the one source of the sizes.
set outdir [lindex $::margs 0]
if {$outdir eq "" || [llength $::margs] != 1} { error "usage: canary0_c2_lay.tcl OUTDIR" }
set ::margs [list $outdir name=canary0_c2 cdl=$::REPO/cells/canary0_c2/canary0_c2.cdl]
source $::REPO/cells/ret_msff/ret_msff_lay.tcl
