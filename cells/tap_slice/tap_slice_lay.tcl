# tap_slice: well tap, one site (spec site_w x site_h). Magic Tcl generator, drawn from the rules.
# Run: tools/magic.sh cells/tap_slice/tap_slice_lay.tcl OUTDIR [nwell_ylo=UM]
# Writes OUTDIR/tap_slice.mag, byte-reproducible (timestamp cg::STAMP).
#   met1 rails 0.48 wide centred on y=0 (VGND) and y=site_h (VPWR), li1 under them (0.17 wide),
#   mcon joining li1 and met1; nwell from nwell_ylo to site_h+0.19, 0.19 past both sides (diff/tap.10:
#   0.18 around the n-tap, which sits 0.145 from the side edges);
#   n-tap (nsubdiff, 2 contacts) in the nwell, li1 up to VPWR; p-tap (psubdiff, 2 contacts) in the
#   pwell, li1 down to VGND. The wells are tied here: no VPB/VNB pins (kit tapvpwrvgnd_1 style).
#   Implants (GDS only, mask hints, kit tapvpwrvgnd style) fit the row's bands (ret_msff,
#   fill_slice: NSDM -0.19..YB, PSDM YB..site_h+0.19, HVTP YB..site_h, YB = nwell_ylo):
#   NSDM -0.19..0.19 (joins the neighbours' band), PSDM 0.19..YC around the p-tap (joins the
#   neighbours' PSDM band above YB), NSDM YC..site_h-0.19 around the n-tap (YC = n-tap bottom
#   - 0.125, at least YB + 0.38 from the neighbours' NSDM band), PSDM site_h-0.19..site_h+0.19;
#   HVTP YB..site_h as the neighbours. Every strip is 0.38 or more, taps are enclosed by 0.125 or
#   more, and flipped rows (edges shared) see the same implant across the edge.
source [file join $::REPO tools cellgen.tcl]
set cell   tap_slice
set W [spec::get site_w]
set H [spec::get site_h]
set R [expr {[spec::get rail_w] / 2.0}]
set P(nwell_ylo) [spec::get nwell_ylo]
set outdir [cg::args tap_slice_lay.tcl $::margs P]
namespace import ::cg::um ::cg::rect
namespace import ::cg::pin

file mkdir $outdir
cg::new __gen_$cell
set Hn [expr {$H + 0.19}]
# wells
rect nwell  -0.19 $P(nwell_ylo) [expr {$W + 0.19}] $Hn
rect pwell  0 0 $W [expr {$P(nwell_ylo)}]
# rails: met1, li1 under, one mcon each at the centre
set xc [expr {$W / 2.0}]
cg::rails $W $H [spec::get rail_w]
# p-tap: tap 0.17 x 0.75 (licon.7: 0.12 past the contacts in y), two contacts
set t0 0.32
rect psubdiff [expr {$xc - 0.085}] $t0 [expr {$xc + 0.085}] [expr {$t0 + 0.75}]
foreach cy {0.44 0.78} {
    rect psubdiffcont [expr {$xc - 0.085}] $cy [expr {$xc + 0.085}] [expr {$cy + 0.17}]
}
rect locali [expr {$xc - 0.145}] 0 [expr {$xc + 0.145}] [expr {$t0 + 0.75}]
# n-tap: top at site_h - 0.19 - 0.125 - 0.005
set t1 [expr {$H - 0.32 - 0.75}]
rect nsubdiff [expr {$xc - 0.085}] $t1 [expr {$xc + 0.085}] [expr {$t1 + 0.75}]
foreach d {0.12 0.46} {
    set cy [expr {$t1 + $d}]
    rect nsubdiffcont [expr {$xc - 0.085}] $cy [expr {$xc + 0.085}] [expr {$cy + 0.17}]
}
rect locali [expr {$xc - 0.145}] $t1 [expr {$xc + 0.145}] $H
# implant and Vt bands (mask hints, um; see the header)
set YB $P(nwell_ylo)
set YC [expr {$t1 - 0.125}]
set YT [expr {$H - 0.19}]
if {$YC < $YB + 0.38 - 1e-9} { error "tap_slice_lay: n-tap implant bottom $YC closer than 0.38 to the NSDM band top $YB" }
if {$t0 - 0.125 < 0.19 - 1e-9 || $t0 + 0.75 + 0.125 > $YC + 1e-9} { error "tap_slice_lay: p-tap not enclosed by its PSDM 0.19..$YC" }
if {$t1 + 0.75 + 0.125 > $YT + 1e-9} { error "tap_slice_lay: n-tap not enclosed by its NSDM $YC..$YT" }
proc hint {layer args} {
    set v {}
    foreach {x0 y0 x1 y1} $args { lappend v [um $x0] [um $y0] [um $x1] [um $y1] }
    property MASKHINTS_$layer {*}$v
}
hint NSDM 0 -0.19 $W 0.19  0 $YC $W $YT
hint PSDM 0 0.19 $W $YC  0 $YT $W [expr {$H + 0.19}]
hint HVTP 0 $YB $W $H
# pins (CDL order: VGND VPWR). As the kit's tapvpwrvgnd_1: the wells are tied inside the cell and
# are not pins (with VPB/VNB ports joined to VPWR/VGND, `lef write` assigns the rails to the
# wrong pin names, and netgen does not compare element-free cells anyway).
pin VGND metal1 1 ground 0 [expr {-$R}] $W $R
pin VPWR metal1 2 power  0 [expr {$H - $R}] $W [expr {$H + $R}]
# properties
cg::finish $cell $outdir $W $H "CORE WELLTAP"
puts "tap_slice_lay: wrote $outdir/$cell.mag"
