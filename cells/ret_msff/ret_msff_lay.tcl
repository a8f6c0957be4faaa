# ret_msff: transmission-gate master-slave flip-flop, 20 transistors, flat Magic layout generator.
# Run: tools/magic.sh cells/ret_msff/ret_msff_lay.tcl OUTDIR [key=value ...]
#   keys: name=CELL (default ret_msff), cdl=PATH (default cells/ret_msff/ret_msff.cdl),
#         width=UM (default spec pitch_x; at least the drawn minimum, 9.66 = 21 sites),
#         <dev>=W for any CDL device without its X (I1N=0.55 I1P=1.2 ...): width override, um.
# Writes OUTDIR/<name>.mag, byte-reproducible (timestamp cg::STAMP). Floor plan and checks: LAYOUT.md.
# Device widths come from the CDL (w= of each X line); lengths are 0.15.
# Only I1, I2, I3 may differ from the drawn sizes of the other devices (see LAYOUT.md ranges).
source [file join $::REPO tools cellgen.tcl]
set outdir [lindex $::margs 0]
if {$outdir eq ""} { error "usage: ret_msff_lay.tcl OUTDIR \[key=value...\]" }
set P(name) ret_msff
set P(cdl)  $::REPO/cells/ret_msff/ret_msff.cdl
set P(width) [spec::get pitch_x]
set ovr {}
foreach kv [lrange $::margs 1 end] {
    set i [string first = $kv]
    if {$i < 1} { error "ret_msff_lay: bad argument '$kv'" }
    set k [string range $kv 0 [expr {$i - 1}]]; set v [string range $kv [expr {$i + 1}] end]
    if {$k in {name cdl width}} { set P($k) $v } else { lappend ovr $k $v }
}
# ---- widths from the CDL --------------------------------------------------------------------
set f [open $P(cdl)]; set txt [read $f]; close $f
array set WD {}
foreach line [split $txt \n] {
    if {[regexp -nocase {^\s*X(\S+)\s.*\sw\s*=\s*([0-9.eE+-]+)} $line -> dn w]} {
        set WD([string toupper $dn]) $w
    }
    if {[regexp -nocase {^\s*X\S+\s.*\sl\s*=\s*([0-9.eE+-]+)} $line -> l]} {
        if {abs($l - 0.15) > 1e-9} { error "ret_msff_lay: l=$l in '$line' (only 0.15 is drawn)" }
    }
}
foreach {k v} $ovr {
    set K [string toupper $k]
    if {![info exists WD($K)]} { error "ret_msff_lay: unknown key or device '$k'" }
    if {![string is double -strict $v]} { error "ret_msff_lay: width '$v' for $k is not a number" }
    set WD($K) $v
}
set fixed {IC0N 0.42 IC0P 0.64 IC1N 0.42 IC1P 0.64 T1N 0.42 T1P 0.42 T2N 0.42 T2P 0.42
           T3N 0.42 T3P 0.42 T4N 0.42 T4P 0.42 I4N 0.42 I4P 0.42}
foreach {d w} $fixed {
    if {![info exists WD($d)]} { error "ret_msff_lay: device X$d missing from $P(cdl)" }
    if {abs($WD($d) - $w) > 1e-9} { error "ret_msff_lay: X$d w=$WD($d), the layout draws $w (only I1/I2/I3 vary)" }
}
set ranges {I1N {0.42 1.00} I1P {0.42 1.50} I2N {0.42 0.84} I2P {0.42 1.26} I3N {0.42 0.84} I3P {0.42 1.26}}
foreach {d r} $ranges {
    if {![info exists WD($d)]} { error "ret_msff_lay: device X$d missing from $P(cdl)" }
    lassign $r lo hi
    if {$WD($d) < $lo - 1e-9 || $WD($d) > $hi + 1e-9} { error "ret_msff_lay: $d=$WD($d) outside $lo..$hi" }
    if {abs(round($WD($d) * 200) - $WD($d) * 200) > 1e-6} { error "ret_msff_lay: $d=$WD($d) not on the 0.005 grid" }
}
foreach d {I1N I1P I2N I2P I3N I3P} { set $d $WD($d) }

# ---- helpers ----------------------------------------------------------------------------------
namespace import ::cg::sn ::cg::um
proc R {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} { error "R: empty $layer $x0 $y0 $x1 $y1" }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
# licon square of a type, centred on cx, bottom at y0
proc C {type cx y0} { R $type [expr {$cx - 0.085}] $y0 [expr {$cx + 0.085}] [expr {$y0 + 0.17}] }
# poly contact on poly at (cx, y0): poly pad 0.27 x 0.33 (vertical pad) or 0.33 x 0.27 (horizontal),
# li1 0.33 x 0.17 (li.5 0.08 in x)
proc PC {cx y0 {pad v} {lipad h}} {
    if {$pad eq "v"} {
        R poly [expr {$cx - 0.135}] [expr {$y0 - 0.08}] [expr {$cx + 0.135}] [expr {$y0 + 0.25}]
    } else {
        R poly [expr {$cx - 0.165}] [expr {$y0 - 0.05}] [expr {$cx + 0.165}] [expr {$y0 + 0.22}]
    }
    C polycont $cx $y0
    if {$lipad eq "h"} {
        R locali [expr {$cx - 0.165}] $y0 [expr {$cx + 0.165}] [expr {$y0 + 0.17}]
    } else {
        R locali [expr {$cx - 0.085}] [expr {$y0 - 0.08}] [expr {$cx + 0.085}] [expr {$y0 + 0.25}]
    }
}

# ---- vertical plan (um) ---------------------------------------------------------------------
set H    [spec::get site_h]
set RW   [expr {[spec::get rail_w] / 2.0}]
set NWY  [expr {[info exists spec::S(nwell_ylo)] ? [spec::get nwell_ylo] : 1.75}]
set NB   0.235      ;# n-diffusion bottom (gate end cap 0.13 -> poly 0.105 from the edge)
set NBT  0.595      ;# n-diffusion bottom above the N2 poly track (0.105..0.255)
set PT   3.165      ;# p-diffusion top
set TRK0 0.105; set TRK1 0.255
# master clock levels (poly): L1 T1n CKN, L2 T2n CKP, L3 T2p CKN, L4 T1p CKP
set L1 1.09; set L2 1.51; set L3 1.93; set L4 2.35
# slave clock levels: S1 T3n CKP, S2 T4n CKN, S3 T4p CKP, S4 T3p CKN
set S1 0.83; set S2 1.25; set S3 1.67; set S4 2.09
set yN  1.205       ;# CKN li1 (IC1 contact, CKN lower contact)
set yP  1.545       ;# CKP li1 across the clock inverters
set yK  1.885       ;# CK pin contact on IC0
set yCKNu 2.12      ;# CKN upper poly contact (licon.9: 0.235 below the 0.64 p-diff)
set yV5l 1.205; set yV5u 2.215   ;# N5 poly contacts
set yV4l 0.845; set yV4u 2.215   ;# N4 poly contacts
set yN1 1.705       ;# N1 li1 across the master transmission gates

# nwell: NWY across the cell; for I1N above NWY - 0.34 - NB the nwell is raised over the I1 end
# (a notch from the left edge, >= 1.27 wide: nwell.2a holds against any neighbour)
set NWR [sn [expr {max($NWY, $NB + $I1N + 0.34)}]]
set NOTCH [expr {$NWR > $NWY + 1e-9}]
# well edge checks for the variable devices
if {$PT - $I1P < $NWR + 0.18 - 1e-9} { error "ret_msff_lay: I1P=$I1P with I1N=$I1N: p bottom below the raised nwell $NWR + 0.18" }
foreach {d w} [list I1P $I1P I2P $I2P I3P $I3P] {
    if {$PT - $w < $NWY + 0.18 - 1e-9} {
        error "ret_msff_lay: $d=$w needs p-diff bottom [sn [expr {$PT - $w}]] < nwell edge $NWY + 0.18 (max [sn [expr {$PT - $NWY - 0.18}]])"
    }
}
foreach {d w} [list I2N $I2N I3N $I3N] {
    if {$NB + $w > $NWY - 0.34 + 1e-9} { error "ret_msff_lay: $d=$w reaches the nwell (max [sn [expr {$NWY - 0.34 - $NB}]])" }
}

# contact ranges for gate contacts on the variable inverters (licon bottom)
proc pcrange {wn wp} {
    set lo [expr {$::NB + $wn + 0.19}]
    set hi [expr {$::PT - $wp - 0.235 - 0.17}]
    return [list [sn $lo] [sn $hi]]
}
lassign [pcrange $I1N $I1P] lo1 hi1
lassign [pcrange $I3N $I3P] lo3 hi3
lassign [pcrange $I2N $I2P] lo2 hi2
lassign [pcrange 0.42 0.42] lo4 hi4
# master: y_a = N2a contact on I3, y_b = N1 contact on I1, |y_a - y_b| >= 0.34
set ya ""; set yb ""
set best 1e9
for {set a [expr {round($lo3*200)}]} {$a <= round($hi3*200)} {incr a} {
    set yA [expr {$a / 200.0}]
    for {set b [expr {round($lo1*200)}]} {$b <= round($hi1*200)} {incr b} {
        set yB [expr {$b / 200.0}]
        if {abs($yA - $yB) < 0.34 - 1e-9} continue
        set cost [expr {abs($yB - $yN1) + 0.5 * abs($yA - 1.365)}]
        if {$cost < $best - 1e-9} { set best $cost; set ya $yA; set yb $yB }
    }
}
if {$ya eq ""} { error "ret_msff_lay: no gate contact levels for I1/I3 (ranges $lo1..$hi1, $lo3..$hi3)" }
# slave: y_c = N3 contact on I2 (and the N3 li1 level), y_q = Q contact on I4
set yc [sn [expr {min(1.545, $hi2)}]]
if {$yc < $lo2} { error "ret_msff_lay: no gate contact level on I2 ($lo2..$hi2)" }
set yq [sn [expr {$yc - 0.42}]]
if {$yq < $lo4 || $yq > $hi4} { error "ret_msff_lay: Q contact level $yq outside $lo4..$hi4" }
set yN2 [sn [expr {$NB + $I3N + 0.075}]]   ;# N2 poly from I3 to the drop

# ---- horizontal plan (um) -------------------------------------------------------------------
set X0   0.655                              ;# left diffusion edge (N2a): with a notched nwell, 0.34
                                            ;# from the 0.42 nwell strip kept at the cell edge
set xa   [expr {$X0 + 0.145}]               ;# N2a contact centre
set g1   [expr {$X0 + 0.57}]                ;# I1
set g3   [expr {$g1 + 0.66}]                ;# I3 (0.66: a taller neighbour keeps clear of the gate contacts)
set xgm  [expr {$g1 + 0.33}]                ;# master supply contact
set x5l  [expr {$g3 + 0.215}]               ;# N5 left n-piece contact
set x5lr [expr {$g3 + 0.36}]                ;# its right edge
set xdr0 [expr {$g3 + 0.435}]               ;# N2 drop poly
set x5rl [expr {$g3 + 0.66}]                ;# N5 right n-piece left edge
set xv5  [expr {$g3 + 0.93}]                ;# N5 poly post / contacts
set g2   [expr {$xv5 + 0.42}]               ;# T2
set xn1  [expr {$g2 + 0.215}]
set gt1  [expr {$g2 + 0.43}]                ;# T1
set xd   [expr {$gt1 + 0.215}]
set xdR  [expr {$gt1 + 0.36}]
set xsp  [expr {$xdR + 0.275}]              ;# master CKP spine
set xckpl [expr {$xsp + 0.32}]
set xckp [expr {$xckpl + 0.145}]
set gc1  [expr {$xckp + 0.215}]             ;# IC1
set xgc  [expr {$gc1 + 0.215}]
set gc0  [expr {$gc1 + 0.43}]               ;# IC0
set xckn [expr {$gc0 + 0.50}]               ;# CKN contacts and poly post
set xcknR [expr {$xckn + 0.145}]
set xss  [expr {$xckn + 0.51}]              ;# slave CKP spine, N2 track contact
set x2bl [expr {$xss + 0.275}]
set x2b  [expr {$x2bl + 0.145}]
set gt3  [expr {$x2b + 0.215}]              ;# T3
set xn3  [expr {$gt3 + 0.215}]
set gt4  [expr {$gt3 + 0.43}]               ;# T4
set xn4  [expr {$gt4 + 0.215}]
set xv4  [expr {$gt4 + 0.42}]               ;# N4 poly post
set gi4  [expr {$xv4 + 0.48}]               ;# I4
set gi2  [expr {$gi4 + 0.66}]               ;# I2
set xgs  [expr {$gi4 + 0.33}]
set xq   [expr {$gi2 + 0.34}]
set xqR  [expr {$xq + 0.125}]
set SW   [spec::get site_w]
set WMIN [sn [expr {ceil(($xqR + 0.135) / $SW - 1e-9) * $SW}]]
set WC   [sn $P(width)]
if {abs($WC / $SW - round($WC / $SW)) > 1e-6} { error "ret_msff_lay: width $WC is not a multiple of the site width $SW" }
if {$WC < $WMIN - 1e-9} { error "ret_msff_lay: width $WC below the drawn minimum $WMIN" }

# shared diffusion between gates gA < gB (centres 0.50 apart) with heights wA, wB, bottom- (n) or
# top- (p) aligned at base: the taller part keeps 0.26 past its own gate and 0.09 from the other gate
proc shared {layer gA gB wA wB base dir} {
    set eA [expr {$gA + 0.075}]; set eB [expr {$gB - 0.075}]
    if {abs($wA - $wB) < 1e-9} {
        dr $layer $eA $eB $wA $base $dir
    } elseif {$wA > $wB} {
        dr $layer $eA $eB $wB $base $dir
        dr $layer $eA [expr {$eA + 0.26}] $wA $base $dir
    } else {
        dr $layer $eA $eB $wA $base $dir
        dr $layer [expr {$eB - 0.26}] $eB $wB $base $dir
    }
}
proc dr {layer x0 x1 w base dir} {
    if {$dir > 0} { R $layer $x0 $base $x1 [expr {$base + $w}] } else { R $layer $x0 [expr {$base - $w}] $x1 $base }
}
# gate: device region (diffusion under the gate) plus poly
proc gate {g w base dir} {
    if {$dir > 0} { set y0 $base; set y1 [expr {$base + $w}]; set t nfet } else { set y0 [expr {$base - $w}]; set y1 $base; set t pfethvt }
    R $t [expr {$g - 0.075}] $y0 [expr {$g + 0.075}] $y1
}
proc vpoly {g y0 y1} { R poly [expr {$g - 0.075}] $y0 [expr {$g + 0.075}] $y1 }
proc hpoly {x0 x1 y} { R poly $x0 $y $x1 [expr {$y + 0.15}] }
proc li {x0 y0 x1 y1} { R locali $x0 $y0 $x1 $y1 }
# li1 strip of width 0.17 centred on x
proc lv {x y0 y1} { R locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1 }

set cell $P(name)
file mkdir $outdir
foreach e {mag ext} { file delete -force $outdir/$cell.$e }
cg::new __gen_$cell
drc off

# ---- wells and rails ------------------------------------------------------------------------
# notch: nwell kept at NWY on [0, 0.42] (two mirrored cells give 0.84, nwell.1; a tap's 0.19
# overhang lands on it), raised to NWR on [0.42, xr] (>= 1.27 wide, nwell.2a), NWY beyond
set xr [sn [expr {max(0.42 + 1.27, $g1 + 0.675)}]]
if {$NOTCH} {
    R nwell -0.19 $NWY 0.42 [expr {$H + 0.19}]
    R nwell 0.42 $NWR $xr [expr {$H + 0.19}]
    R nwell $xr $NWY [expr {$WC + 0.19}] [expr {$H + 0.19}]
    R pwell 0 0 0.42 $NWY
    R pwell 0.42 0 $xr $NWR
    R pwell $xr 0 $WC $NWY
} else {
    R nwell -0.19 $NWY [expr {$WC + 0.19}] [expr {$H + 0.19}]
    R pwell 0 0 $WC $NWY
}
# ---- implants and Vt (GDS only): the row's full-width bands (tools/cellgen.tcl cg::bands) ----------
# YB = spec nwell_ylo, the same boundary in tap_slice and fill_slice.
set YB $NWY
set ntop [expr {max($NB + max($I1N, $I2N, $I3N, 0.42), $NBT + 0.42)}]
set pbot [expr {$PT - max($I1P, $I2P, $I3P, 0.64)}]
if {$ntop + 0.125 > $YB + 1e-9} { error "ret_msff_lay: n-diffusion top [sn $ntop] + 0.125 above the implant boundary $YB" }
if {$pbot - 0.18 < $YB - 1e-9} { error "ret_msff_lay: p-diffusion bottom [sn $pbot] - 0.18 (hvtp, psdm) below the implant boundary $YB" }
cg::bands $WC $H $YB
cg::rails $WC $H [spec::get rail_w]

# ---- diffusion ------------------------------------------------------------------------------
set TN 0.42; set TP 0.42
# master: N2a | I1 | Gm | I3 | N5-left   (n at NB);  N5-right | T2 | N1 | T1 | D  (n at NBT)
R ndiff $X0 $NB [expr {$g1 - 0.075}] [expr {$NB + $I1N}]
shared ndiff $g1 $g3 $I1N $I3N $NB 1
R ndiff [expr {$g3 + 0.075}] $NB $x5lr [expr {$NB + $I3N}]
R ndiff $x5rl $NBT $xdR [expr {$NBT + $TN}]
# p: one piece N2a .. D
R pdiff $X0 [expr {$PT - $I1P}] [expr {$g1 - 0.075}] $PT
shared pdiff $g1 $g3 $I1P $I3P $PT -1
R pdiff [expr {$g3 + 0.075}] [expr {$PT - $TP}] $xdR $PT
if {$I3P > $TP + 1e-9} { R pdiff [expr {$g3 + 0.075}] [expr {$PT - $I3P}] [expr {$g3 + 0.335}] $PT }
# clock inverters
R ndiff $xckpl $NBT $xcknR [expr {$NBT + 0.42}]
R pdiff $xckpl [expr {$PT - 0.64}] $xcknR $PT
# slave: N2b | T3 | N3 | T4 | N4 | I4 | Gs | I2 | Q
R ndiff $x2bl $NB [expr {$gi4 - 0.075}] [expr {$NB + $TN}]
shared ndiff $gi4 $gi2 0.42 $I2N $NB 1
R ndiff [expr {$gi2 + 0.075}] $NB $xqR [expr {$NB + $I2N}]
R pdiff $x2bl [expr {$PT - $TP}] [expr {$gi4 - 0.075}] $PT
shared pdiff $gi4 $gi2 0.42 $I2P $PT -1
R pdiff [expr {$gi2 + 0.075}] [expr {$PT - $I2P}] $xqR $PT

# ---- gates (poly columns and stubs) -------------------------------------------------------
set PB 0.105; set PTop 3.295
foreach {g wn wp} [list $g1 $I1N $I1P $g3 $I3N $I3P $gi4 0.42 0.42 $gi2 $I2N $I2P] {
    vpoly $g [expr {$NB - 0.13}] [expr {$PT + 0.13}]
    gate $g $wp $PT -1
    gate $g $wn $NB 1
}
foreach g [list $gc1 $gc0] {
    vpoly $g [expr {$NBT - 0.13}] [expr {$PT + 0.13}]
    gate $g 0.64 $PT -1
    gate $g 0.42 $NBT 1
}
# master TGs: T2 (Tb) n stub up to L2, p stub down to L3; T1 (Ta) n up to L1, p down to L4
vpoly $g2  [expr {$NBT - 0.13}] [expr {$L2 + 0.15}]
vpoly $g2  $L3 [expr {$PT + 0.13}]
vpoly $gt1 [expr {$NBT - 0.13}] [expr {$L1 + 0.15}]
vpoly $gt1 $L4 [expr {$PT + 0.13}]
foreach g [list $g2 $gt1] { gate $g $TP $PT -1; gate $g $TN $NBT 1 }
# slave TGs: T3 (Ta) n up to S1, p down to S4; T4 (Tb) n up to S2, p down to S3
vpoly $gt3 [expr {$NB - 0.13}] [expr {$S1 + 0.15}]
vpoly $gt3 $S4 [expr {$PT + 0.13}]
vpoly $gt4 [expr {$NB - 0.13}] [expr {$S2 + 0.15}]
vpoly $gt4 $S3 [expr {$PT + 0.13}]
foreach g [list $gt3 $gt4] { gate $g $TP $PT -1; gate $g $TN $NB 1 }

# ---- clock wiring -----------------------------------------------------------------------------
# master levels go right: CKP ones end on the spine (poly contacts), CKN ones join IC1
hpoly [expr {$gt1 - 0.075}] [expr {$gc1 + 0.075}] $L1
hpoly [expr {$g2 - 0.075}]  $xsp $L2
hpoly [expr {$g2 - 0.075}]  [expr {$gc1 + 0.075}] $L3
hpoly [expr {$gt1 - 0.075}] $xsp $L4
PC $xsp [expr {$L2 - 0.01}] h
PC $xsp [expr {$L4 - 0.01}] h
# spine: CKP li1 from the CKP n contact to the p contact, at x = xsp
lv $xsp [expr {$NBT + 0.06}] [expr {$PT - 0.04}]
li [expr {$xsp - 0.085}] [expr {$NBT + 0.06}] [expr {$xckp + 0.165}] [expr {$NBT + 0.23}]
li [expr {$xsp - 0.085}] [expr {$PT - 0.29}] [expr {$xckp + 0.165}] [expr {$PT - 0.12}]
C ndiffc $xckp [expr {$NBT + 0.06}]
C pdiffc $xckp [expr {$PT - 0.29}]
# CKP li1 to the slave spine
li [expr {$xsp - 0.085}] $yP [expr {$xss + 0.085}] [expr {$yP + 0.17}]
# IC1 gate contact and CKN li1 to the CKN node
PC $gc1 $yN v
li $gc1 $yN $xckn [expr {$yN + 0.17}]
# CKN node: n and p contacts, poly post with two contacts
C ndiffc $xckn [expr {$NBT + 0.06}]
C pdiffc $xckn [expr {$PT - 0.29}]
lv $xckn [expr {$NBT - 0.02}] [expr {$yN + 0.17}]
lv $xckn $yCKNu [expr {$PT - 0.04}]
vpoly $xckn [expr {$yN - 0.08}] [expr {$yCKNu + 0.25}]
PC $xckn $yN v
PC $xckn $yCKNu v
# CK pin contact on IC0
PC $gc0 $yK v
# slave levels go left: CKP ones end on the slave spine, CKN ones join the CKN post
hpoly $xss [expr {$gt3 + 0.075}] $S1
hpoly [expr {$xckn - 0.075}] [expr {$gt4 + 0.075}] $S2
hpoly $xss [expr {$gt4 + 0.075}] $S3
hpoly [expr {$xckn - 0.075}] [expr {$gt3 + 0.075}] $S4
PC $xss [expr {$S1 - 0.01}] h
PC $xss [expr {$S3 - 0.01}] h
lv $xss [expr {$S1 - 0.01}] [expr {$S3 + 0.16}]

# ---- supplies -------------------------------------------------------------------------------
foreach {x nb} [list $xgm $NB $xgc $NBT $xgs $NB] {
    C ndiffc $x [expr {$nb + 0.06}]
    lv $x 0 [expr {$nb + 0.31}]
    C pdiffc $x [expr {$PT - 0.23}]
    lv $x [expr {$PT - 0.31}] $H
}

# ---- master data nets -------------------------------------------------------------------------
# N2a (I1 drain): strip, li1 to the contact on I3
foreach x [list $xa] {
    C ndiffc $x [expr {$NB + 0.12}]
    C pdiffc $x [expr {$PT - 0.29}]
    lv $x [expr {$NB + 0.04}] [expr {$PT - 0.04}]
}
li [expr {$xa - 0.085}] $ya [expr {$g3 + 0.165}] [expr {$ya + 0.17}]
PC $g3 $ya v
# N2: I3 gate -> poly right -> drop through the n-break -> track -> contact -> N2b
hpoly $g3 [expr {$xdr0 + 0.15}] $yN2
set gap [expr {($ya - 0.08) - ($yN2 + 0.15)}]
if {$gap > 1e-9 && $gap < 0.21} { R poly [expr {$g3 - 0.075}] [expr {$yN2 + 0.15}] [expr {$g3 + 0.135}] [expr {$ya - 0.08}] }
R poly $xdr0 $TRK0 [expr {$xdr0 + 0.15}] [expr {$yN2 + 0.15}]
R poly $xdr0 $TRK0 [expr {$xss + 0.135}] $TRK1
R poly [expr {$xss - 0.135}] $TRK0 [expr {$xss + 0.135}] 0.505
C polycont $xss 0.255
li [expr {$xss - 0.165}] 0.255 [expr {$x2b + 0.085}] 0.425
# N5: left contact, right contact, post with two contacts, p contact
C ndiffc $x5l [expr {$NB + 0.12}]
C ndiffc $xv5 [expr {$NBT + 0.06}]
li [expr {$x5l - 0.165}] [expr {$NB + 0.12}] [expr {$xv5 + 0.085}] [expr {$NB + 0.29}]
lv $xv5 [expr {$NB + 0.12}] [expr {$yV5l + 0.17}]
vpoly $xv5 [expr {$yV5l - 0.08}] [expr {$yV5u + 0.25}]
PC $xv5 $yV5l v
PC $xv5 $yV5u v
C pdiffc $xv5 [expr {$PT - 0.29}]
lv $xv5 $yV5u [expr {$PT - 0.04}]
# N1: strip, li1 left (over T2, the N5 post, I3) to the contact on I1
C ndiffc $xn1 [expr {$NBT + 0.06}]
C pdiffc $xn1 [expr {$PT - 0.29}]
lv $xn1 [expr {$NBT - 0.02}] [expr {$PT - 0.04}]
set xj [expr {$g3 + 0.335}]
li $xj $yN1 [expr {$xn1 + 0.085}] [expr {$yN1 + 0.17}]
li [expr {$xj}] [expr {min($yb, $yN1)}] [expr {$xj + 0.17}] [expr {max($yb, $yN1) + 0.17}]
li [expr {$g1 - 0.165}] $yb [expr {$xj + 0.17}] [expr {$yb + 0.17}]
PC $g1 $yb v
# D: strip
C ndiffc $xd [expr {$NBT + 0.06}]
C pdiffc $xd [expr {$PT - 0.29}]
lv $xd [expr {$NBT - 0.02}] [expr {$PT - 0.04}]

# ---- slave data nets --------------------------------------------------------------------------
foreach x [list $x2b $xn3 $xq] {
    C ndiffc $x [expr {$NB + 0.12}]
    C pdiffc $x [expr {$PT - 0.29}]
    lv $x [expr {$NB + 0.04}] [expr {$PT - 0.04}]
}
# N4: contacts, bars to the post, post with two contacts
C ndiffc $xn4 [expr {$NB + 0.12}]
C pdiffc $xn4 [expr {$PT - 0.29}]
li [expr {$xn4 - 0.165}] [expr {$NB + 0.12}] [expr {$xv4 + 0.085}] [expr {$NB + 0.29}]
li [expr {$xn4 - 0.165}] [expr {$PT - 0.29}] [expr {$xv4 + 0.085}] [expr {$PT - 0.12}]
lv $xv4 [expr {$NB + 0.12}] [expr {$yV4l + 0.17}]
lv $xv4 $yV4u [expr {$PT - 0.04}]
vpoly $xv4 [expr {$yV4l - 0.08}] [expr {$yV4u + 0.25}]
PC $xv4 $yV4l v v
PC $xv4 $yV4u v
# N3: li1 right from the N3 strip to the contact on I2; Q: li1 left to the contact on I4
li [expr {$xn3 - 0.085}] $yc [expr {$gi2 + 0.085}] [expr {$yc + 0.17}]
PC $gi2 $yc v v
li [expr {$gi4 - 0.165}] $yq [expr {$xq + 0.085}] [expr {$yq + 0.17}]
PC $gi4 $yq v

# ---- pins -------------------------------------------------------------------------------------
proc pin {name layer idx class use x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $idx
    port use $use
    port class $class
    if {$use in {power ground} && $layer eq "metal1"} { port shape abutment }
}
pin CK   locali 1 input  signal [expr {$gc0 - 0.165}] $yK [expr {$gc0 + 0.165}] [expr {$yK + 0.17}]
pin D    locali 2 input  signal [expr {$xd - 0.085}] 1.30 [expr {$xd + 0.085}] 1.47
pin Q    locali 3 output signal [expr {$xq - 0.085}] 1.90 [expr {$xq + 0.085}] 2.07
pin VGND metal1 4 bidirectional ground 0 [expr {-$RW}] $WC $RW
pin VNB  pwell  5 bidirectional ground 0.5 0.5 0.7 0.7
pin VPB  nwell  6 bidirectional power  0.5 2.9 0.7 3.1
pin VPWR metal1 7 bidirectional power  0 [expr {$H - $RW}] $WC [expr {$H + $RW}]

cg::finish $cell $outdir $WC $H CORE
puts "ret_msff_lay: wrote $outdir/$cell.mag width $WC (min $WMIN) ya=$ya yb=$yb yc=$yc yq=$yq"
