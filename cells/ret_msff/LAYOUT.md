# ret_msff layout (generator `ret_msff_lay.tcl`)

`tools/magic.sh cells/ret_msff/ret_msff_lay.tcl OUTDIR [name=CELL] [cdl=PATH] [width=UM] [I1N=.. I1P=.. ...]`
writes `OUTDIR/<name>.mag` (flat, byte-reproducible: timestamp 0, saved twice). Widths are read from
the CDL (`w=` of each X line, by device name without the X); any device can be overridden as
`KEY=W`. Only I1, I2, I3 may differ from the drawn sizes of the other 14 devices (the script stops
otherwise): I1N 0.42..1.00, I1P 0.42..1.50, I2/I3 N 0.42..0.84, P 0.42..1.26, 0.005 grid, and
I1N + I1P <= 2.335 (I1 needs its own gate contact between its two diffusions; both canary
directions, 1.50/0.42 and 1.00/0.64, are far inside). Lengths 0.15; nfet_01v8 and pfet_01v8_hvt
(`pfethvt` painted on every p gate).

## Size, rails, wells, pins
- Drawn width = spec `pitch_x` (9.66 now, 21 sites; 10.12 = 22 sites also checked) or `width=`; the drawn minimum is 9.66
  (21 sites: the last diffusion ends at x=9.51), and the script refuses less. Both 10.12 and 9.66
  were checked (below); setting spec pitch_x to 9.66 shrinks the cell with no other change.
  Height 3.40. FIXED_BBOX "0 0 <w>um 3.400um", LEFclass CORE, LEFsite ecsite, LEFsymmetry "X Y".
- met1 rails 0.48 wide on y=0 (VGND) and y=3.40 (VPWR) over the full width, li1 rails 0.17 under
  them, mcon every 0.46 um. Ports (index order = CDL order): CK D Q (li1), VGND (met1), VNB
  (pwell), VPB (nwell), VPWR (met1); rails are `abutment` ports.
- nwell from spec `nwell_ylo` (1.485, new spec key, also read by tap_slice and fill_slice) to
  3.59, 0.19 past both side edges (as tap_slice); pwell below it over the cell width. For I1N > 0.91 the nwell is raised over the I1 end (a notch
  from x=0.42 to >=1.69, >= 1.27 wide so nwell.2a holds against any neighbour; a 0.42 strip at the
  edge stays at 1.485 so two mirrored notched cells make 0.84 (nwell.1) and a tap's 0.19 overhang
  lands on nwell). Such a variant alone shows nwell.1 on that strip; in context it is clean.
- Edge margins: diffusion 0.655 from the left edge (room for the notch strip), ends at x=9.51
  (0.15 from the edge at width 9.66); poly >= 0.105 from every edge (n diffusion from y=0.235,
  p diffusion up to y=3.165, gate end caps 0.13); internal li1 >= 0.19 from the side edges.

## Implants and Vt (GDS only)
Magic derives NSDM/PSDM (diffusion + 0.125) and HVTP (hvt gate + 0.18) from the devices; those stop
0.11/0.055 um short of the cell edges, and plain cell GDS instances in a block then fail hvtp.2,
psdm.1, nsdm.1 across flipped rows and side by side. The generators therefore add full-width bands
as cell properties MASKHINTS_NSDM/PSDM/HVTP (given in um, stored by Magic in internal units, OR'd
into the GDS layer), kit style (as sky130_fd_sc_hd), boundary YB = spec `nwell_ylo` (1.485) in all
three cells:
- ret_msff, fill_slice: NSDM -0.19..YB, PSDM YB..3.59 (0.19 past the bottom/top edge, overlapping
  the same band of the flipped neighbour row), HVTP YB..3.40 (to the edge), x 0..width.
  ret_msff checks n-diffusion top + 0.125 <= YB <= p-diffusion bottom - 0.18 (I1N 1.00: 1.36;
  I1P 1.50: 1.485).
- tap_slice (tapvpwrvgnd style): NSDM -0.19..0.19, PSDM 0.19..2.205 around the p-tap (joins the
  neighbours' PSDM above YB), NSDM 2.205..3.21 around the n-tap (0.72 from the neighbours' NSDM
  band), PSDM 3.21..3.59, HVTP YB..3.40; taps enclosed by >= 0.125, every strip >= 0.38.
No LVTN: the generator draws no nfet_01v8_lvt. A cell with NSDM/PSDM clipped exactly at its edge
fails nsdm.2/psdm.2 next to the taps' 0.38 strips: every cell keeps the 0.19 overhang.

## Floor plan (left to right), one n row (bottom) and one p row (top)
```
N2a | I1 | Gm | I3 | N5 (n split: N2 drop) | T2 | N1 | T1 | D || CKP | IC1 | Gc | IC0 | CKN || N2b | T3 | N3 | T4 | N4 | I4 | Gs | I2 | Q
```
Gate centres (um): I1 1.225, I3 1.885, T2 3.235, T1 3.665, IC1 4.98, IC0 5.41, T3 7.055,
T4 7.485, I4 8.385, I2 9.045. CKP spines at x 4.30 and 6.42, N5 post 2.815, CKN post 5.91,
N4 post 7.905. Diffusion shared as in the hints: T1/T2 share N1, T3/T4 share N3, T4/I4 share
N4, I1/I3 and I4/I2 share their supply contact, I3/T2 share N5 in the p row (the n row is split
there for the N2 poly drop). Two breaks, both holding a CKP "spine".

Wiring is li1 and poly only (no internal met1). Horizontal levels in the band between the rows:
- Master clocks: every TG gate is split into an n stub (from below) and a p stub (from above),
  each turned into its own poly level running right under the D strip: L1 T1n CKN (y 1.09),
  L2 T2n CKP (1.51), L3 T2p CKN (1.93), L4 T1p CKP (2.35). CKP levels end on poly contacts on the
  CKP spine (li1, in the break, joined to the IC1 drain contacts); CKN levels pass under it and
  join the IC1 gate column. This is where CKP and CKN cross: poly under li1.
- Slave clocks, mirrored: S1 T3n CKP (0.83), S2 T4n CKN (1.25), S3 T4p CKP (1.67), S4 T3p CKN
  (2.09) run left under the N2b strip; CKP ones end on the slave CKP spine, CKN ones join a poly
  post that is the CKN node's n-to-p connection. CKP reaches the slave spine on li1 at y 1.545
  over IC1/IC0/the CKN post; CKN reaches the IC1 gate on li1 at y 1.205; CK pin contact on IC0 at
  y 1.885.
- N2 (master to slave): I3 gate -> poly right -> down through the N5 n-row split -> poly track at
  y 0.105..0.255 under T2..CKN (those n diffusions start at y 0.595) -> poly contact in the slave
  break -> li1 to the N2b contact. The I1 drain (N2a) reaches the I3 gate contact on li1.
- N1 (T1/T2 node) -> I1 gate and N3 (T3/T4 node) -> I2 gate on li1, crossing the N5 and N4 nodes,
  whose n-to-p connections are poly posts with two poly contacts each. Q -> I4 gate on li1.
- Gate contact heights on I1/I3/I2/I4 are chosen from the widths (clear of their diffusions by
  0.19 (n) / 0.235 (p, licon.9), li1 levels 0.34 apart).

## Checks (all run here; commands from the repo root)
- Magic DRC, drc(full), euclidean: `tools/magic.sh scripts/drc_magic.tcl build/lay_msff/v/ret_msff/ret_msff.mag REPORT`:
  alone only nwell.4 / LU.2 / LU.3 (no tap in the cell); tap | cell | tap and the 3-row abutment
  array (scripts/arrays.tcl: upright, mirrored, flipped, rotated, next to taps and fills): 0.
- KLayout deck feol/beol/offgrid on the GDS of both arrays (`scripts/drc_klayout.sh`): 0 items. The
  array GDS is assembled by KLayout from the plain cell GDS with the Magic array's placements
  (`scripts/arrays_gds.py`), as in the block; Magic's own array GDS hid the implant errors (patch
  shapes in the top cell). With the bands also kit rules outside the deck hold in arr_abut (no
  nsdm/psdm overlap, implant enclosure of diff/tap >= 0.125, hvtp enclosure of p gates >= 0.18).
- LVS: `tools/magic.sh scripts/ext.tcl CELL.mag CDL` then `tclsh scripts/lvs.tcl CELL CELL.lvs.spice CDL`:
  "Circuits match uniquely", pins equivalent, no property errors, 20 = 20 devices, W/L exact.
- Variants (`build/lay_msff/check.sh NAME KEY=W ...` makes a CDL copy with those widths and runs
  all of the above; `build/lay_msff/sweep.sh` runs a list): I1P=1.50/I1N=0.42 and
  I1P=0.42/I1N=1.00, each with I2/I3 at 0.84/1.26, the original CDL sizes, and six more mixes
  (I1 extremes with I2/I3 at 0.42, I1N=1.00/I1P=0.64, mid values, mixed min/max I2/I3, name
  canary0_c2), at width 10.12 and again at 9.66: all LVS PASS, arrays 0 (Magic) / 0 (KLayout);
  alone only nwell.4/LU.2/LU.3 (plus nwell.1 on the 0.42 edge strip of notched variants). I1N=0.91 with I1P=1.50 is refused
  by the script (I1N + I1P limit above).
- Repo gates with this cell: `tclsh tests/02_drc.tcl` PASS, `tclsh tests/03_lvs.tcl` PASS.
- Canaries: `canary0_c2` (I1N 1.00, I1P 0.42, the notched-nwell variant) is drawn by this generator
  through `cells/canary0_c2/canary0_c2_lay.tcl` (its own CDL) and gated like this cell (02: its
  ctx and `arr_abut_canary0_c2`, beside ret_msff and itself; 03; 06; 09): cells/canary0_c2/README.md.
- Reproducible: two generations give the same md5.
