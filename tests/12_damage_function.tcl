# Damage cases for gate 4 (function): damaged copies of the two inputs of the gate (under
# build/func/damage/) must each make the gate's own ngspice-vs-Icarus comparison fail
# (scripts/func_vectors.tcl fv::icarus / fv::spice_jobs / fv::compare, the procs that
# tests/04_function.tcl runs), and the undamaged inputs must pass it:
#   Verilog model cells/ret_msff/ret_msff.v (Icarus), compared with ngspice on the good extraction:
#     negedge   the capturing always block fires on the falling CK edge
#     qinv      Q inverted (the output buf -> not)
#     drop      one capture ignored: Q holds its old value at the 5th rising edge that changes Q
#               (a dropped capture of an unchanged value is invisible by nature)
#   R+C extraction build/cells/ret_msff/ret_msff.pex.spice (ngspice, tt and ss), compared with
#   Icarus on the good model:
#     swap_ckd  D and CK exchanged in the .subckt port list
#     cut_n3    inner node N3 (the slave node: the net on the gates of the Q driver) cut: the
#               N3 terminal of the slave pass gate's nfet (T3N: source/drain on N3, the other on
#               N2, gate on the clock) renamed to a new node that connects to nothing else
#   (the gate's vu::netlist port-order check also stops swap_ckd before any simulation; here the
#   simulation comparison must catch it by itself).
# A case counts as caught only when fv::compare reports a sample mismatch on the side that was
# damaged (Icarus samples wrong for a model copy, ngspice samples wrong for a netlist copy). A tool
# that fails (iverilog/vvp error, ngspice exit != 0, a corner not run, a Q sample not measured) is a
# TEST ERROR: the test fails, the case is not caught. Two harness probes prove that rule: a model
# copy with a syntax error and a netlist copy without the cell's .subckt must be classed as tool
# errors (they are expected to be, and are not counted as catches or as failures).
# Seen (not judged here): a cut of N3 at only T3P, T4N or T4P is NOT visible in the samples (half a
# transmission gate still passes the level; the keeper restores it); T3P's cut shows in 04's CK->Q
# vs Liberty check (tt fall 0.598 vs 0.331 ns), the T4 halves in nothing of gate 4 (CK->Q -1..-3 %).
# Run: tclsh tests/12_damage_function.tcl   (ngspice 8 runs, 2 at a time; copies in
# build/damage/function/run_<pid>, removed when the test passes)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts verif_util.tcl]
source [file join $::REPO scripts func_vectors.tcl]
cd $::REPO
set t00 [clock milliseconds]   ;# for the information figure at the end only
set cell ret_msff
vu::need_make models ext
set netlist [vu::netlist $cell]
set model [file join $::REPO cells $cell $cell.v]
if {![file exists $model]} { vu::abort "Verilog model $model missing" }
set out [file join $::REPO build damage function run_[pid]]
file delete -force $out
file mkdir $out
puts "netlist: $netlist\nmodel:   $model"

# one exact, unique text replacement; an edit that does not apply fails the test (the damage
# would otherwise silently be the good copy)
proc edit {txt from to what} {
    set n 0; set i -1
    while {[set i [string first $from $txt [expr {$i+1}]]] >= 0} { incr n }
    if {$n != 1} { error "$what: '$from' found $n times (need exactly 1)" }
    return [string map [list $from $to] $txt]
}

# ---- damaged Verilog models ------------------------------------------------------------------
set mtxt [vu::slurp $model]
# the 5th capture that changes Q (1-based rising-edge number for the model's counter)
set dd [fv::d_at_edges]
set chg {}
for {set k 1} {$k < [llength $dd]} {incr k} { if {[lindex $dd $k] != [lindex $dd [expr {$k-1}]]} { lappend chg $k } }
set kdrop [lindex $chg 4]
puts "drop: rising edge k = $kdrop (the 5th Q-changing capture; Q should go [lindex $dd [expr {$kdrop-1}]] -> [lindex $dd $kdrop])"
set capture {IQ <= (D === 1'b1) ? 1'b1 : ((D === 1'b0) ? 1'b0 : 1'bx);}
set mcases [dict create good $mtxt]
foreach {c from to} [list \
    negedge {always @(posedge CK) begin} {always @(negedge CK) begin} \
    qinv    {buf (Q, q_int);} {not (Q, q_int);} \
    drop    {always @(posedge CK) begin} "integer dmg_n = 0;\n    always @(posedge CK) begin\n        dmg_n = dmg_n + 1;"] {
    if {[catch {edit $mtxt $from $to $c} t]} { check 0 "damaged model $c: $t"; continue }
    if {$c eq "drop"} {
        if {[catch {edit $t $capture "IQ <= (dmg_n == [expr {$kdrop+1}]) ? IQ : ((D === 1'b1) ? 1'b1 : ((D === 1'b0) ? 1'b0 : 1'bx));" $c} t]} { check 0 "damaged model $c: $t"; continue }
    }
    dict set mcases $c $t
}
# harness probe: a model copy Icarus cannot compile (the output buf's ';' removed)
if {[catch {edit $mtxt {buf (Q, q_int);} {buf (Q, q_int)} probe_syntax} t]} { check 0 "probe model copy: $t" } else { dict set mcases probe_syntax $t }
dict for {c t} $mcases {
    vu::write [file join $out model_$c $cell.v] $t
    if {$c ne "good"} { check [expr {$t ne $mtxt}] "damaged model copy $c differs from the model" }
}

# ---- damaged netlists ------------------------------------------------------------------------
set ntxt [vu::slurp $netlist]
set ncases [dict create good $ntxt]
# swap_ckd: the .subckt line of the cell, CK and D exchanged
if {[regexp -nocase -line "^(\\.subckt\\s+$cell\\s+)CK\\s+D(\\s.*)\$" $ntxt line a b]} {
    dict set ncases swap_ckd [edit $ntxt $line "${a}D CK$b" swap_ckd]
} else { check 0 "swap_ckd: .subckt $cell CK D ... line not found" }
# cut_n3: find N3 and T3N by topology (device numbering of the extraction is not stable).
# A net of the R+C extraction is a node name without its .t<i>/.n<i> suffix.
proc net {node} { regsub {\.[tn]\d+$} $node {} }
set fets {}
foreach line [split $ntxt \n] {
    if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet\S*)} $line -> nm d g s b mdl ty]} {
        lappend fets [dict create name $nm line $line d $d g $g s $s ty $ty]
    }
}
# N3 = gate net of the devices that drive Q (d or s on Q, the other on a rail)
set n3 {}
foreach f $fets {
    set ds [list [net [dict get $f d]] [net [dict get $f s]]]
    if {"Q" in $ds && ("VPWR" in $ds || "VGND" in $ds)} { lappend n3 [net [dict get $f g]] }
}
set n3 [lsort -unique $n3]
# T3N: nfet with one diffusion terminal on N3, the other not a rail, gate not N3's ... the T3/T4
# pass nfets both touch N3; T3's other side (N2) drives I3 (a gate net), T4's other side (N4) is
# driven by I4 whose gate is Q: T3N = the pass nfet whose other side is NOT driven by a Q-gated fet
set t3n ""
if {[llength $n3] == 1} {
    set qdriven {}
    foreach f $fets { if {[net [dict get $f g]] eq "Q"} { foreach t {d s} { lappend qdriven [net [dict get $f $t]] } } }
    foreach f $fets {
        if {[dict get $f ty] ne "n"} continue
        foreach {t o} {d s s d} {
            set tn [net [dict get $f $t]]; set on [net [dict get $f $o]]
            if {$tn eq $n3 && $on ni {VPWR VGND Q} && $on ni $qdriven} { set t3n [list $f $t] }
        }
    }
}
if {$t3n eq ""} {
    check 0 "cut_n3: N3 ($n3) or T3N not identified in the extraction"
} else {
    lassign $t3n f t
    set old [dict get $f line]
    set toks [regexp -all -inline {\S+} $old]
    set idx [expr {$t eq "d" ? 1 : 3}]
    set node [lindex $toks $idx]
    lset toks $idx dmg_cut_n3
    puts "cut_n3: N3 = $n3; [dict get $f name] ($t = $node) -> dmg_cut_n3"
    dict set ncases cut_n3 [edit $ntxt $old [join $toks " "] cut_n3]
}
# harness probe: a netlist copy without the cell (its .subckt renamed): ngspice cannot run the deck
if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s.*\$" $ntxt line]} {
    dict set ncases probe_nosubckt [edit $ntxt $line [regsub -nocase "^(\\.subckt\\s+)$cell" $line "\\1${cell}_gone"] probe_nosubckt]
} else { check 0 "probe_nosubckt: .subckt $cell line not found" }
dict for {c t} $ncases {
    vu::write [file join $out net_$c $cell.pex.spice] $t
    if {$c ne "good"} { check [expr {$t ne $ntxt}] "damaged netlist copy $c differs from the extraction" }
}

# ---- simulate: Icarus per model copy, ngspice per netlist copy (2 at a time) -----------------
set V [dict create]
dict for {c t} $mcases {
    if {[catch {fv::icarus [file join $out model_$c $cell.v] [file join $out model_$c]} r]} {
        dict set V $c error $r
    } else { dict set V $c $r }
}
set jobs {}
dict for {c t} $ncases { lappend jobs {*}[fv::spice_jobs [file join $out net_$c $cell.pex.spice] [file join $out net_$c]] }
set t0 [clock milliseconds]
set allres [vu::ngspice_runs $jobs 2]
figure func_damage_ngspice_wall [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s "info ([llength $jobs] runs, 2 at a time)"
proc res_of {c} {
    set r {}
    foreach x $::allres { if {[file tail [file dirname [lindex $x 0]]] eq "net_$c"} { lappend r $x } }
    return [lsort -index 0 $r]
}

# ---- judge every case with the gate's comparison -----------------------------------------------
# Tool health of a case (model copy mc, netlist copy nc): the list of tool errors (empty = both
# tools ran and gave every sample at every CI corner).
proc tool_errors {mc nc} {
    set errs {}
    if {[dict exists $::V $mc error]} {
        lappend errs "Icarus on model copy $mc: [dict get $::V $mc error]"
    } else {
        set vq [dict get $::V $mc vq]
        foreach s [fv::samples] {
            if {![dict exists $vq [lindex $s 0]]} { lappend errs "Icarus on model copy $mc gave no sample [lindex $s 0]"; break }
        }
    }
    set res [res_of $nc]
    set ran [lsort [lmap r $res { file tail [lindex $r 0] }]]
    if {$ran ne [lsort [spec::get ci_corners]]} { lappend errs "ngspice ran corners {$ran} of netlist copy $nc, not the CI corners {[spec::get ci_corners]}" }
    foreach r $res {
        lassign $r dir deck rc log
        set c [file tail $dir]
        if {$rc != 0} { lappend errs "ngspice $c on netlist copy $nc: exit $rc ($log)"; continue }
        set m [vu::meas $log]
        foreach s [fv::samples] {
            set k q_[lindex $s 0]
            if {![dict exists $m $k] || [dict get $m $k] eq "failed"} { lappend errs "ngspice $c on netlist copy $nc: no Q at sample [lindex $s 0] ($log)"; break }
        }
    }
    return $errs
}
set cases {}
foreach c [dict keys $mcases] { lappend cases [list model $c] }
foreach c [dict keys $ncases] { if {$c ne "good"} { lappend cases [list netlist $c] } }
set ns [llength [fv::samples]]
set ncaught 0; set ndamage 0; set nerr 0
foreach cs $cases {
    lassign $cs kind c
    set mc [expr {$kind eq "model" ? $c : "good"}]
    set nc [expr {$kind eq "netlist" ? $c : "good"}]
    set tag [expr {$c eq "good" ? "good" : "${kind}_$c"}]
    set probe [string match probe_* $c]
    puts "---- case $tag: model copy $mc, netlist copy $nc"
    set errs [tool_errors $mc $nc]
    if {$probe} {
        figure func_damage_${tag}_tool_errors [llength $errs] count ">= 1 (harness probe: a broken copy is a tool error, never a catch)"
        check [expr {[llength $errs] > 0}] "probe $tag is classed as a tool error ([join $errs { | }])"
        continue
    }
    if {$c ne "good"} { incr ndamage }
    if {[llength $errs]} {
        incr nerr
        foreach e $errs { check 0 "TEST ERROR ($tag): $e" }
        continue
    }
    # the gate's comparison; its verdict lines are taken back from the failure list
    set n0 [llength $::T_FAILS]
    fv::compare [res_of $nc] [dict get $V $mc vq]
    set flags [lrange $::T_FAILS $n0 end]
    set ::T_FAILS [lrange $::T_FAILS 0 [expr {$n0-1}]]
    # mismatch lines: "<corner>: ngspice Q equals Icarus Q and the expected Q at all N samples (S spice ok, I icarus ok)"
    set mism {}; set other {}
    foreach f $flags {
        if {[regexp {^(\S+): ngspice Q equals Icarus Q and the expected Q at all \d+ samples \((\d+) spice ok, (\d+) icarus ok\)$} $f -> corner sok iok]} {
            lappend mism [list $corner $sok $iok]
        } else { lappend other $f }
    }
    foreach f $other { check 0 "$tag: unexpected failure outside the sample compare: $f" }
    # the damaged side must be the one that disagrees with the expected Q
    set side [expr {$kind eq "model" ? 2 : 1}]
    set hit [lsearch -all -inline -regexp [lmap x $mism { expr {[lindex $x $side] < $ns ? [lindex $x 0] : "-"} }] {^[^-]}]
    figure func_damage_${tag}_mismatch_corners [llength $hit] corners [expr {$c eq "good" ? "0 (no false alarm)" : ">= 1 (fv::compare: [expr {$kind eq "model" ? "Icarus" : "ngspice"}] samples differ)"}]
    if {$c eq "good"} {
        check [expr {[llength $flags] == 0}] "undamaged model and netlist pass the comparison"
    } else {
        set ok [expr {[llength $hit] > 0 && [llength $other] == 0}]
        if {$ok} { incr ncaught }
        check $ok "damage '$tag' caught by the sample compare at {$hit}: [join [lmap x $mism { format "%s %d/%d spice ok %d/%d icarus ok" [lindex $x 0] [lindex $x 1] $ns [lindex $x 2] $ns }] {; }]"
    }
}
figure func_damage_caught $ncaught/$ndamage cases "all, each by an fv::compare sample mismatch"
figure func_damage_test_errors $nerr cases "0"
figure func_damage_time [format %.1f [expr {([clock milliseconds]-$t00)/1000.0}]] s "info only"
if {![llength $::T_FAILS]} { file delete -force $out } else { puts "copies kept in $out" }
finish
