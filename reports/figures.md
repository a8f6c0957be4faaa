# ret_msff figures (measured)

Made by `make figures` (`tclsh scripts/report_figures.tcl`) from the build outputs named below.

## Area

| cell | W x H um | area um2 | command |
|---|---|---|---|
| ret_msff | 9.660 x 3.400 | 32.84 | `make lef` (cells/ret_msff/ret_msff.lef SIZE) |
| sky130_fd_sc_hd__dfxtp_1 | 7.360 x 2.720 | 20.02 | kit LEF SIZE |

## Timing at tt 27 C 1.8 V (ours) beside the kit's tt 25 C 1.8 V Liberty

Command: `sta -no_init -exit scripts/compare_ff.tcl` (both read from their Liberty files; ours is
characterised on the Magic R+C extraction by `make lib`).

```
sky130_fd_sc_hd__dfxtp_1   CK->Q rise 0.2955 fall 0.2886 ns
sky130_fd_sc_hd__dfxtp_1   hold  D rise -0.0317 fall -0.0545 ns
sky130_fd_sc_hd__dfxtp_1   setup D rise 0.0544 fall 0.1116 ns
ret_msff                   CK->Q rise 0.2935 fall 0.2943 ns
ret_msff                   hold  D rise 0.0498 fall -0.0159 ns
ret_msff                   setup D rise 0.0043 fall 0.1299 ns
point: CK and D slew 0.05 ns, Q load 0.002 pF; kit tt_025C_1v80, ours tt_027C_1v80
```

## Energy per clock edge (tt 27 C 1.8 V, CK slew 0.05 ns, Q load 0.002 pF)

Supply energy (VPWR+VPB) per phase of the CK->Q bench, from `make lib` (build/lib/estray_canary__tt_027C_1v80.lib.char.tcl, energy_report),
cross-checked by `tclsh tests/07_crosscheck.tcl`:

| event | fJ |
|---|---|
| CK rises, Q rises (incl. the load's C V^2) | 36.9 |
| CK rises, Q falls | 31.4 |
| CK rises, Q unchanged (D=Q=1 / D=Q=0) | 14.6 / 14.8 |
| CK falls | 19.5 |
| D rises / falls while CK is low | 3.9 / 17.0 |

## Leakage

Liberty (all 8 states of CK, D, Q, 1.8 V, tt 27 C): mean 18.50 pW (`make lib`).

Retention bench (state written, D opposite, CK = VPWR; `make retention`, build/retention/run/results.tcl):

| corner | state | at 1.8 V pW | at vret 0.25 V fW |
|---|---|---|---|
| tt | 0 | 13.6 | 5.94 |
| tt | 1 | 23.2 | 10.12 |
| ss | 0 | 13.9 | 1.58 |
| ss | 1 | 25.9 | 2.94 |

The figures at vret are not resolved better than about 15 %: the same extracted netlist with its R/C lines
in another order gave a DC operating point of 27.7 vs 24.0 fA (tt, state 0) with every node voltage equal
within 1 uV, and tighter tolerances (reltol 1e-4..1e-8, abstol 1e-18..1e-22, gmin 1e-18..1e-21) moved
neither (a likely cause, not proven: the supply net is split into 0.1-ohm pieces, so fA currents hang on
sub-femtovolt differences). The extraction now writes its R/C lines in one sorted order (scripts/ext.tcl),
so the figure repeats from run to run.

## Retention (DRV, extracted netlist, 27 C; `make retention`, gate `tclsh tests/08_retention.tcl`)

| corner | DC loop-cut DRV0 / DRV1 mV | transient bisection DRV0 / DRV1 mV |
|---|---|---|
| tt | 93.0 / 98.0 | 93.0 / 98.4 |
| ss | 147.0 / 147.0 | 146.1 / 145.3 |

Methods, hold times and the longer-hold study: reports/retention.md.

## Routed block (sreg16, `make block block_signoff`, gate `tclsh tests/10_block.tcl`)

| figure | value |
|---|---|
| cells_ret_msff | 16 |
| cells_tap_slice | 12 |
| cells_fill_slice | 392 |
| klayout_drc_items | 0 |
| magic_drc_count | 0 |
| lvs_final | Circuits match uniquely. |
| sta_setup_wns | 7.6280 |
| sta_hold_wns | 0.2590 |
| sta_slew_viol | 0 |
| sta_cap_viol | 0 |
| sta_fanout_viol | 0 |
| rc_corner | tt nom rules.openrcx.sky130A.nom.calibre |
