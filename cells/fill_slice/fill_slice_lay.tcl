# fill_slice: filler (spacer), one site (spec site_w x site_h), no devices. Magic Tcl generator.
# Run: tools/magic.sh cells/fill_slice/fill_slice_lay.tcl OUTDIR [nwell_ylo=UM]
# Writes OUTDIR/fill_slice.mag, byte-reproducible (timestamp cg::STAMP).
#   met1 rails 0.48 wide centred on y=0 (VGND) and y=site_h (VPWR), li1 under them (0.17 wide)
#   joined by one mcon each; nwell from nwell_ylo to site_h+0.19 across the full width (as in
#   ret_msff, so that abutting cells give one continuous nwell), pwell below it.
#   Implant and Vt bands (GDS only, mask hints, as ret_msff and the kit's fill cells): NSDM from
#   0.19 below the bottom edge to nwell_ylo, PSDM from nwell_ylo to 0.19 above the top edge, HVTP
#   from nwell_ylo to the top edge, full width, so that bands run on through the filler.
#   Alone it breaks nwell.1 (0.84 wide) and nwell.4 (no tap): it is judged in context only.
source [file join $::REPO tools cellgen.tcl]
set cell   fill_slice
set W [spec::get site_w]
set H [spec::get site_h]
set R [expr {[spec::get rail_w] / 2.0}]
set P(nwell_ylo) [spec::get nwell_ylo]
set outdir [cg::args fill_slice_lay.tcl $::margs P]
namespace import ::cg::um ::cg::rect
namespace import ::cg::pin

file mkdir $outdir
cg::new __gen_$cell
set Hn [expr {$H + 0.19}]
rect nwell 0 $P(nwell_ylo) $W $Hn
rect pwell 0 0 $W $P(nwell_ylo)
set xc [expr {$W / 2.0}]
cg::rails $W $H [spec::get rail_w]
cg::bands $W $H $P(nwell_ylo)
# pins (CDL order: VGND VNB VPB VPWR)
pin VGND metal1 1 ground 0 [expr {-$R}] $W $R
pin VNB  pwell  2 ground [expr {$xc - 0.085}] 0.60 [expr {$xc + 0.085}] 0.77
pin VPB  nwell  3 power  [expr {$xc - 0.085}] [expr {$P(nwell_ylo) + 0.60}] [expr {$xc + 0.085}] [expr {$P(nwell_ylo) + 0.77}]
pin VPWR metal1 4 power  0 [expr {$H - $R}] $W [expr {$H + $R}]
cg::finish $cell $outdir $W $H "CORE SPACER"
puts "fill_slice_lay: wrote $outdir/$cell.mag"
