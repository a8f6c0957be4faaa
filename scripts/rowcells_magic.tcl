# Magic half of the row-cell DC test (issue 18; scripts/rowcells.tcl drives it, gate
# tests/04_function_rowcells.tcl). Run: tools/magic.sh scripts/rowcells_magic.tcl DIR/CELL.mag [key=value...]
# The .mag sits in its own run folder DIR (a copy); everything is written there, directly (the caller
# judges Magic's text itself: on a damaged copy Magic's "Ports ... are electrically shorted" is the
# finding, not a failure of the run).
#   always      CELL.dc.spice + CELL.ext: the LVS recipe (tools/magext.tcl: devices and connectivity,
#               ports joined inside the cell as zero-ohm resistors, which a DC bench can drive; the
#               R+C netlist writes a join as a 0 V source, a voltage-source loop in a bench)
#   tie=1       (a WELLTAP cell) two test layouts, flat copies of the cell with a piece of the row's
#               wells of length L on each side (x -L..0 and W..W+L; n-well yb..yt, p-well pb..yb, the
#               cell's own well bands), the rail as the only port and plain labels PROBEL / PROBER on
#               the far ends of the pieces; extracted with Magic's resistance extraction (extresist):
#                 tie_n: port VPWR (the cell's own label rect), labels on the n-well
#                 tie_p: port VGND, labels on the p-well, with deep n-well painted under exactly the
#                        p-well band: the p-well is Magic's substrate node otherwise, and Magic 8.3.629
#                        exits (segmentation) in extresist on a label there (seen); over deep n-well it is
#                        an ordinary node with the same sheet resistance (tech `resist (pwell,isosub)/well`)
#               The probes are plain labels and not ports: extresist with two ports on one net
#               also exits (seen), while a label is a breakpoint of the port's network.
#               Writes tie_<s>.ext, tie_<s>.res.ext (resistor network: rnode/resist lines, ohm).
#   keys: tie=0|1 Ln=UM Lp=UM (L of tie_n, tie_p) W=UM yb=UM yt=UM pb=UM vpwr=x0,y0,x1,y1 vgnd=x0,y0,x1,y1 (um)
# Prints ROWCELL_EXT_DONE, ROWCELL_TIE_DONE n|p as each step completes.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
source $::REPO/spec.tcl
spec::check_kit
source $::REPO/tools/maglint.tcl
source $::REPO/tools/magext.tcl
set mag [file normalize [lindex $::margs 0]]
if {![file isfile $mag]} { error "rowcells_magic: no layout file '$mag'" }
array set K [list tie 0 Ln [spec::get site_w] Lp [spec::get site_w] W [spec::get site_w] yb 0 yt 0 pb 0 vpwr {} vgnd {}]
foreach kv [lrange $::margs 1 end] {
    if {![regexp {^([^=]+)=(.*)$} $kv -> k v] || ![info exists K($k)]} { error "rowcells_magic: bad argument '$kv'" }
    set K($k) $v
}
set dir [file dirname $mag]
set cell [file rootname [file tail $mag]]
ml::require $mag [list $dir]
cd $dir
proc clean {name} {
    foreach ext {ext sim nodes res.ext} { file delete -force $name.$ext }
}
proc um {x} { format %.3fum $x }
clean $cell
load $dir/$cell -dereference
select top cell
mx::lvs_netlist $dir/$cell.dc.spice
puts "ROWCELL_EXT_DONE $cell"

if {$K(tie)} {
    set W $K(W)
    foreach side {n p} {
        set L $K(L$side)
        set xl [expr {-$L}]; set xr [expr {$W + $L}]
        set top tie_$side
        clean $top
        load $cell
        select top cell
        flatten $top
        load $top
        select top cell
        erase labels
        box [um $xl] [um $K(yb)] [um 0] [um $K(yt)]; paint nwell
        box [um $W] [um $K(yb)] [um $xr] [um $K(yt)]; paint nwell
        box [um $xl] [um $K(pb)] [um 0] [um $K(yb)]; paint pwell
        box [um $W] [um $K(pb)] [um $xr] [um $K(yb)]; paint pwell
        if {$side eq "n"} {
            lassign [split $K(vpwr) ,] x0 y0 x1 y1
            box [um $x0] [um $y0] [um $x1] [um $y1]; label VPWR c metal1; port make 1
            set yc [expr {($K(yb) + $K(yt)) / 2.0}]; set ly nwell
        } else {
            box [um $xl] [um $K(pb)] [um $xr] [um $K(yb)]; paint dnwell
            lassign [split $K(vgnd) ,] x0 y0 x1 y1
            box [um $x0] [um $y0] [um $x1] [um $y1]; label VGND c metal1; port make 1
            set yc [expr {($K(pb) + $K(yb)) / 2.0}]; set ly pwell
        }
        box [um $xl] [um [expr {$yc - 0.085}]] [um [expr {$xl + 0.17}]] [um [expr {$yc + 0.085}]]
        label PROBEL c $ly
        box [um [expr {$xr - 0.17}]] [um [expr {$yc - 0.085}]] [um $xr] [um [expr {$yc + 0.085}]]
        label PROBER c $ly
        select top cell
        extract do local
        extract do resistance
        extract no capacitance
        extract no coupling
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        if {![file isfile $dir/$top.res.ext]} { error "rowcells_magic: extresist wrote no $top.res.ext" }
        puts "ROWCELL_TIE_DONE $side"
    }
}
