# Shared pieces of the Magic cell generators (cells/<cell>/<cell>_lay.tcl), sourced inside Magic:
# units, painting, key=value arguments, the row frame every cell of the row shares (rails,
# implant/Vt bands) and the byte-reproducible save. The cell-specific drawing stays in the cell.
source [file join [file dirname [file normalize [info script]]] kitcheck.tcl]
namespace eval cg {
    namespace export sn um rect pin
    # The fixed timestamp of every .mag we write (cells and arrays): constant, so the files are
    # byte-reproducible, and not 0, which Magic takes for "never saved" and reports on every load
    # ("has a zero timestamp; it should be written out", "Timestamp mismatches found") (issue 6)
    variable STAMP 1
}

# snap to the 0.005 um manufacturing grid and write with the unit (bare numbers are lambda)
proc cg::sn {x} { return [expr {round($x * 200.0) / 200.0}] }
proc cg::um {x} { return [format %.3fum [sn $x]] }
proc cg::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# OUTDIR key=value...: sets the caller's array PV for known keys (PV holds the defaults)
proc cg::args {who margs PV} {
    upvar 1 $PV P
    set outdir [lindex $margs 0]
    if {$outdir eq ""} { error "usage: $who OUTDIR \[key=value...\]" }
    foreach kv [lrange $margs 1 end] {
        if {![regexp {^([^=]+)=(.*)$} $kv -> k v]} { error "$who: bad argument '$kv' (key=value)" }
        if {![info exists P($k)]} { error "$who: unknown key '$k' (known: [lsort [array names P]])" }
        set P($k) $v
    }
    return $outdir
}

# a pin of a one-site row cell (tap, fill): label, port in CDL order, abutment shape
proc cg::pin {name layer idx use x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $idx
    port use $use
    port class bidirectional
    port shape abutment
}

# met1 rails (width rw) centred on y=0 (VGND) and y=h (VPWR), li1 under them, mcons every site
proc cg::rails {w h rw} {
    set r [expr {$rw / 2.0}]
    foreach y [list 0 $h] {
        rect metal1 0 [expr {$y - $r}] $w [expr {$y + $r}]
        rect locali 0 [expr {$y - 0.085}] $w [expr {$y + 0.085}]
        for {set x 0.145} {$x + 0.17 <= $w - 0.1} {set x [expr {$x + 0.46}]} {
            rect viali $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        }
    }
}

# Implant and Vt bands of the row (GDS only, cell properties MASKHINTS_<layer> in um, OR'd into
# the layer): Magic derives NSDM/PSDM/HVTP from the devices and stops short of the cell edges, so
# abutted or flipped neighbours would see nsdm/psdm/hvtp spacing errors. Kit style: NSDM from
# 0.19 below the bottom edge to yb, PSDM from yb to 0.19 above the top edge, HVTP yb..h.
proc cg::bands {w h yb} {
    property MASKHINTS_NSDM [um 0] [um -0.19] [um $w] [um $yb]
    property MASKHINTS_PSDM [um 0] [um $yb] [um $w] [um [expr {$h + 0.19}]]
    property MASKHINTS_HVTP [um 0] [um $yb] [um $w] [um $h]
}

# a new, empty cell to draw in (-silent: a cell without a file is what we want, not a warning)
proc cg::new {name} { load $name -silent }

# LEF properties and a byte-reproducible save (timestamp cg::STAMP, saved twice: toolchain notes)
proc cg::finish {cell outdir w h lefclass} {
    property FIXED_BBOX "0 0 [um $w] [um $h]"
    property LEFclass $lefclass
    property LEFsite [spec::get site]
    property LEFsymmetry "X Y"
    select clear
    # saved in a folder of its own and renamed into place by tools/magic.sh only when Magic's text
    # passed the warning scan (issue 6): a failed run leaves the old .mag and its date
    set tmp $outdir/.gen[pid]
    file delete -force $tmp; file mkdir $tmp
    cellname timestamp __gen_$cell $cg::STAMP
    save $tmp/$cell
    set nm [cellname list self]; cellname timestamp $nm $cg::STAMP
    save $tmp/$cell
    magic_commit $tmp/$cell.mag $outdir/$cell.mag
}
