# netgen LVS of the block (run by scripts/block_signoff.sh):
#   netgen -batch source scripts/block_lvs.tcl   with env LAY (Magic extraction) REF (write_verilog
#   -include_pwr_gnd) CDLS (our cells' CDL, space separated) TOP SETUP OUT
# The cells' CDL is read first and the Verilog into the same netlist, so every ret_msff is compared
# transistor by transistor (not as an empty box). No permute line is added for our cells.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
set lay [readnet spice $::env(LAY)]
set ref -1
foreach c $::env(CDLS) {
    if {$ref < 0} { set ref [readnet spice $c] } else { readnet spice $c $ref }
}
readnet verilog $::env(REF) $ref
lvs [list $lay $::env(TOP)] [list $ref $::env(TOP)] $::env(SETUP) $::env(OUT) -json
puts "LVS_DONE"
