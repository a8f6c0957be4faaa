# netgen LVS of the block (run by scripts/block_signoff.tcl):
#   netgen -batch source scripts/block_lvs.tcl   with env LAY (Magic extraction) REF (write_verilog
#   -include_pwr_gnd) CDLS (our cells' CDL, space separated) TOP SETUP OUT
# The cells' CDL is read first and the Verilog into the same netlist, so every ret_msff is compared
# transistor by transistor (not as an empty box). No permute line is added for our cells.
# netgen prints its complaints about the netlists (missing .ENDS, a call to a subcircuit that is not
# a spec device, an ignored line, ...) only on its console and still says "match": so this script
# runs the comparison in a child netgen (the same script with BLOCK_LVS_INNER set), prints the
# child's console text, judges it with ngl::complaints of scripts/lvs.tcl and exits 1 with
# "BLOCK_LVS FAIL: FILE:LINE: ..." on any complaint. Prints LVS_DONE only when clean.
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
if {[info exists ::env(BLOCK_LVS_INNER)]} {
    puts "BLOCK_LVS reading $::env(LAY)"
    set lay [readnet spice $::env(LAY)]
    set ref -1
    foreach c $::env(CDLS) {
        puts "BLOCK_LVS reading $c"
        if {$ref < 0} { set ref [readnet spice $c] } else { readnet spice $c $ref }
    }
    puts "BLOCK_LVS reading $::env(REF)"
    readnet verilog $::env(REF) $ref
    lvs [list $lay $::env(TOP)] [list $ref $::env(TOP)] $::env(SETUP) $::env(OUT) -json
    puts "BLOCK_LVS inner done"
    return
}
set ::NGL_ONLY 1
source [file join $::REPO scripts lvs.tcl]
set bad {}
# netgen matches the Verilog case-insensitively once a SPICE file is read (its warning is allowed
# in spec tool_benign, tool netgen): that is harmless only while no two Verilog names differ in case alone
set fh [open $::env(REF)]; set v [read $fh]; close $fh
regsub -all {//[^\n]*} $v {} v
set ids [lsort -unique [regexp -all -inline {\\\S+|[A-Za-z_][A-Za-z0-9_$]*} $v]]
set idsn [lsort -unique -nocase $ids]
if {[llength $ids] != [llength $idsn]} {
    set seen {}
    foreach id $ids {
        set k [string tolower $id]
        if {[dict exists $seen $k]} { lappend bad "$::env(REF): names differ only in case: [dict get $seen $k] $id"; break }
        dict set seen $k $id
    }
}
set ::env(BLOCK_LVS_INNER) 1
set rc [catch {exec netgen -batch source [info script] 2>@1} out]
unset ::env(BLOCK_LVS_INNER)
puts $out
foreach c [ngl::complaints $out] { lappend bad "netgen complaint $c" }
if {$rc} { lappend bad "netgen exited abnormally: [lindex [split $out \n] end]" }
if {![regexp -line {^BLOCK_LVS inner done$} $out]} { lappend bad "the comparison did not complete" }
if {[llength $bad]} {
    foreach b $bad { puts "BLOCK_LVS FAIL: $b" }
    exit 1
}
puts "LVS_DONE"
