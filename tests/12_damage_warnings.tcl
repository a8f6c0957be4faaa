# Damage cases for the tool-warning check (issue 6 item 6, tools/toolwarn.tcl + spec tool_benign):
# a view step fed an input that makes its tool warn must fail naming the warning (tool, file, the
# message); the same step on the clean input passes; a warning on the benign list passes. Copies
# only, under build/damage/warnings/run_<pid>/ (removed again when the test passes).
# 0. The mask-hint message (benign, spec tool_benign magic): nothing is lost.
#    hints_gds    every MASKHINTS_ rectangle of each built cell .mag lies inside that layer of the
#                 cell's GDS (NSDM 93/44, PSDM 94/20, HVTP 78/44), and for the row cells drawn by
#                 cg::bands (ret_msff, fill_slice) the rectangles are the bands of spec nwell_ylo,
#                 site_h and the cell width
#    roundtrip    Magic load + save of each cell .mag keeps every MASKHINTS_ line; Magic prints the
#                 message exactly once per rectangle (its count = groups of four in the file)
#    partial      a hint cut to 3 values (and one with 5) is refused by tools/maglint.tcl, naming
#                 FILE:LINE (Magic 8.3.629 drops a partial group silently); 4 values pass
# 1. Magic (tools/magic.sh):  gds.tcl and lef.tcl on a copy of ret_msff.mag
#      clean      PASS, the benign mask-hint message in the output, no TOOLWARN
#      zerostamp  `timestamp 0`: FAIL, "TOOLWARN <copy>.mag:?: magic: ... has a zero timestamp",
#                 the earlier output (a sentinel) unchanged, no temporary file left
#      lockclash  gds.tcl while another Magic holds the same .mag: FAIL naming "locked", the earlier
#                 output unchanged; the holding run itself passes
# 2. netgen (scripts/lvs.tcl): the built LVS netlist against a copy of the CDL
#      clean      PASS (netgen's start-up lines are all on the list)
#      include    a `.include nosuchfile.spice` line: FAIL naming the CDL and netgen's "Error in SPICE
#                 file include: No file nosuchfile.spice"
# 3. KLayout: scripts/drc_klayout.sh and scripts/arrays_gds.py (the views rule's scan) on copies of
#    the tap_slice GDS
#      clean      PASS (the kit deck's constant warnings are on the list)
#      boundary2  a BOUNDARY of 2 points added: FAIL naming the GDS and "BOUNDARY with less than 3
#                 points ignored" (KLayout drops the shape)
# 4. ngspice (ret::ngspice of scripts/ret_lib.tcl, the runner of the retention and spread benches):
#    an op of the extracted netlist
#      clean_tt   PASS;  benign_ss  PASS with the kit's ss "Eta0 ... is negative" lines present
#      zeror      a 0-ohm resistor: FAIL naming the log and "Value of resistor rbad is too small"
#      floating   a node with only a capacitor: FAIL naming "singular matrix:  check node nfl"
# 5. OpenSTA (scripts/block_sta.tcl judged by block_signoff.tcl -judge sta): the block's inputs
#      clean      PASS;  noport  the SDC with `set_load` on a port that does not exist: FAIL naming
#                 the SDC line and "NOPE"
# 6. The list's conditions (after / then / file of spec tool_benign), each also just past: Eta0 after
#    a bin other than 48, gmin stepping failing with no later success, a measure failure in a log that
#    is not a constraint bisection, a reassigned deck constant not on the list: warnings again.
# A tool that does not run or gives no verdict is a TEST ERROR: the case fails, never a catch.
# Run: tclsh tests/12_damage_warnings.tcl
source [file join [file dirname [info script]] views_lib.tcl]
source $::REPO/tools/maglint.tcl
source $::REPO/tools/toolwarn.tcl
set cell [lindex [spec::get cells] 0]
set B $::REPO/build/cells/$cell
make_targets {*}[lmap c [spec::get cells] { set _ $::REPO/build/cells/$c/$c.gds }] \
    $B/$cell.lvs.spice $B/$cell.pex.spice $::REPO/build/models/tt.spice $::REPO/build/arrays/ctx_tap_slice.mag
set D $::REPO/build/damage/warnings/run_[pid]
file delete -force $D; file mkdir $D
set ncase 0; set ncaught 0
proc slurp {f} { set h [open $f]; fconfigure $h -translation binary; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; fconfigure $h -translation binary; puts -nonewline $h $t; close $h }
# one case: ok is the verdict, why says what was seen
proc case {name ok why} {
    incr ::ncase
    if {$ok} { incr ::ncaught }
    check $ok "$name: $why"
}
proc toolwarns {out} { return [regexp -all -inline -line {^TOOLWARN .*$} $out] }

# ---- 0. mask hints: nothing lost ------------------------------------------------------------
# the GDS layer (merged) and, for each hint rectangle (nm), whether it lies inside that layer
set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell()
hints = {}
for part in sys.argv[2].split(";"):
    if part:
        name, vals = part.split(":")
        v = [int(x) for x in vals.split()]
        hints[name] = [v[i:i + 4] for i in range(0, len(v), 4)]
for name, (l, d) in {"NSDM": (93, 44), "PSDM": (94, 20), "HVTP": (78, 44)}.items():
    li = ly.find_layer(l, d)
    r = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    r.merge()
    print("LAYER %s %s" % (name, " ".join("%d %d %d %d" % (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in r.each())))
    for x0, y0, x1, y1 in hints.get(name, []):
        lost = db.Region(db.Box(x0, y0, x1, y1)) - r
        print("HINT %s %d %d %d %d %s" % (name, x0, y0, x1, y1, "inside" if lost.is_empty() else "LOST"))
}
spit $D/hints.py $py
set H [spec::get site_h]; set YB [spec::get nwell_ylo]
foreach c [spec::get cells] {
    set t [slurp $::REPO/build/cells/$c/$c.mag]
    regexp -line {^magscale (\d+) (\d+)$} $t -> mn md
    set nm [expr {10.0 * $mn / $md}]   ;# nm per .mag unit (magscale 1 2: 5 nm)
    set arg {}; set nhint 0
    foreach {- ly v} [regexp -all -inline -line {^string MASKHINTS_(\S+) (.*)$} $t] {
        append arg "$ly:[lmap x $v { expr {round($x * $nm)} }];"
        incr nhint [expr {[llength $v] / 4}]
    }
    lassign [run $::env(PYTHON_EXE) $D/hints.py $::REPO/build/cells/$c/$c.gds $arg] rc out
    set nin [regexp -all -line {^HINT \S+ .* inside$} $out]; set nlost [regexp -all -line {^HINT .* LOST$} $out]
    figure hints_${c}_inside_gds $nin/$nhint rectangles "all inside their GDS layer"
    case "hints_gds $c" [expr {$rc == 0 && $nhint > 0 && $nin == $nhint && $nlost == 0}] \
        "$nin of $nhint MASKHINTS rectangles inside the GDS layers, $nlost lost (rc $rc)"
    # the row bands of cg::bands, from the spec: NSDM -0.19..yb, PSDM yb..h+0.19, HVTP yb..h
    if {[string match "*cg::bands*" [slurp $::REPO/cells/$c/${c}_lay.tcl]]} {
        regexp -line {^string FIXED_BBOX \S+ \S+ (\S+) \S+$} $t -> x1
        set W [expr {round($x1 * $nm)}]
        set bands [dict create NSDM "0 [expr {round(-190)}] $W [expr {round($YB*1000)}]" \
                               PSDM "0 [expr {round($YB*1000)}] $W [expr {round(($H+0.19)*1000)}]" \
                               HVTP "0 [expr {round($YB*1000)}] $W [expr {round($H*1000)}]"]
        set bad {}
        dict for {ly r} $bands { if {![regexp -line "^LAYER $ly $r\$" $out]} { lappend bad $ly } }
        case "hints_bands $c" [expr {$rc == 0 && $bad eq {}}] "GDS NSDM/PSDM/HVTP equal cg::bands' rectangles from the spec (differ: [join $bad ,])"
    }
}
# round trip: Magic load + save of each cell; one message per rectangle
foreach c [spec::get cells] {
    file mkdir $D/rt_$c
    file copy -force $::REPO/build/cells/$c/$c.mag $D/rt_$c/$c.mag
    spit $D/rt_$c/rt.tcl "load $D/rt_$c/$c -dereference\nfile mkdir $D/rt_$c/out\nsave $D/rt_$c/out/$c\nputs RT_SAVED\n"
    lassign [magic $D/rt_$c/rt.tcl] rc out
    set a [regexp -all -inline -line {^string MASKHINTS_.*$} [slurp $D/rt_$c/$c.mag]]
    set b [expr {[file exists $D/rt_$c/out/$c.mag] ? [regexp -all -inline -line {^string MASKHINTS_.*$} [slurp $D/rt_$c/out/$c.mag]] : {}}]
    set groups 0; foreach l $a { incr groups [expr {([llength $l] - 2) / 4}] }
    set nmsg [regexp -all -line {^Mask-hint property number of values is not divisible by four\.  Truncated\.$} $out]
    figure hints_${c}_messages $nmsg count "= rectangles in the file ($groups)"
    case "roundtrip $c" [expr {$rc == 0 && [regexp -line {^RT_SAVED$} $out] && [llength $a] > 0 && $a eq $b && $nmsg == $groups}] \
        "MASKHINTS lines kept by load+save ([llength $a] lines, same: [expr {$a eq $b}]), message count $nmsg = $groups rectangles (rc $rc)"
}
# partial groups: 3 and 5 values refused naming FILE:LINE, 4 (the built file) passes
set t [slurp $B/$cell.mag]
set n [lsearch -regexp [split $t \n] {^string MASKHINTS_NSDM }]; incr n
regexp -line {^string MASKHINTS_NSDM (.*)$} $t -> v
foreach {k vals} [list 3 [lrange $v 0 2] 5 [concat $v 7]] {
    set f $D/partial$k/$cell.mag; file mkdir [file dirname $f]
    spit $f [regsub -line {^string MASKHINTS_NSDM .*$} $t "string MASKHINTS_NSDM $vals"]
    set p [ml::problems $f]
    case "partial $k values" [expr {[llength $p] == 1 && [string match "$f:$n: MASKHINTS value needs integer groups of four*" [lindex $p 0]]}] \
        "maglint: [lindex $p 0]"
}
case "partial 4 values (built)" [expr {[ml::problems $B/$cell.mag] eq {}}] "maglint passes the built .mag"
# and through the view step: gds.tcl refuses the 3-value copy before Magic reads it
lassign [magic $::REPO/scripts/gds.tcl $D/partial3/$cell.mag $D/partial3/out.gds] rc out
case "partial 3 values, gds.tcl" [expr {$rc != 0 && [regexp -line "^MAGLINT $D/partial3/$cell.mag:$n: MASKHINTS value needs integer groups of four" $out] && ![file exists $D/partial3/out.gds]}] \
    "gds.tcl stopped naming FILE:LINE (rc $rc)"

# ---- 1. Magic ---------------------------------------------------------------------------------
foreach kind {clean zerostamp} {
    set d $D/magic_$kind; file mkdir $d
    set t [slurp $B/$cell.mag]
    if {$kind eq "zerostamp"} { regsub -line {^timestamp \d+$} $t {timestamp 0} t }
    spit $d/$cell.mag $t
    foreach {step out} [list gds.tcl $d/$cell.gds lef.tcl $d/$cell.lef] {
        spit $out SENTINEL
        lassign [magic $::REPO/scripts/$step $d/$cell.mag $out] rc txt
        set tw [toolwarns $txt]
        set left [glob -nocomplain -directory $d *tmp*]
        if {$kind eq "clean"} {
            set ok [expr {$rc == 0 && [regexp -line {^MAGIC_DONE$} $txt] && $tw eq {} && [slurp $out] ne "SENTINEL"
                          && [regexp -line {^Mask-hint property number of values is not divisible by four\.  Truncated\.$} $txt]}]
            case "magic $kind $step" $ok "rc $rc, [llength $tw] TOOLWARN, output written, benign mask-hint message seen"
        } else {
            set ok [expr {$rc != 0 && [regexp -line {^MAGIC_DONE$} $txt]
                          && [lsearch -regexp $tw "^TOOLWARN [string map {. \\.} $d/$cell.mag]:\\?: magic: \"$cell\" has a zero timestamp"] >= 0
                          && [slurp $out] eq "SENTINEL" && $left eq {}}]
            case "magic $kind $step" $ok "rc $rc, [lindex $tw 0], earlier output kept: [expr {[slurp $out] eq "SENTINEL"}], temporaries left: [llength $left]"
        }
    }
}

# lockclash: Magic's file locking is on (tools/magic.sh says why); a second Magic that reads a .mag
# while the first holds it warns "already locked" and must fail; the holder itself passes. The
# holder signals once it has the cell and waits (by count) for the second to finish.
set d $D/magic_lock; file mkdir $d
spit $d/$cell.mag [slurp $B/$cell.mag]
spit $d/hold.tcl "load $d/$cell\nset f \[open $d/held w\]; close \$f\nset n 0\nwhile {!\[file exists $d/done\] && \[incr n\] < 1200} { after 100 }\nif {!\[file exists $d/done\]} { error \"second run never finished\" }\n"
set hch [open "|bash $::REPO/tools/magic.sh $d/hold.tcl 2>@1" r]
set n 0
while {![file exists $d/held] && [incr n] < 1200} { after 100 }
if {[file exists $d/held]} {
    spit $d/$cell.gds SENTINEL
    lassign [magic $::REPO/scripts/gds.tcl $d/$cell.mag $d/$cell.gds] rc txt
    set tw [toolwarns $txt]
    spit $d/done ""
    set htxt [read $hch]
    set hrc [catch {close $hch}]
    set ok [expr {$rc != 0 && [lsearch -regexp $tw {(?i)locked}] >= 0 && [slurp $d/$cell.gds] eq "SENTINEL"}]
    case "magic lockclash gds.tcl (second reader)" $ok "rc $rc, [lindex $tw 0], earlier output kept: [expr {[slurp $d/$cell.gds] eq "SENTINEL"}]"
    set hok [expr {!$hrc && [regexp -line {^MAGIC_DONE$} $htxt] && [toolwarns $htxt] eq {}}]
    case "magic lockclash holder" $hok "holder rc $hrc, [llength [toolwarns $htxt]] TOOLWARN"
} else {
    spit $d/done ""
    catch {close $hch}
    case "magic lockclash" 0 "TEST ERROR: the holding Magic never loaded the cell"
}

# ---- 2. netgen --------------------------------------------------------------------------------
foreach kind {clean include} {
    set d $D/netgen_$kind; file mkdir $d
    set t [slurp $::REPO/cells/$cell/$cell.cdl]
    # after the first line (SPICE's title line)
    if {$kind eq "include"} { regsub {\n} $t "\n.include nosuchfile.spice\n" t }
    spit $d/$cell.cdl $t
    file copy -force $B/$cell.lvs.spice $d/$cell.lvs.spice
    lassign [run tclsh $::REPO/scripts/lvs.tcl $cell $d/$cell.lvs.spice $d/$cell.cdl] rc out
    if {$kind eq "clean"} {
        case "netgen $kind" [expr {$rc == 0 && [regexp -line "^LVS $cell = PASS$" $out]}] [string range [lindex [regexp -all -inline -line {^LVS .*$} $out] 0] 0 300]
    } else {
        case "netgen $kind" [expr {$rc != 0 && [regexp "LVS $cell = FAIL: .*netgen complaint [string map {. \\.} $d/$cell.cdl]:\\?: netgen: Error in SPICE file include: No file \\S*/nosuchfile\\.spice" $out]}] \
            [string range [lindex [regexp -all -inline -line {^LVS .*$} $out] 0] 0 300]
    }
}

# ---- 3. KLayout -------------------------------------------------------------------------------
# a BOUNDARY with 2 points (layer 68/20) added before the first ENDSTR of a GDS
proc gds_boundary2 {in out} {
    set g [slurp $in]; set pos 0
    while {$pos < [string length $g]} {
        binary scan $g @${pos}Sucu len type
        if {$type == 7} { break }
        if {$len < 4} { error "gds_boundary2: bad record at $pos" }
        incr pos $len
    }
    set b [binary format SuccSuccSuSuccSuSuccIIIISucc 4 8 0 6 13 2 68 6 14 2 20 20 16 3 0 0 100 100 4 17 0]
    spit $out "[string range $g 0 [expr {$pos - 1}]]$b[string range $g $pos end]"
}
foreach kind {clean boundary2} {
    set d $D/klayout_$kind; file mkdir $d
    if {$kind eq "clean"} { file copy -force $::REPO/build/cells/tap_slice/tap_slice.gds $d/tap_slice.gds } \
    else { gds_boundary2 $::REPO/build/cells/tap_slice/tap_slice.gds $d/tap_slice.gds }
    lassign [run $::REPO/scripts/drc_klayout.sh $d/tap_slice.gds tap_slice $d/tap_slice.lyrdb] rc out
    set tw [toolwarns $out]
    if {$kind eq "clean"} {
        case "klayout $kind drc_klayout.sh" [expr {$rc == 0 && $tw eq {} && [regexp -line {^DRC_KLAYOUT tap_slice = 0 } $out]
            && [regexp {already initialized constant} [slurp $d/tap_slice.log]]}] "rc $rc, [llength $tw] TOOLWARN, deck's benign constant warnings in its log"
    } else {
        case "klayout $kind drc_klayout.sh" [expr {$rc != 0 && [lsearch -regexp $tw "^TOOLWARN [string map {. \\.} $d/tap_slice.gds]:\\?: klayout: Warning: BOUNDARY with less than 3 points ignored"] >= 0}] \
            "rc $rc, [lindex $tw 0]"
    }
    # the views rule of an array GDS: arrays_gds.py, then the scan of its log
    set log $d/ctx_tap_slice.gds.log
    lassign [run $::env(PYTHON_EXE) -W default $::REPO/scripts/arrays_gds.py $::REPO/build/arrays/ctx_tap_slice.mag $d/ctx.gds tap_slice=$d/tap_slice.gds] rc1 out
    spit $log $out
    lassign [run tclsh $::REPO/tools/toolwarn.tcl klayout $log $log] rc2 out2
    if {$kind eq "clean"} {
        case "klayout $kind arrays_gds.py" [expr {$rc1 == 0 && $rc2 == 0 && [regexp -line {^ARRAY_GDS ctx_tap_slice = } $out]}] "rc $rc1/$rc2"
    } else {
        case "klayout $kind arrays_gds.py" [expr {$rc1 == 0 && $rc2 != 0 && [regexp "TOOLWARN [string map {. \\.} $d/tap_slice.gds]:\\?: klayout: Warning: BOUNDARY with less than 3 points ignored" $out2]}] \
            "rc $rc1/$rc2, [lindex [toolwarns $out2] 0]"
    }
}

# ---- 4. ngspice -------------------------------------------------------------------------------
source $::REPO/scripts/ret_lib.tcl
set net $B/$cell.pex.spice
regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [slurp $net] -> ports
set conn {}; set ties {}
foreach p $ports {
    switch -- $p { VPWR - VPB { lappend conn vdd } VGND - VNB { lappend conn 0 } default { lappend conn n_$p; lappend ties "R_$p n_$p 0 1G" } }
}
foreach {kind corner extra} {clean_tt tt {} benign_ss ss {} zeror tt {Rbad vdd n_bad 0
Rb2 n_bad 0 1k} floating tt {Cfl vdd nfl 1f}} {
    set d $D/ngspice_$kind; file mkdir $d
    spit $d/.spiceinit "set num_threads=1\n"
    spit $d/op.cir "* toolwarn case $kind\n.include \"$::REPO/build/models/$corner.spice\"\n.include \"$net\"\nVdd vdd 0 [spec::get vdd]\nX1 $conn $cell\n[join $ties \n]\n$extra\n.control\nop\nprint all\n.endc\n.end\n"
    set rc [catch {ret::ngspice $d op.cir} err]
    set log [expr {[file exists $d/op.log] ? [slurp $d/op.log] : ""}]
    set ran [regexp -line {^vdd = } $log]
    switch -- $kind {
        clean_tt  { case "ngspice $kind" [expr {$rc == 0 && $ran}] "rc $rc $err" }
        benign_ss { case "ngspice $kind" [expr {$rc == 0 && $ran && [regexp -line {^Warning: Eta0 = -\S+ is negative\.$} $log]}] "rc $rc, Eta0 lines in the log: [regexp -all -line {^Warning: Eta0} $log] $err" }
        zeror     { case "ngspice $kind" [expr {$rc != 0 && $ran && [string match "*$d/op.log:*: ngspice: Warning: Value of resistor rbad is too small*" $err]}] $err }
        floating  { case "ngspice $kind" [expr {$rc != 0 && $ran && [string match "*$d/op.log:*: ngspice: Warning: singular matrix:  check node nfl*" $err]}] $err }
    }
}

# ---- 5. OpenSTA -------------------------------------------------------------------------------
make_targets block_signoff
set blk [spec::get blk_name]
set S $::REPO/build/block/signoff
set env(LIB) $::REPO/build/block/platform/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
set env(NETLIST) $S/$blk.v; set env(SPEF) $S/$blk.spef; set env(BLK) $blk
foreach kind {clean noport} {
    set d $D/sta_$kind; file mkdir $d
    set t [slurp $::REPO/build/block/src/$blk.sdc]
    if {$kind eq "noport"} { set t "[string trimright $t \n]\nset_load 0.005 \[get_ports {Q NOPE}\]\n" }
    spit $d/$blk.sdc $t
    set env(SDC) $d/$blk.sdc
    lassign [run sta -no_init -exit $::REPO/scripts/block_sta.tcl] rc out
    spit $d/sta.log $out
    lassign [run tclsh $::REPO/scripts/block_signoff.tcl -judge sta $d/sta.log] jrc jout
    set ran [regexp -line {^STA_DONE$} $out]
    if {$kind eq "clean"} {
        case "sta $kind" [expr {$ran && $jrc == 0 && [regexp -line {^SIGNOFF sta_warnings = 0$} $jout]}] "sta rc $rc, judge rc $jrc"
    } else {
        case "sta $kind" [expr {$ran && $jrc != 0 && [regexp {SIGNOFF FAIL: OpenSTA warnings: sta\.log:\d+: sta: Warning .*NOPE} $jout]}] \
            "judge rc $jrc: [lindex [regexp -all -inline -line {^SIGNOFF FAIL.*$} $jout] 0]"
    }
}

# ---- 6. the list's conditions, each just past (tw::scan on a tool's text): a listed message
#      outside the context its entry names is a warning again
set eta "Checking parameters for BSIM 4.5 model x1.x3:nshort_model.48\nWarning: Eta0 = -0.0286127 is negative.\n"
set gmin "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
set meas "Error: measure  dq  trig(TARG) : out of interval\n .meas tran dq trig v(ck) val=0.9 rise=1 td=4n targ v(q) val=0.9 rise=1 td=4n failed!\n"
set kl "/x/[spec::get kit]_mr.drc:53: warning: already initialized constant DRC::DRCEngine::FEOL\n/x/[spec::get kit]_mr.drc:44: warning: previous definition of FEOL was here\n"
foreach {name tool text logname want} [list \
    eta_bin48      ngspice $eta ss.log 0 \
    eta_bin47      ngspice [string map {model.48 model.47} $eta] ss.log 1 \
    gmin_completed ngspice "${gmin}Note: True gmin stepping completed\n" dc.log 0 \
    gmin_unsolved  ngspice "${gmin}Warning: True gmin stepping failed\n" dc.log 2 \
    meas_cons      ngspice $meas /b/char/tt/cons_setup_rise_0_0/lo.out 0 \
    meas_ckq       ngspice $meas /b/char/tt/ckq_0_0/ckq.out 2 \
    klayout_feol   klayout $kl deck.log 0 \
    klayout_other  klayout [string map {FEOL THR} $kl] deck.log 2 \
] {
    set w [tw::scan $tool $text $logname]
    case "list $name" [expr {[llength $w] == $want}] "[llength $w] warning(s) (want $want) [lindex $w 0]"
}

figure damage_warnings_cases $ncaught/$ncase cases "all as expected"
if {![llength $::T_FAILS]} { file delete -force $D }
finish
