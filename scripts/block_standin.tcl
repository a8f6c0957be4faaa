#!/usr/bin/env tclsh
# Stand-in views for the block flow (bring-up only, never committed, never signed off):
#   tclsh scripts/block_standin.tcl OUTDIR
# Writes OUTDIR/<cell>.lef for every row cell (size, site, pins, rails from spec.tcl),
# OUTDIR/standin.lib (a trivial Liberty: ret_msff as a flip-flop with flat tables) and
# OUTDIR/<cell>.gds (rails, pin shapes and labels only; no devices: LVS of such a block fails,
# which is intended). The flow uses a stand-in only for a view that does not exist yet.
set repo [file normalize [file join [file dirname [info script]] ..]]
source $repo/spec.tcl
spec::check_kit
set out [file normalize [lindex $argv 0]]
file mkdir $out
set W [spec::get pitch_x]; set H [spec::get site_h]; set sw [spec::get site_w]
set rw [spec::get rail_w]; set site [spec::get site]
proc f {x} { format %.3f $x }
# cell -> {width class pins} ; pins: name dir layer x0 y0 x1 y1 (um)
set cells [dict create \
  ret_msff   [list $W "CORE" {{CK INPUT li1 0.40 1.36 0.57 2.04} {D INPUT li1 1.32 1.36 1.49 2.04} {Q OUTPUT li1 9.55 1.36 9.72 2.04}}] \
  tap_slice  [list $sw "CORE WELLTAP" {}] \
  fill_slice [list $sw "CORE SPACER" {}] ]
# ---- LEF: one file per cell, the first carries the SITE
set y0 [expr {-$rw/2.0}]; set y1 [expr {$rw/2.0}]
dict for {c v} $cells {
    lassign $v w cls pins
    set fh [open $out/$c.lef w]
    puts $fh "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
    puts $fh "SITE $site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [f $sw] BY [f $H] ;\nEND $site\n"
    puts $fh "MACRO $c\n  CLASS $cls ;\n  ORIGIN 0 0 ;\n  FOREIGN $c 0 0 ;\n  SIZE [f $w] BY [f $H] ;\n  SYMMETRY X Y ;\n  SITE $site ;"
    foreach p $pins {
        lassign $p n d l a b cc dd
        puts $fh "  PIN $n\n    DIRECTION $d ;\n    USE SIGNAL ;\n    PORT\n      LAYER $l ;\n        RECT [f $a] [f $b] [f $cc] [f $dd] ;\n    END\n  END $n"
    }
    foreach {n use yy} [list VGND GROUND 0 VPWR POWER $H] {
        puts $fh "  PIN $n\n    DIRECTION INOUT ;\n    USE $use ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER met1 ;\n        RECT 0.000 [f [expr {$yy-$rw/2.0}]] [f $w] [f [expr {$yy+$rw/2.0}]] ;\n    END\n  END $n"
    }
    foreach {n use} {VNB GROUND VPB POWER} {
        puts $fh "  PIN $n\n    DIRECTION INOUT ;\n    USE $use ;\n  END $n"
    }
    puts $fh "END $c\n\nEND LIBRARY"
    close $fh
}
# ---- Liberty (trivial, flat tables)
set lib [spec::get lib_name]__[spec::get lib_corner_ci]
set fh [open $out/standin.lib w]
puts $fh "library ($lib) {
  delay_model : table_lookup ; time_unit : \"1ns\" ; voltage_unit : \"1V\" ; current_unit : \"1mA\" ;
  capacitive_load_unit (1, pf) ; pulling_resistance_unit : \"1kohm\" ; leakage_power_unit : \"1nW\" ;
  nom_process : 1 ; nom_temperature : [spec::get ci_temp] ; nom_voltage : [spec::get vdd] ;
  slew_lower_threshold_pct_rise : 10 ; slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 10 ; slew_upper_threshold_pct_fall : 90 ;
  input_threshold_pct_rise : 50 ; input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ; output_threshold_pct_fall : 50 ;
  default_max_transition : [spec::get max_transition] ;
  operating_conditions (tt) { process : 1 ; temperature : [spec::get ci_temp] ; voltage : [spec::get vdd] ; }
  default_operating_conditions : tt ;
  lu_table_template (t2) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ;
    index_1 (\"0.01, 1.5\") ; index_2 (\"0.0005, 0.1\") ; }
  lu_table_template (c2) { variable_1 : related_pin_transition ; variable_2 : constrained_pin_transition ;
    index_1 (\"0.01, 1.5\") ; index_2 (\"0.01, 1.5\") ; }
  cell (ret_msff) {
    area : [f [expr {$W*$H}]] ;
    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : VPWR ; }
    pg_pin (VGND) { pg_type : primary_ground ; voltage_name : VGND ; }
    pg_pin (VPB) { pg_type : nwell ; voltage_name : VPB ; }
    pg_pin (VNB) { pg_type : pwell ; voltage_name : VNB ; }
    ff (IQ, IQN) { next_state : \"D\" ; clocked_on : \"CK\" ; }
    pin (CK) { direction : input ; clock : true ; capacitance : 0.004 ; max_transition : 1.5 ; }
    pin (D) { direction : input ; capacitance : 0.002 ; max_transition : 1.5 ;
      timing () { related_pin : \"CK\" ; timing_type : setup_rising ;
        rise_constraint (c2) { values (\"0.10, 0.20\", \"0.15, 0.30\") ; }
        fall_constraint (c2) { values (\"0.10, 0.20\", \"0.15, 0.30\") ; } }
      timing () { related_pin : \"CK\" ; timing_type : hold_rising ;
        rise_constraint (c2) { values (\"-0.05, 0.00\", \"0.00, 0.05\") ; }
        fall_constraint (c2) { values (\"-0.05, 0.00\", \"0.00, 0.05\") ; } } }
    pin (Q) { direction : output ; function : \"IQ\" ; max_capacitance : 0.1 ;
      timing () { related_pin : \"CK\" ; timing_type : rising_edge ; timing_sense : non_unate ;
        cell_rise (t2) { values (\"0.30, 1.00\", \"0.40, 1.10\") ; }
        rise_transition (t2) { values (\"0.05, 1.00\", \"0.05, 1.00\") ; }
        cell_fall (t2) { values (\"0.30, 0.90\", \"0.40, 1.00\") ; }
        fall_transition (t2) { values (\"0.04, 0.80\", \"0.04, 0.80\") ; } } }
  }
}"
close $fh
# ---- GDS via KLayout (rails, pins, labels; no devices)
set py $out/standin_gds.py
set fh [open $py w]
puts $fh "import klayout.db as db
cells = \[\]"
dict for {c v} $cells {
    lassign $v w cls pins
    set pl {}
    foreach p $pins { lassign $p n d l a b cc dd; lappend pl "('$n',$a,$b,$cc,$dd)" }
    puts $fh "cells.append(('$c',$w,\[[join $pl ,]\]))"
}
puts $fh "for c, w, pins in cells:
    L = db.Layout(); L.dbu = 0.001
    t = L.create_cell(c)
    m1 = L.layer(68, 20); m1p = L.layer(68, 16); m1t = L.layer(68, 5)
    li = L.layer(67, 20); lip = L.layer(67, 16); lit = L.layer(67, 5)
    bnd = L.layer(235, 4)
    t.shapes(bnd).insert(db.DBox(0, 0, w, $H))
    for n, yy in (('VGND', 0.0), ('VPWR', $H)):
        b = db.DBox(0, yy - $rw/2, w, yy + $rw/2)
        t.shapes(m1).insert(b); t.shapes(m1p).insert(b)
        t.shapes(m1t).insert(db.DText(n, db.DTrans(w/2, yy)))
    for n, a, b_, c_, d in pins:
        b = db.DBox(a, b_, c_, d)
        t.shapes(li).insert(b); t.shapes(lip).insert(b)
        t.shapes(lit).insert(db.DText(n, db.DTrans(b.center().x, b.center().y)))
    o = db.SaveLayoutOptions(); o.gds2_write_timestamps = False
    L.write('$out/%s.gds' % c, o)
"
close $fh
exec $::env(PYTHON_EXE) $py
puts "standin views in $out"
