# Retention bench library for ret_msff (sourced by scripts/retention.tcl, scripts/ret_sizing.tcl and
# tests/08_retention.tcl, tests/12_damage_retention.tcl). Tcl only; runs ngspice in batch.
#
#  ret::load_netlist PATH          parse a CDL or Magic (R+C) netlist of ret_msff
#  ret::identify NL                find T1 I1 I3 T2 T3 I2 by topology (no net labels needed)
#  ret::variant NL OPTS            write a modified subckt (junction areas, widths, loop cut, probes)
#  ret::dc_drv ...                 method 1: loop-cut stability, supply swept down, one ngspice session
#  ret::tran_drv ...               method 2: transient write/droop/hold/restore/read bisection
#  ret::m2_judge ...               method 2 verdict: hold nodes on the stored side AND Q read right
#  ret::leakage ...                supply current per state at 1.8 V and at the retention supply
#  ret::judge FIGS                 pass/fail of the DRVs alone (corner set, found, balance, agreement)
#  ret::judge_results RES          the whole gate 08 on a results dict of scripts/retention.tcl
#  ret::run_jobs SCRIPT JOBS       run `tclsh SCRIPT job ...` for each job, env JOBS (default 2) at a time
source [file join [file dirname [file normalize [info script]]] .. spec.tcl]
source [file join [file dirname [file normalize [info script]]] .. tools toolwarn.tcl]
source [file join [file dirname [file normalize [info script]]] models_lib.tcl]
# refuse any kit but the embedded default before any tool starts (also when run directly)
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }

namespace eval ret {
    variable REPO [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable CELL ret_msff
    # junction geometry given to a schematic netlist that has none (toolchain.md: without AD/AS/PD/PS
    # every junction leaks a fixed 1e-14 A). Contacted diffusion beside a gate: 0.29 um
    # (licon 0.17 + 2 x 0.06 poly/licon spacing and enclosure), as Magic extracts single fingers.
    variable DIFF_EXT 0.29
    # solver options for leakage-level work (toolchain.md). gmin = spec ret_gmin (issue 14:
    # 1e-18 left a shunt on every node as large as the aA currents that decide a latch at -40 C).
    # RET_GMIN in the environment replaces it for gate 08_gmin's convergence run (make gmin_check)
    # only; every result records the gmin it ran with (ret::gmin) and the gates check it.
    variable GMIN ""
    variable OPTS ""
}
# the gmin (S) this process's benches run with, and the solver options that carry it
proc ret::gmin {} { variable GMIN; return $GMIN }
proc ret::set_gmin {g} {
    variable GMIN; variable OPTS
    if {![string is double -strict $g] || $g <= 0} { error "ret: gmin '$g' is not a positive number" }
    set GMIN $g
    set OPTS ".option gmin=$g abstol=[spec::get ret_abstol] chgtol=1e-18 reltol=1e-4 vntol=1e-7 itl1=500 itl2=500 itl4=100"
}
if {[info exists ::env(RET_GMIN)] && $::env(RET_GMIN) ne ""} {
    if {[catch {ret::set_gmin $::env(RET_GMIN)} err]} { error "ret: RET_GMIN: $err" }
} else {
    ret::set_gmin [spec::get ret_gmin]
}

# ---------------------------------------------------------------- netlist parsing
proc ret::load_netlist {path {cell ret_msff}} {
    set f [open $path]; set txt [read $f]; close $f
    # join continuation lines
    set lines {}
    foreach l [split $txt \n] {
        set l [string trimright $l "\r"]
        regsub {\s+\*\*FLOATING\s*$} $l {} l
        if {[string match "+*" $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set in 0; set body {}; set ports {}
    foreach l $lines {
        set t [string trim $l]
        if {!$in && [regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> p]} {
            set in 1
            set ports {}
            foreach w $p { if {![string match *=* $w]} { lappend ports $w } }
            continue
        }
        if {$in && [regexp -nocase {^\.ends} $t]} { set in 0; break }
        if {$in} { lappend body $t }
    }
    if {![llength $ports]} { error "ret: no .subckt $cell in $path" }
    return [dict create path $path ports $ports body $body]
}

# union-find over resistor connections: a net of a R+C extraction is a group of nodes
proc ret::_find {pv n} {
    upvar $pv P
    while {[info exists P($n)] && $P($n) ne $n} { set n $P($n) }
    return $n
}
proc ret::_groups {body} {
    array set P {}
    foreach l $body {
        if {[regexp -nocase {^r\S*\s+(\S+)\s+(\S+)} $l -> a b]} {
            foreach n [list $a $b] { if {![info exists P($n)]} { set P($n) $n } }
            set ra [_find P $a]; set rb [_find P $b]
            if {$ra ne $rb} { set P($ra) $rb }
        }
    }
    return [array get P]
}

# parse fets: list of dicts {idx name d g s b model params(dict) type(n|p)}
proc ret::_fets {body} {
    set out {}
    set i -1
    foreach l $body {
        incr i
        if {![regexp -nocase {^x} $l]} continue
        set toks [regexp -all -inline {\S+} $l]
        set pos {}; set par [dict create]
        foreach t [lrange $toks 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set par [string tolower $k] $v } else { lappend pos $t }
        }
        set model [lindex $pos end]
        if {![regexp {sky130_fd_pr__([np])fet} $model -> ty]} continue
        lassign $pos d g s b
        lappend out [dict create idx $i name [lindex $toks 0] d $d g $g s $s b $b model $model par $par type $ty]
    }
    return $out
}

# topology: returns dict role -> list of fet indices, plus net groups and representative nodes
proc ret::identify {nl} {
    set body [dict get $nl body]
    array set P [_groups $body]
    set fets [_fets $body]
    foreach p {D Q VPWR VGND} { set g($p) [_find P $p] }
    set rails [list $g(VPWR) $g(VGND)]
    set role [dict create]
    # T1: d or s on D
    set n1 {}
    foreach f $fets {
        set gd [_find P [dict get $f d]]; set gs [_find P [dict get $f s]]
        if {$gd eq $g(D) || $gs eq $g(D)} {
            dict lappend role T1 $f
            lappend n1 [expr {$gd eq $g(D) ? $gs : $gd}]
        }
    }
    set n1 [lsort -unique $n1]
    if {[llength $n1] != 1} { error "ret::identify: T1 not found or ambiguous ($n1)" }
    set gN1 [lindex $n1 0]
    # I1: gate on N1 ; N2 = its non-rail terminal
    set n2 {}
    foreach f $fets {
        if {[_find P [dict get $f g]] eq $gN1} {
            dict lappend role I1 $f
            foreach t {d s} { set gt [_find P [dict get $f $t]]; if {$gt ni $rails} { lappend n2 $gt } }
        }
    }
    set n2 [lsort -unique $n2]
    if {[llength $n2] != 1} { error "ret::identify: I1 output ambiguous ($n2)" }
    set gN2 [lindex $n2 0]
    set n5 {}; set n3 {}
    foreach f $fets {
        set gg [_find P [dict get $f g]]
        set gd [_find P [dict get $f d]]; set gs [_find P [dict get $f s]]
        if {$gg eq $gN2} {
            dict lappend role I3 $f
            foreach gt [list $gd $gs] { if {$gt ni $rails} { lappend n5 $gt } }
        } elseif {($gd eq $gN2 || $gs eq $gN2) && $gd ni $rails && $gs ni $rails} {
            dict lappend role T3 $f
            lappend n3 [expr {$gd eq $gN2 ? $gs : $gd}]
        }
    }
    set n5 [lsort -unique $n5]; set n3 [lsort -unique $n3]
    if {[llength $n5] != 1 || [llength $n3] != 1} { error "ret::identify: I3/T3 ambiguous ($n5 / $n3)" }
    set gN5 [lindex $n5 0]; set gN3 [lindex $n3 0]
    foreach f $fets {
        set gg [_find P [dict get $f g]]
        set gd [_find P [dict get $f d]]; set gs [_find P [dict get $f s]]
        if {$gg eq $gN3} { dict lappend role I2 $f }
        if {[lsort [list $gd $gs]] eq [lsort [list $gN1 $gN5]]} { dict lappend role T2 $f }
    }
    foreach r {T1 I1 I3 T2 T3 I2} {
        if {![dict exists $role $r]} { error "ret::identify: role $r not found" }
        set types [lsort [lmap f [dict get $role $r] {dict get $f type}]]
        if {[lsort -unique $types] ne {n p}} { error "ret::identify: role $r lacks an n or p device ($types)" }
    }
    # slave loop (issue 7: it holds at CK low): N3 -> I2 -> Q -> I4 -> N4 -> T4 -> N3, found the same
    # way: I2's output must be the Q port's net, I4 = the gates on it, T4 = the device between I4's
    # output and N3 (not through a rail)
    set q2 {}
    foreach f [dict get $role I2] { foreach t {d s} { set gt [_find P [dict get $f $t]]; if {$gt ni $rails} { lappend q2 $gt } } }
    set q2 [lsort -unique $q2]
    if {$q2 ne [list $g(Q)]} { error "ret::identify: I2 output ($q2) is not the Q net" }
    set n4 {}
    foreach f $fets {
        if {[_find P [dict get $f g]] eq $g(Q)} {
            dict lappend role I4 $f
            foreach t {d s} { set gt [_find P [dict get $f $t]]; if {$gt ni $rails} { lappend n4 $gt } }
        }
    }
    set n4 [lsort -unique $n4]
    if {[llength $n4] != 1} { error "ret::identify: I4 output ambiguous ($n4)" }
    set gN4 [lindex $n4 0]
    foreach f $fets {
        set gd [_find P [dict get $f d]]; set gs [_find P [dict get $f s]]
        if {[lsort [list $gd $gs]] eq [lsort [list $gN3 $gN4]]} { dict lappend role T4 $f }
    }
    foreach r {I4 T4} {
        if {![dict exists $role $r]} { error "ret::identify: role $r not found" }
        set types [lsort [lmap f [dict get $role $r] {dict get $f type}]]
        if {[lsort -unique $types] ne {n p}} { error "ret::identify: role $r lacks an n or p device ($types)" }
    }
    # representative node names: the N1 node at T2, the N2 node at I1's drain; the N3 node at T4,
    # the Q node at I2's drain
    set f [lindex [dict get $role T2] 0]
    set rn1 [expr {[_find P [dict get $f d]] eq $gN1 ? [dict get $f d] : [dict get $f s]}]
    set f [lindex [dict get $role I1] 0]
    set rn2 [expr {[_find P [dict get $f d]] eq $gN2 ? [dict get $f d] : [dict get $f s]}]
    set f [lindex [dict get $role T4] 0]
    set rn3 [expr {[_find P [dict get $f d]] eq $gN3 ? [dict get $f d] : [dict get $f s]}]
    set f [lindex [dict get $role I2] 0]
    set rq [expr {[_find P [dict get $f d]] eq $g(Q) ? [dict get $f d] : [dict get $f s]}]
    return [dict create role $role n1 $rn1 n2 $rn2 n3 $rn3 q $rq fets $fets]
}

# widths of a role: dict {n W p W} (sum over fingers)
proc ret::widths {nl} {
    set id [identify $nl]
    set out [dict create]
    foreach r {I1 I2 I3} {
        foreach f [dict get $id role $r] {
            set k $r[string toupper [dict get $f type]]
            dict incr out $k 0
            dict set out $k [expr {[dict get $out $k] + [dict get $f par w]}]
        }
    }
    return $out
}

# Write a variant of the cell as subckt NAME.
#   opts: junctions 0|1 (add AD/AS/PD/PS where missing), widths {I1N w I1P w ...} (total per role/type,
#   spread over fingers; a Magic netlist gets ad/as/pd/ps scaled with w), cut 0|1|ROLE (1 = I1: the
#   role's gates to port XC; I4 cuts the slave loop), probes 0|1|{a b} (1 = {n1 n2}; nodes of
#   ret::identify, e.g. {q n3}, as extra ports PN1 PN2 -> appended port names).
# returns dict {text ports}
proc ret::variant {nl name opts} {
    variable DIFF_EXT
    set o [dict merge {junctions 1 widths {} cut 0 probes 1} $opts]
    set id [identify $nl]
    set body [dict get $nl body]
    set edits [dict create]     ;# idx -> new param dict / gate
    # widths
    dict for {k w} [dict get $o widths] {
        regexp {^(I[123])([NP])$} $k -> r ty
        set ty [string tolower $ty]
        set fs [lmap f [dict get $id role $r] {expr {[dict get $f type] eq $ty ? $f : [continue]}}]
        set wf [expr {double($w)/[llength $fs]}]
        foreach f $fs {
            set par [dict get $f par]
            set w0 [dict get $par w]
            set sc [expr {$wf/$w0}]
            dict set par w [format %.4g $wf]
            foreach k2 {ad as} { if {[dict exists $par $k2]} { dict set par $k2 [format %.5g [expr {[dict get $par $k2]*$sc}]] } }
            foreach k2 {pd ps} { if {[dict exists $par $k2]} { dict set par $k2 [format %.5g [expr {[dict get $par $k2] + 2*($wf-$w0)}]] } }
            dict set edits [dict get $f idx] par $par
        }
    }
    set cutidx {}
    set cutrole [dict get $o cut]
    if {$cutrole eq "1"} { set cutrole I1 }
    if {$cutrole ne "0"} { foreach f [dict get $id role $cutrole] { lappend cutidx [dict get $f idx] } }
    set pr [dict get $o probes]
    if {$pr eq "1"} { set pr {n1 n2} }
    set fetidx [dict create]
    foreach f [dict get $id fets] { dict set fetidx [dict get $f idx] $f }
    set out {}
    set i -1
    foreach l $body {
        incr i
        if {[dict exists $fetidx $i]} {
            set f [dict get $fetidx $i]
            set par [expr {[dict exists $edits $i par] ? [dict get $edits $i par] : [dict get $f par]}]
            if {[dict get $o junctions] && ![dict exists $par ad]} {
                set w [dict get $par w]
                dict set par ad [format %.5g [expr {$w*$DIFF_EXT}]]
                dict set par as [format %.5g [expr {$w*$DIFF_EXT}]]
                dict set par pd [format %.5g [expr {2*($w+$DIFF_EXT)}]]
                dict set par ps [format %.5g [expr {2*($w+$DIFF_EXT)}]]
            }
            set g [dict get $f g]
            if {$i in $cutidx} { set g XC }
            set ps {}
            dict for {k v} $par { lappend ps "$k=$v" }
            lappend out "[dict get $f name] [dict get $f d] $g [dict get $f s] [dict get $f b] [dict get $f model] [join $ps]"
        } else {
            lappend out $l
        }
    }
    set ports [dict get $nl ports]
    if {$cutrole ne "0"} { lappend ports XC }
    if {$pr ne "0"} {
        foreach k $pr {
            set nn [dict get $id $k]
            # a probe on a port net (Q after ret::dc_merge): a 0 V source to a probe node (no current,
            # the probe port is open outside), so the port list names no net twice. Not a resistor:
            # 1 ohm beside the aA conductances of a -40 C node made every DC sweep need gmin stepping
            if {$nn in [dict get $nl ports]} { lappend out "Vprobe_$k $nn ${nn}_probe 0"; set nn ${nn}_probe }
            lappend ports $nn
        }
    }
    set txt ".subckt $name [join $ports]\n[join $out \n]\n.ends $name\n"
    set portnames [dict get $nl ports]
    if {$cutrole ne "0"} { lappend portnames XC }
    if {$pr ne "0"} { lappend portnames PN1 PN2 }
    return [dict create text $txt ports $portnames]
}

# instance line: map port name -> net
proc ret::inst {iname sub ports map} {
    set nets {}
    foreach p $ports {
        if {![dict exists $map $p]} { error "ret::inst: no net for port $p" }
        lappend nets [dict get $map $p]
    }
    return "$iname [join $nets] $sub"
}

proc ret::spiceinit {dir} {
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]; puts $f "set num_threads=1"; close $f
}

# the models file of CORNER; with TEXTS (the deck's netlists), the one holding only their devices'
# size bins (scripts/models_lib.tcl: same results, less set-up per ngspice run)
proc ret::models {corner args} {
    variable REPO
    set m [file join $REPO build models $corner.spice]
    if {![file exists $m]} {
        if {[catch {exec make -C $REPO models >@ stdout 2>@ stderr} e]} { error "make models failed: $e" }
    }
    if {[llength $args]} { return [mdl::for $corner {*}$args] }
    return $m
}

# run a deck; if the log lacks `must` (a regexp), run it again once with `.option method=gear`
# (a "Timestep too small" abort at an edge); the second log is returned either way
proc ret::ngspice_retry {dir deck must} {
    set log [ngspice $dir $deck 0]
    if {[regexp -line $must $log]} { warnings $dir $deck $log; return $log }
    set f [open $deck]; set d [read $f]; close $f
    regsub {\n\.temp } $d "\n.option method=gear\n.temp " d
    set f [open $deck w]; puts -nonewline $f $d; close $f
    return [ngspice $dir $deck]
}
# scan: a warning of ngspice not in spec tool_benign stops the bench, naming the log and line
# (issue 6); ngspice_retry judges only the run it keeps
proc ret::ngspice {dir deck {scan 1}} {
    set dir [file normalize $dir]
    set log [file rootname [file tail $deck]].log
    set cwd [pwd]; cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] > $log 2>@1} e]
    cd $cwd
    set f [open [file join $dir $log]]; set t [read $f]; close $f
    if {$scan} { warnings $dir $deck $t }
    return $t
}
proc ret::warnings {dir deck text} {
    tw::assert ngspice $text [file join [file normalize $dir] [file rootname [file tail $deck]].log]
}

# ---------------------------------------------------------------- method 1: loop-cut DC
# The master latch loop N1 -> I1 -> N2 -> I3 -> N5 -> T2 -> N1 is cut at I1's gate (port XC).
# For each supply V the map f(x) = V(N1) for V(XC)=x is swept (the rest of the cell solves itself,
# D opposite, CK = VPWR). Stable points: f(x)=x with f crossing the diagonal downward. The state s is
# kept at V if a stable point exists on its side (N1>N2 for s=1, N1<N2 for s=0). Both states are
# two instances sharing XC; each corner is one circuit of the same ngspice session.
# vgrid: coarse list of supplies (descending); fine: refine step inside the first failing interval.
proc ret::dc_deck {nlvar corner temp dir tag} {
    variable OPTS
    set v [ret::variant $nlvar ${tag}_cut {cut 1 probes 1}]
    set m [models $corner [dict get $v text]]
    set d "* ret loop-cut $corner $temp C\n.include \"$m\"\n[dict get $v text]\n"
    append d ".temp $temp\n$OPTS\n"
    append d "VDD vpwr 0 0.5\nVX xc 0 0\n"
    # hold-0: D opposite = 1 = VPWR ; hold-1: D = 0
    append d "[inst X0 ${tag}_cut [dict get $v ports] {CK vpwr D vpwr Q q0 VGND 0 VNB 0 VPB vpwr VPWR vpwr XC xc PN1 a0 PN2 b0}]\n"
    append d "[inst X1 ${tag}_cut [dict get $v ports] [dict create CK vpwr D 0 Q q1 VGND 0 VNB 0 VPB vpwr VPWR vpwr XC [x1_node] PN1 a1 PN2 b1]]\n[_x1_line]"
    # issue 23: Q on its stored state's side at the first point of each x sweep (ret::sweep_deck)
    append d ".nodeset v(q0)=0 v(q1)=[spec::get sweep_vtop]\n"
    append d ".end\n"
    set fn [file join $dir dc_${corner}.cir]
    set f [open $fn w]; puts -nonewline $f $d; close $f
    return $fn
}

# Run method 1 in ONE ngspice session for all corners (adaptive sweep down inside ngspice's control
# language): the supply goes down from vtop in steps of `coarse` until both states have failed (or
# vbot); then, per state, from the last kept supply down in steps of `fine` to the first failure.
# At each supply the cut input XC is swept 0..V in nx steps (one dc analysis, both states).
# Returns dict corner -> {drv0 drv1 fail0 fail1 trace0 trace1}; drv = lowest supply kept above the
# first failure (resolution = fine); "" if it failed already at vtop; vbot flagged by fail "".
proc ret::_classify {s nx {dir up} {sfx ""} {xn xc}} {
    # k<s><sfx> = 1 if a stable point (f crossing the diagonal downward as x rises) lies on side s
    # (N1>N2 for s=1); dir: the order of the dc sweep's points (up: x rising, down: x falling)
    set c [expr {$s == 1 ? "gt" : "lt"}]
    set k k$s$sfx
    set t ""
    append t "let g$s = v(a$s) - v($xn)\nlet n = length(g$s)\nlet nm2 = n - 2\nlet nm1 = n - 1\n"
    append t "let gp = g$s\[0,\$&nm2\]\nlet gn = g$s\[1,\$&nm1\]\n"
    append t "let am = (v(a$s)\[0,\$&nm2\] + v(a$s)\[1,\$&nm1\])/2\nlet bm = (v(b$s)\[0,\$&nm2\] + v(b$s)\[1,\$&nm1\])/2\n"
    if {$dir eq "up"} {
        append t "let cc = (gp gt 0) and (gn le 0) and (am $c bm)\nlet $k = vecmax(cc)\n"
    } else {
        append t "let cc = (gp le 0) and (gn gt 0) and (am $c bm)\nlet $k = vecmax(cc)\n"
    }
    # stable point at the end of the range (N1 pinned at the rail): x = V is the last point of an
    # upward sweep, the first of a downward one
    lassign [expr {$dir eq "up" ? {nm1 0} : {0 nm1}}] top bot
    set top [expr {$top eq "0" ? "0" : "\$&$top"}]; set bot [expr {$bot eq "0" ? "0" : "\$&$bot"}]
    if {$s == 1} {
        append t "let ee = (g$s\[$top\] ge -1e-9) and (v(a$s)\[$top\] gt v(b$s)\[$top\])\n"
    } else {
        append t "let ee = (g$s\[$bot\] le 1e-9) and (v(a$s)\[$bot\] lt v(b$s)\[$bot\])\n"
    }
    append t "let $k = $k or ee\n"
    return $t
}
# Issue 23: the cut circuit can have two DC branches for one x (the slave latch, which reaches N2
# through T3, holding a 1 or a 0), and one sweep of x follows one of them: at fs 27 C the upward
# sweep from x = 0 (slave holding 0) met the stored 1's fixed point only above 252 mV, where the
# whole cell keeps it down to 239 mV. So each state's sweep starts on its own stored side and
# follows the branch that state is on: state 0 from x = 0 upwards, state 1 from x = V downwards,
# the deck's .nodeset putting Q (the other latch) on the state's side at the first point
# (ret::sweep_deck, ret::dc_deck). Measured against the uncut cell (ret::cont_drv) at the 15 points,
# both levels and states: equal to 1 mV with the x grid of spec sweep_nx_fine near the edge
# (ret::_fine_recheck). Keeping a state where either sweep finds its point (the union) gave the
# same figures there; each state's own side is what the cell follows from its stored state.
# Returns the control text of one supply: both sweeps, then k0 k1 (vectors) for the point.
# state 1's cut input (issue 23): xc1 = V(vpwr) - V(xc), so that one upward sweep of x is state 1's
# sweep down from V; before issue 23 (M1_UPONLY) both states shared xc
proc ret::x1_node {} { return [expr {$ret::M1_UPONLY ? "xc" : "xc1"}] }
proc ret::_x1_line {} { return [expr {$ret::M1_UPONLY ? "" : "EX1 xc1 0 vpwr xc 1\n"}] }
# ret::M1_UPONLY 1: method 1 as it was before issue 23 (one upward sweep for both states, no
# .nodeset): only for the case c-drv-branch, which reproduces that fault (scripts/ret_branch_case.tcl)
namespace eval ret { variable M1_UPONLY 0 }
proc ret::_classify_both {vexpr nx} {
    variable M1_UPONLY
    if {$M1_UPONLY} {
        return "let st = $vexpr / $nx\ndc vx 0 \$&tmpx \$&st\n[_classify 0 $nx up][_classify 1 $nx up]"
    }
    # one dc analysis serves both: state 1's cut input is xc1 = V - x (ret::_x1_line), so it falls
    # from V while state 0's rises from 0
    set t "let st = $vexpr / $nx\n"
    append t "dc vx 0 \$&tmpx \$&st\n[_classify 0 $nx up u xc][_classify 1 $nx down d xc1]"
    append t "let k0 = k0u gt 0\nlet k1 = k1d gt 0\n"
    return $t
}
# Issue 23: near the edge the 100-point x grid can miss a fixed point that just still exists (the
# crossing narrower than a grid step): method 1 then lost a state 1-2 mV above the uncut cell. The
# first failure (cf) is simulated again on the x grid of spec sweep_nx_fine (1000 points) and, while
# that keeps the state, the supply goes on down by one step. A coarse grid can only miss a crossing,
# never make one, so only the failure needs it. runf: the control text of one supply on the fine
# grid; vexpr: the supply in volts for the trace; unit: one step of vv; lowest: vv below which the
# state counts as kept to 0 V (assumed, as the coarse search does).
proc ret::_fine_recheck {s runf echo vexpr unit lowest} {
    set t "if \$f$s eq 1\n set vv = \$cf$s\n set go = 1\n while \$go eq 1\n$runf"
    append t "  echo $echo $s $vexpr \$&k$s\n"
    append t "  if k$s > 0\n   set kl$s = \$vv\n   let tmpv = \$vv - $unit\n   set vv = \"\$&tmpv\"\n"
    append t "   if tmpv lt $lowest\n    set go = 0\n    set f$s = 2\n    set cf$s = 0\n   end\n"
    append t "  else\n   set cf$s = \$vv\n   set go = 0\n  end\n  destroy all\n end\nend\n"
    return $t
}
proc ret::nx_fine {} { return [expr {[info exists spec::S(sweep_nx_fine)] ? [spec::get sweep_nx_fine] : 1000}] }
proc ret::dc_drv {nl corners temp dir {tag ret_msff} {vtop 0.40} {vbot 0.02} {coarse 0.01} {fine 0.001} {nx 100}} {
    spiceinit $dir
    set dir [file normalize $dir]
    set ctl "* method 1: loop-cut stability, supply swept down, one ngspice session for $corners\n.control\nset noaskquit\n"
    foreach c $corners {
        set deck [dc_deck $nl $c $temp $dir $tag]
        set run "alter vdd dc = \$vv\nlet tmpx = \$vv\n[_classify_both tmpx $nx]"
        set runf "alter vdd dc = \$vv\nlet tmpx = \$vv\n[_classify_both tmpx [nx_fine]]"
        append ctl "source [file tail $deck]\n"
        append ctl "set vv = $vtop\nset f0 = 0\nset f1 = 0\nset kl0 = -1\nset kl1 = -1\nset cf0 = -1\nset cf1 = -1\nset go = 1\n"
        append ctl "while \$go eq 1\n$run"
        append ctl "echo PT $c C \$vv \$&k0 \$&k1\n"
        foreach s {0 1} {
            append ctl "if \$f$s eq 0\n if k$s > 0\n  set kl$s = \$vv\n else\n  set f$s = 1\n  set cf$s = \$vv\n end\nend\n"
        }
        append ctl "let tmpv = \$vv - $coarse\nset vv = \"\$&tmpv\"\n"
        append ctl "if (\$f0 + \$f1) ge 2\n set go = 0\nend\nif tmpv lt [expr {$vbot - 1e-9}]\n set go = 0\nend\n"
        append ctl "destroy all\nend\n"
        foreach s {0 1} {
            append ctl "if \$f$s eq 1\n if \$kl$s gt 0\n"
            append ctl "  let tmpv = \$kl$s - $fine\n  set vv = \"\$&tmpv\"\n  set go = 1\n  if tmpv le (\$cf$s + 1e-6)\n   set go = 0\n  end\n"
            append ctl "  while \$go eq 1\n$run  echo PT $c $s \$vv \$&k$s\n"
            append ctl "   if k$s > 0\n    set kl$s = \$vv\n    let tmpv = \$vv - $fine\n    set vv = \"\$&tmpv\"\n    if tmpv le (\$cf$s + 1e-6)\n     set go = 0\n    end\n   else\n    set cf$s = \$vv\n    set go = 0\n   end\n   destroy all\n  end\n end\nend\n"
            if {!$ret::M1_UPONLY} { append ctl [_fine_recheck $s $runf "PT $c" "\$vv" $fine [expr {$fine/2.0}]] }
            append ctl "echo RES $c $s \$kl$s \$f$s \$cf$s\n"
        }
        append ctl "remcirc\n"
    }
    append ctl "quit\n.endc\n.end\n"
    set fn [file join $dir dc_ctl.sp]
    set f [open $fn w]; puts -nonewline $f $ctl; close $f
    set log [ngspice $dir $fn]
    if {[regexp -line {^.*(Error|aborted|no such vector).*$} $log m]} { error "method 1: ngspice reported `$m` (see $dir/dc_ctl.log)" }
    set res [dict create]
    foreach c $corners {
        foreach s {0 1} {
            if {![regexp -line "^RES $c $s (\\S+) (\\S+) (\\S+)" $log -> kl fl cf]} { error "method 1: no result for $c state $s (see $dir/dc_ctl.log)" }
            set tr {}
            foreach {m v k0 k1} [regexp -all -line -inline "^PT $c C (\\S+) (\\S+) (\\S+)" $log] { lappend tr [list [format %.4f $v] [expr {$s ? round($k1) : round($k0)}]] }
            foreach {m v k} [regexp -all -line -inline "^PT $c $s (\\S+) (\\S+)" $log] { lappend tr [list [format %.4f $v] [expr {round($k)}]] }
            dict set res $c drv$s [expr {$kl < 0 ? "" : [format %.4f $kl]}]
            dict set res $c fail$s [expr {$fl == 1 ? [format %.4f $cf] : ""}]
            dict set res $c trace$s [lsort -real -decreasing -index 0 -unique $tr]
        }
    }
    return $res
}

# ---------------------------------------------------------------- method 1 over PVT points (issue 7)
# ret::sweep_dc: the loop-cut stability of ret::dc_drv at a list of PVT points {corner temp} and at
# one clock level, in ONE ngspice session (each point's circuit sourced in turn, its own .temp):
#   level high: CK = VPWR, the master loop N1 -> I1 -> N2 -> I3 -> N5 -> T2 holds; cut at I1's gate,
#               f(x) = V(N1), state s on side N1 > N2 for s = 1 (as dc_drv)
#   level low:  CK = 0, the slave loop N3 -> I2 -> Q -> I4 -> N4 -> T4 holds; cut at I4's gate,
#               f(x) = V(Q), state s (= Q) on side Q > N3 for s = 1 (a first trial cut I2's gate: it
#               aborted at tt -40 C, 0.52 V, "Timestep too small", while Q still had the 1-ohm probe
#               lead that ret::variant now avoids; not retried)
# D opposite to the state; both states are two instances on one supply VDD and one cut input XC
# (swept 0..V in nx steps, one dc analysis for both; a trial with one supply per state, with the
# 1-ohm probe lead still on Q, took 90 s for one -40 C sweep). Search: from vtop down in `coarse` steps until each state failed (a state kept
# at every step down to vbot is taken as lost at 0 V: no supply holds nothing), then a bisection on
# the whole-`fine` grid of the state with the wider bracket (lowest kept - highest lost), each sweep
# also narrowing the other state's bracket when it falls inside, down to brackets of `fine` (1 mV).
# Fewer sweeps than a fine scan: one sweep at -40 C can cost seconds. Returns dict point-index ->
# {drv0 drv1 fail0 fail1 trace0 trace1 assumed0 assumed1} (drv "" = failed at vtop; assumed 1 = the
# failure is the 0 V assumption).
proc ret::sweep_deck {nl level corner temp dir name} {
    variable OPTS
    if {$level eq "high"} {
        set v [variant $nl ${name}_cut {cut I1 probes {n1 n2}}]; set ck vpwr
    } elseif {$level eq "low"} {
        set v [variant $nl ${name}_cut {cut I4 probes {q n3}}]; set ck 0
    } else { error "ret::sweep_deck: level '$level' is not high or low" }
    set d "* ret loop-cut sweep $corner $temp C, clock $level\n.include \"[models $corner [dict get $v text]]\"\n[dict get $v text]\n"
    append d ".temp $temp\n$OPTS\nVDD vpwr 0 0.5\nVX xc 0 0\n"
    # hold-0: D opposite = 1 = VPWR ; hold-1: D = 0
    append d "[inst X0 ${name}_cut [dict get $v ports] [dict create CK $ck D vpwr Q q0 VGND 0 VNB 0 VPB vpwr VPWR vpwr XC xc PN1 a0 PN2 b0]]\n"
    append d "[inst X1 ${name}_cut [dict get $v ports] [dict create CK $ck D 0 Q q1 VGND 0 VNB 0 VPB vpwr VPWR vpwr XC [x1_node] PN1 a1 PN2 b1]]\n[_x1_line]"
    # issue 23: Q (the other latch at the hold level) starts on its stored state's side, so that the
    # first point of each x sweep lies on the branch the whole cell holds (_classify_both)
    if {!$ret::M1_UPONLY} { append d ".nodeset v(q0)=0 v(q1)=[spec::get sweep_vtop]\n" }
    append d ".end\n"
    set fn [file join $dir $name.cir]
    set f [open $fn w]; puts -nonewline $f $d; close $f
    return $fn
}
proc ret::sweep_dc {nl points level dir {vtop 0.60} {vbot 0.02} {coarse 0.05} {fine 0.001} {nx 100}} {
    spiceinit $dir
    set dir [file normalize $dir]
    # integer grid in units of `fine`
    foreach k {vtop vbot coarse} { set g($k) [expr {round([set $k]/$fine)}] }
    set run "let tmpv = \$vv * $fine\nalter vdd dc = \$&tmpv\nlet tmpx = \$vv * $fine\n[_classify_both tmpx $nx]"
    set runf "let tmpv = \$vv * $fine\nalter vdd dc = \$&tmpv\nlet tmpx = \$vv * $fine\n[_classify_both tmpx [nx_fine]]"
    set ctl "* method 1 over PVT points, clock $level: loop-cut stability, one ngspice session\n.control\nset noaskquit\n"
    set i -1
    foreach pt $points {
        incr i
        lassign $pt c t
        set deck [sweep_deck $nl $level $c $t $dir m1_${level}_$i]
        append ctl "echo POINT $i $c $t\nsource [file tail $deck]\n"
        append ctl "set vv = $g(vtop)\nset f0 = 0\nset f1 = 0\nset kl0 = -1\nset kl1 = -1\nset cf0 = -1\nset cf1 = -1\nset go = 1\n"
        # coarse scan
        append ctl "while \$go eq 1\n$run"
        append ctl "echo PT $i C \$&tmpv \$&k0 \$&k1\n"
        foreach s {0 1} {
            append ctl "if \$f$s eq 0\n if k$s > 0\n  set kl$s = \$vv\n else\n  set f$s = 1\n  set cf$s = \$vv\n end\nend\n"
        }
        append ctl "let tmpv = \$vv - $g(coarse)\nset vv = \"\$&tmpv\"\n"
        append ctl "if (\$f0 + \$f1) ge 2\n set go = 0\nend\nif tmpv lt [expr {$g(vbot) - 0.5}]\n set go = 0\nend\n"
        append ctl "destroy all\nend\n"
        # kept down to vbot: lost at 0 V (assumed, flagged f = 2)
        foreach s {0 1} { append ctl "if \$f$s eq 0\n if \$kl$s gt 0\n  set f$s = 2\n  set cf$s = 0\n end\nend\n" }
        # bisection: the state with the wider bracket picks the supply (a state never kept: width 0)
        append ctl "set go = 1\nwhile \$go eq 1\n"
        foreach s {0 1} { append ctl " set w$s = 0\n if \$kl$s gt 0\n  let tmpv = \$kl$s - \$cf$s\n  set w$s = \"\$&tmpv\"\n end\n" }
        append ctl " set go = 0\n set ps = -1\n if \$w0 gt 1.5\n  set ps = 0\n  set go = 1\n end\n if \$w1 gt \$w0\n  if \$w1 gt 1.5\n   set ps = 1\n   set go = 1\n  end\n end\n"
        append ctl " if \$go eq 1\n  if \$ps eq 0\n   let tmpv = floor((\$kl0 + \$cf0)/2)\n  else\n   let tmpv = floor((\$kl1 + \$cf1)/2)\n  end\n  set vv = \"\$&tmpv\"\n$run"
        foreach s {0 1} {
            # this sweep narrows state s's bracket when it lies strictly inside
            append ctl "  if \$kl$s gt 0\n   if \$vv lt \$kl$s\n    if \$vv gt \$cf$s\n     echo PT $i $s \$&tmpv \$&k$s\n     if k$s > 0\n      set kl$s = \$vv\n     else\n      set cf$s = \$vv\n     end\n    end\n   end\n  end\n"
        }
        append ctl "  destroy all\n end\nend\n"
        if {!$ret::M1_UPONLY} { foreach s {0 1} { append ctl [_fine_recheck $s $runf "PT $i" "\$&tmpv" 1 0.5] } }
        foreach s {0 1} { append ctl "echo RES $i $s \$kl$s \$f$s \$cf$s\n" }
        append ctl "remcirc\n"
    }
    append ctl "quit\n.endc\n.end\n"
    set fn [file join $dir m1_$level.sp]
    set f [open $fn w]; puts -nonewline $f $ctl; close $f
    set log [ngspice $dir $fn]
    if {[regexp -line {^.*(Error|aborted|no such vector).*$} $log m]} { error "method 1 ($level): ngspice reported `$m` (see [file rootname $fn].log)" }
    set res [dict create]
    set i -1
    foreach pt $points {
        incr i
        foreach s {0 1} {
            if {![regexp -line "^RES $i $s (\\S+) (\\S+) (\\S+)" $log -> kl fl cf]} { error "method 1 ($level): no result for point $i ($pt) state $s (see [file rootname $fn].log)" }
            set tr {}
            foreach {m v k0 k1} [regexp -all -line -inline "^PT $i C (\\S+) (\\S+) (\\S+)" $log] { lappend tr [list [format %.4f $v] [expr {$s ? round($k1) : round($k0)}]] }
            foreach {m v k} [regexp -all -line -inline "^PT $i $s (\\S+) (\\S+)" $log] { lappend tr [list [format %.4f $v] [expr {round($k)}]] }
            dict set res $i drv$s [expr {$kl < 0 ? "" : [format %.4f [expr {$kl*$fine}]]}]
            dict set res $i fail$s [expr {$fl >= 1 ? [format %.4f [expr {$cf*$fine}]] : ""}]
            dict set res $i assumed$s [expr {$fl == 2}]
            dict set res $i trace$s [lsort -real -decreasing -index 0 -unique $tr]
        }
    }
    return $res
}

# ---------------------------------------------------------------- the uncut cell (issue 23)
# Method 1's check: the whole cell, no loop cut, each state set by .nodeset at vtop (the storage
# nodes of the loop that holds at this level on the stored side, Q with them at the hold level),
# then the supply stepped down by `fine` in ONE ngspice dc analysis (each point starts from the
# previous solution: the stored state's DC branch followed until it ends). Kept at V: the storage
# nodes still on the stored side (PN1 > PN2 for state 1). DRV = lowest supply of the unbroken run
# of kept points from vtop; kept down to vbot: assumed lost at 0 V (as method 1). One session for
# all points. A point whose log shows gmin or source stepping (a jump, not a continuation) is
# flagged (stepping > 0) and the gate fails it.
# Returns dict index -> {drv0 drv1 fail0 fail1 assumed0 assumed1 stepping n}.
proc ret::cont_drv {nl points level dir {vtop 0.60} {vbot 0.02} {fine 0.001}} {
    variable OPTS
    spiceinit $dir
    set dir [file normalize $dir]
    set v [variant $nl cont_c [dict create cut 0 probes [expr {$level eq "low" ? {q n3} : 1}]]]
    set ck [expr {$level eq "high" ? "vpwr" : ($level eq "low" ? "0" : [error "ret::cont_drv: level '$level' is not high or low"])}]
    set res [dict create]
    set i -1
    foreach pt $points {
        incr i
        lassign $pt c t
        foreach s {0 1} {
            # one state per circuit and per ngspice run: a Newton failure of one bench cannot move the
            # other, and the log's stepping notes belong to this run
            set d "* uncut cell $c $t C, clock $level, state $s\n.include \"[models $c [dict get $v text]]\"\n[dict get $v text]\n.temp $t\n$OPTS\nVDD vpwr 0 $vtop\n"
            append d "[inst X$s cont_c [dict get $v ports] [dict create CK $ck D [expr {$s ? 0 : "vpwr"}] Q q VGND 0 VNB 0 VPB vpwr VPWR vpwr PN1 a PN2 b]]\n"
            append d ".nodeset v(a)=[expr {$s ? $vtop : 0}] v(b)=[expr {$s ? 0 : $vtop}]"
            if {$level eq "high"} { append d " v(q)=[expr {$s ? $vtop : 0}]" }
            append d "\n.control\nset noaskquit\ndc vdd $vtop [expr {$vbot - $fine/2}] -$fine\nlet dd = v(a) - v(b)\nprint dd > cont_${level}_${i}_$s.txt\nquit\n.endc\n.end\n"
            set fn [file join $dir cont_${level}_${i}_$s.cir]
            set f [open $fn w]; puts -nonewline $f $d; close $f
            set log [ngspice $dir $fn]
            if {[regexp -line {^.*(Error|aborted|no such vector).*$} $log m]} { error "uncut cell ($level): ngspice reported `$m` (see [file rootname $fn].log)" }
            # the first point's operating point may step (from the nodeset); a later one means a jump
            set stepping [expr {max(0, [llength [regexp -all -inline -line {^Note: Starting.*stepping} $log]] - 1)}]
            set tf [file join $dir cont_${level}_${i}_$s.txt]
            if {![file exists $tf]} { error "uncut cell ($level): no output for point $i ($pt) state $s (see [file rootname $fn].log)" }
            set f [open $tf]; set txt [read $f]; close $f
            set rows {}
            foreach line [split $txt \n] {
                if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s*$} $line -> vv dd] && [string is double -strict $vv]} { lappend rows [list $vv $dd] }
            }
            if {[llength $rows] < 2} { error "uncut cell ($level): point $i ($pt) state $s: [llength $rows] rows in $tf" }
            set kl ""; set cf ""
            foreach r $rows {
                lassign $r vv dd
                if {$s ? $dd > 0 : $dd < 0} { set kl $vv } else { set cf $vv; break }
            }
            dict set res $i drv$s [expr {$kl eq "" ? "" : [format %.4f $kl]}]
            dict set res $i fail$s [expr {$cf eq "" ? "" : [format %.4f $cf]}]
            dict set res $i assumed$s [expr {$kl ne "" && $cf eq ""}]
            dict set res $i stepping$s $stepping
        }
        dict set res $i n [llength $rows]
    }
    return $res
}

# ---------------------------------------------------------------- method 2: transient bisection
# Per state s (two independent benches in one deck, each with its own supply): write s at 1.8 V
# (CK low, D=s; CK rises), D goes opposite, the supply (with CK at its hold level = VPWR, and D when
# high) ramps down in TR to V, holds TH, ramps back to 1.8 V in TR, Q is read 1 us later; N1 and N2
# are measured at the end of the hold. Kept = both nodes on the stored side AND Q right (ret::m2_judge).
# PWL corners every TR/50 on the ramps; max step TMAX (<= 1 ms) in the hold.
namespace eval ret { variable TR [spec::get ret_ramp_fast_s] }
namespace eval ret { variable TMAX 1e-3 }
# Supply profile: 1.8 V -> V+VQ in TR (fast), V+VQ -> V in TQ (slow: in the weak-latch range the
# ramp's displacement currents C dV/dt must stay below the leakage currents, or the ramp itself writes
# the latch: with a 10 us restore the extracted cell read its power-up preference after any droop),
# hold TH at V, V -> V+VQ in TQ, -> 1.8 V in TR, read 1 us later. PWL corners every segment/50.
# returns {pwl-points t_end t_hold_end}
# TQ, VQ and TR are the spec's (ret_ramp_slow_s, ret_ramp_dv, ret_ramp_fast_s); a script may study
# other values, and then states them with its figures.
namespace eval ret { variable TQ [spec::get ret_ramp_slow_s]; variable VQ [spec::get ret_ramp_dv] }
# issue 7: DROOP > 0 replaces the way down by one linear ramp 1.8 V -> V in DROOP s (the droop-rate
# study: fast 1 us, slow 100 us). LEVEL: the clock level of the
# hold (high: CK = VPWR, the master holds; low: CK = 0 after the write, the slave holds).
# SETTLE_S > 0: the storage nodes are also measured SETTLE_S before the end of the hold (HOLDPRE
# line), to tell whether they still move (ret::m2_settled).
# issue 17: the restore is a condition of every method-2 DRV, as the droop is. RESTORE "" = the slow
# restore above (V -> V+VQ in TQ, then -> 1.8 V in TR); RESTORE > 0 = one linear ramp V -> 1.8 V in
# RESTORE s (spec ret_restore_fast_s: a supply switched back on). At tt 27 C a 1 us restore lost a
# stored 0 below about 109 mV where the slow one keeps it down to 93 mV (tests/fixtures/c-drv-restore):
# the 0 is lost while the supply comes back (the nodes at the end of the hold were still on the 0
# side), not during the hold. ret::profile_text states the profile in use.
namespace eval ret { variable DROOP ""; variable LEVEL high; variable SETTLE_S 0; variable RESTORE ""
    variable M2_RC [expr {[info exists ::env(RET_M2_RC)] && $::env(RET_M2_RC) eq "1"}] }
# Method 2's netlist (issue 22): an extraction with resistors runs as ret::dc_netlist gives it (every
# wire resistor merged, every capacitor kept, nrd = nrs = 0; method 1's netlist): the wires' RC
# constants are picoseconds against microsecond droops and second holds, and the run is 3x faster
# (tt 27 C, both states at 94 mV: 10.3 s -> 3.1 s; the storage nodes within 1.5 uV). M2_RC 1 runs
# the untouched R+C netlist: make sweep's m2ref job, held equal by gate 08_sweep; env RET_M2_RC=1
# makes every method-2 run do so (the comparison in the README). A netlist without resistors (a
# CDL for the sizing study) runs as it is.
proc ret::m2_netlist {nl} {
    variable M2_RC
    if {$M2_RC || [dict exists $nl nmerged]} { return $nl }
    foreach l [dict get $nl body] { if {[regexp -nocase {^r} $l]} { return [dc_netlist $nl] } }
    return $nl
}
proc ret::_pwl_supply {v th} {
    variable TR; variable TQ; variable VQ; variable DROOP; variable RESTORE
    set vq [expr {min($v + $VQ, 1.8)}]
    set t 20e-9
    set pts [list 0 1.8 $t 1.8]
    if {$RESTORE ne "" && !($RESTORE > 0)} { error "ret::_pwl_supply: RESTORE '$RESTORE' is not a positive time" }
    set up [expr {$RESTORE ne "" ? [list [list $RESTORE 1.8]] : [list [list $TQ $vq] [list $TR 1.8]]}]
    if {$DROOP ne "" && $DROOP > 0} {
        set segs [list [list $DROOP $v] [list $th $v] {*}$up [list 1e-6 1.8]]
        set ih 1
    } else {
        set segs [list [list $TR $vq] [list $TQ $v] [list $th $v] {*}$up [list 1e-6 1.8]]
        set ih 2
    }
    set cur 1.8
    set thend 0
    set isg -1
    foreach sg $segs {
        incr isg
        lassign $sg dt vt
        if {$dt <= 0} continue
        set n [expr {$vt == $cur ? 1 : 50}]
        for {set k 1} {$k <= $n} {incr k} { lappend pts [expr {$t + $k*$dt/$n}] [expr {$cur + ($vt-$cur)*$k/double($n)}] }
        set t [expr {$t + $dt}]
        set cur $vt
        if {$isg == $ih} { set thend $t }
    }
    return [list $pts $t $thend]
}
# the supply profile of method 2 in words (stated with every method-2 figure): "droop ..., restore ..."
proc ret::profile_text {} {
    variable TR; variable TQ; variable VQ; variable DROOP
    set dn [expr {$DROOP ne "" && $DROOP > 0 ? "1.8 V -> V in [_t $DROOP]" : "1.8 V -> V+[_v $VQ] in [_t $TR], -> V in [_t $TQ]"}]
    return "droop $dn, restore [restore_text]"
}
proc ret::restore_text {} {
    variable TR; variable TQ; variable VQ; variable RESTORE
    return [expr {$RESTORE ne "" ? "V -> 1.8 V in [_t $RESTORE]" : "V -> V+[_v $VQ] in [_t $TQ], -> 1.8 V in [_t $TR]"}]
}
proc ret::_t {s} {
    foreach {f u} {1 s 1e-3 ms 1e-6 us 1e-9 ns} { if {$s >= $f*0.999999} { return "[format %g [expr {$s/$f}]] $u" } }
    return "[format %g $s] s"
}
proc ret::_v {v} { return [expr {$v < 1 ? "[format %g [expr {$v*1000}]] mV" : "[format %g $v] V"}] }
proc ret::_pwl_fmt {pts} {
    set o {}
    # 12 digits: a 100 s hold puts ramp points 0.2 us apart near t = 102 s, which 9 digits merged
    # (ngspice: "non-increasing PWL time points", make retention_report)
    foreach {t v} $pts { lappend o [format "%.12g %.6g" $t $v] }
    return [join $o " "]
}
# deck with benches for states in $vs (dict state -> V)
proc ret::tran_deck {nl corner temp dir name vs th} {
    variable OPTS; variable TMAX; variable LEVEL; variable SETTLE_S; variable DROOP
    if {$LEVEL ni {high low}} { error "ret::tran_deck: LEVEL '$LEVEL' is not high or low" }
    set nl [m2_netlist $nl]
    # probes: the storage nodes of the loop that holds, stored side PN1 > PN2 for state 1
    set v [variant $nl ${name}_c [dict create cut 0 probes [expr {$LEVEL eq "low" ? {q n3} : 1}]]]
    set d "* ret transient $corner $temp C hold [format %g $th] s[expr {$LEVEL eq "low" ? ", CK low" : ""}][expr {$DROOP ne "" ? ", droop $DROOP s" : ""}]\n.include \"[models $corner [dict get $v text]]\"\n[dict get $v text]\n"
    # not klu: with KLU a closed-loop hold deck (make sweep's verify, CK low) crept at sub-ns steps
    # for 11 min (3.8 us of 10 s) where the default solver runs it in seconds
    append d ".temp $temp\n$OPTS\n"
    set tend 0
    # the write: CK low, rises at 5 ns (D captured); high level: CK then follows the supply; low
    # level: CK falls again at 12 ns and stays 0 (the slave holds). D goes opposite after the write.
    lassign [expr {$LEVEL eq "low" ? {15e-9 16e-9} : {10e-9 11e-9}}] td td1
    dict for {s vv} $vs {
        lassign [_pwl_supply $vv $th] sup te thend($s)
        set tend [expr {max($tend,$te)}]
        if {$LEVEL eq "low"} {
            set ck [list 0 0 5e-9 0 6e-9 1.8 12e-9 1.8 13e-9 0]
        } else {
            set ck [list 0 0 5e-9 0 6e-9 1.8]
            foreach {t x} $sup { if {$t > 6e-9} { lappend ck $t $x } }
        }
        append d "VP$s vp$s 0 PWL([_pwl_fmt $sup])\n"
        append d "VC$s ck$s 0 PWL([_pwl_fmt $ck])\n"
        if {$s == 1} {
            append d "VD$s d$s 0 PWL(0 1.8 $td 1.8 $td1 0)\n"
        } else {
            set dd [list 0 0 $td 0 $td1 1.8]
            foreach {t x} $sup { if {$t > $td1} { lappend dd $t $x } }
            append d "VD$s d$s 0 PWL([_pwl_fmt $dd])\n"
        }
        append d "[inst X$s ${name}_c [dict get $v ports] [dict create CK ck$s D d$s Q q$s VGND 0 VNB 0 VPB vp$s VPWR vp$s PN1 n1_$s PN2 n2_$s]]\n"
    }
    append d ".control\nset noaskquit\ntran 1n [format %.9g $tend] 0 [format %g $TMAX]\n"
    # the run must reach its end (an aborted run leaves partial vectors that would read as a result)
    append d "let tlast = time\[length(time)-1\]\nif tlast ge [format %.12g [expr {$tend - 1e-7}]]\n echo SIMOK\nend\n"
    dict for {s vv} $vs {
        append d "let qend$s = v(q$s)\[length(v(q$s))-1\]\necho QEND $s \$&qend$s\n"
        # node values at the end of the hold (just before the ramp up)
        append d "meas tran n1h$s find v(n1_$s) at=[format %.9g $thend($s)]\nmeas tran n2h$s find v(n2_$s) at=[format %.9g $thend($s)]\n"
        append d "echo HOLDNODES $s \$&n1h$s \$&n2h$s\n"
        if {$SETTLE_S > 0} {
            set tp [expr {$thend($s) - $SETTLE_S}]
            append d "meas tran n1p$s find v(n1_$s) at=[format %.9g $tp]\nmeas tran n2p$s find v(n2_$s) at=[format %.9g $tp]\n"
            append d "echo HOLDPRE $s \$&n1p$s \$&n2p$s\n"
        }
    }
    append d "quit\n.endc\n.end\n"
    set fn [file join $dir $name.cir]
    set f [open $fn w]; puts -nonewline $f $d; close $f
    return $fn
}
# Method 2's verdict for one bench of state s. The state counts as KEPT only if BOTH
#  (a) the master's storage nodes at the end of the hold (just before the ramp up; PN1 = N1 at T2,
#      PN2 = N2 at I1's output, measured by tran_deck) are still on the stored side: N1 - N2 > NODE_RES
#      for s = 1, N2 - N1 > NODE_RES for s = 0 (NODE_RES = 1 uV = 10 x the solver's vntol: a smaller
#      difference is not resolved; at a 0 V hold both nodes sit within 1e-16 V of each other), and
#  (b) Q read 1 us after the supply is back at 1.8 V is the stored value (Q > 0.9 V for 1, < 0.9 V for 0).
# (b) alone is not enough: a latch that flipped during the hold can power up again into its preferred
# state (0 for this cell) and read "right" (toolchain.md; ss_mm sample 1209461a read Q = 0 after holds
# at 21..13 mV although N1 > N2 at the end of each hold, i.e. the latch had flipped). (a) alone is not
# enough either: nodes still on the right side but too close to recover at the restore read wrong.
# returns {kept nodes_ok q_ok}; missing or non-numeric values are an error, never a verdict.
namespace eval ret { variable NODE_RES 1e-6 }
proc ret::m2_judge {s q n1 n2} {
    foreach x [list $q $n1 $n2] {
        if {![string is double -strict $x]} { error "method 2: no numeric Q / hold-node value for state $s (q '$q' n1 '$n1' n2 '$n2')" }
    }
    variable NODE_RES
    set nodes_ok [expr {$s == 1 ? $n1 - $n2 > $NODE_RES : $n2 - $n1 > $NODE_RES}]
    set q_ok [expr {$s == 1 ? $q > 0.9 : $q < 0.9}]
    return [list [expr {$nodes_ok && $q_ok}] $nodes_ok $q_ok]
}
proc ret::m2_kept {s q n1 n2} { return [lindex [m2_judge $s $q $n1 $n2] 0] }
# re-judge a bisection step record {V kept n1 n2 q} of state s (the format of tran_drv's steps)
proc ret::step_kept {s rec} {
    lassign $rec v kept n1 n2 q
    return [m2_kept $s $q $n1 $n2]
}
# verdicts from one transient log: dict state -> {q kept nodes_ok q_ok n1 n2}
proc ret::tran_parse {log states {where "the log"}} {
    set out [dict create]
    foreach s $states {
        if {![regexp -line "^QEND $s (\\S+)" $log -> q]} { error "method 2: no result for state $s in $where" }
        if {![regexp -line "^HOLDNODES $s (\\S+) (\\S+)" $log -> n1 n2]} { error "method 2: no hold-node values for state $s in $where" }
        lassign [m2_judge $s $q $n1 $n2] kept nodes_ok q_ok
        dict set out $s [dict create q $q kept $kept nodes_ok $nodes_ok q_ok $q_ok n1 $n1 n2 $n2]
    }
    return $out
}
# run one transient deck: returns dict state -> {q kept nodes_ok q_ok n1 n2} (kept: ret::m2_judge)
proc ret::tran_run {nl corner temp dir name vs th} {
    set fn [tran_deck $nl $corner $temp $dir $name $vs $th]
    set log [ngspice_retry $dir $fn {^SIMOK}]
    if {![regexp -line {^SIMOK} $log]} { error "method 2: transient did not complete ([file rootname $fn].log)" }
    return [tran_parse $log [dict keys $vs] [file rootname $fn].log]
}
# bisection, both states at once: lo assumed lost, hi checked first. steps fixed.
# returns dict state -> {drv V(lowest kept) fail V(highest lost) steps {{V kept n1 n2 q} ...}}
# (kept per ret::m2_judge: hold nodes on the stored side AND Q read right; n1 n2 = N1 N2 at the hold end)
# HINT (issue 22, make gmin_check): dict state -> {drv V fail V}, the answer of the same bisection at
# another solver setting (env RET_HINT_FROM names its results; ret::hint_from). When both states'
# brackets lie on this bisection's grid (fail + (hi - lo)/2^nstep = drv), each state is simulated
# at its hinted drv (must keep) and fail (must lose; not simulated when fail = lo, which the
# bisection assumes lost too): if every verdict holds, the bisection's answer is that bracket (the
# verdict is monotonic in the supply, which the bisection itself assumes) and it is returned with
# those two runs as its steps; otherwise the whole bisection runs. Cleared after each use.
namespace eval ret { variable HINT "" }
proc ret::tran_drv {nl corner temp dir th {lo 0.0} {hi 0.40} {nstep 8} {name tr}} {
    variable HINT
    spiceinit $dir
    set hint $HINT; set HINT ""
    if {$hint ne ""} {
        set r [_tran_drv_hinted $nl $corner $temp $dir $th $lo $hi $nstep $name $hint]
        if {$r ne ""} { return $r }
    }
    set r [tran_run $nl $corner $temp $dir ${name}_${corner}_hi [dict create 0 $hi 1 $hi] $th]
    foreach s {0 1} {
        set L($s) $lo; set H($s) $hi
        set hist($s) [list [list [format %.5f $hi] [dict get $r $s kept] [dict get $r $s n1] [dict get $r $s n2] [dict get $r $s q]]]
        if {![dict get $r $s kept]} { set H($s) "" }
    }
    for {set k 0} {$k < $nstep} {incr k} {
        set vs [dict create]
        foreach s {0 1} { if {$H($s) ne ""} { dict set vs $s [expr {($L($s)+$H($s))/2.0}] } }
        if {![dict size $vs]} break
        set r [tran_run $nl $corner $temp $dir ${name}_${corner}_$k $vs $th]
        dict for {s v} $vs {
            set kept [dict get $r $s kept]
            lappend hist($s) [list [format %.5f $v] $kept [dict get $r $s n1] [dict get $r $s n2] [dict get $r $s q]]
            if {$kept} { set H($s) $v } else { set L($s) $v }
        }
    }
    set out [dict create]
    foreach s {0 1} { dict set out $s [dict create drv $H($s) fail $L($s) steps $hist($s)] }
    return $out
}

proc ret::_tran_drv_hinted {nl corner temp dir th lo hi nstep name hint} {
    set step [expr {($hi - $lo)/2.0**$nstep}]
    set top {}; set bot {}
    foreach s {0 1} {
        if {![dict exists $hint $s drv] || ![dict exists $hint $s fail]} { return "" }
        set d [dict get $hint $s drv]; set f [dict get $hint $s fail]
        if {![_num $d] || ![_num $f]} { return "" }
        set k [expr {($d - $lo)/$step}]
        if {abs($d - $f - $step) > 1e-9 || abs($k - round($k)) > 1e-6 || $d > $hi + 1e-12 || $f < $lo - 1e-12} { return "" }
        dict set top $s $d
        if {$f > $lo + 1e-12} { dict set bot $s $f }
    }
    set r [tran_run $nl $corner $temp $dir ${name}_${corner}_hint_keep $top $th]
    foreach s {0 1} {
        if {![dict get $r $s kept]} { return "" }
        set hist($s) [list [list [format %.5f [dict get $top $s]] 1 [dict get $r $s n1] [dict get $r $s n2] [dict get $r $s q]]]
    }
    if {[dict size $bot]} {
        set r [tran_run $nl $corner $temp $dir ${name}_${corner}_hint_lose $bot $th]
        dict for {s v} $bot {
            if {[dict get $r $s kept]} { return "" }
            lappend hist($s) [list [format %.5f $v] 0 [dict get $r $s n1] [dict get $r $s n2] [dict get $r $s q]]
        }
    }
    set out [dict create]
    foreach s {0 1} { dict set out $s [dict create drv [dict get $hint $s drv] fail [dict get $hint $s fail] steps $hist($s) hinted 1] }
    return $out
}
# the hint for one bisection from the results file named by env RET_HINT_FROM: PATH is a key path
# into it whose dict holds drv0 drv1 fail0 fail1; "" when there is none
proc ret::hint_from {args} {
    if {![info exists ::env(RET_HINT_FROM)] || $::env(RET_HINT_FROM) eq "" || ![file exists $::env(RET_HINT_FROM)]} { return "" }
    set f [open $::env(RET_HINT_FROM)]; set d [read $f]; close $f
    if {![dict exists $d {*}$args]} { return "" }
    set e [dict get $d {*}$args]
    set h [dict create]
    foreach s {0 1} {
        if {![dict exists $e drv$s] || ![dict exists $e fail$s]} { return "" }
        dict set h $s [dict create drv [dict get $e drv$s] fail [dict get $e fail$s]]
    }
    return $h
}

# ---------------------------------------------------------------- leakage (DC)
# The leakage netlist: every resistor merged (its two nodes joined, port names kept), capacitors
# between joined nodes dropped, '#' in node names made '_h' (.nodeset names). Why: at DC a wire
# resistor only drops R x I (here < 1 uV, checked by the gate through rsum), but the extraction's
# sub-ohm supply resistors (G ~ 10 S) leave fA currents on differences of a few ulp of the node
# voltages: on the R+C netlist the DC current at vret moved with the R/C line order by 15 % and the
# transient average was 26 % high (ss state 0: 6.56 / 7.57 fA DC in two orders, 10.3 fA transient,
# against 8.18 fA with the resistors merged = the C-only extraction, to 4 digits).
# returns the netlist dict with `rsum` (ohm, sum of the merged resistors) and `nmerged`
proc ret::dc_merge {nl} {
    set ports [dict get $nl ports]
    array set P {}
    set rsum 0.0; set nr 0
    foreach l [dict get $nl body] {
        if {[regexp -nocase {^r\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b r]} {
            if {![string is double -strict $r]} { error "ret::dc_merge: resistor value '$r' not a number: $l" }
            set rsum [expr {$rsum + abs($r)}]; incr nr
            foreach n [list $a $b] { if {![info exists P($n)]} { set P($n) $n } }
            set ra [_find P $a]; set rb [_find P $b]
            if {$ra ne $rb} {
                if {$ra in $ports && $rb in $ports} { error "ret::dc_merge: resistor between ports $ra and $rb" }
                if {$ra in $ports} { set P($rb) $ra } else { set P($ra) $rb }
            }
        }
    }
    set out {}
    foreach l [dict get $nl body] {
        if {[regexp -nocase {^r} $l]} continue
        set t [regexp -all -inline {\S+} $l]
        if {![llength $t]} continue
        # node fields: 4 of a device, 2 of a capacitor or other two-terminal element
        set k [expr {[regexp -nocase {^x} $l] ? 4 : 2}]
        set nt [list [lindex $t 0]]
        for {set i 1} {$i < [llength $t]} {incr i} {
            set w [lindex $t $i]
            if {$i <= $k && [info exists P($w)]} { set w [_find P $w] }
            lappend nt [expr {$i <= $k ? [string map {# _h} $w] : $w}]
        }
        if {[regexp -nocase {^c} $l] && [lindex $nt 1] eq [lindex $nt 2]} continue
        lappend out [join $nt]
    }
    return [dict create path [dict get $nl path] ports $ports body $out rsum $rsum nmerged $nr]
}
# The netlist of the PVT sweep's method 1 (issue 7): ret::dc_merge (every resistor of the R+C
# extraction merged: at DC a wire drops R x I only) and every kit device with nrd = nrs = 0 (the
# kit's default nrd = nrs = 0.14/w squares of diffusion series resistance: at DC again only R x I).
# Why: at -40 C one loop-cut sweep of the R+C netlist took 5-17 s (Newton failing at most points,
# gmin and source stepping, then ngspice's transient op, whose 10 us cannot settle aA nodes), 0.1 s
# with both; the sweep gate compares the result with the untouched R+C netlist at tt 27 C.
proc ret::dc_netlist {nl} {
    set m [dc_merge $nl]
    set body {}
    foreach l [dict get $m body] {
        if {[regexp -nocase {^x\S*\s.*\msky130_fd_pr__[np]fet} $l]} {
            if {[regexp -nocase {\mnr[ds]=} $l]} { error "ret::dc_netlist: device already carries nrd/nrs: $l" }
            append l " nrd=0 nrs=0"
        }
        lappend body $l
    }
    dict set m body $body
    return $m
}
# last point of an ascii rawfile: dict vector name -> value
proc ret::raw_last {path} {
    set f [open $path]; set txt [read $f]; close $f
    if {![regexp {No. Variables:\s*(\d+)} $txt -> nv] || ![regexp {No. Points:\s*(\d+)} $txt -> np] || $np < 1} { error "rawfile $path: no data" }
    set i [string first "Variables:\n" $txt]; set vi [string first "Values:\n" $txt]
    set names {}
    foreach line [lrange [split [string range $txt [expr {$i+11}] [expr {$vi-1}]] \n] 0 [expr {$nv-1}]] { lappend names [lindex $line 1] }
    set vals [regexp -all -inline {\S+} [string range $txt [expr {$vi+8}] end]]
    set d [dict create]
    foreach n $names v [lrange $vals end-[expr {$nv-1}] end] { dict set d $n $v }
    return $d
}
# a point of the leakage continuation keeps state s: Q on its side (< 30 % / > 70 % of the supply)
# and the master's storage nodes apart on the stored side by more than half the supply
proc ret::leak_kept {s v q n1 n2} {
    if {$s == 1} { return [expr {$q > 0.7*$v && $n1 - $n2 > 0.5*$v}] }
    return [expr {$q < 0.3*$v && $n2 - $n1 > 0.5*$v}]
}

# ---------------------------------------------------------------- judge
# Every verdict of gate 08 is made here, so that the gate (tests/08_retention.tcl) and its damage
# cases (tests/12_damage_retention.tcl) run the same code. A reason ("why") always reads
#   "<check>: corner <c>, method <m>, state <s>: <detail>"   ("all" where a check spans them)
# checks: corners temp found range bracket resolution imbalance agreement holdlong holdlong_dv
#         holdlong_len vret leakage
# Limits are compared in mV with a 1 nV allowance for float noise only (e.g. 0.147+0.003 V).
namespace eval ret { variable EPS_MV 1e-6 }
proc ret::_why {check c m s detail} { return "$check: corner $c, method $m, state $s: $detail" }
proc ret::_num {v} { return [string is double -strict $v] }
# a nested value of a results dict, "" when any level is missing or not a dict (never throws)
proc ret::_get {d args} {
    if {[catch {dict get $d {*}$args} v]} { return "" }
    return $v
}
# a value in mV for a FIGURE line ("none" when not a number); format outside expr (expr would
# turn "93.00" back into 93.0)
proc ret::_mv {v {fmt %.2f} {scale 1000.0}} {
    if {![_num $v]} { return none }
    return [format $fmt [expr {$v*$scale}]]
}
# imbalance |DRV1-DRV0| of one method at one corner (both values numeric); appends to lv / wv
proc ret::_chk_imbalance {c m d0 d1 bal lv wv} {
    variable EPS_MV
    upvar $lv L $wv W
    set sd [expr {($d1-$d0)*1000.0}]
    set im [expr {abs($sd)}]
    set side [expr {$sd > 0 ? "DRV1 above DRV0" : ($sd < 0 ? "DRV0 above DRV1" : "equal")}]
    lappend L [format "FIGURE %s_%s_imbalance = %.2f mV (limit <= %g ret_balance_mv, %s)" $c $m $im $bal $side]
    if {!($im <= $bal + $EPS_MV)} { lappend W [_why imbalance $c $m "DRV1-DRV0" [format "|DRV1-DRV0| %.2f mV > %g mV (%s)" $im $bal $side]] }
}
# agreement |m1-m2| of one state at one corner
proc ret::_chk_agreement {c s a b agr lv wv} {
    variable EPS_MV
    upvar $lv L $wv W
    set sd [expr {($b-$a)*1000.0}]
    set df [expr {abs($sd)}]
    set side [expr {$sd > 0 ? "m2 above m1" : ($sd < 0 ? "m2 below m1" : "equal")}]
    lappend L [format "FIGURE %s_agree_drv%d = %.2f mV (limit <= %g ret_agree_mv, %s)" $c $s $df $agr $side]
    if {!($df <= $agr + $EPS_MV)} { lappend W [_why agreement $c "m1 vs m2" $s [format "|m1-m2| %.2f mV > %g mV (%s)" $df $agr $side]] }
}

# DRVs only: figs = dict corner -> {m1 {drv0 V drv1 V} m2 {drv0 V drv1 V}} (V in volts, "" = not found).
# The corner set must be spec ci_corners (an empty set fails). Checks corners, found, imbalance,
# agreement. returns dict {ok 0|1 lines {FIGURE lines} why {reasons}}
proc ret::judge {figs} {
    set bal [spec::get ret_balance_mv]
    set agr [spec::get ret_agree_mv]
    set ci [spec::get ci_corners]
    set L {}; set W {}
    set have [dict keys $figs]
    lappend L "FIGURE corners = {$have} list (limit = spec ci_corners {$ci})"
    if {[lsort $have] ne [lsort -unique $ci]} {
        lappend W [_why corners all all all "corner set {$have} != spec ci_corners {$ci}"]
    }
    dict for {c d} $figs {
        foreach m {m1 m2} {
            foreach s {0 1} {
                set v [_get $d $m drv$s]
                lappend L "FIGURE ${c}_${m}_drv$s = [_mv $v] mV (limit found, report only)"
                if {![_num $v]} { lappend W [_why found $c $m $s "DRV$s not found ('$v')"] }
            }
            set d0 [_get $d $m drv0]; set d1 [_get $d $m drv1]
            if {[_num $d0] && [_num $d1]} { _chk_imbalance $c $m $d0 $d1 $bal L W }
        }
        foreach s {0 1} {
            set a [_get $d m1 drv$s]; set b [_get $d m2 drv$s]
            if {[_num $a] && [_num $b]} { _chk_agreement $c $s $a $b $agr L W }
        }
    }
    return [dict create ok [expr {![llength $W]}] lines $L why $W]
}

# The whole gate 08 on a results dict of scripts/retention.tcl (build/retention/run/results.tcl).
# over: spec keys replacing the spec's values (damage tests only; the gate passes none).
# Checks (each failure gives one reason naming check, corner, method, state):
#   corners      the corner set (the `corners` list and the corners that carry data) = spec ci_corners
#   temp         temp = spec ci_temp
#   found        every DRV (corner x method x state) found and numeric; methods m1, m2 (slow restore)
#                and m2f (method 2 with the fast restore, issue 17)
#   restore      m2f ran with the fast restore of the spec (ret_restore_fast_s), per corner
#   range        inside the search range: m1 vbot <= fail < DRV < vtop (a failure seen in the sweep);
#                m2, m2f lo < fail < DRV < hi (lo is only assumed lost, so a failure must have been simulated)
#   bracket      per DRV: lowest kept - highest lost supply <= ret_res_mv (what the search achieved)
#   resolution   m1 fine step, m2 (hi-lo)/2^nstep <= ret_res_mv (what the method can achieve)
#   imbalance    |DRV1-DRV0| <= ret_balance_mv per corner and method (m1, m2; m2f reported only)
#   agreement    |m1-m2| <= ret_agree_mv per corner and state
#   holdlong     the long hold (holdlong s at m2 / m2f DRV + holdlong_dv) keeps every state at every corner
#   holdlong_dv  0 <= holdlong_dv <= ret_res_mv (a longer hold moves the answer by less than the
#                resolution: "converged")
#   holdlong_len holdlong > hold (simulated seconds: a long hold must be longer than the bisection's)
#   vret         spec vret = ceil((worst DRV over CI corners, states, m1, m2 and m2f + vret_guard_mv)
#                / vret_round_mv) x vret_round_mv, exactly (too low and too high fail)
#   leakage      the leakage bench ran at spec vret, held each state there, currents positive; its DC
#                continuation ran from spec vdd to spec vret in steps <= ret_leak_step_mv with every
#                point on the stored state (no jump), and the resistors it merged drop at most
#                ret_leak_rdrop_uv (sum of R x the state's current at vdd)
proc ret::judge_results {res {over {}}} {
    variable EPS_MV
    foreach k {ci_corners ci_temp ret_balance_mv ret_agree_mv ret_res_mv vret vret_guard_mv vret_round_mv vdd ret_leak_step_mv ret_leak_rdrop_uv ret_restore_fast_s} {
        set S($k) [expr {[dict exists $over $k] ? [dict get $over $k] : [spec::get $k]}]
    }
    set L {}; set W {}
    if {[catch {dict size $res}]} {
        return [dict create ok 0 lines {} why [list [_why corners all all all "results are not a dict"]]]
    }
    set ci $S(ci_corners)
    set P [_get $res params]
    # ---- corner set: the listed corners and the corners that carry results (any top-level key
    # holding m1 or m2), both exactly spec ci_corners
    set listed [_get $res corners]
    set data {}
    foreach k [dict keys $res] {
        set v [dict get $res $k]
        if {![catch {expr {[dict exists $v m1] || [dict exists $v m2]}} e] && $e} { lappend data $k }
    }
    lappend L "FIGURE corners = {$listed} list (limit = spec ci_corners {$ci}; corners with results {$data})"
    set cset [lsort -unique $ci]
    if {[lsort $listed] ne $cset} {
        set miss [lmap c $cset {expr {$c in $listed ? [continue] : $c}}]
        set extra [lmap c $listed {expr {$c in $cset ? [continue] : $c}}]
        lappend W [_why corners all all all "listed corners {$listed} != spec ci_corners {$ci} (missing {$miss}, extra {$extra}[expr {[llength $listed] != [llength [lsort -unique $listed]] ? ", repeated" : ""}])"]
    }
    if {[lsort $data] ne $cset} {
        lappend W [_why corners all all all "corners with results {$data} != spec ci_corners {$ci}"]
    }
    # ---- temperature
    set t [_get $res temp]
    lappend L "FIGURE temp = $t C (limit = spec ci_temp $S(ci_temp))"
    if {!([_num $t] && $t == $S(ci_temp))} { lappend W [_why temp all all all "temp '$t' != spec ci_temp $S(ci_temp)"] }
    # ---- resolution of each method (parameters)
    set fine [_get $P fine]
    if {[_num $fine]} {
        set r1 [expr {$fine*1000.0}]
        lappend L [format "FIGURE m1_resolution = %.2f mV (limit <= %g ret_res_mv)" $r1 $S(ret_res_mv)]
        if {!($r1 > 0 && $r1 <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why resolution all m1 all [format "fine step %.2f mV not in (0, %g] mV" $r1 $S(ret_res_mv)]] }
    } else { lappend W [_why resolution all m1 all "params fine missing ('$fine')"] }
    set lo [_get $P lo]; set hi [_get $P hi]; set ns [_get $P nstep]
    if {[_num $lo] && [_num $hi] && [string is integer -strict $ns] && $ns >= 0} {
        set r2 [expr {($hi-$lo)/pow(2,$ns)*1000.0}]
        lappend L [format "FIGURE m2_resolution = %.2f mV (limit <= %g ret_res_mv; (hi-lo)/2^nstep)" $r2 $S(ret_res_mv)]
        if {!($r2 > 0 && $r2 <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why resolution all m2 all [format "(hi-lo)/2^nstep %.2f mV not in (0, %g] mV" $r2 $S(ret_res_mv)]] }
    } else { lappend W [_why resolution all m2 all "params lo/hi/nstep missing ('$lo' '$hi' '$ns')"] }
    # ---- hold-time convergence parameters
    set hold [_get $P hold]; set hl [_get $P holdlong]; set dv [_get $P holdlong_dv]
    if {[_num $dv]} {
        set dvmv [expr {$dv*1000.0}]
        lappend L [format "FIGURE holdlong_dv = %.2f mV (limit 0 <= dv <= %g ret_res_mv: a longer hold moves DRV by less than the resolution)" $dvmv $S(ret_res_mv)]
        if {!($dvmv >= -$EPS_MV && $dvmv <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why holdlong_dv all m2 all [format "long hold checked at DRV + %.2f mV, not in \[0, %g\] mV" $dvmv $S(ret_res_mv)]] }
    } else { set dvmv ""; lappend W [_why holdlong_dv all m2 all "params holdlong_dv missing ('$dv')"] }
    if {[_num $hold] && [_num $hl]} {
        lappend L "FIGURE holdlong = $hl s (simulated; limit > hold $hold s)"
        if {!($hl > $hold)} { lappend W [_why holdlong_len all m2 all "long hold $hl s is not longer than the bisection's hold $hold s"] }
    } else { lappend W [_why holdlong_len all m2 all "params hold/holdlong missing ('$hold' '$hl')"] }
    # ---- per corner (the spec's CI corners; a missing one is the corner check's failure)
    # m2f: method 2 with the fast restore (issue 17), the same bisection (lo, hi, nstep) and hold check
    set tops [dict create m1 [list [_get $P vbot] [_get $P vtop] vbot vtop] m2 [list $lo $hi lo hi] m2f [list $lo $hi lo hi]]
    set worst ""; set wat ""; set nmiss 0
    foreach c $ci {
        if {![dict exists $res $c] || $c ni $data} { incr nmiss; continue }
        set d [dict get $res $c]
        # the restore m2f ran with: the spec's fast restore (a figure with no stated restore is no figure)
        set rs [_get $d m2f restore_s]
        lappend L "FIGURE ${c}_m2f_restore = [_mv $rs %.3f 1e6] us (limit = spec ret_restore_fast_s [_mv $S(ret_restore_fast_s) %.3f 1e6] us: supply V -> vdd in one ramp)"
        if {!([_num $rs] && abs($rs - $S(ret_restore_fast_s)) <= 1e-12)} { lappend W [_why restore $c m2f all "fast restore '$rs' s, not spec ret_restore_fast_s $S(ret_restore_fast_s) s"] }
        foreach m {m1 m2 m2f} {
            lassign [dict get $tops $m] bot top nbot ntop
            foreach s {0 1} {
                set v [_get $d $m drv$s]; set f [_get $d $m fail$s]
                lappend L "FIGURE ${c}_${m}_drv$s = [_mv $v] mV (limit found, $nbot [_mv $bot] [expr {$m eq "m1" ? "<=" : "<"}] fail < DRV < $ntop [_mv $top] mV)"
                if {![_num $v]} { incr nmiss; lappend W [_why found $c $m $s "DRV$s not found ('$v')"]; continue }
                # the rule: m1, m2 (slow restore) and m2f (fast restore): vret must hold for both (issue 17)
                if {$worst eq "" || $v > $worst} { set worst $v; set wat "$c $m DRV$s" }
                if {!([_num $bot] && [_num $top])} { lappend W [_why range $c $m $s "search range $nbot/$ntop missing"]; continue }
                if {![_num $f]} { lappend W [_why range $c $m $s "no failing supply found down to $nbot [_mv $bot] mV"]; continue }
                set bad {}
                if {$m eq "m1" && !($f >= $bot - 1e-9)} { lappend bad "fail [_mv $f] mV below vbot [_mv $bot] mV" }
                if {$m ne "m1" && !($f > $bot + 1e-9)} { lappend bad "fail [_mv $f] mV not above lo [_mv $bot] mV (lo is only assumed lost)" }
                if {!($v < $top - 1e-9)} { lappend bad "DRV [_mv $v] mV not below $ntop [_mv $top] mV" }
                if {!($f < $v)} { lappend bad "fail [_mv $f] mV not below DRV [_mv $v] mV" }
                if {[llength $bad]} { lappend W [_why range $c $m $s [join $bad {; }]]; continue }
                set br [expr {($v-$f)*1000.0}]
                lappend L [format "FIGURE %s_%s_bracket%d = %.2f mV (limit <= %g ret_res_mv; lowest kept - highest lost)" $c $m $s $br $S(ret_res_mv)]
                if {!($br <= $S(ret_res_mv) + $EPS_MV)} { lappend W [_why bracket $c $m $s [format "lowest kept - highest lost %.2f mV > %g mV" $br $S(ret_res_mv)]] }
            }
            set d0 [_get $d $m drv0]; set d1 [_get $d $m drv1]
            # the balance is a sizing rule of the static DRV (methods 1 and 2 agree on it); the fast
            # restore disturbs the latch towards its power-up state: its imbalance is reported only
            if {[_num $d0] && [_num $d1]} {
                if {$m eq "m2f"} {
                    lappend L [format "FIGURE %s_m2f_imbalance = %.2f mV (report only: fast restore, DRV1-DRV0 %+.2f mV)" $c [expr {abs($d1-$d0)*1000.0}] [expr {($d1-$d0)*1000.0}]]
                } else { _chk_imbalance $c $m $d0 $d1 $S(ret_balance_mv) L W }
            }
        }
        foreach s {0 1} {
            set a [_get $d m1 drv$s]; set b [_get $d m2 drv$s]
            if {[_num $a] && [_num $b]} { _chk_agreement $c $s $a $b $S(ret_agree_mv) L W }
            # hold-time convergence: the long hold at m2 (m2f) DRV + holdlong_dv keeps the state
            foreach m {m2 m2f} {
                set k [_get $d $m holdlong_kept$s]
                set at "$m DRV + [_mv $dv] mV"
                lappend L "FIGURE ${c}_[expr {$m eq "m2" ? "" : "m2f_"}]holdlong_kept$s = [expr {$k eq "" ? "none" : $k}] bool (limit = 1: a $hl s hold at $at keeps the state, dv <= $S(ret_res_mv) mV)"
                if {$k ne "1"} { lappend W [_why holdlong $c $m $s [expr {$k eq "" ? "long hold not run" : "a $hl s hold at $at lost the state ($k)"}]] }
            }
        }
    }
    # ---- the vret rule (spec): vret = worst DRV + guard, rounded up to a multiple of round
    set vmv [expr {$S(vret)*1000.0}]
    if {$nmiss || $worst eq ""} {
        lappend L "FIGURE vret = [format %.1f $vmv] mV (limit = rule: worst DRV unknown)"
        lappend W [_why vret all all all "the rule cannot be applied: $nmiss DRV(s) or corner(s) missing"]
    } else {
        set wmv [expr {$worst*1000.0}]
        set req [expr {ceil(($wmv + $S(vret_guard_mv) - $EPS_MV)/$S(vret_round_mv))*$S(vret_round_mv)}]
        lappend L [format "FIGURE worst_drv = %.2f mV (%s; over CI corners, states, methods 1 and 2, slow and fast restore; report only)" $wmv $wat]
        lappend L [format "FIGURE vret = %.1f mV (limit = %.1f mV: worst DRV %.2f + %g mV, rounded up to %g mV)" $vmv $req $wmv $S(vret_guard_mv) $S(vret_round_mv)]
        if {abs($vmv - $req) > $EPS_MV} {
            lappend W [_why vret all all all [format "spec vret %.1f mV %s the rule's %.1f mV (worst DRV %.2f mV at %s + %g, rounded up to %g)" \
                $vmv [expr {$vmv < $req ? "too low for" : "too high for"}] $req $wmv $wat $S(vret_guard_mv) $S(vret_round_mv)]]
        }
    }
    # ---- leakage bench: at spec vret, each state held, currents positive
    set rv [_get $res vret]
    lappend L "FIGURE leak_bench_vret = [_mv $rv] mV (limit = spec vret [format %.1f $vmv] mV)"
    if {!([_num $rv] && abs($rv*1000.0 - $vmv) <= $EPS_MV)} { lappend W [_why leakage all all all "leakage bench at vret '$rv' V, spec vret $S(vret) V"] }
    foreach c $ci {
        if {$c ni $data} continue
        foreach s {0 1} {
            set lk [_get $res $c leak $s]
            if {$lk eq ""} { lappend W [_why leakage $c all $s "no leakage result"]; continue }
            set i18 [_get $lk i18_A]; set ir [_get $lk iret_A]; set ok [_get $lk state_ok]
            lappend L "FIGURE ${c}_leak${s}_1v80 = [_mv $i18 %.4g 1e12] pA (limit > 0)"
            lappend L "FIGURE ${c}_leak${s}_vret = [_mv $ir %.4g 1e12] pA (limit > 0, at vret $rv V)"
            lappend L "FIGURE ${c}_leak${s}_state_at_vret = [expr {$ok eq "" ? "none" : $ok}] bool (limit = 1)"
            if {$ok ne "1"} { lappend W [_why leakage $c all $s "state not held at vret in the leakage bench (state_ok '$ok')"] }
            if {!([_num $i18] && $i18 > 0)} { lappend W [_why leakage $c all $s "leakage at 1.8 V '$i18' A not positive"] }
            if {!([_num $ir] && $ir > 0)} { lappend W [_why leakage $c all $s "leakage at vret '$ir' A not positive"] }
            # the DC continuation: its ends, its step, no point off the stored state, the merged R
            set off [_get $lk off]; set np [_get $lk npts]; set st [_get $lk step_V]
            set va [_get $lk v18_V]; set vb [_get $lk vret_V]; set rs [_get $lk rsum_ohm]
            lappend L "FIGURE ${c}_leak${s}_off = [expr {$off eq "" ? "none" : $off}] count (limit = 0 of $np points vdd -> vret off the stored state)"
            if {!([string is integer -strict $off] && $off == 0)} { lappend W [_why leakage $c all $s "continuation: '$off' of '$np' points off the stored state (a jump)"] }
            lappend L "FIGURE ${c}_leak${s}_ends = [_mv $va %.3f] / [_mv $vb %.3f] mV (limit = spec vdd [_mv $S(vdd) %.3f] / vret [_mv $S(vret) %.3f] mV)"
            if {!([_num $va] && [_num $vb] && abs($va - $S(vdd))*1000.0 <= $EPS_MV + 1e-6 && abs($vb - $S(vret))*1000.0 <= $EPS_MV + 1e-6)} {
                lappend W [_why leakage $c all $s "continuation from '$va' to '$vb' V, not spec vdd $S(vdd) to vret $S(vret) V"]
            }
            lappend L "FIGURE ${c}_leak${s}_step = [_mv $st %.3f] mV (limit <= $S(ret_leak_step_mv) ret_leak_step_mv)"
            if {!([_num $st] && $st > 0 && $st*1000.0 <= $S(ret_leak_step_mv) + $EPS_MV)} { lappend W [_why leakage $c all $s "continuation step '$st' V not in (0, $S(ret_leak_step_mv)] mV"] }
            if {[_num $rs] && $rs >= 0 && [_num $i18]} {
                set du [expr {$rs*abs($i18)*1e6}]
                lappend L [format "FIGURE %s_leak%d_rdrop = %.4g uV (limit <= %g ret_leak_rdrop_uv; merged R %.4g ohm x %.4g pA)" $c $s $du $S(ret_leak_rdrop_uv) $rs [expr {abs($i18)*1e12}]]
                if {!($du <= $S(ret_leak_rdrop_uv) + 1e-9)} { lappend W [_why leakage $c all $s [format "merged resistors drop %.4g uV > %g uV" $du $S(ret_leak_rdrop_uv)]] }
            } else { lappend W [_why leakage $c all $s "merged resistance '$rs' ohm unknown"] }
        }
    }
    return [dict create ok [expr {![llength $W]}] lines $L why $W]
}
# figures dict from a results.tcl dict of scripts/retention.tcl
proc ret::figs_of {res} {
    set figs [dict create]
    foreach c [dict get $res corners] {
        foreach m {m1 m2} { foreach s {0 1} { dict set figs $c $m drv$s [dict get $res $c $m drv$s] } }
    }
    return $figs
}

# Run `tclsh SCRIPT job <args>` for each job (a list of args), at most N at a time (default 2, the
# team's limit of heavy processes; make retention passes JOBS); returns the failed jobs with their output.
proc ret::run_jobs {script jobs {n 2}} {
    set running {}
    set failed {}
    # JOBS at a time (one folder and one ngspice thread each; results do not depend on it), default 2
    set n [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0 ? $::env(JOBS) : 2}]
    while {[llength $jobs] || [llength $running]} {
        while {[llength $running] < $n && [llength $jobs]} {
            set j [lindex $jobs 0]; set jobs [lrange $jobs 1 end]
            lappend running [list [open "|tclsh $script job $j 2>@1"] $j]
        }
        lassign [lindex $running 0] ch j; set running [lrange $running 1 end]
        set txt [read $ch]
        if {[catch {close $ch} e]} { lappend failed "[lrange $j 0 3]: $txt $e" }
    }
    return $failed
}
