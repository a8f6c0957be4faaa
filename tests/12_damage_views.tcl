# Damage cases for the view build (make gds lef ext) and for netgen's complaints in LVS (issue 5,
# item 8), on COPIES under build/damage/views/run_<pid>/ (removed again when the test passes).
# 1. .mag grammar (tools/maglint.tcl, run by scripts/gds.tcl, lef.tcl, ext.tcl before Magic reads
#    the file; Magic itself drops a malformed line without a word and exits 0). Damaged copies of
#    the ret_msff .mag, one line changed:
#      rect3     a rect line cut to 3 numbers (`rect 1794 47 1824`)
#      keyword   the same line with an unknown keyword (`rec 1794 47 1824 175`)
#      badlayer  its section header with a layer Magic's tech does not know (`<< nmoss >>`)
#      reversed  the rect with x0 and x1 swapped
#    Each is caught only when gds.tcl, lef.tcl and ext.tcl each exit non-zero with the line
#    "MAGLINT FILE:LINE: <what is wrong>: <the damaged line>" (file, line number and text of the
#    damage), and the outputs that existed before (GDS, LEF, both netlists) are byte-identical
#    afterwards: once calling the scripts directly, once through make (BUILD=<copy> CELLS=ret_msff,
#    old outputs older than the damaged .mag, so make must run the steps). The undamaged copy
#    builds through make: LEF and LVS netlist byte-identical to build/cells/ret_msff/'s, GDS pins 0.
#    The grammar check's layer list holds every layer Magic's sky130A tech lists.
# 2. netgen complaints (scripts/lvs.tcl scans netgen's log): copies of the CDL against the built
#    LVS netlist:
#      noends    the .ENDS line deleted                 FAIL naming the CDL, line, "Missing .ENDS"
#      nodev     one device model made up (nodev_nfet_01v8)  FAIL naming CDL:line "undefined subcircuit nodev_nfet_01v8"
#      stdpfet   one pfet made the kit's sky130_fd_pr__pfet_01v8 (not a spec device)
#                                                       FAIL naming CDL:line "undefined subcircuit sky130_fd_pr__pfet_01v8"
#      untouched the CDL unchanged                      PASS
# 3. the same through the block LVS (scripts/block_lvs.tcl on the sign-off's inputs, after
#    `make block block_signoff`): untouched passes; noends and nodev stop it naming CDL:line.
# A tool error (a script that fails for another reason, lvs.tcl without a verdict, netgen without a
# report) is a TEST ERROR: the case fails, it never counts as caught.
# Run: tclsh tests/12_damage_views.tcl
source [file join [file dirname [info script]] views_lib.tcl]
source $::REPO/tools/maglint.tcl
set cell ret_msff
set B $::REPO/build/cells/$cell
set OUTS [list $cell.gds $cell.lef $cell.lvs.spice $cell.pex.spice]
make_targets {*}[lmap o $OUTS { set _ $B/$o }]
set D $::REPO/build/damage/views/run_[pid]
file delete -force $D; file mkdir $D
set fails {}
proc slurp {f} { set h [open $f]; fconfigure $h -translation binary; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; fconfigure $h -translation binary; puts -nonewline $h $t; close $h }
# every file of a folder (not the logs) -> content
proc snap {dir} {
    set s [dict create]
    foreach f [lsort [glob -nocomplain -directory $dir -type f *]] {
        if {[string match *.log $f]} { continue }
        dict set s [file tail $f] [slurp $f]
    }
    return $s
}
proc same {a b} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} { return "files [lsort [dict keys $a]] became [lsort [dict keys $b]]" }
    foreach k [dict keys $a] { if {[dict get $a $k] ne [dict get $b $k]} { return "$k changed" } }
    return ""
}

# ---- 0. the grammar check knows every layer Magic's tech lists, and passes the built .mag
spit $D/layers.tcl "puts \"TECH_LAYERS \[tech layers *\]\"\n"
lassign [magic $D/layers.tcl] rc out
if {$rc || ![regexp -line {^TECH_LAYERS (.*)$} $out -> tl] || [llength $tl] < 100} {
    lappend fails "TEST ERROR: Magic did not list its layers"; set tl {}
}
set missing [lmap l $tl { expr {$l in [ml::layers] ? [continue] : $l} }]
figure maglint_layers_missing [llength $missing] count "= 0 (of [llength $tl] Magic lists)"
if {[llength $missing]} { lappend fails "layers Magic knows but the grammar check refuses: $missing" }
set p [ml::problems $B/$cell.mag]
figure maglint_built_mag_problems [llength $p] count "= 0"
if {[llength $p]} { lappend fails "the built $cell.mag fails the grammar check: [lindex $p 0]" }

# ---- 1. damaged .mag copies
set T [slurp $B/$cell.mag]
set L [split $T \n]
# the damaged line: `rect 1794 47 1824 175` (issue 5), else the first rect of the first paint section
set n [lsearch -exact $L "rect 1794 47 1824 175"]
if {$n < 0} { set n [lsearch -regexp $L {^rect -?\d+ -?\d+ -?\d+ -?\d+$}] }
set h $n
while {$h > 0 && ![regexp {^<< (\S+) >>$} [lindex $L $h] -> lay]} { incr h -1 }
if {$n < 0 || $h <= 0} { puts "FAIL: TEST ERROR: no rect line in $B/$cell.mag"; exit 1 }
lassign [lrange [lindex $L $n] 1 end] x0 y0 x1 y1
set badlay ${lay}s
if {$badlay in [ml::layers]} { puts "FAIL: TEST ERROR: $badlay is a known layer"; exit 1 }
# case -> {line index, new text, what the check must say}
set DMG [list \
    rect3    [list $n "rect $x0 $y0 $x1"       "rect needs 4 integers x0 y0 x1 y1, got 3 field(s)"] \
    keyword  [list $n "rec $x0 $y0 $x1 $y1"    "unknown keyword 'rec'"] \
    badlayer [list $h "<< $badlay >>"          "unknown layer '$badlay' (not in the [spec::get kit] Magic tech)"] \
    reversed [list $n "rect $x1 $y0 $x0 $y1"   "rect needs x0 < x1 and y0 < y1"]]
puts "damage: line [expr {$n + 1}] '[lindex $L $n]' of section << $lay >> (line [expr {$h + 1}])"
proc damaged {i text} { return [join [lreplace $::L $i $i $text] \n] }
foreach {c spec} $DMG {
    lassign $spec i text msg
    set want "MAGLINT %s:[expr {$i + 1}]: $msg: $text"
    # (a) the scripts directly, old outputs next to the copy
    set d $D/$c/direct; file mkdir $d
    foreach o $OUTS { file copy $B/$o $d/$o }
    spit $d/$cell.mag [damaged $i $text]
    set before [snap $d]
    set got {}
    foreach s {gds lef ext} {
        lassign [magic $::REPO/scripts/$s.tcl $d/$cell.mag] rc out
        set line [format $want $d/$cell.mag]
        if {$rc == 0} { lappend got "$s.tcl passed"; lappend fails "damage '$c' not caught by $s.tcl" } \
        elseif {[lsearch -exact [split $out \n] $line] < 0} {
            lappend got "$s.tcl TEST ERROR"
            lappend fails "TEST ERROR: $s.tcl on '$c' failed without '$line': [lindex [lsearch -all -inline [split $out \n] *MAGIC_FAIL*] 0]"
        } else { lappend got "$s.tcl stopped" }
    }
    set diff [same $before [snap $d]]
    if {$diff ne ""} { lappend fails "'$c' direct: old outputs not untouched: $diff" }
    set okd [expr {$got eq {{gds.tcl stopped} {lef.tcl stopped} {ext.tcl stopped}} && $diff eq ""}]
    puts "  $c (scripts): [join $got {, }]; outputs [expr {$diff eq "" ? "byte-identical" : $diff}]"
    puts "    [format $want $d/$cell.mag]"
    # (b) through make, on a build folder of its own
    set m $D/$c/mk/cells/$cell; file mkdir $m
    foreach o $OUTS { file copy $B/$o $m/$o }
    spit $m/$cell.mag [damaged $i $text]
    foreach o $OUTS { file mtime $m/$o [expr {[file mtime $m/$cell.mag] - 100}] }
    set before [snap $m]
    lassign [run make -k -s -C $::REPO BUILD=$D/$c/mk CELLS=$cell gds lef ext] rc out
    set line [format $want $m/$cell.mag]
    set logs {}
    foreach s {gds lef ext} {
        if {[file isfile $m/$cell.$s.log] && [lsearch -exact [split [slurp $m/$cell.$s.log] \n] $line] >= 0} { lappend logs $s }
    }
    set diff [same $before [snap $m]]
    if {$rc == 0} { lappend fails "damage '$c' not caught by make" } \
    elseif {$logs ne {gds lef ext}} { lappend fails "TEST ERROR: make on '$c': only the {$logs} logs name '$line'" }
    if {$diff ne ""} { lappend fails "'$c' make: old outputs not untouched: $diff" }
    set okm [expr {$rc != 0 && $logs eq {gds lef ext} && $diff eq ""}]
    puts "  $c (make): exit $rc, logs naming the line: {$logs}; outputs [expr {$diff eq "" ? "byte-identical" : $diff}]"
    figure views_damage_${c}_caught [expr {$okd && $okm}] bool "= 1 (FILE:LINE named, outputs untouched)"
}
# the undamaged copy builds through make
set m $D/untouched/mk/cells/$cell; file mkdir $m
spit $m/$cell.mag $T
lassign [run make -s -C $::REPO BUILD=$D/untouched/mk CELLS=$cell gds lef ext] rc out
set ok [expr {$rc == 0 && [regexp -line "^GDS_PINS $cell = 0 " $out]}]
foreach o [list $cell.lef $cell.lvs.spice] {
    if {!([file isfile $m/$o] && [slurp $m/$o] eq [slurp $B/$o])} { set ok 0; lappend fails "untouched copy: $o differs from $B/$o" }
}
foreach o $OUTS { if {![file isfile $m/$o]} { set ok 0 } }
puts "  untouched (make): exit $rc; [join [regexp -all -inline -line {^(?:GDS_PINS|LEF_DONE|EXT_DONE) \S+} $out] {, }]"
figure views_damage_untouched_builds $ok bool "= 1"
if {!$ok} { puts $out; lappend fails "the undamaged copy does not build" }

# ---- 2. netgen complaints about the CDL
set cdl $::REPO/cells/$cell/$cell.cdl
set C [split [slurp $cdl] \n]
set ie [lsearch -regexp $C {(?i)^\.ends}]
set in [lsearch -regexp $C {^X\S* .* sky130_fd_pr__nfet_01v8 }]
set ip [lsearch -regexp $C {^X\S* .* sky130_fd_pr__pfet_01v8_hvt }]
if {$ie < 0 || $in < 0 || $ip < 0} { puts "FAIL: TEST ERROR: $cdl has no .ENDS / nfet / pfet line"; exit 1 }
# case -> {CDL lines, the complaint lvs.tcl must name (a glob, %s = the copy's path)}
# netgen names the last line it read when it misses the .ENDS
set nd [lreplace $C $ie $ie]
set last [llength $nd]
while {$last > 0 && [string trim [lindex $nd $last-1]] eq ""} { incr last -1 }
set CASES [list \
    untouched [list $C ""] \
    noends    [list $nd "*netgen complaint %s:$last: netgen: Missing .ENDS statement on subcircuit.*"] \
    nodev     [list [lreplace $C $in $in [regsub { sky130_fd_pr__nfet_01v8 } [lindex $C $in] { nodev_nfet_01v8 }]] \
                   "*netgen complaint %s:[expr {$in + 1}]: netgen: Call to undefined subcircuit nodev_nfet_01v8 *"] \
    stdpfet   [list [lreplace $C $ip $ip [regsub { sky130_fd_pr__pfet_01v8_hvt } [lindex $C $ip] { sky130_fd_pr__pfet_01v8 }]] \
                   "*netgen complaint %s:[expr {$ip + 1}]: netgen: Call to undefined subcircuit sky130_fd_pr__pfet_01v8 *"]]
foreach {c spec} $CASES {
    lassign $spec lines pat
    set d $D/cdl_$c; file mkdir $d
    file copy $B/$cell.lvs.spice $d/$cell.lvs.spice
    spit $d/$cell.cdl [join $lines \n]
    lassign [run tclsh $::REPO/scripts/lvs.tcl $cell $d/$cell.lvs.spice $d/$cell.cdl] rc out
    if {![regexp -line "^LVS $cell = (.*)\$" $out -> v]} {
        lappend fails "TEST ERROR: lvs.tcl gave no verdict on CDL '$c'"; set ok 0; set v "(no verdict)"
    } elseif {[regexp {netgen wrote no report|netgen exit status} $v]} {
        lappend fails "TEST ERROR: netgen did not run through on CDL '$c': $v"; set ok 0
    } elseif {$c eq "untouched"} {
        set ok [expr {$rc == 0 && $v eq "PASS"}]
        if {!$ok} { lappend fails "the untouched CDL fails LVS: $v" }
    } else {
        set ok [expr {$rc == 1 && [string match [format $pat $d/$cell.cdl] $v]}]
        if {$rc == 0} { lappend fails "CDL damage '$c' not caught by LVS" } \
        elseif {!$ok} { lappend fails "CDL damage '$c' failed LVS without naming '[format $pat $d/$cell.cdl]': $v" }
    }
    puts "  cdl $c: $v"
    figure lvs_cdl_damage_${c}_as_required $ok bool [expr {$c eq "untouched" ? "= 1 (passes)" : "= 1 (fails naming file, line, message)"}]
}

# ---- 3. the block LVS (scripts/block_lvs.tcl, run by make block_signoff) on the sign-off's own
#         inputs: the real CDLs pass; the ret_msff CDL without .ENDS, or with a made-up model,
#         must stop it (exit 1) with "BLOCK_LVS FAIL: netgen complaint FILE:LINE: ..."
lassign [run make -s -C $::REPO block block_signoff] rc out
set O $::REPO/build/block/signoff
set blk [spec::get blk_name]
if {$rc || ![file isfile $O/$blk.lay.spice] || ![file isfile $O/$blk.pwr.v]} {
    puts [join [lrange [split $out \n] end-10 end] \n]
    lappend fails "TEST ERROR: make block block_signoff (exit $rc) gave no sign-off inputs"
} else {
    set kit [spec::get kit]
    foreach {c lines pat} [list \
        untouched $C "" \
        noends    $nd "BLOCK_LVS FAIL: netgen complaint %s:$last: netgen: Missing .ENDS statement on subcircuit.*" \
        nodev     [lindex $CASES 5 0] "BLOCK_LVS FAIL: netgen complaint %s:[expr {$in + 1}]: netgen: Call to undefined subcircuit nodev_nfet_01v8 *"] {
        set d $D/block_$c; file mkdir $d
        spit $d/$cell.cdl [join $lines \n]
        set cdls {}
        foreach x [spec::get cells_row] { lappend cdls [expr {$x eq $cell ? "$d/$cell.cdl" : "$::REPO/cells/$x/$x.cdl"}] }
        set ::env(LAY) $O/$blk.lay.spice; set ::env(REF) $O/$blk.pwr.v; set ::env(CDLS) $cdls; set ::env(TOP) $blk
        set ::env(SETUP) $::env(PDK_ROOT)/$kit/libs.tech/netgen/${kit}_setup.tcl; set ::env(OUT) $d/lvs.txt
        lassign [run netgen -batch source $::REPO/scripts/block_lvs.tcl] rc out
        spit $d/lvs.log $out
        set said [lsearch -all -inline [split $out \n] {BLOCK_LVS FAIL:*}]
        if {![file isfile $d/lvs.txt]} {
            set ok 0; lappend fails "TEST ERROR: block LVS '$c': netgen wrote no report"
        } elseif {$c eq "untouched"} {
            set ok [expr {$rc == 0 && [regexp -line {^LVS_DONE$} $out] && ![llength $said]}]
            if {!$ok} { lappend fails "the block LVS with the real CDLs fails: [join $said {; }]" }
        } else {
            set p [format $pat $d/$cell.cdl]
            set ok [expr {$rc != 0 && [llength [lsearch -all -glob $said $p]] > 0}]
            if {$rc == 0} { lappend fails "block LVS: CDL damage '$c' not caught" } \
            elseif {!$ok} { lappend fails "block LVS: CDL damage '$c' failed without '$p': [join $said {; }]" }
        }
        puts "  block cdl $c: exit $rc; [expr {[llength $said] ? [lindex $said 0] : [lindex [split [string trim $out] \n] end]}]"
        figure block_lvs_cdl_damage_${c}_as_required $ok bool [expr {$c eq "untouched" ? "= 1 (passes)" : "= 1 (stops naming file, line, message)"}]
    }
}
if {[llength $fails]} { puts "FAIL: [join $fails {; }] (copies kept in $D)"; exit 1 }
file delete -force $D
puts PASS
