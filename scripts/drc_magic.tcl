# Magic DRC of one layout, full rule deck: tools/magic.sh scripts/drc_magic.tcl CELL.mag [REPORT.txt]
# drc(full) (the default drc(fast) misses nwell.4 and the latch-up rules), euclidean distances,
# drc check + catchup (batch Magic has no background DRC), count with `drc list count total`.
# A hierarchical layout is flattened first so that every error, in any subcell or between cells,
# lands in one cell and is counted. Prints "DRC_MAGIC <cell> = N"; fails (exit 1) unless N is 0.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source $::REPO/spec.tcl
spec::check_kit
set mag [lindex $::margs 0]
set rpt [lindex $::margs 1]
if {$mag eq "" || ![file isfile $mag]} { error "drc_magic: no layout file '$mag'" }
set mag [file normalize $mag]
set top [file rootname [file tail $mag]]
# subcells: the cell's own folder and every build/cells/<cell> folder
set dirs [concat [list [file dirname $mag]] [lsort [glob -nocomplain -type d $::REPO/build/cells/*]]]
# the layout and every subcell .mag it uses pass the grammar check first (Magic drops a
# malformed line without a word, and would then judge a layout that lacks the shape)
source $::REPO/tools/maglint.tcl
set checked [ml::require $mag $dirs]
foreach d $dirs { addpath $d }
load [file rootname $mag] -dereference
ml::loaded_match $checked
if {[cellname list self] ne $top && [file tail [cellname list self]] ne $top} {
    error "drc_magic: loaded '[cellname list self]', expected '$top'"
}
select top cell
set kids [cellname list children]
if {[llength $kids] > 0} {
    flatten __flat_$top
    load __flat_$top
    select top cell
}
# an empty cell has zero errors: refuse it
set bb [box values]
if {[lindex $bb 2] <= [lindex $bb 0] || [lindex $bb 3] <= [lindex $bb 1]} {
    error "drc_magic: '$top' is empty"
}
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
# list the rules over the cell box grown by 1 um: a too-narrow shape at the box edge puts its
# error tile just outside the box (seen: li.1 on a 0.165 um li1 strip), where a listing over the
# box alone is empty although the count above is not (the listing only prints; the count judges)
box grow c 1um
set why [drc listall why]
if {$rpt ne ""} {
    file mkdir [file dirname $rpt]
    set f [open $rpt w]
    puts $f "cell $top drc(full) errors $n"
    foreach {rule boxes} $why { puts $f "$rule : [llength $boxes] : [lrange $boxes 0 4]" }
    close $f
}
puts "DRC_MAGIC $top = $n"
if {$n != 0} {
    puts "drc listall why: $why"
    foreach {rule boxes} $why {
        puts "  $rule ([llength $boxes]): [lrange $boxes 0 2]"
    }
    error "drc_magic: $top has $n errors"
}
