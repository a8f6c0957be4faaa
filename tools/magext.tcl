# The LVS extraction recipe, shared by the cell views (scripts/ext.tcl) and the block sign-off
# (scripts/block_magic.tcl); sourced inside Magic with the top cell loaded.
# Devices and connectivity only. Ports joined inside a cell (tap_slice: VPB-VPWR, VNB-VGND) come
# out as zero-ohm resistors, so that netgen sees and checks the join (otherwise one of the two
# port names just vanishes) and the block's tap cells match their CDL.
source [file join [file dirname [file normalize [info script]]] kitcheck.tcl]
namespace eval mx {}
proc mx::lvs_netlist {out} {
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice short resistor
    ext2spice -o $out
    if {![file exists $out]} { error "extraction wrote nothing ($out)" }
}
