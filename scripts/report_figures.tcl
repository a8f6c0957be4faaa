#!/usr/bin/env tclsh
# The closing-note figures of ret_msff and the block, from the build outputs, each with the command
# that reproduces it.
#   tclsh scripts/report_figures.tcl ?-out FILE?   default build/figures/figures.md; `make figures`
#                                                  writes it and copies it to reports/figures.md
#   tclsh scripts/report_figures.tcl -compare A B  number-by-number compare (fig::compare); exit 0/1
#   tclsh scripts/report_figures.tcl -repeat FIGURES DATASHEET LIBERTY
#                                                  the figures repeated in the three agree (fig::repeat)
# Reads: build/lib/<lib>__<ci corner>.lib (through scripts/compare_ff.tcl) and its .char.tcl,
# build/retention/run/results.tcl, build/block/signoff/summary.tsv, cells/ret_msff/ret_msff.lef, the
# kit's LEF and Liberty of spec ref_ff (mk/report.mk lists every one as a prerequisite).
# Gate: tests/08_figures.tcl (the procs below); damage: tests/12_damage_figures.tcl.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source [file join $::REPO scripts datasheet.tcl]
namespace eval fig {}
proc fig::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set fig::NUMRE {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}

# ---------------------------------------------------------------- compare (committed vs regenerated)
# Lines are aligned on their text with the numbers masked (a weighted LCS: an identical line counts
# 2, a line equal but for its numbers 1), so a dropped or added line is named as such and the lines
# after it still pair up. In paired lines every number is compared: integers (no '.' or exponent)
# equal, other numbers within spec fig_tol_rel of the larger. Returns the list of differences.
proc fig::skel {l} { regsub -all -- $::fig::NUMRE $l # s; return $s }
proc fig::compare_lines {la lb {na A} {nb B}} {
    set n [llength $la]; set m [llength $lb]
    set sa [lmap l $la {skel $l}]; set sb [lmap l $lb {skel $l}]
    # L(i,j): best weight of la[i..], lb[j..]
    for {set i $n} {$i >= 0} {incr i -1} {
        for {set j $m} {$j >= 0} {incr j -1} {
            if {$i == $n || $j == $m} { set L($i,$j) 0; continue }
            set best [expr {max($L([expr {$i+1}],$j), $L($i,[expr {$j+1}]))}]
            if {[lindex $sa $i] eq [lindex $sb $j]} {
                set w [expr {[lindex $la $i] eq [lindex $lb $j] ? 2 : 1}]
                set best [expr {max($best, $w + $L([expr {$i+1}],[expr {$j+1}]))}]
            }
            set L($i,$j) $best
        }
    }
    set why {}
    if {$n != $m} { lappend why "line count $n vs $m" }
    set i 0; set j 0; set onlya {}; set onlyb {}
    set tol [spec::get fig_tol_rel]
    while {$i < $n || $j < $m} {
        if {$i < $n && $j < $m && [lindex $sa $i] eq [lindex $sb $j]} {
            set w [expr {[lindex $la $i] eq [lindex $lb $j] ? 2 : 1}]
            if {$L($i,$j) == $w + $L([expr {$i+1}],[expr {$j+1}])} {
                lappend why {*}[fig::flush $onlya $onlyb $na $nb]; set onlya {}; set onlyb {}
                if {$w == 1} { lappend why {*}[fig::numbers [lindex $la $i] [lindex $lb $j] $tol] }
                incr i; incr j; continue
            }
        }
        if {$j >= $m || ($i < $n && $L($i,$j) == $L([expr {$i+1}],$j))} {
            lappend onlya [list [expr {$i+1}] [lindex $la $i]]; incr i
        } else {
            lappend onlyb [list [expr {$j+1}] [lindex $lb $j]]; incr j
        }
    }
    lappend why {*}[fig::flush $onlya $onlyb $na $nb]
    return $why
}
# unpaired lines at one place: pairs of them are one line changed in its text, the rest dropped/added
proc fig::flush {oa ob na nb} {
    set why {}
    foreach a $oa b $ob {
        if {$a ne "" && $b ne ""} {
            lappend why "text differs: line [lindex $a 0] `[lindex $a 1]` vs line [lindex $b 0] `[lindex $b 1]`"
        } elseif {$a ne ""} {
            lappend why "line [lindex $a 0] of $na not in $nb: `[lindex $a 1]`"
        } else {
            lappend why "line [lindex $b 0] of $nb not in $na: `[lindex $b 1]`"
        }
    }
    return $why
}
proc fig::numbers {x y tol} {
    set why {}
    set nx [regexp -all -inline -- $::fig::NUMRE $x]; set ny [regexp -all -inline -- $::fig::NUMRE $y]
    foreach vx $nx vy $ny {
        if {![string match {*[.eE]*} $vx] && ![string match {*[.eE]*} $vy]} {
            if {$vx ne $vy} { lappend why "integer $vx vs $vy in `$x`" }
            continue
        }
        set d [expr {abs($vx - $vy)}]; set big [expr {max(abs($vx), abs($vy))}]
        if {$d > $tol*$big + 1e-12} {
            lappend why [format "number %s vs %s (off by %.2f %%, limit %g %%) in `%s`" $vx $vy [expr {$big > 0 ? 100.0*$d/$big : 100.0}] [expr {100.0*$tol}] $x]
        }
    }
    return $why
}
proc fig::compare {a b} {
    fig::compare_lines [split [string trimright [fig::slurp $a] \n] \n] [split [string trimright [fig::slurp $b] \n] \n] \
        [file tail $a] "[file tail $b] ([file tail [file dirname $b]])"
}

# ---------------------------------------------------------------- figures repeated in several places
# sections of a markdown text: dict heading -> lines (the part before the first "## " is "")
proc fig::sections {text} {
    set S [dict create "" {}]; set h ""
    foreach l [split $text \n] {
        if {[regexp {^## (.*)$} $l -> h]} { dict set S $h [list $l]; continue }
        dict lappend S $h $l
    }
    return $S
}
proc fig::section {S prefix} {
    foreach h [dict keys $S] { if {[string match "$prefix*" $h]} { return [dict get $S $h] } }
    return {}
}
set fig::N {(-?[0-9]+(?:\.[0-9]+)?)}
# the repeated figures of reports/figures.md: dict key -> printed number (text, so its digits count)
proc fig::from_figures {text} {
    set N $::fig::N; set S [fig::sections $text]; set r {}
    foreach l [fig::section $S Area] {
        if {[regexp "^\\| ret_msff \\| $N x $N \\| $N \\|" $l -> w h a]} { set r [dict merge $r [dict create width_um $w height_um $h area_um2 $a]] }
    }
    foreach l [fig::section $S Timing] {
        set c [lmap x [split [string trim $l |] |] {string trim $x}]
        if {[lindex $c 0] eq "ret_msff" && [llength $c] == 10} {
            dict set r thresholds [lindex $c 2]
            foreach k {ckq_rise_ps ckq_fall_ps setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps} v [lrange $c 4 end] { dict set r $k $v }
        }
    }
    foreach l [fig::section $S Energy] {
        foreach {pat k} {{CK rises, Q rises} e_qrise_fJ {CK rises, Q falls} e_qfall_fJ {CK rises, Q unchanged} e_qsame_fJ {CK falls} e_ckfall_fJ} {
            if {[regexp "^\\| $pat\[^|\]*\\| $N" $l -> v]} { dict set r $k $v }
        }
    }
    foreach l [fig::section $S Leakage] {
        if {[regexp "mean $N pW" $l -> v]} { dict set r leak_mean_pW $v }
        if {[regexp "^\\| (\\w+) \\| (\[01\]) \\| $N \\| $N \\|" $l -> c s p q]} { dict set r leak_${c}_${s}_pW $p; dict set r leak_${c}_${s}_vret_fW $q }
    }
    foreach l [fig::section $S Retention] {
        if {[regexp "^\\| (\\w+) \\| $N / $N \\| $N / $N \\|" $l -> c a b x y]} {
            set r [dict merge $r [dict create drv0_${c}_m1_mV $a drv1_${c}_m1_mV $b drv0_${c}_m2_mV $x drv1_${c}_m2_mV $y]]
        }
    }
    return $r
}
# the same figures of the datasheet (cells/ret_msff/datasheet.md)
proc fig::from_datasheet {text} {
    set N $::fig::N; set S [fig::sections $text]; set r {}
    foreach l [split $text \n] {
        if {[regexp "^Size $N x $N um = $N um2" $l -> w h a]} { set r [dict merge $r [dict create width_um $w height_um $h area_um2 $a]] }
    }
    foreach l [fig::section $S "Retention voltage"] {
        if {[regexp "^\\| (\\w+) \\| $N mV \\| $N mV \\| $N mV \\| $N mV \\|" $l -> c a x b y]} {
            set r [dict merge $r [dict create drv0_${c}_m1_mV $a drv0_${c}_m2_mV $x drv1_${c}_m1_mV $b drv1_${c}_m2_mV $y]]
        }
    }
    # make retention's leakage per CI corner: the line under the 15-point table (issue 7 item 3),
    # "<c> <state 0> pW / <state 1> pW and <state 0> fW / <state 1> fW (sweep ...)"
    foreach l [split $text \n] {
        foreach {- c p0 p1 q0 q1} [regexp -all -inline "(\\w+) $N pW / $N pW and $N fW / $N fW \\(sweep" $l] {
            dict set r leak_${c}_0_pW $p0; dict set r leak_${c}_1_pW $p1
            dict set r leak_${c}_0_vret_fW $q0; dict set r leak_${c}_1_vret_fW $q1
        }
    }
    set T [fig::section $S Timing]
    foreach l $T {
        if {[regexp "^CK->Q rise $N ps, fall $N ps; setup D rise $N ps, fall $N ps; hold D rise $N ps, fall $N ps" $l -> a b c d e f]} {
            foreach k {ckq_rise_ps ckq_fall_ps setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps} v [list $a $b $c $d $e $f] { dict set r $k $v }
        }
        if {[regexp "^Energy: CK rise with Q rise $N fJ, Q fall $N fJ, Q unchanged $N fJ; CK fall $N fJ" $l -> a b c d]} {
            set r [dict merge $r [dict create e_qrise_fJ $a e_qfall_fJ $b e_qsame_fJ $c e_ckfall_fJ $d]]
        }
    }
    foreach h [dict keys $S] { if {[regexp {^Timing.* at ([0-9/-]+ %) of } $h -> t]} { dict set r thresholds $t } }
    return $r
}
# the committed Liberty at the report point (ds_lib_point), in the reports' units
proc fig::from_liberty {libfile} {
    set P [ds_lib_point $libfile]
    set u [dict get $P leak_unit]
    set scale [dict get {1nW 1e3 1pW 1.0 1uW 1e6 1mW 1e9} $u]
    set r [dict create thresholds [dict get $P thresholds] area_um2 [dict get $P area] \
        leak_mean_pW [expr {[dict get $P cell_leakage_power]*$scale}]]
    foreach {k p} {ckq_rise_ps cell_rise ckq_fall_ps cell_fall setup_rise_ps setup,rise setup_fall_ps setup,fall hold_rise_ps hold,rise hold_fall_ps hold,fall} {
        dict set r $k [expr {[dict get $P $p]*1000.0}]
    }
    return $r
}
# where each repeated figure must appear: F figures.md, D datasheet, L the committed Liberty
proc fig::places {} {
    set P {}
    foreach k {ckq_rise_ps ckq_fall_ps setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps thresholds area_um2} { dict set P $k {F D L} }
    foreach k {width_um height_um e_qrise_fJ e_qfall_fJ e_qsame_fJ e_ckfall_fJ} { dict set P $k {F D} }
    dict set P leak_mean_pW {F L}
    foreach c [spec::get ci_corners] {
        foreach s {0 1} { dict set P leak_${c}_${s}_pW {F D}; dict set P leak_${c}_${s}_vret_fW {F D} }
        foreach q {drv0 drv1} { foreach m {m1 m2} { dict set P ${q}_${c}_${m}_mV {F D} } }
    }
    return $P
}
# half a unit of the last printed digit of a number as printed
proc fig::half_ulp {s} {
    set k [string first . $s]
    set dec [expr {$k < 0 ? 0 : [string length [regsub {[eE].*} [string range $s [expr {$k+1}] end] ""]]}]
    return [expr {[spec::get fig_repeat_ulp] * pow(10, -$dec)}]
}
# One judgement of two copies of a figure. The Liberty's value is exact (as written, interpolated):
# a printed copy is right when within fig_repeat_ulp of its last digit of it (+ 1e-6 relative, the
# float precision of OpenSTA). Two printed copies (no Liberty value) must round one value: their
# difference is below the sum of the two half units (equal when printed to the same digits).
proc fig::agree {key a b bIsLib} {
    if {$key eq "thresholds"} { return [expr {$a eq $b}] }
    if {$bIsLib} { return [expr {abs($a - $b) <= [half_ulp $a] + 1e-6*abs($b) + 1e-12}] }
    return [expr {abs($a - $b) < ([half_ulp $a] + [half_ulp $b])*(1.0 - 1e-9)}]
}
# returns {lines why}: one line per figure, why = disagreements and missing figures
proc fig::repeat {figfile dsfile libfile} {
    set V(F) [fig::from_figures [fig::slurp $figfile]]
    set V(D) [fig::from_datasheet [fig::slurp $dsfile]]
    set V(L) [fig::from_liberty $libfile]
    array set NAME [list F [file tail $figfile] D [file tail $dsfile] L [file tail $libfile]]
    set lines {}; set why {}
    dict for {k places} [fig::places] {
        set vals {}
        foreach p $places {
            if {![dict exists $V($p) $k]} { lappend why "$k not found in $NAME($p)"; continue }
            lappend vals $p [dict get $V($p) $k]
        }
        set shown {}
        foreach {p v} $vals {
            if {$p eq "L" && $k ne "thresholds"} { set v [format %.6g $v] }
            lappend shown "$NAME($p) $v"
        }
        lappend lines "FIGURE repeat_$k = [join $shown {, }]"
        # each printed copy against the Liberty where it has one, else the printed copies pairwise
        set ref [expr {[dict exists $vals L] ? "L" : ""}]
        foreach {p v} $vals {
            if {$p eq "L"} continue
            if {$ref ne ""} {
                set lv [dict get $vals L]
                if {![fig::agree $k $v $lv 1]} { lappend why "$k: $NAME($p) $v vs $NAME(L) [expr {$k eq "thresholds" ? $lv : [format %.6g $lv]}] (the Liberty at the report point)" }
            }
        }
        if {$ref eq ""} {
            set pv [lrange $vals 0 1]
            foreach {p v} [lrange $vals 2 end] {
                if {![fig::agree $k [lindex $pv 1] $v 0]} { lappend why "$k: $NAME([lindex $pv 0]) [lindex $pv 1] vs $NAME($p) $v" }
            }
        }
    }
    return [list $lines $why]
}
# every section (## heading) that carries a number names a command that reproduces it: a backticked
# `make TARGET`, `tclsh FILE` or `sta ... FILE` that exists (make target: a rule in Makefile or mk/*.mk)
proc fig::commands {text} {
    set why {}
    set rules [fig::slurp $::REPO/Makefile]
    foreach f [glob -nocomplain $::REPO/mk/*.mk] { append rules \n [fig::slurp $f] }
    dict for {h ls} [fig::sections $text] {
        set body [join $ls \n]
        if {![regexp {[0-9]} $body]} continue
        set cmds [regexp -all -inline {`((?:make|tclsh|sta) [^`]+)`} $body]
        set good 0
        foreach {- c} $cmds {
            set w [lindex $c 0]; set ok 1
            if {$w eq "make"} {
                foreach t [lrange $c 1 end] {
                    if {![regexp {^[A-Za-z0-9_.-]+$} $t] || ![regexp -line "^(\[^#:\n\]*\\s)?${t}(\\s\[^:\n\]*)?:(\[^=\]|\$)" $rules]} { set ok 0; lappend why "section `$h`: `$c`: no make target $t" }
                }
            } else {
                set f [lindex [lsearch -all -inline -regexp [lrange $c 1 end] {\.tcl$}] end]
                if {$f eq "" || ![file exists $::REPO/$f]} { set ok 0; lappend why "section `$h`: `$c`: no script $f" }
            }
            if {$ok} { set good 1 }
        }
        if {!$good} { lappend why "section `[expr {$h eq "" ? "(title)" : $h}]` has numbers and no command that reproduces them" }
    }
    return $why
}

# ---------------------------------------------------------------- main
if {[file normalize $::argv0] ne [file normalize [info script]]} { return }
switch -- [lindex $argv 0] {
    -compare {
        set why [fig::compare [lindex $argv 1] [lindex $argv 2]]
        if {[llength $why]} { puts [join $why \n]; exit 1 }
        puts "figures: same (integers equal, other numbers within [expr {100*[spec::get fig_tol_rel]}] %)"; exit 0
    }
    -repeat {
        lassign [fig::repeat {*}[lrange $argv 1 3]] lines why
        puts [join $lines \n]
        if {[llength $why]} { puts [join $why \n]; exit 1 }
        exit 0
    }
}
set R $::REPO
set out [file join $R build figures figures.md]
if {[lindex $argv 0] eq "-out"} { set out [file normalize [lindex $argv 1]] }
proc need {f} { if {![file exists $f]} { puts stderr "report_figures: missing $f (make figures builds it)"; exit 1 }; return $f }
set libn [spec::get lib_name]__[spec::get lib_corner_ci]
set char [fig::slurp [need $R/build/lib/$libn.lib.char.tcl]]
set ret  [fig::slurp [need $R/build/retention/run/results.tcl]]
set sum {}
foreach l [split [fig::slurp [need $R/build/block/signoff/summary.tsv]] \n] { if {$l ne ""} { dict set sum {*}[split $l \t] } }
# sizes from the LEF files (ours committed, the kit's reference)
proc lefsize {f cell} {
    if {![regexp "MACRO $cell\\M.*?SIZE (\\S+) BY (\\S+) ;" [fig::slurp $f] -> w h]} { error "no SIZE of $cell in $f" }
    return [list $w $h]
}
lassign [lefsize $R/cells/ret_msff/ret_msff.lef ret_msff] w h
set kitlef $::env(PDK_ROOT)/[spec::get kit]/libs.ref/[spec::get stdlib_ref]/lef/[spec::get stdlib_ref].lef
lassign [lefsize $kitlef [spec::get ref_ff]] kw kh
# ret_msff beside dfxtp_1, each from its own Liberty in its own OpenSTA run at the same ramps
if {[catch {exec tclsh $R/scripts/compare_ff.tcl -lib $R/build/lib/$libn.lib 2>@1} cmp]} {
    puts stderr "report_figures: scripts/compare_ff.tcl failed:\n$cmp"; exit 1
}
set FF {}; set cells {}
foreach l [split $cmp \n] {
    if {[regexp {^FF (\S+) (\S+) (.*)$} $l -> c k v] && $c ne "point:"} {
        dict set FF $c $k $v
        if {$c ni $cells} { lappend cells $c }
    }
}
set e [dict get $char energy_report]
proc fj {x} { format %.1f [expr {$x*1000.0}] }
proc ps {x} { format %.1f [expr {$x*1000.0}] }
set slo [expr {100*[spec::get slew_lo]}]; set shi [expr {100*[spec::get slew_hi]}]
set md "# ret_msff figures (measured)\n\n"
append md "Made by `make figures` (scripts/report_figures.tcl writes build/figures/figures.md from the build outputs named\n"
append md "below; make copies it here). Gate `tclsh tests/08_figures.tcl`: this file equals the regenerated one number by\n"
append md "number, and the figures it shares with cells/ret_msff/datasheet.md and lib/$libn.lib agree.\n\n"
append md "## Area\n\nCommand: `make lef` (cells/ret_msff/ret_msff.lef SIZE); the kit's from its LEF, read by `make figures`.\n\n"
append md "| cell | W x H um | area um2 |\n|---|---|---|\n"
append md "| ret_msff | $w x $h | [format %.2f [expr {$w*$h}]] |\n"
append md "| [spec::get ref_ff] | $kw x $kh | [format %.2f [expr {$kw*$kh}]] |\n\n"
append md "## Timing: ret_msff beside the kit's [spec::get ref_ff] at one point\n\n"
append md "Command: `tclsh scripts/compare_ff.tcl` (one OpenSTA run per Liberty, each library read alone; ours is\n"
append md "build/lib/$libn.lib from `make lib`, characterised on the Magic R+C extraction).\n"
append md "The point: CK and D linear ramps of [spec::get report_slew] ns from [format %g $slo] to [format %g $shi] % (spec report_slew), Q load [spec::get report_load] pF\n"
append md "(spec report_load). Each Liberty is given that ramp in its own slew thresholds: between lo and hi % the same\n"
append md "ramp takes (hi - lo) / ([format %g $shi] - [format %g $slo]) of report_slew (column \"CK, D slew\").\n\n"
append md "| cell | Liberty | slew thresholds | CK, D slew ns | CK->Q rise ps | CK->Q fall ps | setup D rise ps | setup D fall ps | hold D rise ps | hold D fall ps |\n"
append md "|---|---|---|---|---|---|---|---|---|---|\n"
# ours first (the row the gate reads), then the kit's
foreach c [lsort -command {apply {{a b} { expr {($a ne "ret_msff") - ($b ne "ret_msff")} }}} $cells] {
    set d [dict get $FF $c]
    lassign [dict get $d thresholds] tr tf
    lassign [dict get $d slew] sr sf
    set thr [expr {$tr eq $tf ? "$tr %" : "$tr / $tf %"}]
    set sl [format %.4f $sr]
    if {$sr != $sf} { append sl " / [format %.4f $sf]" }
    append md "| $c | [file rootname [dict get $d liberty]] | $thr | $sl |"
    foreach k {ckq_rise ckq_fall setup_rise setup_fall hold_rise hold_fall} { append md " [ps [dict get $d $k]] |" }
    append md "\n"
}
append md "\nOurs at tt 27 C 1.8 V, the kit's Liberty at tt 25 C 1.8 V.\n\n"
append md "## Energy per clock edge (tt 27 C 1.8 V, CK slew [spec::get report_slew] ns [format %g $slo]-[format %g $shi] %, Q load [spec::get report_load] pF)\n\n"
append md "Supply energy (VPWR+VPB) per phase of the CK->Q bench, from `make lib` (build/lib/$libn.lib.char.tcl, energy_report),\n"
append md "cross-checked by `tclsh tests/07_crosscheck.tcl`:\n\n| event | fJ |\n|---|---|\n"
append md "| CK rises, Q rises (incl. the load's C V^2) | [fj [dict get $e e4]] |\n| CK rises, Q falls | [fj [dict get $e e9]] |\n"
append md "| CK rises, Q unchanged (D=Q=1 / D=Q=0) | [fj [dict get $e e6]] / [fj [dict get $e e11]] |\n"
append md "| CK falls | [fj [dict get $e e5]] |\n| D rises / falls while CK is low | [fj [dict get $e e3]] / [fj [dict get $e e8]] |\n\n"
append md "## Leakage\n\n"
append md "Liberty (all 8 states of CK, D, Q, 1.8 V, tt 27 C): mean [format %.2f [expr {[dict get $char leak_mean]*1000}]] pW (`make lib`, cell_leakage_power).\n\n"
append md "Retention bench (state written, D opposite, CK = VPWR; `make retention`, build/retention/run/results.tcl):\n\n"
append md "| corner | state | at 1.8 V pW | at vret [spec::get vret] V fW |\n|---|---|---|---|\n"
foreach c [spec::get ci_corners] {
    foreach s {0 1} {
        set L [dict get $ret $c leak $s]
        append md "| $c | $s | [format %.1f [expr {[dict get $L p18_W]*1e12}]] | [format %.2f [expr {[dict get $L pret_W]*1e15}]] |\n"
    }
}
append md "\nMethod (issue 6): each state is written at 1.8 V, then the supply is swept by `.dc` from 1.8 V to vret (0.5 mV steps,\n"
append md "every point checked to keep the state) on the extraction with its resistors merged. With the sub-ohm supply\n"
append md "resistors in place the fA currents sit below the rounding of the solution (one rounding step of 0.25 V across\n"
append md "0.12 ohm is 0.46 fA): DC read 15-20 % low and moved with the R/C line order, the former 10 s transient average\n"
append md "read 26 % high; merged, DC sweep, operating point and transients agree within 1 % (scripts/retention.tcl leak_run).\n"
append md "\n## Retention (DRV, extracted netlist, 27 C; `make retention`, gate `tclsh tests/08_retention.tcl`)\n\n"
append md "| corner | DC loop-cut DRV0 / DRV1 mV | transient bisection DRV0 / DRV1 mV |\n|---|---|---|\n"
foreach c [spec::get ci_corners] {
    set m1 [dict get $ret $c m1]; set m2 [dict get $ret $c m2]
    append md "| $c | [format %.1f [expr {[dict get $m1 drv0]*1e3}]] / [format %.1f [expr {[dict get $m1 drv1]*1e3}]] |"
    append md " [format %.1f [expr {[dict get $m2 drv0]*1e3}]] / [format %.1f [expr {[dict get $m2 drv1]*1e3}]] |\n"
}
append md "\nMethods, hold times and the longer-hold study: reports/retention.md.\n\n"
append md "## Routed block ([spec::get blk_name], `make block block_signoff`, gate `tclsh tests/10_block.tcl`)\n\n"
append md "| figure | value |\n|---|---|\n"
foreach k {cells_ret_msff cells_tap_slice cells_fill_slice klayout_drc_items magic_drc_count lvs_final sta_setup_wns sta_hold_wns sta_slew_viol sta_cap_viol sta_fanout_viol rc_corner} {
    append md "| $k | [dict get $sum $k] |\n"
}
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f $md; close $f
puts "report_figures: $out"
