# DRC-in-context layouts: tools/magic.sh scripts/arrays.tcl [out=DIR] [ff=CELL] [cells=LIST]
# Writes OUT/<name>.mag (default OUT = build/arrays), the cells taken from build/cells/<cell>/
# (made by `make gds`). Layouts:
#   ctx_<cell>  for every cell in cells (default spec cells): tap_slice | <cell> | tap_slice
#               (ctx_ret_msff is the flip-flop between taps)
#   arr_abut_<canary>  the same for each canary of spec canary_cells among cells (with the core)
#   arr_abut    three rows sharing rails: row 0 upright, row 1 flipped upside down (VPWR shared at
#               y=site_h), row 2 upright (VGND shared at 2*site_h); the flip-flop (ff=, default
#               ret_msff) upright and mirrored left-right next to each other, flipped and rotated in
#               row 1, fill_slice and tap_slice mixed in, tap_slice next to tap_slice; every
#               flip-flop touches a tap on at least one side, so every diffusion is within
#               1.5 flip-flop widths of a tap (latch-up rule LU.2/LU.3: 15 um).
# Instances are placed by their FIXED_BBOX origin (getcell with child/parent reference points).
# Every cell .mag passes tools/maglint.tcl before anything is written (Magic drops a malformed
# line without a word), and so does every array .mag this script saves.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source $::REPO/spec.tcl
spec::check_kit
set P(out)   $::REPO/build/arrays
set P(ff)    ret_msff
set P(cells) [spec::get cells]
set P(path)  {}
foreach kv $::margs {
    set i [string first = $kv]
    set k [string range $kv 0 [expr {$i - 1}]]; set v [string range $kv [expr {$i + 1}] end]
    if {![info exists P($k)]} { error "arrays: unknown key '$k'" }
    set P($k) $v
}
set H [spec::get site_h]
set dirs {}
foreach d [concat $P(path) [lsort [glob -nocomplain -type d $::REPO/build/cells/*]]] {
    lappend dirs [file normalize $d]; addpath [file normalize $d]
}
# width of a cell from its FIXED_BBOX (in the .mag's internal units)
proc magfile {c} {
    foreach d $::dirs { if {[file isfile $d/$c.mag]} { return $d/$c.mag } }
    error "arrays: no $c.mag in build/cells (run make gds) or path"
}
proc cellw {c} {
    set f [open [magfile $c]]; set t [read $f]; close $f
    if {![regexp {magscale (\d+) (\d+)} $t -> a b]} { set a 1; set b 1 }
    if {![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x0 y0 x1 y1]} { error "arrays: $c has no FIXED_BBOX" }
    set u [expr {0.01 * $a / $b}]
    if {abs(($y1 - $y0) * $u - $::H) > 1e-6} { error "arrays: $c is [expr {($y1-$y0)*$u}] um high, row is $::H" }
    return [expr {($x1 - $x0) * $u}]
}
proc um {x} { return [format %.3fum $x] }
# Magic 8.3.629 writes a subcell's path relative to the wrong folder (`use tap_slice tap_slice_0
# cells/tap_slice` in build/arrays/, for build/cells/tap_slice), and every load then warns "Parent
# cell lists instance ... at bad file path": write each use's path relative to the array's folder
proc fix_paths {mag} {
    set f [open $mag]; set t [read $f]; close $f
    set out {}
    foreach line [split $t \n] {
        if {[regexp {^use (\S+) +(\S+)( \S+)?$} $line -> c id p] && $p ne ""} {
            set rel [relpath [file dirname $mag] [file dirname [magfile $c]]]
            set line "use $c  $id $rel"
        }
        lappend out $line
    }
    set f [open $mag w]; puts -nonewline $f [join $out \n]; close $f
}
proc relpath {from to} {
    set a [file split [file normalize $from]]; set b [file split [file normalize $to]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    return [file join {*}[lrepeat [expr {[llength $a] - $i}] ..] {*}[lrange $b $i end]]
}
# place cell c with its left edge at x in row r; orientation N (upright), FN (mirrored
# left-right), FS (upside down), S (180); rows: even upright, odd upside down
proc place {c x y o} {
    set w [cellw $c]
    switch -- $o {
        N  { set cx 0;   set cy 0;       set ori 0 }
        FN { set cx $w;  set cy 0;       set ori h }
        FS { set cx 0;   set cy $::H;    set ori v }
        S  { set cx $w;  set cy $::H;    set ori 180 }
        default { error "arrays: orientation $o" }
    }
    getcell $c $ori child [um $cx] [um $cy] parent [um $x] [um $y]
    return [expr {$x + $w}]
}
proc row {y seq} {
    set x 0
    foreach {c o} $seq { set x [place $c $x $y $o] }
    return $x
}
proc build {name rows} {
    cg::new $name
    select top cell
    if {[llength [cellname list children]] > 0} { error "arrays: $name already has content" }
    set r 0
    foreach seq $rows {
        set o [expr {$r % 2 ? "FS" : "N"}]
        set s {}
        foreach {c oo} $seq { lappend s $c [expr {$oo eq "-" ? $o : $oo}] }
        row [expr {$r * $::H}] $s
        incr r
    }
    select clear
    cellname timestamp $name $cg::STAMP
    save $::P(out)/$name
    cellname timestamp [cellname list self] $cg::STAMP
    save $::P(out)/$name
    fix_paths $::P(out)/$name.mag
    ml::require $::P(out)/$name.mag $::dirs
    puts "ARRAY $name -> $::P(out)/$name.mag"
}
source $::REPO/tools/maglint.tcl
source $::REPO/tools/cellgen.tcl
foreach c [lsort -unique [concat $P(cells) [list $P(ff) tap_slice fill_slice]]] { ml::require [magfile $c] $dirs }
file mkdir $P(out)
foreach f [glob -nocomplain -directory $P(out) *.mag] { file delete $f }
set T tap_slice; set F fill_slice; set X $P(ff)
foreach c $P(cells) {
    if {$c eq "ret_msff"} { set c $X }
    set n [expr {$c eq $X ? "ctx_ret_msff" : "ctx_$c"}]
    build $n [list [list $T - $c - $T -]]
}
build arr_abut [list \
    [list $T - $X N  $X FN $T - $F - $X N  $T - $T - $F - $F -] \
    [list $T - $F - $X FS $T - $X S  $X FS $T - $F -] \
    [list $F - $T - $X FN $T - $X N  $F - $T - $F -]]
# arr_abut_<canary>, for each canary (spec canary_cells) among the cells: the canary upright, mirrored,
# flipped and rotated, next to itself (its I1 ends meeting: C FN | C N, where a notched nwell meets
# its mirror), next to the core flip-flop on both sides (as in a bank) and to taps and fills; every
# flip-flop touches a tap on one side (LU.2/LU.3 as arr_abut)
foreach C [spec::get canary_cells] {
    if {$C ni $P(cells)} continue
    build arr_abut_$C [list \
        [list $T - $C FN $C N  $T - $X N  $C FN $T - $F - $F -] \
        [list $T - $F - $C FS $T - $C S  $X FS $T - $C S  $C FS $T -] \
        [list $F - $T - $C FN $T - $X N  $C N  $T - $F -]]
}
