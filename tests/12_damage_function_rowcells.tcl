# Damage cases for gate 04_function_rowcells (issue 18): copies of each row cell without logic
# (scripts/rowcells.tcl rc::cells) made from its generator's .mag (build/cells/<c>/<c>.mag) in
# build/damage/rowcells/run_<pid>/, each judged by the gate's own rc::judge (Magic extraction,
# extresist, ngspice), never by anything of its own:
#   every cell C
#     C_untouched     the .mag as built                                              must PASS
#     C_short         a met1 strip across the cell joining VPWR and VGND    must FAIL on dc (also pins)
#     C_swap          the VPWR and VGND labels exchanged                          must FAIL on pins
#     C_novpwr        the VPWR label (port) removed                               must FAIL on pins
#     C_idd_out       a resistor VPWR-VGND in the extracted netlist drawing 1.02 x rowcell_idd_max
#                                                                                 must FAIL on dc
#     C_idd_in        the same at 0.98 x                                          must PASS
#   a cell with a VPB pin (fill_slice)
#     C_vpb_pwell     the VPB label moved onto the p-well       must FAIL on pins (also dc: the wells'
#                                                               rails then meet through the p-well)
#   a well tap T (LEFclass CORE WELLTAP)
#     T_noncont       every n-tap contact removed (cut gone, tap diffusion and li1 kept)
#                                                                                 must FAIL on tie nwell
#     T_nopcont       every p-tap contact removed                                 must FAIL on tie pwell
#     T_tie_nwell_out the n-well pieces lengthened to the first 0.005 um grid length whose tie is
#                     above tap_tie_r_max nwell                                   must FAIL on tie nwell
#     T_tie_nwell_in  one grid step shorter (at or below the bound)               must PASS
#     T_tie_pwell_out / T_tie_pwell_in   the same for the p-well
#   (the swap / novpwr / short copies of a tap also lose their tie: tie reasons are allowed there)
# A case is caught only when every reason the judge gives names the check the case names (or one
# it allows); a run that does not complete is a test error (testlib judge_case).
# Run: tclsh tests/12_damage_function_rowcells.tcl
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts rowcells.tcl]
cd $::REPO
set cells [rc::cells]
make_target -s models {*}[lmap c $cells {string cat $::REPO/build/cells/$c/$c.mag}]
set D $::REPO/build/damage/rowcells/run_[pid]
file delete -force $D; file mkdir $D
proc terr {msg} { puts "FAIL: TEST ERROR: $msg"; exit 1 }

# ---- .mag text edits (the layout stays flat; every copy passes tools/maglint.tcl in rc::judge) --
proc lines {mag} { split [string trimright [rc::slurp $mag] \n] \n }
# the rects of paint section LAYER, and the text without that section
proc take {ls layer} {
    set out {}; set got {}; set sec ""
    foreach l $ls {
        if {[regexp {^<< (\S+) >>} $l -> sec]} { if {$sec eq $layer} continue }
        if {$sec eq $layer} { lappend got $l; continue }
        lappend out $l
    }
    return [list $out $got]
}
# RECTS (rect lines) added to paint section LAYER (a new section before the labels if none)
proc add {ls layer rects} {
    set i [lsearch -exact $ls "<< $layer >>"]
    if {$i < 0} {
        set i [lsearch -exact $ls "<< labels >>"]
        return [linsert $ls $i "<< $layer >>" {*}$rects]
    }
    return [linsert $ls [expr {$i + 1}] {*}$rects]
}
proc save {ls path} { rc::spit $path "[join $ls \n]\n"; return $path }
proc unit_of {mag} { dict get [mf::read $mag] unit }

set cases {}   ;# name cell data want pat also
foreach c $cells {
    set mag $::REPO/build/cells/$c/$c.mag
    set ls [lines $mag]
    set u [unit_of $mag]
    set G [rc::geometry $mag]
    set tap [string match *WELLTAP* [rc::lefclass $mag]]
    set tieok [expr {$tap ? {tie*} : {}}]
    set base [dict create cell $c quiet 1]
    file mkdir $D/src
    lappend cases ${c}_untouched $c [dict merge $base [dict create mag $mag]] PASS "" {}
    # met1 strip 0.14 wide across the middle of the cell, from rail to rail
    set W [dict get $G W]; set H [spec::get site_h]; set r [expr {[spec::get rail_w] / 2.0}]
    set xs [expr {round(($W / 2.0 - 0.07) / $u)}]; set xe [expr {$xs + round(0.14 / $u)}]
    set m [save [add $ls metal1 [list "rect $xs [expr {round($r / $u)}] $xe [expr {round(($H - $r) / $u)}]"]] $D/src/${c}_short.mag]
    lappend cases ${c}_short $c [dict merge $base [dict create mag $m]] FAIL {dc:*} [concat {pins:*} $tieok]
    # VPWR and VGND labels exchanged (each label's text only: positions and port numbers stay)
    set sw [lmap l $ls {
        if {[regexp {^rlabel .* (VPWR|VGND)$} $l -> t]} { regsub { (VPWR|VGND)$} $l " [dict get {VPWR VGND VGND VPWR} $t]" l }
        set l }]
    if {$sw eq $ls} { terr "$c: no VPWR/VGND rlabel to exchange in $mag" }
    set m [save $sw $D/src/${c}_swap.mag]
    lappend cases ${c}_swap $c [dict merge $base [dict create mag $m]] FAIL {pins:*} $tieok
    # VPWR label and its port line removed
    set k [lsearch -regexp $ls {^rlabel .* VPWR$}]
    if {$k < 0 || ![string match "port *" [lindex $ls [expr {$k + 1}]]]} { terr "$c: no VPWR rlabel + port in $mag" }
    set m [save [lreplace $ls $k [expr {$k + 1}]] $D/src/${c}_novpwr.mag]
    lappend cases ${c}_novpwr $c [dict merge $base [dict create mag $m]] FAIL {pins:*} $tieok
    # just past / inside the current bound: a resistor across the rails of the extracted netlist
    set imax [spec::get rowcell_idd_max]; set vdd [spec::get vdd]
    lappend cases ${c}_idd_out $c [dict merge $base [dict create mag $mag rleak [format %.6e [expr {$vdd / ($imax * 1.02)}]]]] FAIL {dc:*} {}
    lappend cases ${c}_idd_in  $c [dict merge $base [dict create mag $mag rleak [format %.6e [expr {$vdd / ($imax * 0.98)}]]]] PASS "" {}
    # VPB (if a pin) moved onto the p-well: the VNB label's rect, moved up by its own height
    lassign [rc::subckt [rc::slurp [rc::cdl $c]] $c] cdlports
    if {"VPB" in $cdlports} {
        set kn [lsearch -regexp $ls {^rlabel pwell .* VNB$}]
        set kp [lsearch -regexp $ls {^rlabel nwell .* VPB$}]
        if {$kn < 0 || $kp < 0} { terr "$c: VPB/VNB rlabels not found on nwell/pwell in $mag" }
        lassign [lrange [lindex $ls $kn] 2 5] x0 y0 x1 y1
        set dy [expr {$y1 - $y0}]
        set nl "rlabel pwell $x0 [expr {$y0 + $dy}] $x1 [expr {$y1 + $dy}] 0 VPB"
        if {($y1 + $dy) * $u >= [dict get $G yb]} { terr "$c: moved VPB label would leave the p-well" }
        set m [save [lreplace $ls $kp $kp $nl] $D/src/${c}_vpb_pwell.mag]
        lappend cases ${c}_vpb_pwell $c [dict merge $base [dict create mag $m]] FAIL {pins:*} {dc:*}
    }
    if {!$tap} continue
    # tap contacts removed: the cut becomes tap diffusion and li1 (both kept whole)
    foreach {well ct diff} {nwell nsubdiffcont nsubdiff pwell psubdiffcont psubdiff} {
        lassign [take $ls $ct] rest rects
        if {![llength $rects]} { terr "$c: no $ct in $mag" }
        set m [save [add [add $rest $diff $rects] locali $rects] $D/src/${c}_no[string index $well 0]cont.mag]
        set M [mf::read $m]
        set left [llength [lmap q [dict get $M rects] { if {[lindex $q 0] ne $ct} continue; set q }]]
        figure damage_${c}_no[string index $well 0]cont_contacts $left rects "= 0 ($ct left of [llength $rects])"
        if {$left} { terr "$m still has $left $ct" }
        lappend cases ${c}_no[string index $well 0]cont $c [dict merge $base [dict create mag $m]] FAIL "tie $well:*" {}
    }
    # just past / inside the tie bound: the well pieces' length on the 0.005 um grid around the
    # length where the worse side's tie reaches tap_tie_r_max (linear in L: secant, then bisection)
    set g 0.005
    foreach well {nwell pwell} key {Ln Lp} {
        set rmax [dict get [spec::get tap_tie_r_max] $well]
        set n 0
        set tieR [list apply {{c mag well key L dir} {
            set j [rc::judge [dict create cell $c mag $mag dir $dir quiet 1 $key $L]]
            set f [dict get $j fig]
            set v {}
            foreach s {left right} { set x [dict get $f tie_${well}_$s]; if {$x eq "open"} { error "tie $well open at L $L" }; lappend v $x }
            return [tcl::mathfunc::max {*}$v]
        }} $c $mag $well $key]
        set L1 [spec::get site_w]; set L2 15.0
        set R1 [{*}$tieR $L1 $D/search]; set R2 [{*}$tieR $L2 $D/search]; incr n 2
        set Ls [expr {$L1 + ($rmax - $R1) * ($L2 - $L1) / ($R2 - $R1)}]
        set lo [expr {round(($Ls - 0.1) / $g)}]; set hi [expr {round(($Ls + 0.1) / $g)}]
        # the bracket: R(lo) <= rmax < R(hi), widened until it holds
        for {set w 0} {$w < 6} {incr w} {
            set Rlo [{*}$tieR [expr {$lo * $g}] $D/search]; set Rhi [{*}$tieR [expr {$hi * $g}] $D/search]; incr n 2
            if {$Rlo <= $rmax && $Rhi > $rmax} break
            if {$Rlo > $rmax} { incr lo -[expr {40 << $w}] }
            if {$Rhi <= $rmax} { incr hi [expr {40 << $w}] }
        }
        if {!($Rlo <= $rmax && $Rhi > $rmax)} { terr "$c $well: no bracket of the tie bound $rmax (R $Rlo .. $Rhi)" }
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            set Rm [{*}$tieR [expr {$mid * $g}] $D/search]; incr n
            if {$Rm > $rmax} { set hi $mid; set Rhi $Rm } else { set lo $mid; set Rlo $Rm }
        }
        set Lo [format %.3f [expr {$hi * $g}]]; set Li [format %.3f [expr {$lo * $g}]]
        puts "  $c $well: tie bound $rmax ohm between L $Li ($Rlo ohm) and $Lo ($Rhi ohm); $n searches"
        figure damage_${c}_tie_${well}_just [format "%.1f / %.1f" $Rlo $Rhi] ohm "<= $rmax < (in / out, one grid step apart; each within 1 % of the bound)"
        if {$Rhi > 1.01 * $rmax || $Rlo < 0.99 * $rmax} { terr "$c $well: bound cases not within 1 % of $rmax ($Rlo, $Rhi)" }
        lappend cases ${c}_tie_${well}_out $c [dict merge $base [dict create mag $mag $key $Lo]] FAIL "tie $well:*" {}
        lappend cases ${c}_tie_${well}_in  $c [dict merge $base [dict create mag $mag $key $Li]] PASS "" {}
    }
}
set ncase 0
foreach {name c data want pat also} $cases {
    dict set data dir $D/$name
    judge_case $name rc::judge $data $want $pat $also
    incr ncase
}
figure rowcells_damage_cases $ncase cases "(each judged above)"
if {![llength $::T_FAILS]} { file delete -force $D }
finish
