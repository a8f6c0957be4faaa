# estray-canary

Standard cells and test structures for SKY130 (`sky130A`) for a university shuttle's
retention-voltage and random-bit experiments. This first spine carries one central cell,
`ret_msff` (the master-slave flip-flop of Calhoun & Chandrakasan's canary paper, Fig. 4, T1-T4 and
I1-I4, re-sized for SKY130 so its hold-0 and hold-1 failure voltages balance), through every
sign-off step, with the row cells `tap_slice` and `fill_slice` it needs (no logic, so a DC test on
their extraction, gate `04_function_rowcells`, stands in for a function bench), and the first canary,
`canary0_c2` (ret_msff with only I1 changed, I1N 0.44 -> 1.00 um: it loses a stored 0 above the core
at all 15 PVT points; layout, LVS, extraction, LEF, XOR, function and the sweep so far, no Liberty
yet: `cells/canary0_c2/README.md`). Everything of the product
not built yet (15 cells, 17 datasheets, 5 assemblies, 14 Liberty corners, the floor-plan rules, the
use-case acceptances and planted faults, figures not met, views) is on the unmet list
(`unmet.tsv`), derived from the spec's list of deliverables.

## Set-up on a fresh machine: two commands

```
make all      # the main job: every target of the table below (views, sign-off, block, benches, figures; kit sky130A)
make test     # the gates, in CI order; ends with "N passed, N failed"
```

`.ci/run` installs the Debian packages it uses (`tcl tcllib make git time`), checks the tools,
prints the unmet list, runs `make test` and ends with the `N passed, N failed` line. It needs the
machine's `PDK_ROOT` (the kits), `FLOW_HOME` (OpenROAD-flow-scripts) and `PYTHON_EXE` (a Python
with the `klayout` module) in the environment.

Any kit other than `sky130A` (`PDK=...`) stops every entry point with an error that says `nokit`
(the gate tries the made-up name `nokit`; no other kit is named anywhere).

## What the main job makes (`make all`), and where

`make all` runs exactly the targets of the first table (gate `15_mainjob` holds it against make's own
database); the second table lists every other target and the command that runs it.

| target | makes | where |
|---|---|---|
| `kit`, `models` | the kit check (`nokit`), fast ngspice model files from the kit | `build/models/` |
| `mag`, `gds` | Magic layout from each cell's Tcl generator, GDS | `build/cells/<cell>/<cell>.{mag,gds}` |
| `ext` | Magic extraction: devices only (LVS); C only (`.c.spice`, every net's substrate and coupling C); for simulation (`.pex.spice`) the resistor network of Magic's `extresist` carrying the C-only capacitors, spread over each net's sub-nodes by extresist's own weights (`tools/capmerge.tcl`: extresist alone drops every split net's substrate C and turns couplings into ground C); R/C lines in one sorted order (Magic's own order changes from run to run and moved the leakage at vret) | `build/cells/<cell>/<cell>.{lvs,c,pex}.spice` |
| `lef` | LEF (`lef write -toplayer`); `make lef_commit` copies it to `cells/<cell>/` | `build/cells/<cell>/<cell>.lef` |
| `lvs` | netgen LVS of every cell against its hand-written CDL | `build/cells/<cell>/<cell>.lvs.txt` |
| `drc`, `arrays` | Magic `drc(full)` and the kit's KLayout deck (FEOL, BEOL, off-grid) on each cell between taps and on a flipped-row abutment array assembled from the cell GDS | `build/arrays/` |
| `lib` | ngspice characterisation of the extracted R+C netlist at tt 27 C 1.8 V, Liberty; each setup, hold and min_pulse_width search starts at the committed `lib/` value of its point (both ends of that one-step bracket simulated; a committed value that is not the edge of the current netlist within `char_cons_res_ns` is searched again from there, `12_damage_lib` case C); `make lib_commit` copies it to `lib/` and rewrites the Verilog model's specify block from it | `build/lib/` |
| `retention` | DRV0/DRV1 at tt and ss 27 C by a DC loop-cut sweep and a transient droop-hold-restore bisection (both on the extraction with its wire resistors merged, every capacitor kept: see below), the latter with the slow restore (spec `ret_ramp_*`) and with the fast one (V -> 1.8 V in spec `ret_restore_fast_s`, 1 us); leakage at 1.8 V and at `vret` | `build/retention/run/` |
| `retention_case` | each restore case taken from elsewhere (spec `ret_restore_cases`: `tests/fixtures/c-drv-restore/README.md`), its rows as transient benches with the README's stimulus on the extracted netlist (`scripts/ret_case.tcl`) | `build/retention/case/<case>/` |
| `sweep` | issue 7: DRV0/DRV1 of each spec `ret_cells` cell at the 15 points (spec corners x temps), D opposite, at the hold level (CK high) and CK low: loop-cut DC (one ngspice session per clock level, 1 mV; each state's cut-input sweep starts on its own stored side, the first failure re-checked on a 1000-point grid: issue 23), held to the uncut cell stepped down from each stored state (`m1u`), the worst state of every point re-checked by the transient method at DRV +- `ret_agree_mv` (valid where the storage nodes settled; at tt 27 C also on the untouched R+C netlist, `m2ref`), tt 27 C bisections at both levels and both droop rates (slow restore) and with the fast droop and the fast restore; the standby leakage of both states at 1.8 V and at each point's VRET (loop-cut fixed point, one DC session per corner); results, plot and report (`JOBS` runs at a time); `make sweep_commit` copies the report to `reports/sweep.md` | `build/sweep/{results.tcl,results.json,drv.svg,sweep.md}` |
| `sweep_case` | issue 23: each case of spec `sweep_cases` (`tests/fixtures/c-drv-branch/README.md`): its rows (the uncut cell stepped down from a stored 1, a 10^4 s hold from it, the two DC solutions of the loop-cut deck) and its last table's figures (the whole cell's DRV1 at fs 27 and 125 C, method 1 as it was before issue 23 at 100 and 1000 points of x, 10^6 s holds, canary0_c2 at ss 27 C) on the extraction (`scripts/ret_branch_case.tcl`, after `sweep`) | `build/sweepcase/<case>/` |
| `block`, `block_signoff` | OpenROAD place and route of a 16-bit `ret_msff` shift register with `tap_slice`/`fill_slice` on a platform of our own site; KLayout + Magic DRC, netgen LVS, OpenSTA with the routed SPEF | `build/block/` |
| `verif` | the function, cross-check and XOR benches: runs gates `04_function`, `04_function_rowcells`, `07_crosscheck` and `09_xor` (after `models gds ext lib retention`) | `build/func/` (row cells: `build/func/rowcells/`), `build/xcheck/`, `build/xor/` |
| `spread`, `datasheet` | Monte Carlo of DRV0/DRV1 under local mismatch (tt_mm and ss_mm, fixed seeds, 40 samples each, spec `spread_n`) with a method-2 re-check; the one-page datasheet (it also gives the sweep's DRV at the 15 points and both clock levels, VRET per point, the standby leakage per point and the tt 27 C droop and restore rates, from `make sweep`; the nominal DRV with the slow and the fast restore, from `make retention`); `make datasheet_commit` copies it to `cells/ret_msff/datasheet.md` | `build/spread/`, `build/datasheet/` |
| `figures_build` | the closing-note figures with their commands (after `block_signoff`, `lib`, `retention`) | `build/figures/figures.md` |

Not part of `make all` (each writes committed files, repeats a gate or is a long study):

| target | makes | run by |
|---|---|---|
| `test` | the gates, in CI order | `make test` (`.ci/run`) |
| `clean` | removes `build/` | `make clean` |
| `figures` | `figures_build`, then copies `build/figures/figures.md` to `reports/figures.md` | `make figures` |
| `lef_commit`, `mag_commit`, `lib_commit`, `lib_commit_ss`, `sweep_commit`, `datasheet_commit` | copy the built LEF, `.mag`, Liberty (and the Verilog specify block), sweep report, datasheet onto the committed files (rows above) | `make <target>` |
| `unmet` | the unmet list derived from spec `deliverables` (gate 13 checks the committed copy) | `make unmet` -> `unmet.tsv` |
| `lib_ss` | the Liberty at the other CI corner, ss 27 C (optional) | `make lib_ss` -> `build/lib/` |
| `gmin_check` | issue 14: the retention benches again at a gmin ten times lower than spec `ret_gmin` (a check, not a view; gate `08_gmin` compares them with the figures); each method-2 bisection starts from its answer at `ret_gmin` (`RET_HINT_FROM`: both ends of that bracket simulated, the whole bisection where either verdict differs) | `make gmin_check` -> `build/gmin/` |
| `verif_damage` | the damage cases of the `verif` gates (`12_damage_xcheck`, `12_damage_xor`) | `make verif_damage`; `make test` |
| `sizing`, `retention_report`, `cons_interp` | studies (long): the I1 width sweep that chose the sizes (`reports/sizing.md`), the hold-time study (`reports/retention.md`), the interpolation of the setup/hold/min_pulse_width tables against direct simulations between their indices (`reports/cons_interp.md`) | `make <target>` |

The retention benches run with gmin 1e-24 (spec `ret_gmin`): at 1e-18 the shunt gmin puts on each node
decided the latch at ss -40 C (method 1 DRV0 / DRV1 164 / <=1 mV there, 114 / 63 mV from 1e-21 down to
1e-24; CK low sf -40 C DRV1 230 mV at 1e-18, 135 mV from 1e-21), and the standby current at fs -40 C
(VRET 350 mV, state 0: 6.6 aA at 1e-21, 24.8 aA at 1e-22, 24.56 aA at 1e-24 and 1e-25) settles only
below 1e-22. abstol stays 1e-18 (spec `ret_abstol`: below it every method-2 transient stops at its
initial timepoint; method 1 and the leakage give the same figures with abstol 1e-18 and 1e-21).

Method 2 (the transient droop-hold-restore) runs, since issue 22, on the same netlist as method 1:
the extraction with every wire resistor merged and every capacitor kept (`ret::m2_netlist`, nrd =
nrs = 0; a netlist without resistors, such as a CDL, runs as it is). The wires' RC constants are
picoseconds against microsecond droops and second-long holds; the run is 3.3x faster. Measured:
the results of commit f5ab810 (method 2 on the untouched R+C netlist, as `RET_M2_RC=1` runs it now)
against this netlist, gmin 1e-24: make retention, every figure identical (DRV0/DRV1 of both methods and both restores,
holds, leakage); make sweep, all 174 DRVs, brackets and kept/lost/valid verdicts identical, the
storage nodes at the end of the hold within 4 uV at tt 27 C, 18-82 uV at ss 27 C and up to 2.4 mV
at -40 C (charge that has not settled: those points are judged by method 1); make spread, every
sample and re-check identical. `make sweep` holds it on every run (`m2ref`, gate `08_sweep`).

Method 1 (the loop-cut DC) and the uncut cell (issue 23): the cut deck keeps the other latch (the
slave, which reaches N2 through T3 at the hold level), and for one value of the cut input it can have
two DC branches; one upward sweep of the input from 0 followed the slave holding 0 and met the
stored 1's fixed point at fs 27 C only above 252 mV, where the whole cell keeps the 1 down to 239 mV
(case `c-drv-branch`). Now each state's sweep starts on its own stored side (state 0 from the input
at 0 upwards, state 1 from V downwards, Q set to the state's side by `.nodeset`), and the first
failure is re-checked on a 1000-point grid of the input (the 100-point grid lost a state 1-2 mV
early where the crossing is narrower than a step). Every method-1 DRV is held to the uncut cell:
the whole cell, each state set at 0.6 V, the supply stepped down by 1 mV in one `.dc`, one bench
per circuit and per ngspice run (two benches in one circuit jumped together when Newton failed at
tt -40 C). Measured (`make sweep`, 15 points x 2 levels x 2 states): largest difference 1.0 mV
(three DRVs; 57 equal); the canary's 15 DRV0s all equal. Figures that moved: hold level fs 27 C
DRV1 252 -> 239 mV, fs 125 C 328 -> 324, fs -40 C 196 -> 186, sf 27 C 307 / 278 -> 306 / 276, sf
-40 C DRV0 359 -> 358 (the worst point; its unmet row); CK low sf 27 C 322 / 123 -> 321 / 122, fs
27 C DRV1 273 -> 272; the spread's DRV1 mean and sigma by <= 0.5 mV. The case's rows all reproduce
(row 1's nodes within 0.1 mV, row 2 held / lost as it says, row 3's V(N1) - x -0.0006 / -8.49 mV,
the old method's 252 / 249 / 328 mV with `ret::M1_UPONLY`) except one line: canary0_c2 at ss 27 C,
10^6 s at 194 mV, which the README reports held; this bench loses the 0 there (N1 186 mV, N2 0.1
mV), and the DC says the same (no state-0 equilibrium below the canary's 196 mV, method 1 and the
uncut canary alike): near the fold such a hold depends on the initial conditions. The gate checks
that the transient agrees with the DC there and prints the disagreement with the README.

## What a CI run costs

`.ci/run` prints its wall minutes and its CPU minutes (user + system time of everything it started,
from bash `times`). Limits stay counts and values: a slow run is not a failed one, so the cost is
measured and stated here. Clean clones, empty HOME, `CI=true`, the process tree pinned to two cores
of this machine (`taskset -c 0,1 bash .ci/run`: `nproc` = 2, JOBS = 2), nothing else running:

| commit | result | wall | CPU |
|---|---|---|---|
| f5ab810 (before issue 22) | 41 passed, 0 failed | 59 min (3540 s) | 110 CPU-min (6617 s) |
| 3f7fa87 (issue 22 only) | 41 passed, 0 failed | 26 min (1563 s) | 44 CPU-min (2637 s) |
| 4271199 (issues 22-25; this README differs only in this section) | 41 passed, 0 failed | 27 min (1625 s) | 46 CPU-min (2752 s) |

Issue 22 measured f5ab810 on two pinned cores at 116 min and 213 CPU-min: its cores ran this work
1.9x slower than these. At that ratio 4271199 takes about 89 CPU-min and 53 min there: under the
60 minutes, with little to spare; a slower 2-core machine can take longer, and nothing in the run
stops it. On 6 cores of this machine (`taskset -c 2-7`, while a 2-core run used the other two):
23 min and 57 CPU-min for 558550c (issues 22-25 before the last method-1 change).
Where the 2-core minutes go now: 05_liberty 5.4 min (the Liberty, 1644 ngspice runs), 07_crosscheck
4.8 (make retention and the independent benches), 08_gmin 4.4, 08_datasheet 4.3 (make sweep and the
Monte Carlo), 12_damage_drc 1.3, 08_sweep 1.2 (the case c-drv-branch), everything else 6.
What issue 22 changed, each keeping every check (measured on this machine, CPU seconds at JOBS=6):
- the Liberty's constraint and pulse-width searches start at the committed values (2 runs per point
  instead of 5-6): 3302 -> 1644 ngspice runs, 2150 -> 678 core-s, the regenerated Liberty
  byte-identical to the committed one. A change to the extraction makes those values miss: make lib
  then searches in full (about 36 CPU-min, some 15 min more of a 2-core CI) until `make lib_commit`.
- method 2 on the resistor-merged extraction (above): make retention 621 -> 184 CPU-s, make sweep
  739 -> 241, make spread 533 -> 271, every figure the same.
- model files with the deck's own size bins (`scripts/models_lib.tcl`): 20 % off a short run,
  bit-identical results.
- make gmin_check's bisections start from their answers at `ret_gmin` (both ends simulated): 1876 ->
  405 CPU-s with the above.
- gate 07's scan decks with KLU: 889 -> about 370 CPU-s for the cross-check.
Issue 23 added the uncut cell, the 1000-point re-check of method 1 and the case c-drv-branch (about
2 CPU-min); one dc analysis now serves both states of method 1 (make spread 424 -> 283 CPU-s).

## The gates (`make test`, in this order)

| test | holds |
|---|---|
| `01_kit` | every entry point refuses an unknown kit with `nokit`; bad input gets a clear error and changes nothing |
| `02_drc` | Magic `drc(full)` = 0 and KLayout deck = 0 on each cell between taps and on the abutment array; one verdict, `drcj::judge` (`scripts/drc_judge.tcl`) |
| `03_lvs` | netgen LVS of each extracted cell vs its CDL (final result, pin table, properties, each property error named) and, for every cell, the port order of the two `.subckt` lines (netgen matches ports by name and passes a swap; the layout's order is Magic's, from the .mag's port indices, and the extraction keeps it) |
| `03_pex` | the simulation netlist keeps the layout's capacitance: each net's total C in `<cell>.pex.spice` within 2 % (spec `pex_cap_tol_rel`) of a C-only extraction made by a Magic run of its own (`scripts/cap_only.tcl`); one verdict, `pc::judge` (`scripts/pexcap.tcl`) |
| `04_function` | ngspice on the R+C netlist at tt and ss equals Icarus on the Verilog model, cycle by cycle; the Icarus CK->Q equals the Liberty's at the report point, the tt bench CK->Q lies within spec `func_ckq_tol_rel` (10 %) of it; every corner is shown to have run at that corner (issue 24): its deck's models file includes that corner's FET parameters, and its CK->Q (rise, fall) lies within spec `func_ref_tol_rel` (2 %) of an independent bench of the same corner (`vu::ckq_ref_deck`: own deck, stimulus and measurement, the corner's full models file; measured tt 365.4 / 341.1 ps, ss 461.3 / 437.5 ps, the function bench within 0.2 %; tt's figures run as ss are 21 % off). One verdict, `fv::judge`: `12_damage_function` feeds it damaged copies (one also for a single corner; the ss deck with the tt models, as filed in issue 24, fails naming ss) and the gate's outputs with one value changed (each corner alone; each limit just past and just inside, CK->Q faster and slower) |
| `04_function_rowcells` | each cell of spec `cells_views` with no device in its CDL (`tap_slice`, `fill_slice`; `scripts/rowcells.tcl`), on its Magic extraction: pins on their nets (VPWR on the top and VGND on the bottom met1 rail, distinct nets; VPB on the n-well, VNB on the p-well); no DC path (ngspice op at 1.8 V, wells at their rails: current <= spec `rowcell_idd_max` 0.05 pA); a well tap (LEFclass `CORE WELLTAP`) ties its neighbours' wells: with a one-site piece of the row's n-well and p-well on each side, Magic's `extresist` network from VPWR to the n-well's and from VGND to the p-well's far edge, solved by ngspice with a 1 uA test current, <= spec `tap_tie_r_max` (6.7 / 44 kOhm: 15 um of the row's well, the kit's latch-up distance; measured 533 / 2381 Ohm) |
| `05_liberty` | OpenSTA reads the Liberty with no warning, values read back, a small netlist timed under the spec's SDC; for the regenerated and the committed Liberty each, with a verdict per file |
| `06_consistency_lef`, `06_consistency_lib` | committed LEF/.mag equal the regenerated ones, LEF pins on their shapes (one verdict, `lefj::judge`, `scripts/lef_judge.tcl`); committed Liberty within 1 % / 0.5 ps of the regenerated one; Verilog specify = Liberty |
| `07_crosscheck` | every Liberty entry type against benches that share no code or number with the writer (`scripts/xcheck.tcl`, each deck in its own folder): delay and transition (report point 5 % / 2 ps, table corners, inverter-driven benches), setup and hold at table points (within 5 % / 2 ps of a direct scan) and at the centres of the table cells (their bilinear interpolation against a direct scan: written to `build/xcheck/tt/interp.tcl` and judged as the deliverable figure "constraint tables interpolation", <= 1.00 x the 5 % / 2 ps limit; `make cons_interp` checks all 1290 midpoints and centres of the 10 x 12 tables: worst 0.91 x, `reports/cons_interp.md`), min_pulse_width (the cell works at the Liberty's width, high and low, D = 0 and 1; a measured entry also near the cell's own limit), pin capacitance by AC admittance in four bias states, leakage per state by DC operating point, internal power per arc and edge (Q rise and fall each, and their difference); leakage at vret by an operating point on the C-only netlist against the retention bench. A deck whose text and included netlist and models equal one already simulated takes that run's outputs from `build/xcheck/cache/` (12_damage_xcheck evaluates its damaged copies on gate 07's decks that way). One verdict, `xc::judge` (`scripts/xcheck.tcl`) |
| `08_retention` | DRV0/DRV1 at exactly the CI corners by both methods: found and inside the search range, resolution and hold convergence within `ret_res_mv`, agreement, balance within the margin, `vret` equal to the spec's rule (worst DRV of both methods and both restores + 100 mV rounded up to 50 mV), leakage at 1.8 V and `vret` by a DC supply sweep from the written state (every point keeps the state); method 2 with the fast restore (found, range, bracket, hold convergence; `vret`'s rule runs over it too: 153.9 mV at ss 27 C gives 300 mV); the restore case `c-drv-restore` (100 mV / 1 us lost, 100 mV / 1 ms kept, 120 mV / 1 us kept) as its README reads |
| `08_sweep` | the 15-point sweep (issue 7): 15 points x 2 states x 2 clock levels present, 1 mV resolution and brackets, each DRV equal to its own trace, method 2 agreement at every point where it is valid (settled nodes), the closed loops hold at vdd, the DC netlist equals the R+C one at tt 27 C (method 1: DRV within 1 mV; method 2, `m2ref`: the same verdicts, storage nodes within `sweep_m2ref_uv` 50 uV), every method-1 DRV (15 points x 2 levels x 2 states) equal to the uncut cell's within `sweep_uncut_mv` 1 mV (issue 23), the case `c-drv-branch` (`make sweep_case`: its rows and last table against its README, and make sweep's DRV1 at fs 27 / 125 C equal to the whole cell's), the tt 27 C bisections (both droops, and the fast restore), the leakage per point (stored state, fixed point; at tt and ss 27 C within `sweep_leak_xc_rel` of `make retention`); `reports/sweep.md` equal to the report the results regenerate (run-time line excepted) |
| `08_gmin` | issue 14: every retention figure converged in the solver's gmin. `make gmin_check` reruns make sweep (method 1 at both levels and the 15 points, method-2 checks, tt 27 C bisections, closed-loop check, leakage per point), the canaries, make retention and make spread at spec `ret_gmin` / `ret_gmin_check` (1e-25; the committed figures run at `ret_gmin` 1e-24) into `build/gmin/`, each method-2 bisection from its answer at `ret_gmin` (both ends of that bracket: the bisection's answer on its grid where both verdicts hold, the whole bisection where one differs; `12_damage_gmin` cases hint_true / hint_up_one_step); `gmin::judge` (`scripts/gmin_lib.tcl`) fails when a DRV moves by more than its resolution (method 1: 1 mV; a bisection: its step), a kept/lost verdict changes or a current moves by more than `ret_gmin_leak_rel` (0.5 %), naming the bench, point and state, and when a result did not run at the spec's gmin. `12_damage_gmin` feeds it the real pair with one item changed (each bench, level, side; just past and just inside each resolution) and runs the case `c-drv-gmin` (ss -40 C: 164 / <=1 mV at 1e-18, 124 / <=1 at 1e-19, 114 / 63 from 1e-21; the pair 1e-18 / 1e-19 must fail naming ss -40 C state 0) |
| `08_datasheet` | the mismatch spread at tt_mm and ss_mm (draws applied, repeatable, method-2 re-check) and the committed datasheet equal to the regenerated one |
| `08_figures` | the committed `reports/figures.md` equal to the regenerated one number by number (spec `fig_tol_rel`); the figures it shares with the datasheet and the committed Liberty agree (CK->Q, setup, hold at the report point with each library's slew in its own thresholds, area, leakage, DRV, energy); every section names its command |
| `09_xor` | no cell of `sky130_fd_sc_hd` equals or nearly equals any of ours: the smallest XOR (diff, tap, poly, li1, met1; 4 orientations, 2 alignments) over every kit cell is at least spec `xor_min_frac` (2 %) of our area on those layers |
| `10_block` | the routed block: KLayout 0, Magic 0, LVS match, no timing or limit violation |
| `11_spec` | the block's SDC, derates, limits and corner-RC pairs equal the spec's |
| `14_canary` | use case 1 (issue 7 item 6): each canary of spec `canary_cells` fails in its own state above the core at every one of the 15 points by at least spec `canary_margin_mv` (method 1, `make sweep`, held to the uncut canary within `sweep_uncut_mv`; method 2 confirms the order between the two DRVs where it is valid); its CDL is the core's with only I1's widths changed the paper's way; its layout comes from the core's generator; `reports/canary_sizing.md` (a study, not rerun by CI) is what its command gives today as far as make sweep measures the same: each section's settings line is the one the script writes now (gmin, method-1 version) and its rows at the core's and at each built canary's I1 widths equal make sweep at all 15 points (issue 25, `canary::report_judge`) |
| `12_damage_*` | damaged copies and just-past-the-limit cases that each gate must catch (`12_damage_lvs`: layout damages of ret_msff, its .mag port indices swapped among them; on every cell's netlists two ports swapped on each side and one device's W and L each 1.1x netgen's tolerance off up and down, 0.7x must pass; the case `tests/fixtures/c-lvs-ports`) |
| `13_unmet` | every deliverable of spec `deliverables` is met or is a row of `unmet.tsv` exactly as derived (target, measured now); every built cell has all its views (the runner fails a stale or unlisted row) |
| `15_mainjob` | `make all` runs what the README says: every target of the main-job table is reached from `all` in make's own database (`make -p`, through prerequisites), every prerequisite of `all` is in that table, no target of the not-part table is reached, and every phony target that does something is in one of the two tables (`tools/mainjob.tcl`) |

How the gates judge (issue 5): a damage case counts as caught only when the check it names fails,
for the reason it names (rule, key, pin, entry); a tool that does not run or gives no verdict is a
test error, never a catch. Every limit has a case just past it on each side and one just inside
that must pass. Where a gate judges several corners, cells, arrays, nets or points, a case makes
one of them alone fail, its reason naming it, while the rest pass (issue 19): 02_drc, 03_pex,
04_function, 06_consistency_lef and 07_crosscheck give their verdict from one judge proc, which their
damage test also feeds the gate's own outputs with one value changed (07: `xc::judge` on the gate's
measurements with one Liberty number, a table point or attribute of every entry type, or one
corner and state of the retention leakage, moved just past and just inside the edge its checks
allow, up and down, failing that entry's checks alone; a whole entry type damaged fails no check
of another type); 05_liberty judges two files and its cases hand it a damaged copy beside an
undamaged one, caught only when the damaged file alone fails; 08_datasheet's spread cases count
only when every reason names the damaged re-check or section and the other section passes (each
case on tt_mm and on ss_mm); 08_figures' and 11_spec's only when every difference names the
damaged figure or item (11_spec: the damaged process corner's row); 09_xor runs on our cells with
one near-copy among them; 06_consistency_lib, 08_retention, 08_sweep and 14_canary had such cases.
10_block judges one block at one corner: its setup and hold cases fail that check alone and its
met1-space cases by the one rule broken (KLayout m1.2, Magic met1.2), but the removed tap_slice
adds nwell.2a and hvi.5 errors beside LU.2/LU.3 (the case requires the latch-up rules among them,
not alone) and its LVS cases name no bit (netgen's verdict on the whole block). Limits are counts
and values, never wall-clock times (times are printed only).
A tool's complaint about its input (a malformed `.mag` line, a netgen message about a netlist)
stops the step with the file and line and leaves the previous outputs untouched.
So does any warning of Magic, netgen, KLayout, ngspice or OpenSTA while a view is built (issue 6,
`tools/toolwarn.tcl`), unless spec `tool_benign` lists it with the reason it is harmless; gate
`12_damage_warnings` feeds each tool an input that makes it warn.

## The cell `ret_msff`

Positive-edge master-slave flip-flop, pins `CK D Q VPWR VGND VPB VNB`, `Q` = `D` captured.
**`VPWR` is the retention supply** (VRET): the whole cell, clock inverters included, runs from it,
as the paper's MSFF does; in standby `CK` is held high (T1, T4 off) and I1 with I3 (through T2)
keep the state. Devices `nfet_01v8` and `pfet_01v8_hvt`, L = 0.15 um; sizes in
`cells/ret_msff/ret_msff.cdl` (I1 P/N = 0.42/0.44 um balances DRV0 and DRV1, `reports/sizing.md`).
The layout generator (`cells/ret_msff/ret_msff_lay.tcl`) reads the widths from the CDL and takes
`I1P=`, `I1N=` (and I2/I3) overrides for the canary categories; floor plan in `cells/ret_msff/LAYOUT.md`.
Extraction for simulation is R+C (not C only): the internal nets run in li1 and poly, whose
resistance adds most of the difference between the devices-only and the extracted CK->Q. The R comes
from Magic's `extresist`, the C from a C-only extraction of the same layout (`tools/capmerge.tcl`):
extresist alone lost every split net's substrate C (the master storage net 1.47 fF against 2.30 fF),
which made CK->Q 28 ps, the D-fall setup 50 ps and the clock energy 15-20 % too small. Gate `03_pex`
holds each net's total C to 2 % of a C-only extraction of its own.

Figures with their commands: `reports/figures.md`; retention: `reports/retention.md`; the
one-page datasheet: `cells/ret_msff/datasheet.md`.

Reports that CI does not regenerate (studies) say the settings they were made with; a gate holds
the figures they share with a build (issue 25): `reports/canary_sizing.md` (gate 14_canary: its
settings line and its core and canary rows against make sweep). `reports/sizing.md` is the I1 / I3
width study on the CDL as it was run at commit 7ca1692 (gmin 1e-18 and method 1 before issue 23, as
its header says); `make sizing` was started again at gmin 1e-24 and stopped after 16 minutes (one
point's method-1 session ran over 4 minutes), so it stays a record of those settings, not of
today's. `reports/retention.md` (`make retention_report`) states gmin 1e-24; `reports/cons_interp.md`
(`make cons_interp`) checks the Liberty's interpolation and does not depend on the retention
settings.

## What is where

| path | what |
|---|---|
| `spec.tcl` | the one spec: kit, site and bit pitch, layer use, corners, Liberty names, margins, SDC, derates, limits, corner-RC pairs. Every script reads it (`tools/spec_get.tcl`, `tools/spec_json.tcl`). |
| `cells/<cell>/` | one folder per cell: hand-written CDL, Magic layout generator (`<cell>_lay.tcl`) and the `.mag` it writes, committed LEF, Verilog model |
| `lib/` | committed Liberty (`estray_canary__tt_027C_1v80.lib`) |
| `scripts/` | one script per view (GDS, extraction, LEF, LVS, DRC, Liberty, retention, XOR, block) |
| `mk/` | the Makefile fragments; targets name the views |
| `block/` | the routed test block (shift register of `ret_msff` with `tap_slice` and `fill_slice`) |
| `tests/` | the gates `NN_<gate>.tcl`, run by `tests/run.tcl`; `tests/cases/` inputs we write, `tests/fixtures/` inputs from elsewhere |
| `reports/` | short committed reports (sizing sweep, retention, figures, the 15-point sweep) |
| `unmet.tsv` | the unmet list: check, figure, target, measured; written by `make unmet` from spec `deliverables` |
| `build/` | every output (GDS, extraction, Liberty, runs, logs); never committed |

## Tools

All the named tools are used as installed (none is replaced by a stand-in): Magic 8.3.629,
netgen 1.5.321, KLayout 0.30.8 (the kit's `sky130A_mr.drc` deck), ngspice 45, Icarus Verilog 13.0,
OpenSTA 3.1.0 (`sta`), OpenROAD 26Q2 with OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys 0.69,
Tcl 8.6 with tcllib. The kit is `sky130A` under `$PDK_ROOT`. The ngspice model files are made at build time from the kit's
`libs.tech/combined/sky130.lib.spice` sections without its legacy RF/SONOS lines
(`tools/models.tcl`; same results, 30x faster load). A deck of the nominal sections includes a copy
whose FET subcircuits hold only the size bins of the deck's own devices (`scripts/models_lib.tcl`:
ngspice copies every bin card into every instance; a constraint run 0.47 -> 0.39 s, the Liberty and
every retention figure bit-identical); the mismatch sections (`*_mm`) stay whole, because their
AGAUSS draws per instance change with the bins a subcircuit holds. Gate 07's scan decks (`sh`,
`mid`, `mpw`: many cell copies in one circuit) use ngspice's KLU solver (half the time; every
`.meas` within 0.025 ps); its other decks do not (KLU's leakage `.op` landed in other states).
