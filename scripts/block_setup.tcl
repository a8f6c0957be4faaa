#!/usr/bin/env tclsh
# Block set-up: builds, from spec.tcl and the cells' views, everything the OpenROAD flow needs.
#   tclsh scripts/block_setup.tcl            (from the repository root; writes build/block/)
# Writes
#   build/block/platform/          the platform "estray_canary": copied from $FLOW_HOME/platforms/sky130hd
#                                  (tracks, RC, fastroute, KLayout tech), with the kit's tech LEF for the
#                                  CI corner's RC, our SITE, our cells' LEF/GDS/Liberty, our pdn/tapcell
#   build/block/src/<blk>.v         RTL (behavioural shift register; Yosys maps the flops to ret_msff)
#   build/block/src/<blk>.sdc       SDC, every value from spec.tcl (scripts/block_sdc.tcl)
#   build/block/src/rc_corners.tsv  process corner -> RC corner, OpenRCX rules, tech LEF, li1/met1 ohm/sq
#   build/block/src/views.tsv       which file served each view (real or stand-in)
#   build/block/run/config.mk       the design config (DESIGN_CONFIG) and the no-buffering hooks
# Only files whose content changes are rewritten, so make stays incremental.
set repo [file normalize [file join [file dirname [info script]] ..]]
source $repo/spec.tcl
set kit [spec::check_kit]
set pdk $::env(PDK_ROOT)/$kit
set flow $::env(FLOW_HOME)
set B $repo/build/block
set P $B/platform
set S $B/src
set R $B/run
file mkdir $P/lef $P/lib $P/gds $P/cdl $S $R

proc wr {path text} {      ;# write only on change
    if {[file exists $path]} {
        set fh [open $path r]; set old [read $fh]; close $fh
        if {$old eq $text} return
    }
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}
proc rd {path} { set fh [open $path r]; set t [read $fh]; close $fh; return $t }
proc f3 {x} { format %.3f $x }

set blk   [spec::get blk_name]
set bits  [spec::get blk_bits]
if {$bits < 8} { error "blk_bits $bits < 8" }
set site  [spec::get site]; set sw [spec::get site_w]; set sh [spec::get site_h]
set lib_name [spec::get lib_name]__[spec::get lib_corner_ci]
set cells [spec::get cells_row]

# ---- stand-ins (only used for a view that does not exist) -------------------------------------
set need_standin 0
foreach c $cells {
    if {![file exists $repo/build/cells/$c/$c.lef] && ![file exists $repo/cells/$c/$c.lef]} { set need_standin 1 }
    if {![file exists $repo/build/cells/$c/$c.gds]} { set need_standin 1 }
}
if {![file exists $repo/lib/$lib_name.lib]} { set need_standin 1 }
if {$need_standin} { exec tclsh $repo/scripts/block_standin.tcl $B/standin }

# ---- pick the views ----------------------------------------------------------------------------
set views {}
proc pick {kind cell cands} {
    upvar views views
    foreach {tag p} $cands {
        if {[file exists $p]} { lappend views [list $kind $cell $tag $p]; return $p }
    }
    error "no $kind view for $cell"
}
foreach c $cells {
    set lef($c) [pick lef $c [list real $repo/build/cells/$c/$c.lef real $repo/cells/$c/$c.lef standin $B/standin/$c.lef]]
    set gds($c) [pick gds $c [list real $repo/build/cells/$c/$c.gds standin $B/standin/$c.gds]]
    set cdl($c) [pick cdl $c [list real $repo/cells/$c/$c.cdl none /dev/null]]
}
set liberty [pick lib $lib_name [list real $repo/lib/$lib_name.lib real $repo/build/lib/$lib_name.lib standin $B/standin/standin.lib]]
set vt "kind\tcell\tsource\tpath\n"
foreach v $views { append vt [join $v \t]\n }
wr $S/views.tsv $vt

# ---- RC corners (spec rc_pairs) with the kit's sheet resistance read from its tech LEFs --------
proc tlef_rpsq {file layer} {
    set in 0
    foreach line [split [rd $file] \n] {
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> l]} { set in [expr {$l eq $layer}] }
        if {$in && [regexp {RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)} $line -> r]} { return $r }
    }
    error "no RPERSQ for $layer in $file"
}
set rct "process\trc\trcx_rules\ttech_lef\tli1_rpsq\tmet1_rpsq\n"
foreach {proc rc} [spec::get rc_pairs] {
    set rules $pdk/libs.tech/openlane/rules.openrcx.$kit.$rc.calibre
    set tlef  $pdk/libs.ref/[spec::get stdlib_ref]/techlef/[spec::get stdlib_ref]__$rc.tlef
    foreach p [list $rules $tlef] { if {![file exists $p]} { error "missing kit file $p" } }
    append rct [join [list $proc $rc $rules $tlef [tlef_rpsq $tlef li1] [tlef_rpsq $tlef met1]] \t]\n
    set rcmap($proc) [list $rc $rules $tlef]
}
wr $S/rc_corners.tsv $rct
set ci_proc [lindex [split [spec::get lib_corner_ci] _] 0]
lassign $rcmap($ci_proc) ci_rc ci_rules ci_tlef

# ---- platform ------------------------------------------------------------------------------------
set plat estray_canary
set hd $flow/platforms/sky130hd
foreach f {setRC.tcl fastroute.tcl make_tracks.tcl sky130hd.lyp} { wr $P/$f [rd $hd/$f] }
wr $P/$plat.lyt [rd $hd/sky130hd.lyt]
wr $P/lef/tech.tlef [rd $ci_tlef]
wr $P/rcx_rules [rd $ci_rules]
# merged cell LEF: our SITE (from the spec, unless a cell LEF defines it) + every MACRO
set sites {}; set macros ""
foreach c $cells {
    set t [rd $lef($c)]
    foreach {m s} [regexp -all -inline {\nSITE\s+(\S+).*?\nEND\s+\1} \n$t] { lappend sites $s }
    if {![regexp "\nMACRO $c\\M.*?\nEND $c\\M" \n$t m]} { error "no MACRO $c in $lef($c)" }
    append macros [string trimleft $m \n]\n\n
}
if {[lsearch $sites $site] < 0} {
    set sitedef "SITE $site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [f3 $sw] BY [f3 $sh] ;\nEND $site\n"
} else {
    foreach c $cells { if {[regexp "\nSITE $site\\M.*?\nEND $site\\M" \n[rd $lef($c)] sitedef]} break }
    set sitedef [string trimleft $sitedef \n]\n
}
wr $P/lef/$plat.lef "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n$sitedef\n$macros\nEND LIBRARY\n"
wr $P/lib/$lib_name.lib [rd $liberty]
foreach c $cells {
    set fh [open $gds($c) rb]; set g [read $fh]; close $fh
    set o $P/gds/$c.gds
    set h ""
    if {[file exists $o]} { set fh [open $o rb]; set h [read $fh]; close $fh }
    if {$g ne $h} { set fh [open $o wb]; puts -nonewline $fh $g; close $fh }
}
# latch-up reach from the kit (Magic tech: "N-diff distance to P-tap must be < 15.0um (LU.2)")
if {![regexp {distance to P-tap must be < ([0-9.]+)um \(LU\.2\)} [rd $pdk/libs.tech/magic/$kit.tech] -> lu]} {
    error "LU.2 rule not found in the kit's Magic tech file"
}
# tapcell -distance: the kit's latch-up reach less 1 um (tap half-width, contact offset, margin).
# Seen on the 16-bit block: in each well strip (two rows share one) the farthest diffusion is
# 13.8 um from a tap. Magic drc(full) checks LU.2/LU.3 on the routed block in sign-off.
set tapdist [expr {$lu - 1.0}]
wr $P/tapcell.tcl "# generated by scripts/block_setup.tcl: kit LU.2/LU.3 reach $lu um\ntapcell -distance $tapdist -tapcell_master \"\$::env(TAP_CELL_NAME)\"\n"
wr $P/pdn.tcl [string map [list @W@ [spec::get rail_w] @P@ [f3 [expr {2*$sh}]]] {# generated by scripts/block_setup.tcl
# One supply: VPWR is the retention supply (ret_msff runs entirely from it); every row runs from it.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {@W@} -pitch {@P@} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
}]
set dont_use {}
wr $P/config.mk [string map [list @LIB@ $lib_name @PLAT@ $plat @SITE@ $site] {# generated by scripts/block_setup.tcl (platform estray_canary, made from sky130hd + our cells)
export PROCESS = 130
export TECH_LEF = $(PLATFORM_DIR)/lef/tech.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/@PLAT@.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/@LIB@.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) $(ADDITIONAL_GDS)
export DONT_USE_CELLS ?=
export FILL_CELLS = fill_slice
export TIEHI_CELL_AND_PORT = tie_hi HI
export TIELO_CELL_AND_PORT = tie_lo LO
export MIN_BUF_CELL_AND_PORTS = none A X
export ABC_DRIVER_CELL = ret_msff
export ABC_LOAD_IN_FF = 5
export PLACE_SITE = @SITE@
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = tap_slice
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_rules
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
}]

# ---- design sources ------------------------------------------------------------------------------
set ck [spec::get sdc_clock_port]
wr $S/$blk.v [string map [list @B@ $blk @N@ $bits @N1@ [expr {$bits-1}] @N2@ [expr {$bits-2}] @CK@ $ck] {// generated by scripts/block_setup.tcl from spec.tcl: @N@-bit shift register; Yosys maps the flops to ret_msff
module @B@ (@CK@, D, Q);
  input @CK@, D;
  output Q;
  reg [@N1@:0] r;
  always @(posedge @CK@) r <= {r[@N2@:0], D};
  assign Q = r[@N1@];
endmodule
}]
wr $S/$blk.sdc [exec tclsh $repo/scripts/block_sdc.tcl]

# floorplan: rows of the spec's site; core at least 34 um square (the kit pdn.tcl's met4/met5
# pitch needs about 30 um, PDN-0185), flops at most 55 % of the core
set ff_area [expr {$bits * [spec::get pitch_x] * $sh}]
set side [expr {max(34.0, sqrt($ff_area / 0.55))}]
set rows  [expr {int(ceil($side / $sh))}]
set nsite [expr {int(ceil($side / $sw))}]
set mx [expr {12 * $sw}]; set my [expr {2 * $sh}]       ;# margins on the site / track grid
set cw [expr {$nsite * $sw}]; set ch [expr {$rows * $sh}]
set core "[f3 $mx] [f3 $my] [f3 [expr {$mx+$cw}]] [f3 [expr {$my+$ch}]]"
set die  "0 0 [f3 [expr {2*$mx+$cw}]] [f3 [expr {2*$my+$ch}]]"

wr $R/noop_resize.tcl "# PRE_RESIZE_TCL: buffering/repair off (no buffer cells in this library)\nproc repair_design_helper {args} { puts \"estray: repair_design skipped\" }\n"
wr $R/noop_cts.tcl "# PRE_CTS_TCL: no clock tree (no buffer cells); the clock is one routed net\nproc clock_tree_synthesis {args} { puts \"estray: clock_tree_synthesis skipped\" }\nproc repair_clock_inverters {args} { puts \"estray: repair_clock_inverters skipped\" }\n"
wr $R/config.mk [string map [list @B@ $blk @S@ $S @P@ $P @R@ $R @DIE@ $die @CORE@ $core] {# generated by scripts/block_setup.tcl
export PLATFORM = estray_canary
export PLATFORM_DIR = @P@
export DESIGN_NAME = @B@
export DESIGN_NICKNAME = @B@
export VERILOG_FILES = @S@/@B@.v
export SDC_FILE = @S@/@B@.sdc
export DIE_AREA = @DIE@
export CORE_AREA = @CORE@
# every buffering / repair step off
export SYNTH_INSBUF = 0
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export PRE_RESIZE_TCL = @R@/noop_resize.tcl
export PRE_CTS_TCL = @R@/noop_cts.tcl
export OR_SEED = 1
}]
puts "block_setup: $blk $bits bits, die {$die} core {$core}, rows $rows, tap distance $tapdist, rc $ci_proc->$ci_rc"
foreach v $views { if {[lindex $v 2] eq "standin"} { puts "block_setup: STANDIN [lindex $v 0] [lindex $v 1]" } }
