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
#  ret::judge ...                  pass/fail of balance and agreement against the spec
#  ret::run_jobs SCRIPT JOBS       run `tclsh SCRIPT job ...` for each job, 2 at a time
source [file join [file dirname [file normalize [info script]]] .. spec.tcl]
# refuse any kit but the embedded default before any tool starts (also when run directly)
if {[catch {spec::check_kit} err]} { puts stderr $err; exit 2 }

namespace eval ret {
    variable REPO [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable CELL ret_msff
    # junction geometry given to a schematic netlist that has none (toolchain.md: without AD/AS/PD/PS
    # every junction leaks a fixed 1e-14 A). Contacted diffusion beside a gate: 0.29 um
    # (licon 0.17 + 2 x 0.06 poly/licon spacing and enclosure), as Magic extracts single fingers.
    variable DIFF_EXT 0.29
    # solver options for leakage-level work (toolchain.md)
    variable OPTS ".option gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-4 vntol=1e-7 itl1=500 itl2=500 itl4=100"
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
    # representative node names: the N1 node at T2, the N2 node at I1's drain
    set f [lindex [dict get $role T2] 0]
    set rn1 [expr {[_find P [dict get $f d]] eq $gN1 ? [dict get $f d] : [dict get $f s]}]
    set f [lindex [dict get $role I1] 0]
    set rn2 [expr {[_find P [dict get $f d]] eq $gN2 ? [dict get $f d] : [dict get $f s]}]
    return [dict create role $role n1 $rn1 n2 $rn2 fets $fets]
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
#   spread over fingers; a Magic netlist gets ad/as/pd/ps scaled with w), cut 0|1 (I1's gate to port XC),
#   probes 0|1 (N1 N2 nodes as extra ports PN1 PN2 -> appended port names).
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
    if {[dict get $o cut]} { foreach f [dict get $id role I1] { lappend cutidx [dict get $f idx] } }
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
    if {[dict get $o cut]} { lappend ports XC }
    if {[dict get $o probes]} { lappend ports [dict get $id n1] [dict get $id n2] }
    set txt ".subckt $name [join $ports]\n[join $out \n]\n.ends $name\n"
    set portnames [dict get $nl ports]
    if {[dict get $o cut]} { lappend portnames XC }
    if {[dict get $o probes]} { lappend portnames PN1 PN2 }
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

proc ret::models {corner} {
    variable REPO
    set m [file join $REPO build models $corner.spice]
    if {![file exists $m]} {
        if {[catch {exec make -C $REPO models >@ stdout 2>@ stderr} e]} { error "make models failed: $e" }
    }
    return $m
}

# run a deck; if the log lacks `must` (a regexp), run it again once with `.option method=gear`
# (a "Timestep too small" abort at an edge); the second log is returned either way
proc ret::ngspice_retry {dir deck must} {
    set log [ngspice $dir $deck]
    if {[regexp -line $must $log]} { return $log }
    set f [open $deck]; set d [read $f]; close $f
    regsub {\n\.temp } $d "\n.option method=gear\n.temp " d
    set f [open $deck w]; puts -nonewline $f $d; close $f
    return [ngspice $dir $deck]
}
proc ret::ngspice {dir deck} {
    set dir [file normalize $dir]
    set log [file rootname [file tail $deck]].log
    set cwd [pwd]; cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] > $log 2>@1} e]
    cd $cwd
    set f [open [file join $dir $log]]; set t [read $f]; close $f
    return $t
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
    set m [models $corner]
    set d "* ret loop-cut $corner $temp C\n.include \"$m\"\n[dict get $v text]\n"
    append d ".temp $temp\n$OPTS\n"
    append d "VDD vpwr 0 0.5\nVX xc 0 0\n"
    # hold-0: D opposite = 1 = VPWR ; hold-1: D = 0
    append d "[inst X0 ${tag}_cut [dict get $v ports] {CK vpwr D vpwr Q q0 VGND 0 VNB 0 VPB vpwr VPWR vpwr XC xc PN1 a0 PN2 b0}]\n"
    append d "[inst X1 ${tag}_cut [dict get $v ports] {CK vpwr D 0 Q q1 VGND 0 VNB 0 VPB vpwr VPWR vpwr XC xc PN1 a1 PN2 b1}]\n"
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
proc ret::_classify {s nx} {
    # k<s> = 1 if a stable point (f crossing the diagonal downward) lies on side s (N1>N2 for s=1)
    set c [expr {$s == 1 ? "gt" : "lt"}]
    set t ""
    append t "let g$s = v(a$s) - v(xc)\nlet n = length(g$s)\nlet nm2 = n - 2\nlet nm1 = n - 1\n"
    append t "let gp = g$s\[0,\$&nm2\]\nlet gn = g$s\[1,\$&nm1\]\n"
    append t "let am = (v(a$s)\[0,\$&nm2\] + v(a$s)\[1,\$&nm1\])/2\nlet bm = (v(b$s)\[0,\$&nm2\] + v(b$s)\[1,\$&nm1\])/2\n"
    append t "let cc = (gp gt 0) and (gn le 0) and (am $c bm)\nlet k$s = vecmax(cc)\n"
    # stable point at the end of the range (N1 pinned at the rail)
    if {$s == 1} {
        append t "let ee = (g$s\[\$&nm1\] ge -1e-9) and (v(a$s)\[\$&nm1\] gt v(b$s)\[\$&nm1\])\n"
    } else {
        append t "let ee = (g$s\[0\] le 1e-9) and (v(a$s)\[0\] lt v(b$s)\[0\])\n"
    }
    append t "let k$s = k$s or ee\n"
    return $t
}
proc ret::dc_drv {nl corners temp dir {tag ret_msff} {vtop 0.40} {vbot 0.02} {coarse 0.01} {fine 0.001} {nx 100}} {
    spiceinit $dir
    set dir [file normalize $dir]
    set ctl "* method 1: loop-cut stability, supply swept down, one ngspice session for $corners\n.control\nset noaskquit\n"
    foreach c $corners {
        set deck [dc_deck $nl $c $temp $dir $tag]
        set run "alter vdd dc = \$vv\nlet st = \$vv / $nx\ndc vx 0 \$vv \$&st\n[_classify 0 $nx][_classify 1 $nx]"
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

# ---------------------------------------------------------------- method 2: transient bisection
# Per state s (two independent benches in one deck, each with its own supply): write s at 1.8 V
# (CK low, D=s; CK rises), D goes opposite, the supply (with CK at its hold level = VPWR, and D when
# high) ramps down in TR to V, holds TH, ramps back to 1.8 V in TR, Q is read 1 us later; N1 and N2
# are measured at the end of the hold. Kept = both nodes on the stored side AND Q right (ret::m2_judge).
# PWL corners every TR/50 on the ramps; max step TMAX (<= 1 ms) in the hold.
namespace eval ret { variable TR 10e-6 }
namespace eval ret { variable TMAX 1e-3 }
# Supply profile: 1.8 V -> V+VQ in TR (fast), V+VQ -> V in TQ (slow: in the weak-latch range the
# ramp's displacement currents C dV/dt must stay below the leakage currents, or the ramp itself writes
# the latch: with a 10 us restore the extracted cell read its power-up preference after any droop),
# hold TH at V, V -> V+VQ in TQ, -> 1.8 V in TR, read 1 us later. PWL corners every segment/50.
# returns {pwl-points t_end t_hold_end}
namespace eval ret { variable TQ 5.0; variable VQ 0.2 }
proc ret::_pwl_supply {v th} {
    variable TR; variable TQ; variable VQ
    set vq [expr {min($v + $VQ, 1.8)}]
    set t 20e-9
    set pts [list 0 1.8 $t 1.8]
    set segs [list [list $TR $vq] [list $TQ $v] [list $th $v] [list $TQ $vq] [list $TR 1.8] [list 1e-6 1.8]]
    set cur 1.8
    set thend 0
    foreach sg $segs {
        lassign $sg dt vt
        if {$dt <= 0} continue
        set n [expr {$vt == $cur ? 1 : 50}]
        for {set k 1} {$k <= $n} {incr k} { lappend pts [expr {$t + $k*$dt/$n}] [expr {$cur + ($vt-$cur)*$k/double($n)}] }
        set t [expr {$t + $dt}]
        set cur $vt
        if {$sg eq [lindex $segs 2]} { set thend $t }
    }
    return [list $pts $t $thend]
}
proc ret::_pwl_fmt {pts} {
    set o {}
    foreach {t v} $pts { lappend o [format "%.9g %.6g" $t $v] }
    return [join $o " "]
}
# deck with benches for states in $vs (dict state -> V)
proc ret::tran_deck {nl corner temp dir name vs th} {
    variable OPTS; variable TMAX
    set v [variant $nl ${name}_c {cut 0 probes 1}]
    set d "* ret transient $corner $temp C hold [format %g $th] s\n.include \"[models $corner]\"\n[dict get $v text]\n"
    append d ".temp $temp\n$OPTS\n"
    set tend 0
    dict for {s vv} $vs {
        lassign [_pwl_supply $vv $th] sup te thend($s)
        set tend [expr {max($tend,$te)}]
        # CK: low, rises at 2 ns, then follows the supply (hold level)
        set ck [list 0 0 5e-9 0 6e-9 1.8]
        foreach {t x} $sup { if {$t > 6e-9} { lappend ck $t $x } }
        append d "VP$s vp$s 0 PWL([_pwl_fmt $sup])\n"
        append d "VC$s ck$s 0 PWL([_pwl_fmt $ck])\n"
        if {$s == 1} {
            append d "VD$s d$s 0 PWL(0 1.8 10e-9 1.8 11e-9 0)\n"
        } else {
            set dd [list 0 0 10e-9 0 11e-9 1.8]
            foreach {t x} $sup { if {$t > 11e-9} { lappend dd $t $x } }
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
proc ret::tran_drv {nl corner temp dir th {lo 0.0} {hi 0.40} {nstep 8} {name tr}} {
    spiceinit $dir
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

# ---------------------------------------------------------------- judge
# figs: dict corner -> dict {m1 {drv0 V drv1 V} m2 {drv0 V drv1 V}} (V in volts, "" = not found)
# returns dict {ok 0|1 lines {FIGURE lines} why {reasons}}
proc ret::judge {figs} {
    set bal [spec::get ret_balance_mv]
    set agr [spec::get ret_agree_mv]
    set ok 1; set lines {}; set why {}
    dict for {c d} $figs {
        foreach m {m1 m2} {
            foreach s {0 1} {
                set v [dict get $d $m drv$s]
                if {$v eq ""} {
                    set ok 0; lappend why "$c $m DRV$s not found"
                    lappend lines "FIGURE ${c}_${m}_drv$s = none mV (limit found)"
                } else {
                    lappend lines [format "FIGURE %s_%s_drv%d = %.2f mV (limit found, report only)" $c $m $s [expr {$v*1000}]]
                }
            }
            set d0 [dict get $d $m drv0]; set d1 [dict get $d $m drv1]
            if {$d0 ne "" && $d1 ne ""} {
                set im [expr {abs($d1-$d0)*1000.0}]
                lappend lines [format "FIGURE %s_%s_imbalance = %.2f mV (limit <= %g)" $c $m $im $bal]
                if {!($im <= $bal)} { set ok 0; lappend why [format "%s %s |DRV1-DRV0| %.2f mV > %g mV" $c $m $im $bal] }
            }
        }
        foreach s {0 1} {
            set a [dict get $d m1 drv$s]; set b [dict get $d m2 drv$s]
            if {$a ne "" && $b ne ""} {
                set df [expr {abs($a-$b)*1000.0}]
                lappend lines [format "FIGURE %s_agree_drv%d = %.2f mV (limit <= %g)" $c $s $df $agr]
                if {!($df <= $agr)} { set ok 0; lappend why [format "%s DRV%d methods differ by %.2f mV > %g mV" $c $s $df $agr] }
            }
        }
    }
    return [dict create ok $ok lines $lines why $why]
}
# figures dict from a results.tcl dict of scripts/retention.tcl
proc ret::figs_of {res} {
    set figs [dict create]
    foreach c [dict get $res corners] {
        foreach m {m1 m2} { foreach s {0 1} { dict set figs $c $m drv$s [dict get $res $c $m drv$s] } }
    }
    return $figs
}

# Run `tclsh SCRIPT job <args>` for each job (a list of args), at most 2 at a time (the team's
# limit of heavy processes); returns the failed jobs with their output.
proc ret::run_jobs {script jobs} {
    set running {}
    set failed {}
    while {[llength $jobs] || [llength $running]} {
        while {[llength $running] < 2 && [llength $jobs]} {
            set j [lindex $jobs 0]; set jobs [lrange $jobs 1 end]
            lappend running [list [open "|tclsh $script job $j 2>@1"] $j]
        }
        lassign [lindex $running 0] ch j; set running [lrange $running 1 end]
        set txt [read $ch]
        if {[catch {close $ch} e]} { lappend failed "[lrange $j 0 3]: $txt $e" }
    }
    return $failed
}
