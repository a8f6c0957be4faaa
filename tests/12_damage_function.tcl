# Damage cases for gate 4 (function). Every case is judged by the gate's own verdict, fv::judge
# (scripts/func_vectors.tcl; tests/04_function.tcl calls the same proc on fv::gather's dict of its
# outputs), through testlib's judge_case: a case counts as caught only when the judge fails for the
# reason it names (term and corner: "samples: corner ss: ngspice wrong at ...", "ckq_band: corner
# tt: cell_fall: ...") and for no other reason than those the case allows.
# A. Damaged copies of the two inputs (under build/damage/function/run_<pid>), simulated by the
#    gate's procs (fv::icarus, fv::spice_jobs):
#   Verilog model cells/ret_msff/ret_msff.v (Icarus), with ngspice on the good extraction: must fail
#   "samples: ... icarus wrong" (the Icarus delay terms may fail with them):
#     negedge   the capturing always block fires on the falling CK edge
#     qinv      Q inverted (the output buf -> not)
#     drop      one capture ignored: Q holds its old value at the 5th rising edge that changes Q
#               (a dropped capture of an unchanged value is invisible by nature)
#   R+C extraction build/cells/ret_msff/ret_msff.pex.spice (ngspice, tt and ss), with Icarus on the
#   good model: must fail "samples: ... ngspice wrong" (the tt CK->Q terms may fail with them):
#     swap_ckd  D and CK exchanged in the .subckt port list
#     cut_n3    inner node N3 (the slave node: the net on the gates of the Q driver) cut: the
#               N3 terminal of the slave pass gate's nfet (T3N: source/drain on N3, the other on
#               N2, gate on the clock) renamed to a new node that connects to nothing else
#     <copy>_only_<corner>  the same copy for ONE CI corner, the others from the good netlist (no
#               new simulation): must fail at that corner alone
#     cut_t3p   the same cut at T3P instead: the samples stay right at every corner (half a
#               transmission gate still passes the level), the tt CK->Q fall leaves the 10 % band:
#               must fail "ckq_band: corner tt: cell_fall" alone
#   (the gate's vu::netlist port-order check also stops swap_ckd before any simulation; here the
#   judge must catch it by itself).
#   A tool that fails (iverilog/vvp error, ngspice exit != 0, a corner not run, a Q sample not
#   measured) on a copy is a TEST ERROR, never a catch. Two harness probes prove that rule: a model
#   copy with a syntax error and a netlist copy without the cell's .subckt are classed as tool errors.
# B. The undamaged run's outputs with one value changed (no simulation), each term and each CI
#    corner alone, just past and just inside each limit: a Q sample of one corner flipped; a 1 at
#    func_q_hi_frac x vdd -/+ 1 mV and a 0 at func_q_lo_frac x vdd +/- 1 mV (past: X, inside: right);
#    a sample not measured, ngspice exit 1, an ngspice warning, a corner missing or extra; one Icarus
#    sample wrong; the tt CK->Q rise and fall at the Liberty x (1 +/- (func_ckq_tol_rel +/- 0.1 %)),
#    slower and faster, and not measured; the Icarus CK->Q at the report point's Liberty value +/-
#    (lib_tol +/- 0.01 ps), and two different values; no Icarus delay; func_min_edges - 1 and
#    func_min_edges rising edges; no Liberty figures. The band judges only the Liberty's corner
#    (tt): the ss CK->Q doubled must pass.
# C. Each canary of spec canary_cells, which the gate judges with the same proc (samples only, its
#    own extraction and model, 2 more ngspice runs): its undamaged run passes, one sample of one
#    corner flipped fails naming that cell and corner alone.
# Seen (not judged here): a cut of N3 at only T4N or T4P shows in nothing of gate 4 (CK->Q
# -1..-3 %).
# D. issue 24: every corner's run shown to be of that corner: the slow corner's function deck with
#    the typical corner's models (the case as filed: a real run) fails naming the slow corner
#    (models, and its CK->Q against the corner's independent bench); each corner's CK->Q just past /
#    inside spec func_ref_tol_rel of its independent bench, slower and faster, rise and fall; the
#    models of another corner; the independent bench missing; a corner's CK->Q doubled.
# Run: tclsh tests/12_damage_function.tcl   (ngspice 12 runs, 2 at a time; copies in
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
# T3N / T3P: the pass fets with one diffusion terminal on N3 ... the T3/T4 pass fets all touch N3;
# T3's other side (N2) drives I3 (a gate net), T4's other side (N4) is driven by I4 whose gate is
# Q: T3 = the pass fet whose other side is NOT driven by a Q-gated fet
proc t3_of {ty} {
    if {[llength $::n3] != 1} { return "" }
    set qdriven {}
    foreach f $::fets { if {[net [dict get $f g]] eq "Q"} { foreach t {d s} { lappend qdriven [net [dict get $f $t]] } } }
    set hit ""
    foreach f $::fets {
        if {[dict get $f ty] ne $ty} continue
        foreach {t o} {d s s d} {
            set tn [net [dict get $f $t]]; set on [net [dict get $f $o]]
            if {$tn eq $::n3 && $on ni {VPWR VGND Q} && $on ni $qdriven} { set hit [list $f $t] }
        }
    }
    return $hit
}
# cut_n3 (T3N's N3 terminal) and cut_t3p (T3P's N3 terminal, the band case) renamed to a new node
foreach {case ty} {cut_n3 n cut_t3p p} {
    set t3 [t3_of $ty]
    if {$t3 eq ""} { check 0 "$case: N3 ($n3) or T3[string toupper $ty] not identified in the extraction"; continue }
    lassign $t3 f t
    set old [dict get $f line]
    set toks [regexp -all -inline {\S+} $old]
    set idx [expr {$t eq "d" ? 1 : 3}]
    set node [lindex $toks $idx]
    lset toks $idx dmg_$case
    puts "$case: N3 = $n3; [dict get $f name] ($t = $node) -> dmg_$case"
    dict set ncases $case [edit $ntxt $old [join $toks " "] $case]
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
# issue 24, the case as filed: the function bench of the slow corner includes the typical corner's
# models (its deck header still says ss): the good netlist, the ss deck's models line replaced by the
# tt deck's; the independent bench of ss as it is
set sl [lindex [spec::get ci_corners] end]; set ty [lindex [spec::get ci_corners] 0]
set gd [vu::slurp [file join $out net_good $ty func.spice]]
regexp -line {^\.include\s+"([^"]*)"} $gd -> tymodels
set sd [vu::slurp [file join $out net_good $sl func.spice]]
regexp -line {^\.include\s+"([^"]*)"} $sd -> slmodels
foreach c [spec::get ci_corners] {
    file mkdir [file join $out net_models_$ty $c]
    foreach dk {func.spice ref.spice} {
        set t [vu::slurp [file join $out net_good $c $dk]]
        if {$c eq $sl && $dk eq "func.spice"} { set t [edit $t ".include \"$slmodels\"" ".include \"$tymodels\"" models_$ty] }
        vu::write [file join $out net_models_$ty $c $dk] $t
        lappend jobs [list [file join $out net_models_$ty $c] $dk]
    }
}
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
    set ran [lsort -unique [lmap r $res { file tail [lindex $r 0] }]]
    if {$ran ne [lsort [spec::get ci_corners]]} { lappend errs "ngspice ran corners {$ran} of netlist copy $nc, not the CI corners {[spec::get ci_corners]}" }
    foreach r $res {
        lassign $r dir deck rc log
        set c [file tail $dir]
        # the independent CK->Q bench (issue 24) runs on the same copy: a damage may stop it, and the
        # judge names that (ckq_ref); it is not a tool error of the function bench
        if {[file tail $deck] eq "ref.spice"} continue
        if {$rc != 0} { lappend errs "ngspice $c on netlist copy $nc: exit $rc ($log)"; continue }
        set m [vu::meas $log]
        foreach s [fv::samples] {
            set k q_[lindex $s 0]
            if {![dict exists $m $k] || [dict get $m $k] eq "failed"} { lappend errs "ngspice $c on netlist copy $nc: no Q at sample [lindex $s 0] ($log)"; break }
        }
    }
    return $errs
}
# ---- A. the damaged copies, judged by the gate's own fv::judge ---------------------------------
# the Liberty figures the gate reads (committed lib/)
set libf [file join $::REPO lib [spec::get lib_name]__[spec::get lib_corner_ci].lib]
if {[catch {fv::liberty_ckq $libf $cell} LIB]} { vu::abort "Liberty $libf: $LIB" }
# the gate's data for model copy mc, netlist copy nc; per: corner -> netlist copy for that corner
# only (a copy changed for one corner: the other corners keep nc's results)
proc data_of {mc nc {per {}}} {
    set res {}
    foreach r [res_of $nc] {
        set c [file tail [lindex $r 0]]
        if {[dict exists $per $c]} { set r [lsearch -inline -index 1 [lsearch -all -inline -index 0 [res_of [dict get $per $c]] "*/$c"] [lindex $r 1]] }
        lappend res $r
    }
    return [fv::gather $res [dict get $::V $mc] $::LIB]
}
proc J {data} { fv::judge $data }
set ncase 0; set nerr 0
# every case: fv::judge (the gate's verdict) through testlib's judge_case
proc jc {name data want {pat ""} {also {}}} { incr ::ncase; judge_case $name J $data $want $pat $also }
proc real_case {name mc nc want {pat ""} {also {}} {per {}}} {
    puts "---- case $name: model copy $mc, netlist copy $nc[expr {[llength $per] ? ", at {[dict keys $per]} netlist copy {[dict values $per]}" : ""}]"
    set errs [tool_errors $mc $nc]
    dict for {c x} $per { lappend errs {*}[tool_errors $mc $x] }
    if {[llength $errs]} {
        incr ::nerr
        foreach e $errs { check 0 "TEST ERROR ($name): $e" }
        return
    }
    jc $name [data_of $mc $nc $per] $want $pat $also
}
set mcs [lsearch -all -inline -not -glob [dict keys $mcases] probe_*]
set ncs [lsearch -all -inline -not -glob [dict keys $ncases] probe_*]
set libc [lindex [split [spec::get lib_corner_ci] _] 0]
set bad_ckq "ckq*: corner $libc: *"   ;# a netlist that breaks Q also moves or loses the CK->Q
real_case good good good PASS
# issue 24: the slow corner run with the typical corner's models must fail, naming that corner
real_case ${sl}_with_${ty}_models good models_$ty FAIL "models: corner $sl: *" [list "ckq_ref: corner $sl: *"]
foreach c $mcs {
    if {$c eq "good"} continue
    # Icarus is the same at every corner: the model's samples are wrong at all of them; a model
    # that fires on the wrong edge also loses its CK->Q delay after the rising edge
    real_case model_$c $c good FAIL "samples: corner *: icarus wrong at *" {"icarus_*"}
}
foreach c $ncs {
    if {$c eq "good" || $c eq "cut_t3p"} continue
    real_case netlist_$c good $c FAIL "samples: corner *: ngspice wrong at *" [list $bad_ckq "ckq_ref: corner *"]
    # the same copy simulated for ONE corner only, the other corners from the good netlist: the
    # judge must name that corner alone
    foreach k [spec::get ci_corners] {
        real_case netlist_${c}_only_$k good good FAIL "samples: corner $k: ngspice wrong at *" \
            [concat [expr {$k eq $libc ? [list $bad_ckq] : {}}] [list "ckq_ref: corner $k: *"]] [dict create $k $c]
    }
}
# T3P cut: the samples stay right at every corner, the CK->Q at the Liberty's corner leaves the band
if {"cut_t3p" in $ncs} { real_case netlist_cut_t3p good cut_t3p FAIL "ckq_band: corner $libc: *" {"ckq_ref: corner *"} }
# harness probes: a broken copy is a tool error, never a catch
foreach {kind c} {model probe_syntax netlist probe_nosubckt} {
    set errs [expr {$kind eq "model" ? [tool_errors $c good] : [tool_errors good $c]}]
    figure func_damage_${kind}_${c}_tool_errors [llength $errs] count ">= 1 (harness probe: a broken copy is a tool error, never a catch)"
    check [expr {[llength $errs] > 0}] "probe ${kind}_$c is classed as a tool error ([join $errs { | }])"
}

# ---- B. the gate's outputs with one value changed (no simulation): each term and each corner
# alone, just past and just inside each limit ---------------------------------------------------
if {[llength [tool_errors good good]]} { vu::abort "the undamaged outputs are not complete: no data cases" }
set D0 [data_of good good]
set vdd [spec::get vdd]
set lo [expr {[spec::get func_q_lo_frac]*$vdd}]
set hi [expr {[spec::get func_q_hi_frac]*$vdd}]
set eps_v 0.001   ;# 1 mV past / inside a logic threshold
set sm [fv::samples]
# a mid-sequence sample expecting 1 and one expecting 0
foreach want {1 0} {
    set cand {}
    foreach s $sm { if {[lindex $s 2] == $want} { lappend cand [lindex $s 0] } }
    set smp$want [lindex $cand [expr {[llength $cand]/2}]]
}
puts "data cases: sample $smp1 (expects 1), $smp0 (expects 0); thresholds $lo / $hi V"
proc with {data path value} { dict set data {*}$path $value; return $data }
proc D {args} { with $::D0 {*}$args }
proc without {data args} { dict unset data {*}$args; return $data }
jc data_good $D0 PASS
foreach c [spec::get ci_corners] {
    set v1 [dict get $D0 spice $c meas q_$smp1]
    set v0 [dict get $D0 spice $c meas q_$smp0]
    # one sample of this corner alone flipped (Q reads the other level), the other corners as run
    jc ${c}_flip_1 [D [list spice $c meas q_$smp1] [expr {$vdd - $v1}]] FAIL "samples: corner $c: ngspice wrong at 1/* ($smp1)"
    jc ${c}_flip_0 [D [list spice $c meas q_$smp0] [expr {$vdd - $v0}]] FAIL "samples: corner $c: ngspice wrong at 1/* ($smp0)"
    # the logic thresholds: a 1 just below func_q_hi_frac reads X, just above reads 1; a 0 just
    # above func_q_lo_frac reads X, just below reads 0
    jc ${c}_hi_past   [D [list spice $c meas q_$smp1] [expr {$hi - $eps_v}]] FAIL "samples: corner $c: ngspice wrong at 1/* ($smp1)"
    jc ${c}_hi_inside [D [list spice $c meas q_$smp1] [expr {$hi + $eps_v}]] PASS
    jc ${c}_lo_past   [D [list spice $c meas q_$smp0] [expr {$lo + $eps_v}]] FAIL "samples: corner $c: ngspice wrong at 1/* ($smp0)"
    jc ${c}_lo_inside [D [list spice $c meas q_$smp0] [expr {$lo - $eps_v}]] PASS
    jc ${c}_unmeasured [D [list spice $c meas q_$smp1] failed] FAIL "meas: corner $c: *"
    jc ${c}_exit       [D [list spice $c rc] 1] FAIL "ran: corner $c: *"
    jc ${c}_warning    [D [list spice $c warnings] [list "func.log:1: Warning: made up"]] FAIL "warn: corner $c: *"
    jc ${c}_missing [without $D0 spice $c] FAIL "corners: *"
}
jc corner_extra [D [list spice ff] [dict get $D0 spice [lindex [spec::get ci_corners] 0]]] FAIL "corners: *"
# one Icarus sample wrong: the model is the same at every corner, so every corner names it
jc icarus_flip [D [list icarus vq $smp1] 0] FAIL "samples: corner *: icarus wrong at 1/* ($smp1)"
# the CK->Q band at the Liberty's corner: just past and just inside func_ckq_tol_rel, slower and
# faster, rise and fall, the samples as run (right)
set tol [spec::get func_ckq_tol_rel]
set eps_r 0.001   ;# 0.1 % of the Liberty value past / inside the band
foreach {k grp} {r cell_rise f cell_fall} {
    set lv [dict get $LIB bench $k]
    foreach {side sg} {slow 1 fast -1} {
        # the corner's independent bench moved with it (issue 24): only the Liberty band is at its edge
        foreach {nm f want} [list past [expr {$tol + $eps_r}] FAIL inside [expr {$tol - $eps_r}] PASS] {
            set x [expr {$lv*(1 + $sg*$f)*1e-9}]
            jc ckq_${k}_${side}_$nm [with [D [list spice $libc meas ckq_$k] $x] [list ref $libc meas ckq_$k] $x] $want \
                [expr {$want eq "FAIL" ? "ckq_band: corner $libc: $grp: *" : ""}]
        }
    }
    jc ckq_${k}_unmeasured [D [list spice $libc meas ckq_$k] failed] FAIL "ckq: corner $libc: $grp not measured" [list "ckq_ref: corner $libc: $grp: *"]
}
# issue 24: every corner's CK->Q against its independent bench (vu::ckq_ref_deck): just past and
# just inside func_ref_tol_rel, slower and faster, rise and fall, at each corner alone; the deck's
# models of another corner; the independent bench missing; a CK->Q far off at a corner the Liberty
# does not cover (was not judged before issue 24)
set rtol [spec::get func_ref_tol_rel]
foreach c [spec::get ci_corners] {
    foreach {k grp} {r cell_rise f cell_fall} {
        set rv [dict get $D0 ref $c meas ckq_$k]
        foreach {side sg} {slow 1 fast -1} {
            jc ref_${c}_${k}_${side}_past   [D [list spice $c meas ckq_$k] [expr {$rv*(1 + $sg*($rtol + $eps_r))}]] FAIL "ckq_ref: corner $c: $grp: *" \
                [expr {$c eq $libc ? [list "ckq_band: corner $libc: $grp: *"] : {}}]
            jc ref_${c}_${k}_${side}_inside [D [list spice $c meas ckq_$k] [expr {$rv*(1 + $sg*($rtol - $eps_r))}]] PASS
        }
    }
    jc ckq_${c}_x2 [D [list spice $c meas ckq_r] [expr {2*[dict get $D0 spice $c meas ckq_r]}]] FAIL "ckq_ref: corner $c: cell_rise: *" \
        [expr {$c eq $libc ? [list "ckq_band: corner $libc: cell_rise: *"] : {}}]
    set other [lindex [lsearch -all -inline -not -exact [spec::get ci_corners] $c] 0]
    jc models_${c}_of_$other [D [list spice $c models_corner] $other] FAIL "models: corner $c: *"
    jc ref_${c}_missing [without $D0 ref $c] FAIL "ckq_ref: corner $c: the independent CK->Q bench is missing"
}
# the model's delays against the Liberty at the report point: lib_tol (1 % or 0.5 ps) each side
set eps_ns 0.00001
foreach {k dir grp} {r 1 cell_rise f 0 cell_fall} {
    set lv [dict get $LIB report $k]
    set lim [expr {max([spec::get lib_tol_rel]*$lv, [spec::get lib_tol_abs_ns])}]
    foreach {side sg} {slow 1 fast -1} {
        jc icarus_${k}_${side}_past   [D [list icarus vdel_$dir] [list [expr {$lv + $sg*($lim + $eps_ns)}]]] FAIL "icarus_lib: $grp: *"
        jc icarus_${k}_${side}_inside [D [list icarus vdel_$dir] [list [expr {$lv + $sg*($lim - $eps_ns)}]]] PASS
    }
    jc icarus_${k}_two_values [D [list icarus vdel_$dir] [list $lv [expr {$lv + 2*$lim}]]] FAIL "icarus_lib: $grp: *"
}
jc icarus_no_delay   [D [list icarus vdel] {}] FAIL "icarus_delay: *"
jc icarus_zero_delay [D [list icarus vdel] {0.0000}] FAIL "icarus_delay: *"
set me [spec::get func_min_edges]
jc edges_past   [D edges [expr {$me - 1}]] FAIL "edges: *"
jc edges_inside [D edges $me] PASS
jc no_liberty   [D lib {}] FAIL "liberty: *"

# ---- C. each canary (spec canary_cells): the gate judges it with the same proc on its own
# extraction and model (samples only, no Liberty yet); its undamaged run must pass and one sample of
# one corner flipped must fail at that corner of that cell alone (ret_msff's verdict above passes)
foreach cn [spec::get canary_cells] {
    set cnl [file join $::REPO build cells $cn $cn.pex.spice]
    set cmodel [file join $::REPO cells $cn $cn.v]
    if {![file exists $cnl] || ![file exists $cmodel]} { check 0 "TEST ERROR: $cn: $cnl or $cmodel missing"; incr nerr; continue }
    if {[catch {fv::icarus $cmodel [file join $out can_$cn]} CV]} { check 0 "TEST ERROR: $cn: Icarus: $CV"; incr nerr; continue }
    set cres [vu::ngspice_runs [fv::spice_jobs $cnl [file join $out can_$cn] $cn] 2]
    if {[lsearch -index 2 -not -exact $cres 0] >= 0} { check 0 "TEST ERROR: $cn: an ngspice run failed ($cres)"; incr nerr; continue }
    set CD [fv::gather $cres $CV]
    proc JC$cn {data} "fv::judge \$data {pfx ${cn}_ lib 0}"
    incr ncase; judge_case ${cn}_good JC$cn $CD PASS
    foreach c [spec::get ci_corners] {
        set v1 [dict get $CD spice $c meas q_$smp1]
        set d $CD; dict set d spice $c meas q_$smp1 [expr {$vdd - $v1}]
        incr ncase; judge_case ${cn}_${c}_flip_1 JC$cn $d FAIL "samples: corner ${cn}_$c: ngspice wrong at 1/* ($smp1)"
    }
}

figure func_damage_cases $ncase cases "each caught for its reason, or passes when it must"
figure func_damage_test_errors $nerr cases "0"
figure func_damage_time [format %.1f [expr {([clock milliseconds]-$t00)/1000.0}]] s "info only"
if {![llength $::T_FAILS]} { file delete -force $out } else { puts "copies kept in $out" }
finish
