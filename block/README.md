# Block: a routed shift register of ret_msff

`make block` builds, and `make block_signoff` signs off, a shift register of `blk_bits` ret_msff flip-flops
(`blk_name`, both from spec.tcl) with tap_slice and fill_slice. It uses OpenROAD-flow-scripts
(`$FLOW_HOME`) on a platform of our own. Nothing under `build/block/` is committed: the scripts that make it are.

| what | where | made by |
|---|---|---|
| platform `estray_canary` | `build/block/platform/` | `scripts/block_setup.tcl` |
| RTL, SDC, corner table, views used | `build/block/src/` | `scripts/block_setup.tcl`, `scripts/block_sdc.tcl` |
| ORFS run (`DESIGN_CONFIG=build/block/run/config.mk`) | `build/block/run/` | `scripts/block_flow.tcl` |
| sign-off | `build/block/signoff/` (summary.tsv) | `scripts/block_signoff.tcl` |
| stand-in views (bring-up only) | `build/block/standin/` | `scripts/block_standin.tcl` |

## Platform
The platform is copied from `$FLOW_HOME/platforms/sky130hd`: tracks, RC, fastroute, and the KLayout tech (renamed
`estray_canary.lyt`). Our own files replace the rest:
- tech LEF: the kit's `libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__<rc>.tlef` for the RC corner that
  `rc_pairs` gives the CI Liberty's process (tt -> nom). OpenRCX rules: the kit's `rules.openrcx.sky130A.<rc>.calibre`.
- cell LEF: our SITE `ecsite` (spec site_w x site_h) and the MACROs of ret_msff, tap_slice and fill_slice.
  They come from `build/cells/<c>/<c>.lef` (made by `make lef`), else from `cells/<c>/<c>.lef`.
- Liberty `lib/estray_canary__tt_027C_1v80.lib` (committed). GDS: `build/cells/<c>/<c>.gds`.
- `pdn.tcl`: one supply pair, VPWR/VGND, with met1 follow-pins 0.48 um wide (rail_w) and the kit's met4/met5 straps.
  VPB is tied to VPWR and VNB to VGND.
- `tapcell.tcl`: tap_slice in a checkerboard. The tap distance is the kit's latch-up reach, read from the kit's
  Magic tech (LU.2/LU.3, 15 um), minus 1 um. Magic drc(full) checks LU.2/LU.3 on the routed block.

A view that does not exist yet is replaced by a stand-in (right size, pins and rails; no devices). This lets the
flow run. `views.tsv` records each stand-in, and sign-off fails while any stand-in is used.

## Flow settings
Yosys maps the RTL's flops (`always @(posedge CK)`) to ret_msff, the only flip-flop in the Liberty.
Every buffering and repair step is off:
- `SYNTH_INSBUF=0 REMOVE_ABC_BUFFERS=1 DONT_BUFFER_PORTS=1 GPL_TIMING_DRIVEN=0 SKIP_REPAIR_TIE_FANOUT=1`
- `SKIP_CTS_REPAIR_TIMING=1 SKIP_INCREMENTAL_REPAIR=1`
- no antenna repair, since there is no diode cell
- hooks: `PRE_RESIZE_TCL` makes repair_design a no-op, and `PRE_CTS_TCL` makes clock_tree_synthesis and
  repair_clock_inverters no-ops

The clock is one routed net. Die and core come from the spec: the core is at least 34 um square (the kit PDN's
met4/met5 pitch needs it) and the flops fill at most 55 % of it.
The SDC (`build/block/src/<blk>.sdc`) is generated from spec.tcl. The flow uses this one file as its SDC_FILE,
and sign-off STA reads the same file.

`make block` skips the whole run when nothing has changed since the last one (an md5 of every input). When
anything changed, it runs the flow again from scratch.

## Retention supply
ret_msff's VPWR is the retention supply: the whole cell, clock inverters included, runs from it (spec `vret_pin`).
**In this block every row runs from that supply.** There is a single power net, VPWR. It carries all followpin
rails and straps, and it is the block's only power pin. So there is no separate always-on or switched domain
inside the block: lowering VPWR to the retention voltage lowers the whole block.

## Sign-off (`scripts/block_signoff.tcl`, results in `build/block/signoff/summary.tsv`)
- GDS: 6_final.gds (the flow merges our cell GDS into it), with the top cell's pin shapes copied from
  datatype 16 to 20.
- DRC:
  - KLayout, the kit's `sky130A_mr.drc` with feol, beol and offgrid on. The result is the number of `<item>`s in
    the report.
  - Magic `drc(full)` on the whole block. The result is the count.
- LVS: netgen compares
  - the layout: Magic's extraction of that GDS, with `ext2spice lvs` and `short resistor`, against
  - the reference: the cells' CDL followed by `write_verilog -include_pwr_gnd`, read into one netlist, so each
    ret_msff is compared transistor by transistor.

  The verdict comes from the final result and the pin table. There is no `permute` line for our cells.
- STA: OpenSTA reads our Liberty, the spec SDC (with the clock propagated) and the OpenRCX SPEF (the kit's
  calibre rules for the CI corner). The check fails on any setup, hold, slew, cap or fanout violation, or on any
  OpenSTA warning.

## Gates
- `tests/10_block.tcl`: block plus sign-off.
- `tests/11_spec.tcl`: SDC, derates, limits and RC pairs against the spec.
- `tests/12_damage_spec.tcl`: damaged copies that must fail the compare.
