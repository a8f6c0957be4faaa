# Gate 12 (damaged cases for gate 10, the block sign-off): every sign-off check of
# scripts/block_signoff.tcl must catch a damaged COPY of its input, each just past its limit, and
# the undamaged copies must pass (or, for DRC while the cells are not yet clean, give exactly the
# sign-off's own items). Verdicts come from the sign-off's own code (block_signoff.tcl -judge ...);
# the tools run with the sign-off's commands and scripts (kit KLayout deck, scripts/block_magic.tcl,
# scripts/block_lvs.tcl, scripts/block_sta.tcl).
#   KLayout  one routed met1 wire of the top cell moved towards its neighbour: space = m1.2 - 0.01 um
#            must add items; moved to exactly m1.2 (0.14 um) must add none
#   Magic    one tap_slice removed (the one whose loss leaves the farthest flip-flop from a tap):
#            new LU.2/LU.3 errors; the met1 copies above: +errors at 0.13 um, none at 0.14 um
#   LVS      reference (write_verilog -include_pwr_gnd copy): two bits' D nets swapped; one ret_msff's
#            D and CK swapped; layout: one li1-met1 via (pin access) removed from a GDS copy and
#            re-extracted by Magic; one instance pin moved to a new net in the extracted netlist
#            copy. Each must fail; the unmodified inputs (and the re-extracted unmodified GDS) match.
#   STA      clock period = period - worst setup slack -/+ 0.01 ns: violation / none; hold input
#            delay (set_input_delay -min on D) = delay - D hold slack -/+ 0.01 ns: violation / none;
#            a Liberty copy with ret_msff CK->Q cell_fall halved: the CK->Q-fall path's slack moves
#            by 0.5 x (its arc delay) x derate_late, and the sign-off WNS by the expected amount.
# A case counts as caught only through the check it names: KLayout by a new item of the rule
# broken (m1.2), Magic by new errors of that rule (met1.2; LU.2/LU.3 for the tap), LVS by a netgen
# verdict other than a match in a complete report, STA by the sign-off's setup/hold violation line.
# A tool that did not run, crashed or gave no verdict (KLayout exit != 0 or no report; Magic without
# MAGIC_DRC_COUNT/MAGIC_EXT_DONE; netgen without LVS_DONE or "Final result"; OpenSTA without
# STA_DONE) is a TEST ERROR: the test fails and the case is not caught.
# The limits here are one-sided (space >= m1.2, latch-up distance, slack >= 0): each has its case
# just past (must fail) and just inside (must pass); the LVS cases are verdicts.
# Works on copies under build/damage/block/run_<pid>/ (removed when the test passes); build/block is
# only read, after `make block block_signoff`. Run: tclsh tests/12_damage_block.tcl   (NUM_CORES=2)
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $::REPO
set T0 [clock milliseconds]   ;# for the information figure at the end only
set kit [spec::check_kit]
set pdk $::env(PDK_ROOT)/$kit
set blk [spec::get blk_name]
set bits [spec::get blk_bits]
set B $::REPO/build/block
set O $B/signoff
set py $::env(PYTHON_EXE)
set thr [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]
proc rd {p} { set fh [open $p r]; set t [read $fh]; close $fh; return $t }
proc wr {p t} { set fh [open $p w]; puts -nonewline $fh $t; close $fh }
# A tool error fails the test (TEST ERROR), except inside the harness probes at the end, which
# break a tool's input on purpose and must be classed as tool errors (never as catches).
set ::PROBE 0; set ::PROBE_HITS 0
proc terr {msg} {
    if {$::PROBE} { puts "probe: tool error seen: $msg"; incr ::PROBE_HITS } else { check 0 "TEST ERROR: $msg" }
}
proc secs {} { format %.1f [expr {([clock milliseconds] - $::T0) / 1000.0}] }

# ---- the block and its sign-off (sign-off exits 1 while KLayout still flags the cells' implants:
# its outputs are complete all the same; what must hold is checked below)
lassign [run make -C $::REPO block] rc out
if {$rc} { puts [join [lrange [split $out \n] end-20 end] \n]; puts "FAIL: make block (exit $rc)"; exit 1 }
lassign [run make -C $::REPO block_signoff] rc out
puts "make block_signoff: exit $rc ([secs] s)"

# ---- own run folder; a consistent snapshot of the sign-off outputs (another make may rewrite them)
set D $::REPO/build/damage/block/run_[pid]
file delete -force $D; file mkdir $D/in
set lib $B/platform/lib/[spec::get lib_name]__[spec::get lib_corner_ci].lib
set snap [list $O/$blk.gds $O/$blk.pwr.v $O/$blk.v $O/$blk.spef $O/$blk.lay.spice $O/lvs.txt \
    $O/klayout_drc.lyrdb $O/magic.log $O/magic_drc.txt $O/sta.log $O/summary.tsv $B/src/$blk.sdc $lib]
set ok 0
for {set try 0} {$try < 6 && !$ok} {incr try} {
    if {$try} { after 10000 }
    if {![file exists $O/inputs.md5] || ![file exists $O/summary.tsv]} { continue }
    set m0 [rd $O/inputs.md5]
    if {[catch { foreach f $snap { file copy -force $f $D/in/ } }]} { continue }
    if {[file exists $O/inputs.md5] && [rd $O/inputs.md5] eq $m0} { set ok 1 }
}
if {!$ok} { puts "FAIL: no complete, stable sign-off output in $O (run make block block_signoff)"; exit 1 }
set I $D/in
set S {}
foreach line [split [string trim [rd $I/summary.tsv]] \n] { lassign [split $line \t] k v; if {$k ne "fail"} { dict set S $k $v } }
proc S {k} { if {[dict exists $::S $k]} { return [dict get $::S $k] }; return none }
if {![check [expr {[S standin_views] eq "0"}] "sign-off used real cell views (stand-ins [S standin_views])"]} { finish }
set cdls [lmap c [spec::get cells_row] { set _ $::REPO/cells/$c/$c.cdl }]

# ---- sign-off verdicts, by the sign-off's own code
proc judge {kind args} {
    lassign [run tclsh $::REPO/scripts/block_signoff.tcl -judge $kind {*}$args] rc out
    set d [dict create rc $rc fails {}]
    foreach line [split $out \n] {
        if {[regexp {^SIGNOFF FAIL: (.*)$} $line -> why]} { dict lappend d fails $why
        } elseif {[regexp {^SIGNOFF (\S+) = (.*)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}
proc jget {d k} { if {[dict exists $d $k]} { return [dict get $d $k] }; return none }

# ---- damaged GDS copies (KLayout Python): control, met1 moved (bad/ok), tap removed, via removed
wr $D/damage_gds.py {
import sys, math
import klayout.db as db
src, out, top, rule_um = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
def load():
    L = db.Layout(); L.read(src); return L, L.cell(top)
L, t = load()
dbu = L.dbu
rule = int(round(rule_um / dbu)); step = int(round(0.01 / dbu))
# control: read and written back, nothing changed
L.write(out + "/control.gds"); print("DMG control")
# met1: a routed wire (top-cell path of minimum width) moved across its axis towards the nearest
# met1 polygon of another net (another merged polygon) so that the space is rule-0.01 / rule
m1 = L.layer(68, 20)
allm1 = db.Region(t.begin_shapes_rec(m1)); merged = list(allm1.merged().each())
def poly_of(b):
    for k, p in enumerate(merged):
        if p.bbox().overlaps(b): return k
    return -1
cands = []
for s in t.shapes(m1).each():
    if not s.is_path() or s.path_width > int(round(0.14 / dbu)): continue
    b = s.bbox(); own = poly_of(b); hz = b.width() > b.height()
    for sgn in (1, -1):
        best = None
        for k, p in enumerate(merged):
            if k == own: continue
            o = p.bbox()
            if hz:
                if o.right <= b.left or o.left >= b.right: continue
                g = o.bottom - b.top if sgn > 0 else b.bottom - o.top
            else:
                if o.top <= b.bottom or o.bottom >= b.top: continue
                g = o.left - b.right if sgn > 0 else b.left - o.right
            if g > 0 and (best is None or g < best[0]): best = (g, k)
        if best and best[0] >= rule + step:
            cands.append((best[0], b.left, b.bottom, b.right, b.top, hz, sgn, best[1]))
cands.sort()
def moved(c, gap):
    g, x0, y0, x1, y1, hz, sgn, k = c
    d = (g - gap) * sgn
    v = db.Vector(0, d) if hz else db.Vector(d, 0)
    L2, t2 = load(); sh = t2.shapes(L2.layer(68, 20))
    for s in sh.each():
        if s.is_path() and s.bbox() == db.Box(x0, y0, x1, y1):
            sh.transform(s, db.Trans(v)); break
    else:
        raise SystemExit("shape lost")
    return L2, t2
def space_pairs(L2, t2):
    r = db.Region(t2.begin_shapes_rec(L2.layer(68, 20)))
    return r.merged(), r.space_check(rule, False, db.Metrics.Euclidian).count()
base_merged, base_pairs = space_pairs(L, t)
chosen = None
for c in cands:
    Lb, tb = moved(c, rule - step); Lo, to = moved(c, rule)
    mb, pb = space_pairs(Lb, tb); mo, po = space_pairs(Lo, to)
    # connectivity kept (same number of met1 polygons), the legal move adds no space pair, the bad one does
    if mb.count() == base_merged.count() and mo.count() == base_merged.count() and po == base_pairs and pb > base_pairs:
        chosen = c; Lb.write(out + "/m1_bad.gds"); Lo.write(out + "/m1_ok.gds"); break
if chosen is None: raise SystemExit("no met1 wire can be moved to the rule without other damage")
g, x0, y0, x1, y1, hz, sgn, k = chosen
print("DMG m1 wire (%.3f,%.3f;%.3f,%.3f) moved %s%s towards met1 (%s): space %.3f -> %.3f (bad) / %.3f (ok) um" % (
    x0 * dbu, y0 * dbu, x1 * dbu, y1 * dbu, "+" if sgn > 0 else "-", "y" if hz else "x", merged[k].bbox().to_dtype(dbu),
    g * dbu, (rule - step) * dbu, rule * dbu))
# tap: remove the tap_slice whose loss leaves a flip-flop farthest from any remaining tap
def insts(t2, name):
    return [i for i in t2.each_inst() if t2.layout().cell(i.cell_index).name == name]
taps = sorted(insts(t, "tap_slice"), key=lambda i: (i.bbox().bottom, i.bbox().left))
ffs = [i.bbox() for i in insts(t, "ret_msff")]
def far(rest):
    w = 0.0
    for f in ffs:
        for (x, y) in ((f.left, f.bottom), (f.left, f.top), (f.right, f.bottom), (f.right, f.top)):
            w = max(w, min(math.hypot(x - r.center().x, y - r.center().y) for r in rest) * dbu)
    return w
scores = [(far([r.bbox() for j, r in enumerate(taps) if j != k]), -k) for k in range(len(taps))]
w, mk = max(scores); k = -mk
L2, t2 = load()
tp = sorted(insts(t2, "tap_slice"), key=lambda i: (i.bbox().bottom, i.bbox().left))[k]
print("DMG tap removed at %s (chosen as the one whose loss leaves the largest flip-flop-corner to tap-centre distance: %.2f um, %.2f with all taps)" % (
    tp.bbox().to_dtype(dbu), w, far([r.bbox() for r in taps])))
tp.delete(); L2.write(out + "/notap.gds")
# via: remove one li1-met1 via of the top cell (every one is the single pin access of a flop pin)
L2, t2 = load()
vs = sorted(insts(t2, "VIA_L1M1_PR_MR"), key=lambda i: (i.bbox().bottom, i.bbox().left))
v = vs[len(vs) // 2]
print("DMG via VIA_L1M1_PR_MR removed at %s (%d such vias)" % (v.bbox().center().to_dtype(dbu), len(vs)))
v.delete(); L2.write(out + "/cut.gds")
}
file mkdir $D/gds
lassign [run $py $D/damage_gds.py $I/$blk.gds $D/gds $blk 0.14] rc out
puts [join [lsearch -all -inline [split $out \n] {DMG *}] \n]
if {![check [expr {$rc == 0}] "damaged GDS copies written"]} { puts $out; finish }
regexp -line {DMG m1 (.*)$} $out -> m1_what

# ---- KLayout: the sign-off's deck and options on the control and the two met1 copies
proc klayout_run {name} {
    global D pdk kit blk thr
    file delete -force $D/gds/$name.lyrdb
    lassign [run klayout -b -r $pdk/libs.tech/klayout/drc/${kit}_mr.drc -rd input=$D/gds/$name.gds \
        -rd top_cell=$blk -rd report=$D/gds/$name.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$thr] rc out
    wr $D/gds/$name.klayout.log $out
    # tool error: KLayout failed or wrote no report (a missing report would read as 0 items)
    set ::KERR($name) [expr {$rc != 0 || ![file exists $D/gds/$name.lyrdb] || ![regexp {<report-database>} [rd $D/gds/$name.lyrdb]]}]
    if {$::KERR($name)} { terr "KLayout on $name.gds: exit $rc, report [expr {[file exists $D/gds/$name.lyrdb] ? "incomplete" : "missing"}] ($D/gds/$name.klayout.log)" }
    return $D/gds/$name.lyrdb
}
# items of a report as "category|values" (a multiset as a dict of counts)
proc items {f} {
    set d {}
    if {![file exists $f]} { return $d }
    foreach {- it} [regexp -all -inline {<item>(.*?)</item>} [rd $f]] {
        regexp {<category>'?([^<']*)'?</category>} $it -> c
        regexp {<values>(.*?)</values>} $it -> v
        dict incr d "$c|[string trim $v]"
    }
    return $d
}
proc newitems {base dmg} {
    set n {}
    dict for {k c} $dmg { set b [expr {[dict exists $base $k] ? [dict get $base $k] : 0}]; if {$c > $b} { dict set n $k [expr {$c - $b}] } }
    return $n
}
proc count {d} { set s 0; dict for {k c} $d { incr s $c }; return $s }
set kbase_signoff [items $I/klayout_drc.lyrdb]
set kj [judge klayout [klayout_run control]]
set kbase [items $D/gds/control.lyrdb]
figure block_dmg_klayout_control [jget $kj klayout_drc_items] items "== sign-off's [S klayout_drc_items], same items (copy written back unchanged)"
check [expr {!$KERR(control) && [jget $kj klayout_drc_items] eq [S klayout_drc_items] && [count [newitems $kbase_signoff $kbase]] == 0 && [count [newitems $kbase $kbase_signoff]] == 0}] \
    "KLayout control copy gives exactly the sign-off's items"
foreach {tag lim} {bad "> 0 new (space m1.2 - 0.01 um)" ok "== 0 new (space = m1.2 0.14 um)"} {
    set j [judge klayout [klayout_run m1_$tag]]
    set new [newitems $kbase [items $D/gds/m1_$tag.lyrdb]]
    set cats [lsort -unique [lmap k [dict keys $new] { lindex [split $k |] 0 }]]
    figure block_dmg_klayout_m1space_$tag [count $new] "new items" "$lim; judge: [jget $j klayout_drc_items] items, new rules {$cats}"
    if {$KERR(m1_$tag)} continue
    if {$tag eq "bad"} {
        check [expr {[count $new] > 0 && $cats eq "m1.2" && [dict get $j rc] != 0 && [lsearch -glob [dict get $j fails] {KLayout DRC: * items}] >= 0}] "KLayout catches met1 space 0.13 um by rule m1.2 (new {$cats}): $m1_what"
    } else {
        check [expr {[count $new] == 0 && [jget $j klayout_drc_items] eq [jget $kj klayout_drc_items]}] "KLayout: met1 space exactly 0.14 um adds no item"
    }
}

# ---- Magic: scripts/block_magic.tcl (drc(full) + extraction), two at a time
proc magic_pair {a b} {
    global D blk
    set cmd {}
    foreach n [list $a $b] {
        if {$n eq ""} continue
        file mkdir $D/mag_$n
        file delete -force $D/mag_$n/magic.rc
        append cmd "( bash $::REPO/tools/magic.sh $::REPO/scripts/block_magic.tcl $D/gds/$n.gds $blk $D/mag_$n > $D/mag_$n/magic.log 2>&1; echo \$? > $D/mag_$n/magic.rc ) & "
    }
    append cmd wait
    run bash -c $cmd
}
# tool error: magic.sh failed, or Magic gave no DRC count or no extraction (the judge would read
# "none", which is not a verdict on the layout)
proc magic_err {n} {
    set d $::D/mag_$n
    set rc [expr {[file exists $d/magic.rc] ? [string trim [rd $d/magic.rc]] : "none"}]
    set log [expr {[file exists $d/magic.log] ? [rd $d/magic.log] : ""}]
    set bad [expr {$rc ne "0" || ![regexp {MAGIC_DRC_COUNT \d+} $log] || ![regexp {MAGIC_EXT_DONE} $log] || ![file exists $d/magic_drc.txt]}]
    if {$bad} { terr "Magic on $n.gds: exit $rc, completion lines [regexp -all {MAGIC_DRC_COUNT|MAGIC_EXT_DONE} $log]/2 ($d/magic.log)" }
    return $bad
}
# errors per Magic rule (the rule name in brackets at the end of the rule text), from magic_drc.txt
proc magic_rules {n} {
    set r {}
    foreach line [lrange [split [string trim [rd $::D/mag_$n/magic_drc.txt]] \n] 1 end] {
        lassign [split $line \t] c why
        if {![regexp {\(([^()]+)\)\s*$} $why -> rule]} { set rule $why }
        dict incr r $rule $c
    }
    return $r
}
proc magic_new {base n} {
    set new {}
    dict for {k c} [magic_rules $n] { set b [expr {[dict exists $base $k] ? [dict get $base $k] : 0}]; if {$c > $b} { dict set new $k [expr {$c - $b}] } }
    return $new
}
magic_pair control notap
magic_pair cut m1_bad
magic_pair m1_ok ""
set MERR {}
foreach n {control notap cut m1_bad m1_ok} { dict set MERR $n [magic_err $n] }
proc mj {n} { judge magic $::D/mag_$n/magic.log $::D/mag_$n/magic_drc.txt }
set mc [mj control]
set mbase [jget $mc magic_drc_count]
figure block_dmg_magic_control $mbase errors "== sign-off's [S magic_drc_count]"
check [expr {![dict get $MERR control] && [string is integer -strict $mbase] && $mbase == [S magic_drc_count]}] "Magic control copy gives the sign-off's count"
set mrbase [expr {[dict get $MERR control] ? {} : [magic_rules control]}]
if {![dict get $MERR control] && ![dict get $MERR notap]} {
    set mn [mj notap]
    set new [magic_new $mrbase notap]
    set lu [lsearch -all -inline -regexp [dict keys $new] {^LU\.[23]$}]
    figure block_dmg_magic_notap [jget $mn magic_drc_count] errors "> control $mbase, new errors of LU.2/LU.3 (new: $new)"
    check [expr {[llength $lu] > 0 && [dict get $mn rc] != 0 && [lsearch -glob [dict get $mn fails] {Magic drc(full): * errors}] >= 0}] \
        "Magic drc(full) catches a removed tap_slice by the latch-up rules {$lu}"
}
foreach {tag lim} [list bad "> control $mbase, new errors of met1.2 (space 0.13 um)" ok "== control $mbase, no new rule (space 0.14 um)"] {
    if {[dict get $MERR control] || [dict get $MERR m1_$tag]} continue
    set j [mj m1_$tag]
    set new [magic_new $mrbase m1_$tag]
    figure block_dmg_magic_m1space_$tag [jget $j magic_drc_count] errors "$lim (new: [expr {[dict size $new] ? $new : "none"}])"
    if {$tag eq "bad"} {
        check [expr {[dict keys $new] eq "met1.2" && [dict get $j rc] != 0 && [lsearch -glob [dict get $j fails] {Magic drc(full): * errors}] >= 0}] "Magic catches met1 space 0.13 um by rule met1.2 alone"
    } else {
        check [expr {[dict size $new] == 0 && [jget $j magic_drc_count] eq $mbase}] "Magic: met1 space exactly 0.14 um adds no error"
    }
}

# ---- LVS: scripts/block_lvs.tcl (netgen), judged by the sign-off
proc lvs {name lay ref} {
    global D blk cdls pdk kit
    set ::env(LAY) $lay; set ::env(REF) $ref; set ::env(CDLS) $cdls; set ::env(TOP) $blk
    set ::env(SETUP) $pdk/libs.tech/netgen/${kit}_setup.tcl; set ::env(OUT) $D/lvs_$name.txt
    file delete -force $D/lvs_$name.txt
    lassign [run netgen -batch source $::REPO/scripts/block_lvs.tcl] rc out
    wr $D/lvs_$name.log $out
    set j [judge lvs $D/lvs_$name.txt]
    # tool error: netgen failed, did not finish the script, or wrote no final result (the judge would
    # read a missing report as "fail")
    set err [expr {$rc != 0 || ![regexp -line {^LVS_DONE} $out] || ![file exists $D/lvs_$name.txt] || ![regexp {Final result:} [rd $D/lvs_$name.txt]]}]
    if {$err} { terr "netgen on $name: exit $rc, LVS_DONE [regexp -line {^LVS_DONE} $out], report [file exists $D/lvs_$name.txt] ($D/lvs_$name.log)" }
    dict set j tool_error $err
    return $j
}
# caught by LVS: a complete netgen run whose verdict is not a match
proc lvs_caught {j} { expr {![dict get $j tool_error] && [jget $j lvs] eq "fail" && [jget $j lvs_final] ne "none" && [dict get $j rc] != 0 && [lsearch -exact [dict get $j fails] "LVS: fail"] >= 0} }
proc lvs_match {j} { expr {![dict get $j tool_error] && [jget $j lvs] eq "match" && [dict get $j rc] == 0} }
proc lvs_fig {name j lim} {
    figure block_dmg_lvs_$name [jget $j lvs] verdict "$lim ([jget $j lvs_final][expr {[jget $j lvs_flags] ne "none" ? "; [jget $j lvs_flags]" : ""}])"
}
set ref [rd $I/$blk.pwr.v]
# ret_msff instances by bit: name -> connection text
set inst {}
foreach {all name conn} [regexp -all -inline {ret_msff\s+(\\r\[\d+\]\S*)\s+\(([^;]*)\);} $ref] { dict set inst $name $conn }
proc bit {name} { regexp {\[(\d+)\]} $name -> n; return $n }
proc inst_of {b} { foreach n [dict keys $::inst] { if {[bit $n] == $b} { return $n } }; error "no bit $b" }
proc pin_net {conn pin} { regexp "\\.$pin\\((\[^)\]*)\\)" $conn -> n; return $n }
proc set_pin {conn pin net} {
    regexp -indices "\\.$pin\\((\[^)\]*)\\)" $conn -> r
    string replace $conn [lindex $r 0] [lindex $r 1] $net
}
proc ref_with {changes} {
    set t $::ref
    foreach {name conn} $changes { set t [string map [list [dict get $::inst $name] $conn] $t] }
    return $t
}
set lvs_ok [check [expr {[dict size $inst] == $bits}] "reference netlist has $bits ret_msff ([dict size $inst])"]
# controls: the sign-off's own inputs, and Magic's extraction of the written-back control GDS
set j [lvs control $I/$blk.lay.spice $I/$blk.pwr.v]
lvs_fig control $j "match (unmodified sign-off inputs)"
check [lvs_match $j] "LVS control: unmodified inputs match"
set j [lvs control_gds $D/mag_control/$blk.lay.spice $I/$blk.pwr.v]
lvs_fig control_gds $j "match (control GDS copy re-extracted)"
check [expr {![dict get $MERR control] && [lvs_match $j]}] "LVS control: re-extracted control copy matches"
if {$lvs_ok} {
    # (a) two bits' D nets swapped: the chain order broken
    set a [inst_of [expr {$bits / 4}]]; set b [inst_of [expr {3 * $bits / 4}]]
    set ca [dict get $inst $a]; set cb [dict get $inst $b]
    wr $D/ref_dswap.v [ref_with [list $a [set_pin $ca D [pin_net $cb D]] $b [set_pin $cb D [pin_net $ca D]]]]
    set j [lvs dswap $I/$blk.lay.spice $D/ref_dswap.v]
    lvs_fig dswap $j "fail (D of bit [bit $a] and bit [bit $b] swapped in the reference)"
    check [lvs_caught $j] "LVS catches two bits' D nets swapped"
    # (b) one ret_msff's D and CK swapped
    set c [inst_of [expr {$bits / 2}]]; set cc [dict get $inst $c]
    wr $D/ref_pinswap.v [ref_with [list $c [set_pin [set_pin $cc D [pin_net $cc CK]] CK [pin_net $cc D]]]]
    set j [lvs pinswap $I/$blk.lay.spice $D/ref_pinswap.v]
    lvs_fig pinswap $j "fail (bit [bit $c]: D and CK swapped in the reference)"
    check [lvs_caught $j] "LVS catches one ret_msff's D and CK swapped"
}
# (c1) layout: a GDS copy without one li1-met1 via, re-extracted by Magic
proc topnets {f} {
    set t [rd $f]; set k [string last ".subckt" $t]; set nets {}
    foreach line [split [string range $t $k end] \n] {
        if {[string match X* $line]} { foreach w [lrange $line 1 end-1] { dict set nets $w 1 } }
    }
    return [dict size $nets]
}
set n0 [topnets $D/mag_control/$blk.lay.spice]
set n1 [expr {[file exists $D/mag_cut/$blk.lay.spice] ? [topnets $D/mag_cut/$blk.lay.spice] : "none"}]
regexp -line {DMG via (.*)$} $out -> via_what
set j [lvs cut_gds $D/mag_cut/$blk.lay.spice $I/$blk.pwr.v]
lvs_fig cut_gds $j "fail (via $via_what; top-level nets $n0 -> $n1)"
check [expr {![dict get $MERR cut] && $n1 ne "none" && $n1 > $n0 && [lvs_caught $j]}] "LVS catches a net cut in the layout (one via removed)"
# (c2) extracted netlist copy: one flip-flop's D pin taken off its net (the wire deleted)
set lay [rd $I/$blk.lay.spice]
set k [string last ".subckt $blk " $lay]
set xl [lsearch -all -inline [split [string range $lay $k end] \n] {X*}]
set line [lindex $xl [expr {[llength $xl] / 2}]]
# pins in the order of the ret_msff .subckt line of the same file
regexp {\.subckt ret_msff ([^\n]*)} $lay -> ffpins
set di [expr {[lsearch $ffpins D] + 1}]
set cutline [lreplace $line $di $di dmg_cut_net]
wr $D/lay_cut.spice [string replace $lay $k end [string map [list $line [join $cutline " "]] [string range $lay $k end]]]
set j [lvs cut_netlist $D/lay_cut.spice $I/$blk.pwr.v]
lvs_fig cut_netlist $j "fail ([lindex $line 0] D: [lindex $line $di] -> dmg_cut_net in the extracted netlist)"
check [expr {$cutline ne $line && [lvs_caught $j]}] "LVS catches a wire deleted in the extracted netlist"

# ---- STA: scripts/block_sta.tcl, judged by the sign-off; a measurement script for the exact numbers
proc sta_run {name sdc lib} {
    global D I blk
    set ::env(LIB) $lib; set ::env(NETLIST) $I/$blk.v; set ::env(SDC) $sdc; set ::env(SPEF) $I/$blk.spef; set ::env(BLK) $blk
    lassign [run sta -no_init -exit $::REPO/scripts/block_sta.tcl] rc out
    wr $D/sta_$name.log $out
    set j [judge sta $D/sta_$name.log]
    # tool error: OpenSTA failed or did not reach STA_DONE (the judge would say "STA incomplete")
    set err [expr {$rc != 0 || ![regexp -line {^STA_DONE} $out] || ![string is double -strict [jget $j sta_setup_wns]] || ![string is double -strict [jget $j sta_hold_wns]]}]
    if {$err} { terr "OpenSTA on $name: exit $rc, STA_DONE [regexp -line {^STA_DONE} $out] ($D/sta_$name.log)" }
    dict set j tool_error $err
    return $j
}
wr $D/sta_measure.tcl {
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(BLK)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
puts "M ws [sta::format_time [sta::worst_slack_cmd max] 6] wh [sta::format_time [sta::worst_slack_cmd min] 6]"
# (a search's path ends are freed by the next search: read each one before searching again)
set pr [lindex [find_timing_paths -path_delay max -rise_to [get_ports Q]] 0]
set qrise [get_property $pr slack]
set pf [lindex [find_timing_paths -path_delay max -fall_to [get_ports Q]] 0]
set qfall [get_property $pf slack]
# the launching flop's Q pin (first point of the path) and its only arc, CK->Q
set qpin [get_property [lindex [get_property $pf points] 0] pin]
set e [get_timing_edges -to $qpin]
if {[llength $e] != 1} { error "expected one arc to [get_full_name $qpin]" }
puts "M qfall_slack $qfall qrise_slack $qrise ck_q_fall [get_property $e delay_max_fall] ck_q_rise [get_property $e delay_max_rise] from [get_full_name [get_property $e from_pin]]"
set ph [lindex [find_timing_paths -path_delay min -from [get_ports D]] 0]
puts "M dhold_slack [get_property $ph slack] to [get_full_name [get_property $ph endpoint]]"
}
proc measure {sdc lib} {
    global D I blk
    set ::env(LIB) $lib; set ::env(NETLIST) $I/$blk.v; set ::env(SDC) $sdc; set ::env(SPEF) $I/$blk.spef; set ::env(BLK) $blk
    lassign [run sta -no_init -exit $D/sta_measure.tcl] rc out
    set m {}
    foreach line [lsearch -all -inline [split $out \n] {M *}] { foreach {k v} [lrange $line 1 end] { dict set m $k $v } }
    # tool error: OpenSTA failed or a figure is missing
    set miss [lmap k {ws wh qfall_slack qrise_slack ck_q_fall ck_q_rise from dhold_slack} { expr {[dict exists $m $k] ? [continue] : $k} }]
    if {$rc != 0 || [llength $miss]} { terr "OpenSTA measurement with [file tail $lib]: exit $rc, missing {$miss}"; return {} }
    return $m
}
set sdc [rd $I/$blk.sdc]
set j [sta_run control $I/$blk.sdc $I/[file tail $lib]]
figure block_dmg_sta_control "[jget $j sta_setup_wns] / [jget $j sta_hold_wns]" "ns setup/hold WNS" \
    ">= 0, == sign-off's [S sta_setup_wns] / [S sta_hold_wns]"
set sta_ok [check [expr {![dict get $j tool_error] && [dict get $j rc] == 0 && [jget $j sta_setup_wns] eq [S sta_setup_wns] && [jget $j sta_hold_wns] eq [S sta_hold_wns]}] \
    "STA control: unmodified inputs pass, same figures as the sign-off"]
set m [measure $I/$blk.sdc $I/[file tail $lib]]
puts "STA measured: $m"
if {$sta_ok && [dict size $m] >= 8} {
    set P [spec::get sdc_period]; set ws [dict get $m ws]
    if {![regexp {create_clock .*-period ([0-9.]+)} $sdc -> Psdc] || $Psdc != $P} { check 0 "SDC period is spec sdc_period $P" }
    foreach {tag d lim} {bad -0.01 "violation (WNS -0.01)" ok 0.01 "none (WNS +0.01)"} {
        set p [format %.6f [expr {$P - $ws + $d}]]
        regsub {(create_clock [^\n]*-period )[0-9.]+} $sdc "\\1$p" t
        wr $D/period_$tag.sdc $t
        set j [sta_run period_$tag $D/period_$tag.sdc $I/[file tail $lib]]
        figure block_dmg_sta_period_$tag [jget $j sta_setup_wns] "ns WNS" "$lim at period $p ns = $P - $ws [expr {$d < 0 ? "-" : "+"}] 0.01"
        if {$tag eq "bad"} {
            check [expr {![dict get $j tool_error] && [dict get $j rc] != 0 && [jget $j sta_setup_wns] < 0 && [dict get $j fails] eq [list "setup violation: [jget $j sta_setup_wns] ns"]}] "STA catches the period 0.01 ns below the setup limit (setup violation alone)"
        } else {
            check [expr {![dict get $j tool_error] && [dict get $j rc] == 0 && [jget $j sta_setup_wns] >= 0}] "STA passes the period 0.01 ns above the setup limit"
        }
    }
    # hold: the D input's min (hold-side) delay moved past its hold slack
    set din [spec::get sdc_in_delay]; set sh [dict get $m dhold_slack]
    foreach {tag d lim} {bad -0.01 "violation (hold WNS -0.01)" ok 0.01 "none (hold WNS +0.01)"} {
        set x [format %.6f [expr {$din - $sh + $d}]]
        wr $D/hold_$tag.sdc "$sdc\nset_input_delay -min $x -clock \[get_clocks {[spec::get sdc_clock_port]}\] \[get_ports {D}\]\n"
        set j [sta_run hold_$tag $D/hold_$tag.sdc $I/[file tail $lib]]
        figure block_dmg_sta_hold_$tag [jget $j sta_hold_wns] "ns hold WNS" "$lim at D min input delay $x ns = $din - $sh [expr {$d < 0 ? "-" : "+"}] 0.01"
        if {$tag eq "bad"} {
            check [expr {![dict get $j tool_error] && [dict get $j rc] != 0 && [jget $j sta_hold_wns] < 0 && [dict get $j fails] eq [list "hold violation: [jget $j sta_hold_wns] ns"]}] "STA catches the D input delay 0.01 ns past the hold limit (hold violation alone)"
        } else {
            check [expr {![dict get $j tool_error] && [dict get $j rc] == 0 && [jget $j sta_hold_wns] >= 0}] "STA passes the D input delay 0.01 ns inside the hold limit"
        }
    }
    # Liberty copy: ret_msff CK->Q delay table (cell_rise or cell_fall, the Q transition of the worst
    # setup path) halved; the output port's paths set the WNS (output delay), so the new WNS is
    # min(other Q transition's slack, this one + 0.5 x arc delay x derate_late)
    set tr [expr {[dict get $m qrise_slack] <= [dict get $m qfall_slack] ? "rise" : "fall"}]
    set ot [expr {$tr eq "rise" ? "fall" : "rise"}]
    set lt [rd $I/[file tail $lib]]
    set c0 [string first {cell ("ret_msff")} $lt]
    set q0 [string first {pin ("Q")} $lt $c0]
    set k0 [string first "cell_$tr (" $lt $q0]
    set a [string first "values(" $lt $k0]; set b [string first ");" $lt $a]
    set vals [string range $lt [expr {$a + 7}] [expr {$b - 1}]]
    set half [subst -nobackslashes -novariables [regsub -all {[0-9][0-9.eE+-]*} $vals {[format %.6g [expr {0.5 * &}]]}]]
    wr $D/lib_half.lib [string replace $lt [expr {$a + 7}] [expr {$b - 1}] $half]
    set m2 [measure $I/$blk.sdc $D/lib_half.lib]
    puts "STA measured (half cell_$tr): $m2"
    if {![dict size $m2]} { finish }
    set der [spec::get derate_late]
    set exp_d [expr {0.5 * [dict get $m ck_q_$tr] * $der}]
    set got_d [expr {[dict get $m2 q${tr}_slack] - [dict get $m q${tr}_slack]}]
    figure block_dmg_sta_lib_half_slack_change [format %.6f $got_d] ns \
        "== 0.5 x CK->Q $tr [dict get $m ck_q_$tr] ns x derate $der = [format %.6f $exp_d] ns +- 0.0005 (ret_msff cell_$tr table halved; arc [dict get $m from] -> Q)"
    check [expr {$c0 >= 0 && $q0 > $c0 && $k0 > $q0 && abs($got_d - $exp_d) <= 0.0005 && $got_d > 0.001}] "STA reads the halved Liberty delay (Q $tr path slack change as expected)"
    check [expr {abs([dict get $m ws] - min([dict get $m qrise_slack], [dict get $m qfall_slack])) < 1e-6}] "the output port's path sets the setup WNS (so the expected WNS below applies)"
    set j [sta_run lib_half $I/$blk.sdc $D/lib_half.lib]
    set exp_w [expr {min([dict get $m q${ot}_slack], [dict get $m q${tr}_slack] + $exp_d)}]
    figure block_dmg_sta_lib_half_wns [jget $j sta_setup_wns] ns "sign-off WNS == min(Q $ot path [dict get $m q${ot}_slack], Q $tr path + change) = [format %.4f $exp_w] +- 0.0006 (was [S sta_setup_wns])"
    check [expr {![dict get $j tool_error] && [string is double -strict [jget $j sta_setup_wns]] && abs([jget $j sta_setup_wns] - $exp_w) <= 0.0006 && [jget $j sta_setup_wns] != [S sta_setup_wns]}] \
        "sign-off STA figure moves with the halved Liberty delay"
} else {
    check 0 "STA measurement complete ($m)"
}

# ---- harness probes: each tool on a missing input must be classed as a tool error. The sign-off's
# judge alone reads each of these as a failed check (KLayout "no report", Magic "incomplete", LVS
# "fail", STA "incomplete"): the classes above keep such a failure from counting as a catch.
set ::PROBE 1
foreach {tool body} {
    KLayout { klayout_run probe_missing; set e $KERR(probe_missing); set v [judge klayout $D/gds/probe_missing.lyrdb] }
    Magic   { magic_pair probe_missing ""; set e [magic_err probe_missing]; set v [mj probe_missing] }
    netgen  { set v [lvs probe_missing $D/no_such_layout.spice $I/$blk.pwr.v]; set e [dict get $v tool_error] }
    OpenSTA { set v [sta_run probe_missing $I/$blk.sdc $D/no_such.lib]; set e [dict get $v tool_error] }
} {
    set h0 $::PROBE_HITS
    eval $body
    figure block_dmg_probe_[string tolower $tool] $e bool "= 1 (a $tool run on a missing input is a tool error; the judge alone says rc [dict get $v rc])"
    check [expr {$e == 1 && $::PROBE_HITS > $h0}] "probe: $tool on a missing input is classed as a tool error, not a catch"
}
set ::PROBE 0
figure block_dmg_time [secs] s "info only"
if {![llength $::T_FAILS]} { file delete -force $D } else { puts "copies kept in $D" }
finish
