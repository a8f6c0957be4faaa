#!/usr/bin/env tclsh
# The case c-drv-branch (issue 23; tests/fixtures/c-drv-branch/README.md, from shared/cases): method 1
# once missed a stable state that the whole cell keeps. Every row of its README and every figure of
# its last table, run on this project's extraction with the project's models and solver options
# (ret::OPTS), written for gate 08_sweep (sweep::branch_judge, scripts/sweep_lib.tcl):
#   row1   the whole cell (uncut), fs 27 C, hold level, D = 0, state 1 set by .nodeset at 0.6 V, the
#          supply stepped down by 1 mV in one .dc (each point from the previous one): N1 and N2 at
#          the README's supplies and the last supply that keeps the 1. On the C-only extraction
#          (build/cells/ret_msff/ret_msff.c.spice, which the README names as giving the same
#          numbers): on the R+C extraction ngspice's DC continuation fails to converge at 319 mV and
#          its gmin stepping lands in state 0 (measured), a solver jump, not the cell.
#   row2   the whole cell, transient: supply at V from t = 0, N1, Q at V and N2 at 0 (.ic), the hold
#          of the README's length; N1, N2 at the end (R+C extraction). The long holds of the last
#          table on the C-only extraction (R+C: the same nodes to 0.2 uV, 4x the time).
#   row3   the sweep's own loop-cut deck (ret::sweep_deck, hold level, fs 27 C, the DC netlist) at
#          the README's V and x: one operating point with Q set high, one with Q low; Q, N2 and
#          V(N1) - x of each.
#   table  the last table: the whole cell's DRV1 at fs 27 C (row 1) and fs 125 C, make sweep's
#          method 1 there (build/sweep/results.tcl: the mended figure), method 1 as it was before
#          issue 23 (ret::M1_UPONLY: one upward x sweep, 100 and 1000 points: the fault reproduced),
#          the long holds of row 2's bench, and canary0_c2 at ss 27 C (row 2's bench, state 0, and
#          make sweep's canary method 1).
# Usage: tclsh scripts/ret_branch_case.tcl -case tests/fixtures/c-drv-branch/README.md -out DIR
#   (make sweep_case: build/sweep/case/<case>/results.tcl)
source [file join [file dirname [file normalize [info script]]] sweep_lib.tcl]
proc rd {fn} { set f [open $fn]; set d [read $f]; close $f; return $d }
proc wr {fn t} { set f [open $fn w]; puts -nonewline $f $t; close $f }

set case ""; set out ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -case { set case [file normalize [lindex $argv [incr i]]] }
        -out  { set out [file normalize [lindex $argv [incr i]]] }
        default { puts stderr "ret_branch_case: unknown option [lindex $argv $i]"; exit 2 }
    }
}
if {$case eq "" || $out eq "" || ![file exists $case]} { puts stderr "ret_branch_case: -case README (existing) and -out DIR needed"; exit 2 }
set P [sweep::branch_parse $case]
file delete -force $out; file mkdir $out
ret::spiceinit $out
set REPO $ret::REPO
set cell ret_msff
set pex [file join $REPO build cells $cell $cell.pex.spice]
set cnl [file join $REPO build cells $cell $cell.c.spice]
foreach f [list $pex $cnl] { if {![file exists $f]} { puts stderr "ret_branch_case: $f missing (make ext)"; exit 1 } }

# ---- the whole cell, DC: supply stepped down from the stored state (one .dc)
proc wc_dc {nlpath cell corner temp s v0 vmin name} {
    global out
    set nl [ret::load_netlist $nlpath $cell]
    set v [ret::variant $nl ${name}_c {cut 0 probes 1}]
    set d "* $name: the whole cell, $corner $temp C, hold level, state $s, supply stepped down\n.include \"[ret::models $corner [dict get $v text]]\"\n[dict get $v text]\n.temp $temp\n$ret::OPTS\nVDD vpwr 0 $v0\n"
    append d "[ret::inst X1 ${name}_c [dict get $v ports] [dict create CK vpwr D [expr {$s ? 0 : "vpwr"}] Q q VGND 0 VNB 0 VPB vpwr VPWR vpwr PN1 a PN2 b]]\n"
    append d ".nodeset v(a)=[expr {$s ? $v0 : 0}] v(b)=[expr {$s ? 0 : $v0}] v(q)=[expr {$s ? $v0 : 0}]\n"
    append d ".control\nset noaskquit\ndc vdd $v0 $vmin -0.001\nprint v(a) v(b) > $name.txt\nquit\n.endc\n.end\n"
    wr [file join $out $name.cir] $d
    set log [ret::ngspice $out [file join $out $name.cir]]
    set rows {}
    foreach line [split [rd [file join $out $name.txt]] \n] {
        if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> vv a b] && [string is double -strict $vv]} { lappend rows [list [format %.4f $vv] $a $b] }
    }
    set rows [lsort -unique -real -decreasing -index 0 $rows]
    set drv ""; set end ""
    foreach r $rows { lassign $r vv a b; if {$s ? $a > $b : $a < $b} { set drv $vv } else { set end $vv; break } }
    set steps [expr {max(0, [llength [regexp -all -inline -line {^Note: Starting.*stepping} $log]] - 1)}]
    return [dict create rows $rows drv $drv end $end stepping $steps]
}
# ---- the whole cell, transient: supply at V from t = 0, the stored state set by .ic, hold th
proc wc_tran {nlpath cell corner temp s v th name} {
    global out
    set nl [ret::load_netlist $nlpath $cell]
    set vr [ret::variant $nl ${name}_c {cut 0 probes 1}]
    set hi [expr {$s ? $v : 0}]; set lo [expr {$s ? 0 : $v}]
    set d "* $name: the whole cell, $corner $temp C, hold level, state $s held at $v V for $th s\n.include \"[ret::models $corner [dict get $vr text]]\"\n[dict get $vr text]\n.temp $temp\n$ret::OPTS\nVDD vpwr 0 $v\n"
    append d "[ret::inst X1 ${name}_c [dict get $vr ports] [dict create CK vpwr D [expr {$s ? 0 : "vpwr"}] Q q VGND 0 VNB 0 VPB vpwr VPWR vpwr PN1 a PN2 b]]\n"
    append d ".ic v(a)=$hi v(b)=$lo v(q)=$hi\n"
    # max step th/200: the hold's dynamics are seconds and slower; the time step control refines it
    append d ".control\nset noaskquit\ntran [expr {$th/1000.0}] $th 0 [expr {$th/200.0}]\nlet na = v(a)\[length(v(a))-1\]\nlet nb = v(b)\[length(v(b))-1\]\nlet tl = time\[length(time)-1\]\necho END \$&tl \$&na \$&nb\nquit\n.endc\n.end\n"
    file mkdir [file join $out $name]
    ret::spiceinit [file join $out $name]
    wr [file join $out $name $name.cir] $d
    # run later, JOBS at a time (tran_all)
    lappend ::TRAN [list $name $s $v $th]
    return $name
}
# the transient benches, JOBS ngspice runs at a time (one folder each), then their results
proc tran_all {} {
    global out
    set n [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0 ? $::env(JOBS) : 2}]
    set pending $::TRAN; set running {}; set res [dict create]
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $n && [llength $pending]} {
            set j [lindex $pending 0]; set pending [lrange $pending 1 end]
            set name [lindex $j 0]; set dir [file join $out $name]
            lappend running [list [open "|sh -c {cd '$dir' && ngspice -b $name.cir > $name.log 2>&1; true}"] $j]
        }
        lassign [lindex $running 0] ch j; set running [lrange $running 1 end]
        read $ch; close $ch
        lassign $j name s v th
        set dir [file join $out $name]
        set log [rd [file join $dir $name.log]]
        ret::warnings $dir [file join $dir $name.cir] $log
        if {![regexp -line {^END (\S+) (\S+) (\S+)} $log -> tl na nb] || $tl < $th*(1-1e-6)} { error "ret_branch_case: $name did not reach $th s (see $dir/$name.log)" }
        dict set res $name [dict create v $v hold_s $th n1 $na n2 $nb held [expr {$s ? $na > $nb : $na < $nb}]]
    }
    set ::TRAN {}
    return $res
}
set ::TRAN {}

set R [dict create case [file tail [file dirname $case]] gmin [ret::gmin]]
# row 1 (C-only extraction, fs 27 C, state 1)
set r1 [wc_dc $cnl $cell fs 27 1 0.6 0.2 row1]
dict set R row1 [dict create drv [dict get $r1 drv] end [dict get $r1 end] stepping [dict get $r1 stepping] netlist [file tail $cnl] \
    at [lmap vv [dict get $P row1 v] { set x [format %.4f [expr {$vv/1000.0}]]; set hit [lsearch -inline -index 0 [dict get $r1 rows] $x]; list $vv [lindex $hit 1] [lindex $hit 2] }]]
# row 2 (R+C extraction): the README's two supplies and hold
set row2 {}
foreach e [dict get $P row2] {
    lassign $e vmv th - - word
    lappend row2 [wc_tran $pex $cell fs 27 1 [expr {$vmv/1000.0}] $th row2_$vmv] $word
}
# row 3: the sweep's cut deck at V and x, Q set high / low
set nl [ret::dc_netlist [ret::load_netlist $pex $cell]]
set r3 {}
foreach e [dict get $P row3] {
    lassign $e vv xx qexp
    set qs [expr {$qexp > $vv/2.0 ? $vv : 0}]
    set fn [ret::sweep_deck $nl high fs 27 $out row3_[expr {$qs > 0 ? "qhigh" : "qlow"}]]
    set d [rd $fn]
    regsub -line {^\.nodeset .*$} $d ".nodeset v(q1)=$qs v(b1)=[expr {$qs > 0 ? 0 : $vv}] v(a1)=$xx" d
    regsub -line {^VDD vpwr 0 \S+$} $d "VDD vpwr 0 $vv" d
    # state 1's cut input is xc1 = V - V(xc) (ret::x1_node, issue 23): x on it
    set xn [ret::x1_node]
    regsub -line {^VX xc 0 \S+$} $d "VX xc 0 [expr {$xn eq "xc" ? $xx : $vv - $xx}]" d
    set ctl ".control\nset noaskquit\nop\nlet g = (v(a1) - v($xn))*1000\necho OP \$&v(q1) \$&v(b1) \$&g\nquit\n.endc\n.end\n"
    if {![regsub -line {^\.end$} $d "@CTL@" d]} { error "ret_branch_case: no .end in $fn" }
    set d [string map [list "@CTL@\n" $ctl "@CTL@" $ctl] $d]
    wr $fn $d
    set log [ret::ngspice $out $fn]
    if {![regexp -line {^OP (\S+) (\S+) (\S+)} $log -> q n2 g]} { error "ret_branch_case: row 3 gave no operating point ($fn)" }
    lappend r3 [dict create v $vv x $xx q $q n2 $n2 g_mv $g]
}
dict set R row3 $r3
# the last table
set SW [file join $REPO build sweep results.tcl]
if {![file exists $SW]} { puts stderr "ret_branch_case: $SW missing (make sweep)"; exit 1 }
set S [rd $SW]
set r125 [wc_dc $cnl $cell fs 125 1 0.6 0.25 wc125]
dict set R table wc_fs27 [dict get $r1 drv]
dict set R table wc_fs125 [dict get $r125 drv]
dict set R table sweep_fs27 [ret::_get $S m1 high {fs 27} drv1]
dict set R table sweep_fs125 [ret::_get $S m1 high {fs 125} drv1]
# method 1 before issue 23 (one upward sweep, no .nodeset), 100 and 1000 points of x
set ret::M1_UPONLY 1
foreach nx {100 1000} {
    set r [ret::sweep_dc $nl {{fs 27} {fs 125}} high [file join $out old_$nx] [spec::get sweep_vtop] [spec::get sweep_vbot] \
        [expr {[spec::get sweep_coarse_mv]/1000.0}] [expr {[spec::get sweep_fine_mv]/1000.0}] $nx]
    dict set R table old_fs27_$nx [dict get $r 0 drv1]
    dict set R table old_fs125_$nx [dict get $r 1 drv1]
}
set ret::M1_UPONLY 0
# the 10^6 s holds on the C-only extraction (the README: the same numbers; measured at 245 mV:
# N1 / N2 0.244699 / 0.063645 V, on R+C 0.244699 / 0.0636451 V, in 30 s against 135 s)
set holds {}
foreach e [dict get $P holds] {
    lassign $e vmv th
    lappend holds [wc_tran $cnl $cell fs 27 1 [expr {$vmv/1000.0}] $th hold_$vmv]
}
set can [dict get $P canary]
lassign $can ccell ccorner vmv th
set cpex [file join $REPO build cells $ccell $ccell.c.spice]
set CS [file join $REPO build sweep $ccell results.tcl]
if {![file exists $cpex] || ![file exists $CS]} { puts stderr "ret_branch_case: $cpex or $CS missing (make ext, make sweep)"; exit 1 }
set cname [wc_tran $cpex $ccell $ccorner 27 0 [expr {$vmv/1000.0}] $th canary]
# every transient bench of the case, JOBS at a time
set T [tran_all]
foreach {nm word} $row2 { dict lappend R row2 [dict merge [dict get $T $nm] [dict create expect $word]] }
foreach nm $holds { dict lappend R holds [dict get $T $nm] }
dict set R canary [dict merge [dict get $T $cname] \
    [dict create cell $ccell corner $ccorner m1_drv0 [ret::_get [rd $CS] m1 high [list $ccorner 27] drv0]]]
wr [file join $out results.tcl] "$R\n"
set j [sweep::branch_judge $R $case]
puts [join [dict get $j lines] \n]
foreach w [dict get $j why] { puts "BAD  $w" }
puts "ret_branch_case: results in $out/results.tcl"
