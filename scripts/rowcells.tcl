# The DC test of the row cells without logic (issue 18): gate tests/04_function_rowcells.tcl and its
# damage cases tests/12_damage_function_rowcells.tcl. Sourced after tests/testlib.tcl (figure).
#   rc::cells                 the cells of spec cells_views whose CDL has no device (no element line
#                             in its .subckt): they get this test instead of a function bench
#   rc::judge DATA            one verdict on one layout, for judge_case: dict ok, why, fig
#     DATA: dict cell CELL mag PATH dir RUNDIR ?Ln UM? ?Lp UM? ?rleak OHM?
#       mag    the layout (a copy is made in RUNDIR, which is emptied first)
#       Ln Lp  length of the n-well / p-well pieces beside a WELLTAP cell (default spec site_w: one
#              site, the neighbour's far edge; the bound cases lengthen them)
#       rleak  a resistor of this value added VPWR-VGND to the extracted netlist (the bound cases)
#       quiet  1: print no FIGURE lines (a damage test's search)
#   What it measures (each reason starts with the check's name):
#     pins  every CDL port is a port of the extraction; each spec rail_pins pin on layer_power within
#           rail_w of its rail (top: y site_h, bottom: y 0); the rail pins on distinct nets (Magic's
#           "Ports A and B are electrically shorted" or a join in the .ext is a short); each spec
#           well_pins pin of the CDL on its well
#     dc    ngspice op on the extraction (the LVS recipe: devices, connectivity, joins as 0-ohm
#           resistors, simulated as 1 mOhm) at vdd, tt, ci_temp, each well pin at its rail: the current into the VPWR
#           side (rail + its well pin) <= spec rowcell_idd_max
#     tie   (LEFclass CORE WELLTAP only) Magic extresist on the cell with a piece of the row's wells
#           on each side (scripts/rowcells_magic.tcl); ngspice op on that resistor network with a
#           1 uA test current into each far-end probe: R(VPWR -> n-well), R(VGND -> p-well), each
#           side, <= spec tap_tie_r_max; a probe on no net of the rail is "no path"
# A Magic or ngspice run that does not complete, or warns about anything else, is an error (thrown:
# judge_case counts it as a test error, never a catch).
if {![info exists ::REPO]} { set ::REPO [file dirname [file dirname [file normalize [info script]]]] }
source [file join $::REPO tools kitcheck.tcl]
source [file join $::REPO tools toolwarn.tcl]
source [file join $::REPO tools magflat.tcl]
namespace eval rc { variable QUIET 0 }
# figure lines of rc::judge (off while a damage test searches for a bound's length)
proc rc::figure {args} { if {!$::rc::QUIET} { ::figure {*}$args } }
proc rc::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc rc::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# body lines of CELL's .subckt in a SPICE/CDL text (continuations joined, comments dropped)
proc rc::subckt {txt cell} {
    regsub -all {\n\+} $txt { } txt
    set on 0; set ports {}; set body {}
    foreach line [split $txt \n] {
        set l [string trim $line]
        if {!$on} {
            if {[regexp -nocase "^\\.subckt\\s+(\\S+)\\s*(.*)\$" $l -> nm rest] && [string equal -nocase $nm $cell]} {
                set on 1
                foreach t $rest { if {[string first = $t] < 0} { lappend ports $t } }
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { return [list $ports $body] }
        if {$l eq "" || [string index $l 0] in {* $}} continue
        lappend body $l
    }
    error "rowcells: no complete .subckt $cell"
}
proc rc::cdl {cell} { return [file join $::REPO cells $cell $cell.cdl] }
# the cells without logic: no element line (X, M, R, C, D, Q, ...) in their CDL's .subckt
proc rc::cells {} {
    set out {}
    foreach c [spec::get cells_views] {
        lassign [rc::subckt [rc::slurp [rc::cdl $c]] $c] ports body
        set n 0
        foreach l $body { if {[regexp {^[A-Za-z]} $l]} { incr n } }
        if {$n == 0} { lappend out $c }
    }
    return $out
}
proc rc::lefclass {mag} {
    if {[regexp -line {^string LEFclass (.*)$} [rc::slurp $mag] -> v]} { return [string trim $v] }
    return ""
}

# tools/magic.sh on the run folder's copy; returns {findings} (Magic's own port-short messages) or
# throws when Magic did not complete or warned about anything else
proc rc::magic {mag args} {
    set rc [catch {exec -ignorestderr $::REPO/tools/magic.sh $::REPO/scripts/rowcells_magic.tcl $mag {*}$args 2>@1} out]
    rc::spit [file rootname $mag].magic.log $out
    if {![regexp -line {^MAGIC_DONE} $out]} { error "Magic did not complete on $mag (see [file rootname $mag].magic.log)" }
    set short {}; set other {}
    foreach l [split $out \n] {
        if {![regexp {^TOOLWARN (.*)$} $l -> w]} continue
        if {[regexp {Ports "(\S+)" and "(\S+)" are electrically shorted\.} $w -> a b]} {
            lappend short [lsort [list $a $b]]
        } else { lappend other $w }
    }
    if {[llength $other]} { error "Magic warned on $mag: [lindex $other 0] (see [file rootname $mag].magic.log)" }
    if {$rc && ![llength $short]} { error "Magic failed on $mag (see [file rootname $mag].magic.log)" }
    return [lsort -unique $short]
}

# .ext: ports {name {layer x0 y0 x1 y1}}, node groups (union of node names by equiv), unit (um)
proc rc::readext {file} {
    set t [rc::slurp $file]
    if {![regexp -line {^scale \S+ \S+ (\S+)} $t -> ls]} { error "rowcells: no scale line in $file" }
    set u [expr {$ls * 1e-8}]
    set ports {}; set parent {}
    foreach line [split $t \n] {
        if {[regexp {^port "([^"]+)" \d+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)} $line -> n x0 y0 x1 y1 ly]} {
            dict set ports $n [list $ly [expr {$x0*$u}] [expr {$y0*$u}] [expr {$x1*$u}] [expr {$y1*$u}]]
        } elseif {[regexp {^(?:node|substrate) "([^"]+)"} $line -> n]} {
            dict set parent $n $n
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> a b]} {
            dict set parent $b $a
        }
    }
    return [dict create ports $ports parent $parent]
}
proc rc::root {parent n} {
    set seen 0
    while {[dict exists $parent $n] && [dict get $parent $n] ne $n && [incr seen] < 1000} { set n [dict get $parent $n] }
    return $n
}

# ngspice -b on DECK (run in its folder); returns the log text; throws on a failed run or a warning
proc rc::ngspice {deck} {
    set d [file dirname $deck]
    rc::spit $d/.spiceinit "set num_threads=1\n"
    set rc [catch {exec sh -c "cd '$d' && ngspice -b '[file tail $deck]' 2>&1"} out]
    rc::spit [file rootname $deck].log $out
    set w [tw::scan ngspice $out [file rootname $deck].log]
    if {[llength $w]} { error "ngspice warned on $deck: [lindex $w 0]" }
    if {$rc} { error "ngspice failed on $deck (see [file rootname $deck].log)" }
    return $out
}

# ---- pins ----------------------------------------------------------------------------------------
proc rc::pins {cell E cdlports shorts} {
    set why {}
    set ports [dict get $E ports]; set parent [dict get $E parent]
    foreach p $cdlports {
        if {![dict exists $ports $p]} { lappend why "pins: $p is not a port of the extraction" }
    }
    set H [spec::get site_h]; set rw [spec::get rail_w]
    set lay [dict get {met1 m1 met2 m2 li1 li} [spec::get layer_power]]
    set rails {}
    foreach {p where} [spec::get rail_pins] {
        if {$p ni $cdlports || ![dict exists $ports $p]} continue
        lappend rails $p
        lassign [dict get $ports $p] ly x0 y0 x1 y1
        set yc [expr {$where eq "top" ? $H : 0.0}]
        set ok [expr {$ly eq $lay && $y0 >= $yc - $rw/2.0 - 1e-6 && $y1 <= $yc + $rw/2.0 + 1e-6}]
        rc::figure rowcell_${cell}_pin_$p [format "%s y %.3f..%.3f" $ly $y0 $y1] um "$lay within [format %.3f [expr {$yc - $rw/2.0}]]..[format %.3f [expr {$yc + $rw/2.0}]] (the $where rail)"
        if {!$ok} { lappend why "pins: $p is not on the $where rail ($ly y [format %.3f $y0]..[format %.3f $y1])" }
    }
    foreach s $shorts { lappend why "pins: [join $s { and }] are one net (Magic: ports electrically shorted)" }
    for {set i 0} {$i < [llength $rails]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $rails]} {incr j} {
            set a [lindex $rails $i]; set b [lindex $rails $j]
            if {[rc::root $parent $a] eq [rc::root $parent $b] && [lsort [list $a $b]] ni $shorts} {
                lappend why "pins: $a and $b are one net (.ext)"
            }
        }
    }
    foreach {p well rail} [spec::get well_pins] {
        if {$p ni $cdlports || ![dict exists $ports $p]} continue
        set ly [lindex [dict get $ports $p] 0]
        set want [dict get {nwell nw pwell pw} $well]
        rc::figure rowcell_${cell}_pin_$p $ly layer "= $want ($well)"
        if {$ly ne $want} { lappend why "pins: $p is on $ly, not on the $well" }
    }
    return $why
}

# ---- dc: current into the VPWR side at vdd ---------------------------------------------------
proc rc::dc {cell netlist dir rleak} {
    lassign [rc::subckt [rc::slurp $netlist] $cell] ports body
    # the bench's copy of the netlist: a join of two ports (Magic's zero-ohm resistor) becomes 1 mOhm
    # (ngspice takes 0 as 1e-12 ohm with a warning); a rail short then draws about 1.8 kA
    set t [rc::slurp $netlist]
    regsub -all -line {^(R\S*\s+\S+\s+\S+\s+)0(\.0*)?\s*$} $t {\11e-3} t
    if {$rleak ne ""} {
        # the bound cases: a resistor between the rails added to the copy
        if {![regsub -nocase -line {^\.ends\M} $t "Rleak_dmg VPWR VGND $rleak\n.ends" t]} { error "rowcells: no .ends in $netlist" }
    }
    set netlist $dir/$cell.dc_bench.spice
    rc::spit $netlist $t
    set conn {}; set hi {}
    array set railnode {}
    foreach {p where} [spec::get rail_pins] { set railnode($p) [string tolower $p] }
    foreach p $ports {
        if {[info exists railnode($p)]} { lappend conn $railnode($p); continue }
        set k [lsearch -exact [spec::get well_pins] $p]
        if {$k < 0 || $k % 3} { error "rowcells: $cell port $p is neither a spec rail_pins nor a well_pins pin" }
        lappend conn $railnode([lindex [spec::get well_pins] [expr {$k + 2}]])
    }
    set vdd [spec::get vdd]
    set d "* rowcells dc: $cell, no DC path VPWR-VGND\n"
    append d ".include [file join $::REPO build models tt.spice]\n"
    append d ".include $netlist\n"
    append d ".temp [spec::get ci_temp]\n.option gmin=1e-15\n"
    append d "Xdut [join $conn { }] $cell\n"
    append d "Vvpwr vpwr 0 $vdd\nVvgnd vgnd 0 0\n"
    append d ".control\nop\nprint -i(Vvpwr)\n.endc\n.end\n"
    rc::spit $dir/dc.cir $d
    set log [rc::ngspice $dir/dc.cir]
    if {![regexp -line {^-i\(vvpwr\) = (\S+)} $log -> i]} { error "rowcells: no current in $dir/dc.log" }
    return $i
}

# ---- tie: resistance rail -> far-end probes, from extresist's network ---------------------------
proc rc::tie {cell dir side} {
    set rail [expr {$side eq "n" ? "VPWR" : "VGND"}]
    set E [rc::readext $dir/tie_$side.ext]
    set parent [dict get $E parent]
    set res {}; set nodes {}
    foreach line [split [rc::slurp $dir/tie_$side.res.ext] \n] {
        if {[regexp {^resist "([^"]+)" "([^"]+)" (\S+)} $line -> a b r]} { lappend res [list $a $b $r] }
    }
    set out {}
    set onnet {}
    foreach pr {PROBEL PROBER} {
        # a probe on another net than the rail: no path at all
        if {[rc::root $parent $pr] ne [rc::root $parent $rail]} { dict set out $pr open } else { lappend onnet $pr }
    }
    if {![llength $onnet]} { return $out }
    # every node of the network gets a SPICE name; the rail is ground, 1 uA into one probe at a time
    set id [dict create $rail 0]; set n 0
    set d "* rowcells tie: $cell, rail $rail\n"
    set k 0
    foreach e $res {
        lassign $e a b r
        foreach x [list $a $b] { if {![dict exists $id $x]} { dict set id $x t[incr n] } }
        append d "R[incr k] [dict get $id $a] [dict get $id $b] $r\n"
    }
    set ctl ""
    foreach pr $onnet {
        if {![dict exists $id $pr]} {
            # on the rail's net but not in the network: extresist found no resistance to it
            error "rowcells: probe $pr on the net of $rail but not in extresist's network ($dir/tie_$side.res.ext)"
        }
        append d "I$pr 0 [dict get $id $pr] 0\n"
    }
    append d ".control\n"
    foreach pr $onnet {
        foreach q $onnet { append d "alter I$q dc = [expr {$q eq $pr ? "1e-6" : "0"}]\n" }
        append d "op\nprint v([dict get $id $pr])/1e-6\n"
    }
    append d ".endc\n.end\n"
    rc::spit $dir/tie_$side.cir $d
    set log [rc::ngspice $dir/tie_$side.cir]
    foreach pr $onnet {
        set nd [dict get $id $pr]
        if {![regexp -line "^v\\($nd\\)/1e-6 = (\\S+)" $log -> r]} { error "rowcells: no R for $pr in $dir/tie_$side.log" }
        dict set out $pr $r
    }
    return $out
}

# well bands of the cell (um): nwell y range, pwell y range; width (FIXED_BBOX); rail label rects
proc rc::geometry {mag} {
    set M [mf::read $mag]
    set u [dict get $M unit]
    set yb {}; set yt {}; set pb {}
    foreach r [dict get $M rects] {
        lassign $r ly x0 y0 x1 y1
        if {$ly eq "nwell"} { lappend yb $y0; lappend yt $y1 }
        if {$ly eq "pwell"} { lappend pb $y0 }
    }
    if {![llength $yb] || ![llength $pb]} { error "rowcells: $mag has no nwell or no pwell" }
    set G [dict create yb [expr {[tcl::mathfunc::min {*}$yb]*$u}] yt [expr {[tcl::mathfunc::max {*}$yt]*$u}] \
           pb [expr {[tcl::mathfunc::min {*}$pb]*$u}]]
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [rc::slurp $mag] -> a b c e]} { error "rowcells: $mag has no FIXED_BBOX" }
    dict set G W [expr {($c - $a) * $u}]
    foreach l [dict get $M labels] {
        lassign $l ly x0 y0 x1 y1 txt
        if {$txt in {VPWR VGND}} { dict set G [string tolower $txt] [join [lmap v [list $x0 $y0 $x1 $y1] {format %.3f [expr {$v*$u}]}] ,] }
    }
    foreach k {vpwr vgnd} { if {![dict exists $G $k]} { dict set G $k "" } }
    return $G
}

proc rc::judge {data} {
    set cell [dict get $data cell]
    set dir [dict get $data dir]
    foreach k {Ln Lp} { set $k [expr {[dict exists $data $k] ? [dict get $data $k] : [spec::get site_w]}] }
    set rleak [expr {[dict exists $data rleak] ? [dict get $data rleak] : ""}]
    set ::rc::QUIET [expr {[dict exists $data quiet] && [dict get $data quiet]}]
    file delete -force $dir; file mkdir $dir
    set mag $dir/$cell.mag
    file copy [dict get $data mag] $mag
    set tap [string match *WELLTAP* [rc::lefclass $mag]]
    set why {}; set fig {}
    set args {}
    if {$tap} {
        set G [rc::geometry $mag]
        if {[dict get $G vpwr] eq "" || [dict get $G vgnd] eq ""} {
            lappend why "tie: no VPWR / VGND label to put the rail port on"
            set tap 0
        } else {
            set args [list tie=1 Ln=$Ln Lp=$Lp]
            foreach k {W yb yt pb vpwr vgnd} { lappend args $k=[dict get $G $k] }
        }
    }
    set shorts [rc::magic $mag {*}$args]
    lassign [rc::subckt [rc::slurp [rc::cdl $cell]] $cell] cdlports
    set E [rc::readext $dir/$cell.ext]
    lappend why {*}[rc::pins $cell $E $cdlports $shorts]
    # dc
    set i [expr {[rc::dc $cell $dir/$cell.dc.spice $dir $rleak] + 0.0}]
    set imax [spec::get rowcell_idd_max]
    rc::figure rowcell_${cell}_idd [format %.4g $i] A "<= $imax (VPWR side at [spec::get vdd] V)"
    dict set fig idd $i
    if {$i > $imax} { lappend why "dc: VPWR draws [format %.4g $i] A at [spec::get vdd] V (limit $imax A)" }
    # tie
    if {$tap} {
        foreach side {n p} well {nwell pwell} rail {VPWR VGND} L [list $Ln $Lp] {
            set rmax [dict get [spec::get tap_tie_r_max] $well]
            set R [rc::tie $cell $dir $side]
            foreach pr {PROBEL PROBER} s {left right} {
                set r [dict get $R $pr]
                dict set fig tie_${well}_$s $r
                rc::figure rowcell_${cell}_tie_${well}_$s [expr {$r eq "open" ? "open" : [format %.1f $r]}] ohm "<= $rmax ($rail to the $well, far edge of a [format %.3f $L] um piece, $s)"
                if {$r eq "open"} {
                    lappend why "tie $well: no path from $rail to the $well $s (probe on another net)"
                } elseif {$r > $rmax} {
                    lappend why "tie $well: $rail to the $well $s [format %.1f $r] ohm > $rmax"
                }
            }
        }
    }
    return [dict create ok [expr {![llength $why]}] why $why fig $fig]
}
