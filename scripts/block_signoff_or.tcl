# OpenROAD part of the block sign-off (run by scripts/block_signoff.sh):
#   openroad -no_init -exit scripts/block_signoff_or.tcl   with env ODB OUT RCX_RULES BLK
# Writes OUT/<blk>.pwr.v (write_verilog -include_pwr_gnd, the LVS reference), OUT/<blk>.v (for STA),
# OUT/<blk>.spef (OpenRCX with the kit's calibre rules of the CI corner), OUT/cells.tsv (count by type).
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
set out $::env(OUT); set blk $::env(BLK)
read_db $::env(ODB)
set block [ord::get_db_block]
array set n {}
foreach i [$block getInsts] { incr n([[$i getMaster] getName]) }
set fh [open $out/cells.tsv w]
foreach m [lsort [array names n]] { puts $fh "$m\t$n($m)" }
close $fh
write_verilog -include_pwr_gnd $out/$blk.pwr.v
write_verilog -remove_cells {tap_slice fill_slice} $out/$blk.v
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$blk.spef
puts "SIGNOFF_OR_DONE"
