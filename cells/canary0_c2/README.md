# canary0_c2: hold-0 canary, category 2 (issue 7 item 6)

The first canary of the hold-0 bank (issue 9, `canary_bank0`): ret_msff with ONLY I1 changed, as the
reference paper builds its canaries (shared/refs 000, section IV-A: lowering I1's P/N makes the
flip-flop lose a stored 0 at a higher supply). I1N 0.44 -> 1.00 um, I1P 0.42 um (unchanged): P/N
0.95 -> 0.42. Every other device, the floor plan, pins, size (9.66 x 3.40 um) and the function are
ret_msff's.

## Sources
- `canary0_c2.cdl` hand-written: ret_msff's CDL with XI1N w=1.00 (header says so). Gate 14_canary
  checks that it differs from ret_msff's CDL only in XI1N/XI1P w=, the name and comments, and that
  I1's P/N moved down.
- `canary0_c2_lay.tcl`: a wrapper that runs ret_msff's generator (`cells/ret_msff/ret_msff_lay.tcl
  name=canary0_c2 cdl=cells/canary0_c2/canary0_c2.cdl`); the widths come from this CDL only.
  `make mag` (mk/views.mk) builds `build/cells/canary0_c2/canary0_c2.mag`, also when the core's
  generator changes; `canary0_c2.mag` is the committed copy (`make mag_commit`, gate 06 holds them
  equal). I1N 1.00 > 0.91, so the generator raises the nwell over the I1 end (a notch 0.42..1.90 um
  in x up to y 1.575, a 0.42 strip at the left edge stays at 1.485: ret_msff/LAYOUT.md). Alone the
  cell shows nwell.1 on that strip; between taps and in arrays it is clean (below).
- `canary0_c2.lef` (`make lef_commit`), `canary0_c2.v`: ret_msff's model under this name (same
  function; its specify delays and setup/hold values are ret_msff's, see its header).

## Gates that run on it
spec `canary_cells` puts it in `cells_views` (make's CELLS) and `ret_cells`, not in `cells`: gate 05
wants every cell of `cells` in the committed Liberty, and the canary has none yet.
- 02_drc: `ctx_canary0_c2` (tap | canary | tap) and `arr_abut_canary0_c2` (three rows, the middle one
  flipped; the canary in 4 orientations, beside itself with both I1 ends meeting and beside ret_msff),
  Magic drc(full) and the kit's KLayout deck (feol beol offgrid) on the KLayout-assembled GDS: 0 and 0.
- 03_lvs (netgen against canary0_c2.cdl, 20 = 20 devices), 03_pex (each net's C within 2 % of a
  C-only extraction), 06_consistency_lef (committed LEF and .mag = regenerated; pins on their
  shapes), 09_xor (not a kit cell).
- 04_function: the vector set on its R+C extraction at tt and ss 27 C and on its Verilog model, sample
  by sample (no Liberty comparison: it has no Liberty).
- 14_canary (use case 1): from `make sweep`, its DRV0 (loop-cut method 1, CK at the hold level, D
  opposite) exceeds ret_msff's at each of the 15 PVT points by >= spec `canary_margin_mv`, and the
  transient method puts ret_msff above / the canary below the supply halfway between the two DRVs
  wherever ret_msff's own transient check is valid. Damage cases: tests/12_damage_canary.tcl.

## Not done (unmet.tsv)
Liberty at tt and ss 27 C with consistency and cross-check, a datasheet, and Monte Carlo of the gap
(issue 9). I1 alone cannot make a bank: over the generator's range its hold-0 failure voltage rises
by 9 mV at the fs points and 15-23 mV at the sf points (reports/canary_sizing.md).
