# ret_msff figures (measured)

Made by `make figures` (scripts/report_figures.tcl writes build/figures/figures.md from the build outputs named
below; make copies it here). Gate `tclsh tests/08_figures.tcl`: this file equals the regenerated one number by
number, and the figures it shares with cells/ret_msff/datasheet.md and lib/estray_canary__tt_027C_1v80.lib agree.

## Area

Command: `make lef` (cells/ret_msff/ret_msff.lef SIZE); the kit's from its LEF, read by `make figures`.

| cell | W x H um | area um2 |
|---|---|---|
| ret_msff | 9.660 x 3.400 | 32.84 |
| sky130_fd_sc_hd__dfxtp_1 | 7.360 x 2.720 | 20.02 |

## Timing: ret_msff beside the kit's sky130_fd_sc_hd__dfxtp_1 at one point

Command: `tclsh scripts/compare_ff.tcl` (one OpenSTA run per Liberty, each library read alone; ours is
build/lib/estray_canary__tt_027C_1v80.lib from `make lib`, characterised on the Magic R+C extraction).
The point: CK and D linear ramps of 0.05 ns from 10 to 90 % (spec report_slew), Q load 0.002 pF
(spec report_load). Each Liberty is given that ramp in its own slew thresholds: between lo and hi % the same
ramp takes (hi - lo) / (90 - 10) of report_slew (column "CK, D slew").

| cell | Liberty | slew thresholds | CK, D slew ns | CK->Q rise ps | CK->Q fall ps | setup D rise ps | setup D fall ps | hold D rise ps | hold D fall ps |
|---|---|---|---|---|---|---|---|---|---|
| ret_msff | estray_canary__tt_027C_1v80 | 10-90 % | 0.0500 | 321.6 | 303.9 | -19.3 | 168.0 | 60.1 | -7.9 |
| sky130_fd_sc_hd__dfxtp_1 | sky130_fd_sc_hd__tt_025C_1v80 | 20-80 % | 0.0375 | 290.9 | 284.0 | 53.3 | 109.0 | -30.7 | -52.1 |

Ours at tt 27 C 1.8 V, the kit's Liberty at tt 25 C 1.8 V.

## Energy per clock edge (tt 27 C 1.8 V, CK slew 0.05 ns 10-90 %, Q load 0.002 pF)

Supply energy (VPWR+VPB) per phase of the CK->Q bench, from `make lib` (build/lib/estray_canary__tt_027C_1v80.lib.char.tcl, energy_report),
cross-checked by `tclsh tests/07_crosscheck.tcl`:

| event | fJ |
|---|---|
| CK rises, Q rises (incl. the load's C V^2) | 41.7 |
| CK rises, Q falls | 32.7 |
| CK rises, Q unchanged (D=Q=1 / D=Q=0) | 17.4 / 17.5 |
| CK falls | 23.2 |
| D rises / falls while CK is low | 4.3 / 21.3 |

## Leakage

Liberty (all 8 states of CK, D, Q, 1.8 V, tt 27 C): mean 18.49 pW (`make lib`, cell_leakage_power).

Retention bench (state written, D opposite, CK = VPWR; `make retention`, build/retention/run/results.tcl):

| corner | state | at 1.8 V pW | at vret 0.30 V fW |
|---|---|---|---|
| tt | 0 | 13.6 | 8.21 |
| tt | 1 | 23.3 | 13.83 |
| ss | 0 | 14.0 | 2.48 |
| ss | 1 | 25.9 | 4.27 |

Method (issue 6): each state is written at 1.8 V, then the supply is swept by `.dc` from 1.8 V to vret (0.5 mV steps,
every point checked to keep the state) on the extraction with its resistors merged. With the sub-ohm supply
resistors in place the fA currents sit below the rounding of the solution (one rounding step of 0.25 V across
0.12 ohm is 0.46 fA): DC read 15-20 % low and moved with the R/C line order, the former 10 s transient average
read 26 % high; merged, DC sweep, operating point and transients agree within 1 % (scripts/retention.tcl leak_run).

## Retention (DRV, extracted netlist, 27 C; `make retention`, gate `tclsh tests/08_retention.tcl`)

| corner | DC loop-cut DRV0 / DRV1 mV | transient bisection DRV0 / DRV1 mV |
|---|---|---|
| tt | 93.0 / 98.0 | 93.0 / 98.4 |
| ss | 147.0 / 147.0 | 145.3 / 145.3 |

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
| sta_setup_wns | 7.5978 |
| sta_hold_wns | 0.2790 |
| sta_slew_viol | 0 |
| sta_cap_viol | 0 |
| sta_fanout_viol | 0 |
| rc_corner | tt nom rules.openrcx.sky130A.nom.calibre |
