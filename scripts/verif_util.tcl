# Helpers for the verification gates (tests/04_function, 07_crosscheck, 09_xor and their
# tests/12_damage_*): netlist choice, ngspice runs (at most 2 at a time, one thread each),
# .meas parsing, a Liberty reader (scripts/libread.tcl). Sourced after tests/testlib.tcl.
# Run alone (`tclsh scripts/verif_util.tcl`) it only checks the kit.
if {![info exists ::REPO]} { set ::REPO [file dirname [file dirname [file normalize [info script]]]] }
source [file join $::REPO spec.tcl]
source [file join $::REPO tools toolwarn.tcl]
if {[catch {spec::check_kit} err]} { puts stderr $err; puts $err; exit 2 }
namespace eval vu {}
if {[info commands check] eq ""} {
    # standalone use (not from a test): minimal reporting
    set ::T_FAILS {}
    proc check {cond msg} { if {$cond} { puts "ok   $msg" } else { puts "BAD  $msg"; lappend ::T_FAILS $msg }; return $cond }
    proc figure {name value unit {limit ""}} {
        puts [format "FIGURE %s = %s %s%s" $name $value $unit [expr {$limit ne "" ? " (limit $limit)" : ""}]]
    }
    proc finish {} { if {[llength $::T_FAILS]} { puts "FAIL: [join $::T_FAILS {; }]"; exit 1 }; puts PASS; exit 0 }
}
proc vu::fail {why} { check 0 $why }
proc vu::note {why} { puts "note: $why" }
proc vu::abort {why} { vu::fail $why; finish }
proc vu::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}
proc vu::slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# Build what a gate needs through the lead's make targets (incremental). A target that no
# mk/*.mk defines yet is reported and skipped; the caller then checks the file itself.
proc vu::need_make {args} {
    foreach t $args {
        if {[catch {exec make -C $::REPO -n -s $t >/dev/null 2>@1}]} {
            vu::note "make target '$t' not defined (yet); using what exists"
            continue
        }
        if {[catch {exec make -C $::REPO -s $t 2>@1} out]} {
            puts $out
            if {[info exists ::env(ESTRAY_ALLOW_CDL)] && $::env(ESTRAY_ALLOW_CDL)} {
                vu::note "make $t failed (development run: ignored)"
            } else { vu::fail "make $t failed" }
        }
    }
}

# The ret_msff netlist for simulation. Default: the Magic R+C extraction (the file interface
# build/cells/<cell>/<cell>.pex.spice). ESTRAY_NETLIST=<path> overrides it (development against
# the CDL before the layout exists); a run on anything but the extraction is noted and FAILS the
# gate unless ESTRAY_ALLOW_CDL=1 is also set (then it is only a development run).
proc vu::netlist {cell} {
    set pex [file join $::REPO build cells $cell $cell.pex.spice]
    if {[info exists ::env(ESTRAY_NETLIST)] && $::env(ESTRAY_NETLIST) ne ""} {
        set n [file normalize $::env(ESTRAY_NETLIST)]
    } else { set n $pex }
    if {![file exists $n]} {
        if {[info exists ::env(ESTRAY_ALLOW_CDL)] && $::env(ESTRAY_ALLOW_CDL)} {
            set n [file join $::REPO cells $cell $cell.cdl]
        } else {
            vu::abort "netlist $n missing (make ext); set ESTRAY_ALLOW_CDL=1 for a development run on the CDL"
        }
    }
    if {$n ne [file normalize $pex]} {
        if {[info exists ::env(ESTRAY_ALLOW_CDL)] && $::env(ESTRAY_ALLOW_CDL)} {
            vu::note "DEVELOPMENT RUN on $n, not the extraction $pex"
        } else {
            vu::fail "simulated $n, not the R+C extraction $pex"
        }
    }
    # Sanity: the netlist must define the cell with the CDL's port order ('+' continuation lines).
    set ports {}
    set on 0
    foreach line [split [vu::slurp $n] \n] {
        if {!$on && [regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> nm rest] && [string equal -nocase $nm $cell]} {
            set on 1; append ports " $rest"; continue
        }
        if {$on} {
            if {[regexp {^\s*\+(.*)$} $line -> rest]} { append ports " $rest" } else break
        }
    }
    if {!$on} { vu::abort "$n has no .subckt $cell" }
    set ports [lrange [string toupper [regsub -all {\s+} [string trim $ports] { }]] 0 6]
    if {$ports ne {CK D Q VGND VNB VPB VPWR}} {
        vu::abort "$n: ports $ports are not CK D Q VGND VNB VPB VPWR"
    }
    return $n
}

proc vu::models {corner} {
    set m [file join $::REPO build models $corner.spice]
    if {![file exists $m]} {
        if {[catch {exec make -C $::REPO -s models 2>@1} out]} { puts $out; vu::abort "make models" }
    }
    return $m
}

# Issue 24: an independent CK->Q bench for gate 04 (own deck, stimulus and measurement; the corner's
# FULL models file build/models/<corner>.spice, not the function bench's): CK 0-1.8 V edges with a
# 10-90 % slew of 0.1 ns (ramp 0.125 ns) every 8 ns, D 0 for the first edge (Q known 0), 1 for the
# second (Q rises), 0 for the third (Q falls), 5 fF on Q; .meas ckq_r / ckq_f CK 50 % -> Q 50 %.
proc vu::ckq_ref_deck {corner netlist {cell ret_msff}} {
    set m [file join $::REPO build models $corner.spice]
    set vdd [spec::get vdd]; set h [expr {$vdd/2.0}]
    set d "* independent CK->Q reference of $cell, corner $corner (scripts/verif_util.tcl vu::ckq_ref_deck)\n"
    append d ".include \"$m\"\n.include \"$netlist\"\n.temp [spec::get ci_temp]\n.option reltol=1e-5 method=gear\n"
    append d "VPR vpr 0 $vdd\nVCKR ckr 0 PULSE(0 $vdd 2n 0.125n 0.125n 3.875n 8n)\n"
    append d "VDR dr 0 PWL(0 0 5n 0 5.05n $vdd 13n $vdd 13.05n 0)\n"
    append d "XREF ckr dr qr 0 0 vpr vpr $cell\nCQR qr 0 5f\n.tran 1p 22n 0 2p\n"
    # the second CK edge at 10 ns, the third at 18 ns: Q's edge after it (whatever Q did at power-up)
    append d ".meas tran ckq_r trig v(ckr) val=$h rise=2 targ v(qr) val=$h rise=1 td=9.5n\n"
    append d ".meas tran ckq_f trig v(ckr) val=$h rise=3 targ v(qr) val=$h fall=1 td=17.5n\n.end\n"
    return $d
}
# the process corner whose FET parameters a models file (build/models/...) includes: the word of
# its `parameters_fet_<corner>.spice` line ("" when none)
proc vu::models_corner {path} {
    if {![file exists $path]} { return "" }
    if {[regexp -line {^\.include\s+"[^"]*/parameters_fet_(\w+)\.spice"} [vu::slurp $path] -> c]} { return $c }
    return ""
}

# Run decks (list of {dir deck}) with ngspice -b, at most $par at a time; one thread each
# (.spiceinit in each run folder). Returns list of {dir deck rc log}.
proc vu::ngspice_runs {jobs {par 2}} {
    set pending $jobs
    set running {}
    set done {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $par && [llength $pending]} {
            lassign [lindex $pending 0] dir deck
            set pending [lrange $pending 1 end]
            vu::write [file join $dir .spiceinit] "set num_threads=1\n"
            set log [file join $dir [file rootname [file tail $deck]].log]
            set pid [exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]' > '$log' 2>&1; echo \$? > '$log.rc'" &]
            lappend running [list $dir $deck $log $pid]
        }
        after 100
        set still {}
        foreach r $running {
            lassign $r dir deck log pid
            if {[file exists $log.rc] && [string trim [vu::slurp $log.rc]] ne ""} {
                lappend done [list $dir $deck [string trim [vu::slurp $log.rc]] $log]
                file delete $log.rc
            } else { lappend still $r }
        }
        set running $still
    }
    return $done
}

# .meas results from an ngspice log: dict name -> value (failed measurements -> "failed")
proc vu::meas {log} {
    set d [dict create]
    foreach line [split [vu::slurp $log] \n] {
        if {[regexp {^\s*(\w+)\s+=\s+([-+0-9.eE]+)} $line -> k v]} { dict set d [string tolower $k] $v }
        if {[regexp {^\s*(\w+)\s+=\s+failed} $line -> k]} { dict set d [string tolower $k] failed }
        if {[regexp -nocase {measure\s+(\w+).*failed} $line -> k]} { dict set d [string tolower $k] failed }
    }
    return $d
}
