# estray-canary: the one spec. Every script (Tcl, Python via tools/spec_json.tcl, Make via
# tools/spec_get.tcl) reads its values from here; nothing below is repeated elsewhere.
# Units: um, ns, pF, V, C unless a name says otherwise.

namespace eval spec {
    variable S
    array set S {}

    # ---- kit -------------------------------------------------------------------------------
    set S(kit)            sky130A          ;# the embedded default kit; the only one accepted
    set S(kits_known)     {sky130A}
    set S(stdlib_ref)     sky130_fd_sc_hd  ;# the kit's own cells we compare with (XOR, area, CK-Q)
    set S(ref_ff)         sky130_fd_sc_hd__dfxtp_1
    set S(devices)        {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt}

    # ---- site and pitch --------------------------------------------------------------------
    # Row height 3.40 = 10 x 0.34 um li1/met1 tracks: routes best (toolchain notes) and leaves
    # li1 room for a flip-flop without internal met1.
    set S(site)           ecsite
    set S(site_w)         0.46
    set S(site_h)         3.40
    set S(pitch_y)        3.40             ;# bit pitch in y = row height
    set S(pitch_x)        9.66             ;# bit pitch in x = ret_msff width (21 sites, the smallest clean)
    set S(rail_w)         0.48             ;# met1 rail width, centred on y=0 and y=site_h
    set S(track_pitch)    0.34

    # ---- layer use -------------------------------------------------------------------------
    set S(layer_cell)     li1              ;# wiring inside cells (and poly)
    set S(layer_power)    met1             ;# power straps / rails
    set S(layer_bitline)  met2
    set S(layer_wordline) met3
    set S(layer_vret)     met4             ;# the retention supply's own track
    set S(vret_pin)       VPWR             ;# ret_msff: the whole cell sits on the retention supply

    # ---- cells of this release (issue 2) ---------------------------------------------------
    set S(cells)          {ret_msff tap_slice fill_slice}
    set S(cells_row)      {ret_msff tap_slice fill_slice}
    # the cells not built yet are the release's (S(release_cells), deliverables below) minus these

    # ---- operating points ------------------------------------------------------------------
    set S(vdd)            1.80
    set S(corners)        {tt ss ff sf fs}
    set S(temps)          {-40 27 125}
    set S(ci_corners)     {tt ss}
    set S(ci_temp)        27
    set S(lib_name)       estray_canary
    # Liberty corner names: <process>_<temp>C_<v>v<mv>; the committed one is the tt 27 C 1.8 V view.
    set S(lib_corners)    {tt_027C_1v80 ss_027C_1v80 ff_027C_1v80 sf_027C_1v80 fs_027C_1v80}
    set S(lib_corner_ci)  tt_027C_1v80

    # ---- characterisation grid -------------------------------------------------------------
    set S(char_slews)     {0.01 0.05 0.1 0.2 0.5 1.0 1.5}     ;# input transition, ns (10-90 %)
    set S(char_loads)     {0.0005 0.002 0.005 0.01 0.02 0.05 0.1} ;# output load, pF
    set S(slew_lo)        0.1             ;# slew thresholds, fraction of vdd
    set S(slew_hi)        0.9
    set S(delay_th)       0.5
    set S(report_slew)    0.05            ;# figure for the closing note
    set S(report_load)    0.002

    # ---- retention -------------------------------------------------------------------------
    set S(ret_balance_mv) 20.0            ;# |DRV1-DRV0| allowed, mV, each CI corner
    set S(ret_res_mv)     5.0             ;# required resolution of the supply sweep, mV (or finer)
    set S(ret_agree_mv)   10.0            ;# DC sweep vs transient bisection agreement, mV
    set S(ret_leak_step_mv) 1.0           ;# leakage bench: largest supply step of its DC continuation vdd -> vret (10 mV jumped state on the C-only netlist at tt, 2 mV did not)
    # solver gmin (S) of every retention bench (ret::OPTS: methods 1 and 2, leakage, spread, canary).
    # Issue 14: at ss -40 C method 1 gave DRV0/DRV1 164/<=1 mV at 1e-18, 124/<=1 at 1e-19, 115/57 at
    # 1e-20 and 114/63 from 1e-21 to 1e-24 (the cell's standby current there is ~0.1 fA; a 1e-18 S
    # shunt per node carries 0.1 aA at 100 mV); CK low sf -40 C DRV1 230 mV at 1e-18, 135 from 1e-21.
    # The standby current at fs -40 C, VRET 350 mV, state 0 needs more: 6.56e-18 A at 1e-21,
    # 2.480e-17 at 1e-22, 2.458e-17 at 1e-23, 2.4556e-17 at 1e-24, 2.4554e-17 at 1e-25 and 1e-26.
    # Gate 08_gmin reruns every retention figure at ret_gmin / ret_gmin_check and fails when one moves
    # by more than its resolution (DRV: sweep_fine_mv, bisection: its step; leakage: ret_gmin_leak_rel).
    set S(ret_gmin)       1e-24
    # abstol (A) of the same benches: below 1e-18 every method-2 transient stops at its initial timepoint
    # ("Timestep too small", 1e-20 and 1e-21 tried); method 1 gave the same DRV at all 15 points and both
    # levels with abstol 1e-18 and 1e-21 (gmin 1e-21): gmin, not abstol, decided the ss -40 C figure
    set S(ret_abstol)     1e-18
    set S(ret_gmin_check) 10.0            ;# the convergence run's gmin is ret_gmin / this (ten times lower)
    set S(ret_gmin_lo)    [format %.6g [expr {$S(ret_gmin) / $S(ret_gmin_check)}]]  ;# derived: the convergence run's gmin
    set S(ret_gmin_leak_rel) 0.005        ;# leakage: printed to 3 digits; a converged current moves < 0.5 %
    set S(ret_leak_rdrop_uv) 10.0         ;# leakage bench: sum of the merged resistors x the 1.8 V current, uV (10 uV moves a subthreshold current by < 0.03 %)

    # ---- consistency gates -----------------------------------------------------------------
    set S(lib_tol_rel)    0.01            ;# committed vs regenerated Liberty: 1 % ...
    set S(lib_tol_abs_ns) 0.0005          ;# ... or 0.5 ps
    set S(resim_tol_rel)  0.05            ;# separate bench re-simulation: 5 % ...
    set S(resim_tol_abs_ns) 0.002         ;# ... or 2 ps, whichever is larger
    set S(pex_cap_tol_rel) 0.02           ;# gate 03_pex: each net's total C in the simulation netlist vs a C-only extraction

    # ---- function gate (tests/04_function.tcl, judged by fv::judge in scripts/func_vectors.tcl)
    set S(func_q_lo_frac)  0.2            ;# an ngspice Q sample reads 0 below this fraction of vdd ...
    set S(func_q_hi_frac)  0.8            ;# ... and 1 above this one (between: X, a wrong sample)
    set S(func_min_edges)  12             ;# rising CK edges the vector set must have at least
    set S(func_ckq_tol_rel) 0.10          ;# the tt ngspice CK->Q of the function bench vs the Liberty table (an independent bench)
    # issue 24: at every corner gate 04 signs off, its CK->Q against an independent bench of the same
    # corner (vu::ckq_ref_deck, the corner's own full models file): measured within 0.2 % (tt 365.9 /
    # 365.4 ps, ss 461.2 / 461.3 ps); tt's figures run as ss are 21 % off
    set S(func_ref_tol_rel) 0.02

    # ---- XOR (gate 09): a kit cell whose XOR with one of ours (diff tap poly li1 met1) is below this
    # fraction of our cell's area on those layers counts as a copy (a near-copy is a copy too)
    set S(xor_min_frac)   0.02

    # ---- block: SDC, derates, limits -------------------------------------------------------
    set S(blk_name)       sreg16
    set S(blk_bits)       16
    set S(sdc_clock_port) CK
    set S(sdc_period)     10.0
    set S(sdc_in_delay)   2.0
    set S(sdc_out_delay)  2.0
    set S(sdc_load)       0.005
    set S(sdc_in_tran)    0.1
    set S(sdc_clk_tran)   0.1
    set S(derate_early)   0.95
    set S(derate_late)    1.05
    set S(max_transition) 1.5
    set S(max_capacitance) 0.1
    set S(max_fanout)     16

    # ---- RC corners: process corner -> extraction RC corner, with the kit's li1/met1 sheet
    # resistance (ohm/sq) from libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__<rc>.tlef and
    # the OpenRCX rules libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre.
    set S(rc_pairs)       {tt nom ss max ff min sf nom fs nom}
    set S(rc_li1_rpsq)    {min 9.2 nom 12.8 max 17.0}
    set S(rc_met1_rpsq)   {min 0.105 nom 0.125 max 0.145}

    # ---- lib (characterisation) ------------------------------------------------------------
    # Setup/hold tables: index_1 = D transition (char_cons_slews_d), index_2 = CK transition
    # (char_cons_slews_ck); min_pulse_width tables: CK transition (char_cons_slews_ck). Issue 6 item 3:
    # the 8-index grid {0.01 0.05 0.2 0.35 0.5 0.75 1.0 1.5} missed direct simulations between its
    # indices by up to 1.6x the 5 % / 2 ps limit (make cons_interp, 17 of 658 points), in the D
    # intervals 0.05-0.2 and 0.5-0.75 and the CK intervals 0.01-0.05, 0.05-0.2, 0.5-0.75 and 1-1.5;
    # each of those is halved here (the error of a smooth curve falls as the interval squared).
    set S(char_cons_slews_d)  {0.01 0.05 0.1 0.2 0.35 0.5 0.625 0.75 1.0 1.5}
    set S(char_cons_slews_ck) {0.01 0.03 0.05 0.1 0.2 0.35 0.5 0.625 0.75 1.0 1.25 1.5}
    set S(char_cons_load)  0.002           ;# Q load while bisecting constraints, pF
    set S(char_degrade)    0.10            ;# constraint criterion: CK->Q pushed out by 10 % (or wrong Q)
    set S(char_cons_res_ns) 0.0005         ;# search stops below this bracket, ns (0.5 ps: 4x below the 2 ps interpolation and cross-check limit; 0.1 ps cost 30 % more simulations, too much for CI on 2 cores with 10x12 tables)
    # issue 6 items 3 and 5 (H1): constraint / pulse-width search
    set S(char_cons_bracket_ns) 0.001      ;# first search bracket +- around the neighbours' extrapolation, ns (widens x4)
    set S(char_mpw_min_ns) 0.001           ;# narrowest CK pulse tried (runt below the ramp time); passing here = a bound, ns

    # ---- cross-check bands (gate 07, scripts/xcheck.tcl; issue 6 items 2, 3 and 5) -----------------
    # Each band is below half of what its damage moves the entry (x2: +100 %, /2: -50 %, a swap or
    # wrong state: the Liberty's own rise/fall or state difference, printed by the gate).
    set S(xc_energy_q_rel)  0.04           ;# Q internal power per edge: 4 % ...
    set S(xc_energy_q_abs)  0.0003         ;# ... or 0.3 fJ; rise and fall differ by ~15 % (2.6 fJ)
    set S(xc_energy_qd_rel) 0.25           ;# Q rise_power - fall_power: 25 % of it (a swap moves it 200 %) ...
    set S(xc_energy_qd_abs) 0.0003         ;# ... or 0.3 fJ
    set S(xc_cap_ac_rel)    0.08           ;# pin C by AC admittance (the tight method) vs Liberty: 8 % (seen +2.4 % CK, +3.3 % D)
    set S(xc_cap_ac_step)   0.025          ;# V, bias step of that sweep (C(V) integrated, trapezoid)
    set S(xc_mid_max)       5              ;# constraint cells checked at their centre, per table (corners, centre)
    set S(xc_mpw_short)     0.5            ;# a measured min_pulse_width must fail or push CK->Q out at this fraction

    # ---- retention (circuit: scripts/retention.tcl) ------------------------------------------
    # Datasheet retention supply: worst DRV over states, CI corners and methods, with the slow and
    # the fast restore (issue 17), + 100 mV, rounded up to 50 mV (extracted ret_msff: 153.9 mV, ss 27 C
    # DRV0 with a 1 us restore; 147 mV with the slow one would give 250 mV, which a supply switched
    # back on in 1 us does not guard by 100 mV).
    set S(vret)           0.30            ;# V; leakage is reported at 1.8 V and at vret
    set S(vret_guard_mv)  100.0           ;# the rule above: vret = worst DRV + guard ...
    set S(vret_round_mv)  50.0            ;# ... rounded up to a multiple of this (gate 08 enforces it)
    set S(ds_max_lines)   70              ;# a datasheet fits one page: at most this many lines
    # method 2's supply profile (scripts/ret_lib.tcl ret::_pwl_supply), a condition of every method-2
    # DRV and stated with it (issue 17). Slow profile: vdd -> V + ret_ramp_dv in ret_ramp_fast_s, -> V
    # in ret_ramp_slow_s, hold, and the slow restore back the same way (near V the ramp's displacement
    # currents stay below the cell's leakage). Fast restore: V -> vdd in one linear ramp of
    # ret_restore_fast_s (a supply switched back on): at tt 27 C it loses a stored 0 about 15 mV above
    # the slow restore's DRV0 (tests/fixtures/c-drv-restore); make retention gives both at the CI
    # corners. vret (rule above) is set on the slow restore; gate 08 prints the rule over both
    set S(ret_ramp_dv)        0.2         ;# V
    set S(ret_ramp_slow_s)    2.0         ;# s
    set S(ret_ramp_fast_s)    10e-6       ;# s
    set S(ret_restore_fast_s) 1e-6        ;# s
    # restore cases taken from elsewhere, run as their READMEs say (tests/fixtures/<case>/README.md,
    # scripts/ret_case.tcl, make retention_case, gate 08_retention)
    set S(ret_restore_cases)  {c-drv-restore}
    # failure spread (make spread, scripts/ret_spread.tcl; gate 08_datasheet): samples per mismatch
    # section (2 per seed, the first seeds of one fixed list) and the samples re-checked by method 2
    # (worst, median). CI time (2 cores, issue 7 item 7): tt_mm alone took 463 s with method 1 on the
    # R+C netlist, where one ss_mm seed took > 5 min of gmin stepping; on the DC netlist a seed takes
    # 6 s (tt) / 9 s (ss) (ret_spread.tcl job_m1), so both sections at full count took 528 s
    set S(spread_n)       {tt_mm 40 ss_mm 40}
    set S(spread_recheck) {tt_mm {worst median} ss_mm {worst median}}

    # ---- reported figures (issue 6 item 4: reports/figures.md, datasheet; gate 08_figures) ------
    set S(fig_tol_rel)    0.005           ;# committed figures.md vs regenerated: integers equal, other numbers within 0.5 % (a 1 % error is named)
    set S(fig_repeat_ulp) 0.5             ;# a figure repeated in figures.md / datasheet / Liberty: each printed copy within this many units of its last digit of the Liberty's value (two printed copies: within the sum, i.e. equal at equal digits)

    # ---- LVS damage (gate 12_damage_lvs, issue 15) ---------------------------------------------
    # One device's W or L moved, up and down, by these multiples of the tolerance the kit's netgen
    # setup gives its model (sky130A: 1 % on w and l; netgen compares |a - b| with the tolerance times
    # the mean of a and b, measured: 0.44 vs 0.444422 passes, vs 0.444423 fails). Past must fail LVS on
    # that property, inside must pass.
    set S(lvs_prop_past)   1.1
    set S(lvs_prop_inside) 0.7

    # ---- layout (ret_msff) -------------------------------------------------------------------
    # nwell lower edge of every cell in the row (tap_slice, fill_slice, ret_msff read it). 1.485 fits
    # p-diffusion up to 1.50 (I1P canaries: top 3.165, bottom >= nwell + 0.18) and n up to 0.91;
    # ret_msff raises its own nwell locally (a notch >= 1.27 wide at its I1 end) for I1N > 0.91.
    set S(nwell_ylo)      1.485

    # ---- row cells without logic (issue 18; gate 04_function_rowcells, scripts/rowcells.tcl) ------
    # The cells of cells_views whose CDL has no device get a DC test on their Magic extraction
    # instead of a function bench. Their rail pins (name, rail: top = y site_h, bottom = y 0, on
    # layer_power within rail_w) and well pins (name, the well Magic must put them on; in the DC
    # bench each well pin sits at the rail of its well: VPB at VPWR, VNB at VGND, as in a row)
    set S(rail_pins)      {VPWR top VGND bottom}
    set S(well_pins)      {VPB nwell VPWR VNB pwell VGND}
    # no DC path: the current VPWR (+ VPB) draws at vdd, tt 27 C, A. tap_slice and fill_slice carry
    # cell_leakage_power 0 in the Liberty; this allows them at most 1 % of one ret_msff's smaller
    # standby current at 1.8 V (13.6 pW / 1.8 V = 7.6 pA, tt 27 C, cells/ret_msff/datasheet.md),
    # i.e. 0.076 pA, rounded down. A device-free extraction draws 0; a rail short draws amperes.
    set S(rowcell_idd_max) 5e-14
    # well tie of a WELLTAP cell (LEFclass CORE WELLTAP): the resistance from its rail to the far edge
    # of a one-site piece of the row's n-well (VPWR) and p-well (VGND) abutted on each side, by
    # Magic's extresist (test layout in build/, scripts/rowcells_magic.tcl). Bound: the kit's latch-up
    # rule (LU.2/LU.3 in Magic's drc(full)) accepts a diffusion 15 um from its tap, i.e. a tie through
    # 15 um of the row's well: Magic's sheet resistance (kit tech: nwell 950, pwell 4400 ohm/sq) x
    # 15 um / the well's height in the row (n-well nwell_ylo..site_h+0.19 = 2.105 um, p-well
    # 0..nwell_ylo = 1.485 um) = 6.77 and 44.4 kOhm, rounded down. A tap that ties its own
    # neighbour worse than that ties it worse than the rule's farthest tap would. Ohm. (Measured:
    # tap_slice 533 / 2381 ohm; extresist adds 451 / 2551 ohm per um of piece, so the bounds are
    # reached with pieces of 14.13 / 16.78 um: tests/12_damage_function_rowcells.tcl.)
    set S(tap_tie_r_max)  {nwell 6700 pwell 44000}
}

# ---- tool warnings (issue 6 item 6) --------------------------------------------------------
# A warning from Magic, netgen, KLayout, ngspice or OpenSTA while building a view fails the step
# (tools/toolwarn.tcl) unless it is listed here: {tool regexp reason ?opts?}. opts: after RE (the
# line before must match), then RE (a line within the next 12 must match), file GLOBS (the log's
# name matches one). The regexp is anchored and exact; the reason says why the message is harmless.
namespace eval spec {
    variable S
    set devs [join [lmap d $S(devices) { string map {. \\.} $d }] |]
    set kit $S(kit)
    set S(tool_benign) [list \
      [list magic {^Mask-hint property number of values is not divisible by four\.  Truncated\.$} \
        "Magic 8.3.629 prints it once per complete group of four values it reads from a `string MASKHINTS_*` .mag property (measured: 4 values 1x, 8 values 2x, 12 values 3x, 3 values 0x), i.e. after every rectangle it did paint; a real partial group is dropped without it (3 values: no hint, no message), so tools/maglint.tcl refuses any MASKHINTS_ value that is not integer groups of four. Nothing is lost: the NSDM/PSDM/HVTP shapes of every cell GDS and of a save/load round trip equal cg::bands' rectangles (tests/12_damage_warnings.tcl). Unavoidable: Magic's own save writes this form; the only other forms it reads (`dimension`/`integer`/`double`, written after `property plane false`) make `gds write` crash (segmentation fault, measured)"] \
      [list magic {^The following types are not handled by extraction and will be treated as non-electrical types:$} \
        "start-up, before any input: the kit's Magic tech declares layer ubm (under-bump metal) without an extraction rule; our cells have no ubm (tools/maglint.tcl layer check)" \
        [dict create then {^    ubm\s*$}]] \
      [list magic {^Warning: Calma reading is not undoable!  I hope that's OK\.$} \
        "printed by every `gds read` (block sign-off), also after `undo disable` (measured): the read cannot be undone, nothing about the GDS"] \
      [list netgen {^Netgen \S+ compiled on } "start-up banner"] \
      [list netgen {^Warning: netgen command '(format|global)' use fully-qualified name '::netgen::\1'$} \
        "start-up: netgen's format/global commands share Tcl's names and are reachable only by the full name; printed by every run before any netlist is read"] \
      [list netgen {^Generating JSON file result$} "the -json option is on"] \
      [list netgen {^Reading netlist file (\S+) } "which file netgen reads next (the scan names it in the complaints that follow)"] \
      [list netgen {^BLOCK_LVS reading (\S+)$} "scripts/block_lvs.tcl: which file readnet reads next"] \
      [list netgen "^Call to undefined subcircuit ($devs)\$" \
        "a kit device of the spec's `devices`: SPICE primitives have no .subckt; the setup file declares them as devices"] \
      [list netgen {^Creating placeholder cell definition\.$} \
        "second line of the message above, for a spec device (after any other call it joins that complaint)" \
        [dict create after "^Call to undefined subcircuit ($devs)\$"]] \
      [list netgen {^Reading setup file (\S+)$} "the kit's netgen setup file is read"] \
      [list netgen "^Model ($devs) pin 1 == 3\$" "setup file: source and drain of a spec device are permutable"] \
      [list netgen "^No property (as|ad|ps|pd|mult|sa|sb|sd|nf|nrd|nrs|area|perim|topography) found for device ($devs)\$" \
        "setup file `property delete` of a property our netlists do not carry; w and l (compared) are not in this list"] \
      [list netgen {^Warning:\s+A case-insensitive file has been read and so the\s+verilog file must be treated case-insensitive to match\.$} \
        "block LVS: the cells' SPICE is case-insensitive; scripts/block_lvs.tcl refuses a Verilog whose names differ only in case"] \
      [list netgen {^Comparison output logged to file } "start of the comparison (judged from the report)"] \
      [list netgen {^Logging to file .* (enabled|disabled)$} "report logging on/off"] \
      [list netgen {^LVS Done\.$} "end of the lvs command"] \
      [list netgen {^(BLOCK_LVS|LVS_DONE)} "scripts/block_lvs.tcl's own lines"] \
      [list klayout "^\\S+/${kit}_mr\\.drc:\\d+: warning: already initialized constant DRC::DRCEngine::(FEOL|BEOL|OFFGRID|SEAL|FLOATING_MET|SRAM_EXCLUDE)\$" \
        "the kit deck sets each option constant to a default (lines 44-49) and then again from the -rd value; Ruby warns on any reassigned constant, every run, whatever the options; the second value holds (scripts/drc_klayout.sh requires the FEOL and BEOL rule categories in the report)"] \
      [list klayout "^\\S+/${kit}_mr\\.drc:\\d+: warning: previous definition of (FEOL|BEOL|OFFGRID|SEAL|FLOATING_MET|SRAM_EXCLUDE) was here\$" \
        "second line of the message above" \
        [dict create after "^\\S+/${kit}_mr\\.drc:\\d+: warning: already initialized constant DRC::DRCEngine::"]] \
      [list ngspice {^Warning: Eta0 = -0\.\d+ is negative\.$} \
        "BSIM4 parameter check of the kit's ss corner card of nfet_01v8 bin 48 (the bin of our L = 0.15 um devices): eta0 < 0 is the kit's value (combined/continuous/parameters_fet_ss.spice); ngspice evaluates the model as the kit defines it; seen only at ss" \
        [dict create after {^Checking parameters for BSIM 4\.5 model \S+:nshort_model\.48$}]] \
      [list ngspice {^Warning: (Dynamic gmin|True gmin|source) stepping failed$} \
        "ngspice's operating-point aids are tried in turn; one failing and a later one completing found the operating point (without a following success line the warning stays: the point was not solved); retention's DC points are cross-checked by the transient method (gate 08)" \
        [dict create then {^Note: (Dynamic gmin stepping completed|True gmin stepping completed|Source stepping completed|Transient op finished successfully)$}]] \
      [list ngspice {^Error: measure\s+dq\s+trig\(TARG\) : out of interval$} \
        "a constraint bisection run on its failing side (offset -span, or a bisection step that fails): Q does not switch, which is the answer the run asks for (scripts/char_bench.tcl cb::cons judges a missing dq as a fail)" \
        [dict create file {*cons_*/*.out *mpw_*/*.out}]] \
      [list ngspice {^ \.meas tran dq trig v\(ck\) .* failed!$} "second line of the message above" \
        [dict create file {*cons_*/*.out *mpw_*/*.out} after {^Error: measure\s+dq\s+trig\(TARG\) : out of interval$}]] \
      [list ngspice {^Error: measure\s+ckq_[rf]\s+trig\(TARG\) : out of interval$} \
        "only in 12_damage_function's damaged netlist copies (an inner node cut): Q never switches, so CK->Q has no crossing; the test judges the copy by its Q samples (the undamaged bench still fails on it)" \
        [dict create file */damage/function/*/func.log]] \
      [list ngspice {^ \.meas tran ckq_[rf] trig v\(ck\) .* failed!$} "second line of the message above" \
        [dict create file */damage/function/*/func.log after {^Error: measure\s+ckq_[rf]\s+trig\(TARG\) : out of interval$}]] \
      [list ngspice {^Error: measure\s+(sr|sf|hr|hf|h|l)\d+_d\s+trig\(TARG\) : out of interval$} \
        "the cross-check's scans (scripts/xcheck.tcl: setup/hold offsets at table points (sh) and cell centres (mid), CK pulse widths (mpw)): an offset or pulse past the limit does not capture, which is what the scan looks for (a missing d reads as not captured)" \
        [dict create file {*/xcheck/*/sh/*.log */xcheck/*/mid/*.log */xcheck/*/mpw/*.log}]] \
      [list ngspice {^ \.meas tran (sr|sf|hr|hf|h|l)\d+_d trig v\(ck(_[hl]\d+)?\) .* failed!$} "second line of the message above" \
        [dict create file {*/xcheck/*/sh/*.log */xcheck/*/mid/*.log */xcheck/*/mpw/*.log} after {^Error: measure\s+(sr|sf|hr|hf|h|l)\d+_d\s+trig\(TARG\) : out of interval$}]] \
    ]
    unset devs kit
}

# ---- issue 7: the 15-point retention sweep (make sweep, scripts/sweep.tcl, gates 08_sweep and
# 12_damage_sweep). Limits of its own; the shared ones (ret_res_mv, ret_agree_mv) are above.
namespace eval spec {
    variable S
    set S(ret_cells)        {ret_msff}     ;# retention cells the sweep runs (canary cells join here)
    set S(sweep_levels)     {high low}     ;# clock levels: high = the hold level (CK = VPWR, master loop), low = CK 0 (slave loop)
    # method 1 search: from vtop down in coarse steps, then bisection to fine (the resolution)
    set S(sweep_vtop)       0.60           ;# V; above every DRV seen (359 mV at sf -40 C); a state lost here has no DRV
    set S(sweep_vbot)       0.02           ;# V; a state kept down to here is bisected towards 0 V (assumed lost)
    set S(sweep_coarse_mv)  50.0
    set S(sweep_fine_mv)    1.0            ;# the method-1 resolution (<= ret_res_mv)
    set S(sweep_nx)         100            ;# points of the cut input per dc analysis
    set S(sweep_nx_fine)    1000           ;# issue 23: the same near the edge (the first failure re-checked; ret::_fine_recheck)
    # issue 23: method 1 against the uncut cell (ret::cont_drv: supply stepped down from the stored
    # state, 1 mV) at every point, level and state: equal within this (measured: equal)
    set S(sweep_uncut_mv)   1.0
    # the cases of the retention sweep (issue 23: tests/fixtures/<case>/README.md, make sweep_case,
    # gate 08_sweep): node voltages against the README's 4 decimals, V(N1) - x against its 2-4
    set S(sweep_cases)      {c-drv-branch}
    set S(case_node_mv)     1.0
    set S(case_g_mv)        0.05
    # method 2 (transient, hold 10 s as gate 08): the worst state of each point at DRV_m1 +- ret_agree_mv
    set S(sweep_hold_s)     10.0
    # validity of method 2 at a point (issue 7 item 4): the storage nodes' difference must move by at
    # most settle_uv over the last settle_s of the hold, in both runs; otherwise the charge has not
    # settled (aA leakage at -40 C) and the transient says nothing about bistability there
    set S(sweep_settle_s)   1.0
    set S(sweep_settle_uv)  100.0
    # method 2 runs on the DC netlist (issue 22, ret::m2_netlist); make sweep's m2ref runs the tt 27 C
    # pair on the untouched R+C netlist: same verdicts, storage nodes at the end of the hold within
    # this (seen 1.5 uV; a stored level is 60-200 mV there, a lost one moves it by tens of mV)
    set S(sweep_m2ref_uv)   50.0
    # droop rates of the tt 27 C bisection (1.8 V -> V in this time; the restore stays slow)
    set S(ret_droop_fast_s) 1e-6
    set S(ret_droop_slow_s) 100e-6
    set S(sweep_bis_lo)     0.0            ;# V, assumed lost (no supply holds nothing)
    set S(sweep_bis_hi)     0.256          ;# V, simulated first and must keep
    set S(sweep_bis_nstep)  6              ;# (hi-lo)/2^6 = 4 mV <= ret_res_mv
    # standby leakage per point (issue 7 item 3): VPWR + VPB current of each state at the hold level,
    # D opposite, at vdd and at the point's VRET (vret_guard_mv / vret_round_mv rule), by an operating
    # point of the loop-cut cell with I1's cut gate iterated onto its own fixed point V(XC) = V(N1)
    # (at most sweep_leak_iter ops; |V(N1) - V(XC)| <= sweep_leak_fp_uv: 10 uV moves a subthreshold
    # current by < 0.03 %). Cross-check at the CI points against make retention's closed-loop DC
    # continuation at vdd and spec vret: within sweep_leak_xc_rel, below half of what a x2 (+100 %),
    # a /2 (-50 %) or swapped states (state 1 / state 0 = 1.7-1.9 at tt and ss 27 C) move it
    set S(sweep_leak_iter)   40
    set S(sweep_leak_fp_uv)  10.0
    set S(sweep_leak_xc_rel) 0.05
    # ngspice's BSIM4 parameter check on the kit's corner cards of nfet_01v8 bin 40 (W 0.64 um, I2N
    # of ret_msff): eta0 < 0 at ff (all three temperatures) and ss 125 C, seen by the sweep only
    lappend S(tool_benign) [list ngspice {^Warning: Eta0 = -0\.\d+ is negative\.$} \
        "BSIM4 parameter check of the kit's ff and ss corner cards of nfet_01v8 bin 40 (W 0.64 um: I2N of ret_msff, L 0.15 um): eta0 < 0 is the kit's binned value (combined/continuous/models_fet.spice nshort_model.40: eta0 -0.748 plus its L/W terms and the corner's shifts, L 0.15-0.18 um, W 0.55-1.0 um); ngspice evaluates the model as the kit defines it; seen at ff -40/27/125 C and ss 125 C by make sweep (issue 7)" \
        [dict create after {^Checking parameters for BSIM 4\.5 model \S+:nshort_model\.40$}]]
}

# ---- issue 7 item 6: the first canary cell (cells/<c>/, scripts/canary_sizing.tcl, gate 14_canary)
# A canary is ret_msff made by its generator with only I1 changed (the paper, section IV-A: the hold-0
# bank lowers I1's P/N, the hold-1 bank raises it). Its state is in its name: canary<s>_c<N> fails to
# hold s first (spec::canary_state). It must fail in that state above the core at every PVT point.
namespace eval spec {
    variable S
    set S(canary_core)      ret_msff
    # canaries drawn so far. Not in `cells` until they have a Liberty (gate 05 wants every cell of
    # `cells` in it): their layout views are built and gated through `cells_views` (make's CELLS;
    # gates 02 03_lvs 03_pex 06_consistency_lef 09_xor), their retention through `ret_cells`.
    set S(canary_cells)     {canary0_c2}
    set S(cells_views)      [concat $S(cells) $S(canary_cells)]
    lappend S(ret_cells)    {*}$S(canary_cells)
    # DRV_s(canary) - DRV_s(core) at each of the 15 points, mV (gate 14_canary, method 1 at the hold
    # level). 5 mV = ret_res_mv, the resolution the spec demands of every DRV: a smaller gap cannot be
    # told from none at that resolution (method 1 measures both to sweep_fine_mv = 1 mV). Not more:
    # I1 alone, over the generator's range (I1N <= 1.00 at I1P 0.42), gives at most 9 mV at fs 27 C
    # (reports/canary_sizing.md: the fs and sf points are set by the latch's gain, not by I1's ratio);
    # a gap of 2 x ret_agree_mv (20 mV, two methods each within 10 mV) needs more than I1 (issue 9).
    # Method 2 cross-checks the order at the point between the two DRVs (sweep_canary.tcl).
    set S(canary_margin_mv) 5.0
}
proc spec::canary_state {cell} {
    if {![regexp {^canary([01])_c([2-9])$} $cell -> s n]} { error "spec: '$cell' is not a canary name (canary<0|1>_c<N>)" }
    return $s
}

# ---- deliverables of the product (issue 5) ----------------------------------------------------
# The one list of what the product delivers. The unmet list (unmet.tsv, gate 13_unmet) is derived
# from it: every entry whose probe does not hold is a row "<kind> <name> | target | measured now".
# Adding a deliverable here adds its row; building it (and pointing its probe at what proves it)
# removes the row; a listed row whose probe holds fails CI (stale). Probes (tools/unmet.tcl):
#   cell C        C is in spec `cells` (every gate runs on it) and has CDL, layout, LEF, Verilog, Liberty
#   datasheet C   cells/C/datasheet.md is committed
#   assembly A    assemblies/A/ has A.cdl and its layout source (A.mag or A_lay.tcl), A in `assemblies`
#   file P        P is committed (repository path)
#   rule T        make has a rule that builds T
#   gate G        tests/G.tcl exists: the gate that holds the acceptance (CI then requires it to pass)
#   grep G RE     a committed file matching glob G contains the regexp RE
#   figure F OP X a figure measured now (tools/unmet.tcl reader F) satisfies OP X
namespace eval spec {
    variable S
    # the release's 18 cells, central cell first
    set S(release_cells) {ret_msff canary0_c2 canary0_c3 canary0_c4 canary0_c5 canary0_c6
                          canary1_c2 canary1_c3 canary1_c4 canary1_c5 canary1_c6
                          puf_xc ro_stg tap_slice tie_hi tie_lo decap_slice fill_slice}
    set S(assemblies)     {}               ;# assemblies built and gated so far
    set S(deliverables) [apply {{} {
    variable S
    set D {}
    foreach c $S(release_cells) {
        lappend D [list cell $c "built and signed off (DRC, LVS, views, gates of its kind)" [list cell $c]]
    }
    foreach c $S(release_cells) {
        lappend D [list datasheet $c "one page: retention voltage, failure spread, leakage at VRET" [list datasheet $c]]
    }
    foreach {a what} {
        canary_bank0 "ret_msff + canary0_c2..c6 at the bit pitch, met3 word lines, met2 bit lines, own VRET track; DRC, LVS"
        canary_bank1 "ret_msff + canary1_c2..c6 at the bit pitch, met3 word lines, met2 bit lines, own VRET track; DRC, LVS"
        puf_array    "8x8 puf_xc at the bit pitch, met3 word lines, met2 bit lines; DRC, LVS"
        ro_11        "11-stage enabled ring of ro_stg; DRC, LVS, oscillates after extraction"
        dly_chain    "ro_stg delay chain with a divide-by stage; DRC, LVS"
    } { lappend D [list assembly $a $what [list assembly $a]] }
    # Liberty views: the CI corners committed and gated; the other PVT points built by make sweep
    foreach p $S(corners) {
        foreach t $S(temps) {
            # the kit's corner naming: ff_n40C_1v80, tt_027C_1v80 (a string, never through expr: 027 is octal)
            if {$t < 0} { set tn n[format %02d [expr {-$t}]] } else { set tn [format %03d $t] }
            set n ${p}_${tn}C_1v80
            if {$p in $S(ci_corners) && $t == $S(ci_temp)} {
                lappend D [list liberty $n "committed lib/$S(lib_name)__$n.lib, gated (05, 06, 07)" [list file lib/$S(lib_name)__$n.lib]]
            } else {
                lappend D [list liberty $n "written by make sweep (build/lib, not committed)" [list rule build/lib/$S(lib_name)__$n.lib]]
            }
        }
    }
    lappend D \
      {layout "VRET track" "VRET enters each bank on its own met3/met4 track feeding only the bank rails; a test proves it touches no other strap" {gate 14_banks}} \
      {layout "met2 bit lines" "every Q of a bank and of puf_array on its own met2 bit line to the array edge" {gate 14_banks}} \
      {layout "met3 word lines" "clock and data of the banks and puf_array on met3 word lines" {gate 14_banks}} \
      {usecase "uc1 15-point sweep" "make sweep: DRV0/DRV1 at tt ss ff sf fs x -40 27 125 C, both clock levels, two methods agree; reports/sweep.md" {file reports/sweep.md}} \
      {figure "ret_msff worst DRV over 15 PVT" "<= 200 mV (hold level)" {figure sweep_worst <= 200}} \
      {figure "ret_msff DRV tt 27C" "<= 80 mV (hold level, worst state and method, slow or fast restore)" {figure ret_worst_tt <= 80}} \
      {figure "ret_msff imbalance tt -40/125C" "<= ret_balance_mv at tt -40 and 125 C" {figure sweep_imbalance_tt <= 20}} \
      {figure "ret_msff DRV tt 27C both clock levels and droops" "< 121 mV (kit dfxtp_1 on the same bench)" {figure sweep_tt27_any < 121}} \
      {datasheet "ret_msff leakage per PVT point" "leakage at 1.8 V and at each point's VRET, the 15 points (issue 7 item 3)" {grep cells/ret_msff/datasheet.md {(?n)^\| corner \|.* 125 C, leakage 1\.8 V / VRET \|$}}} \
      {datasheet "ret_msff spread at ss" "mismatch spread at tt and at ss (issue 7 item 3)" {grep cells/ret_msff/datasheet.md {(?n)^## Failure spread, local mismatch \(.*\mss_mm \d+ samples}}} \
      {usecase "uc2 bank0 monotonic" "failure voltage rises strictly with category, core lowest, every gap >= the spec margin, 15 PVT points" {gate 14_banks}} \
      {usecase "uc2 bank1 monotonic" "failure voltage rises strictly with category, core lowest, every gap >= the spec margin, 15 PVT points" {gate 14_banks}} \
      {fault "notch canary_bank0" "I1 of categories 3 and 4 swapped: caught as a notch naming both and the point" {gate 12_damage_banks}} \
      {fault "notch canary_bank1" "I1 of categories 3 and 4 swapped: caught as a notch naming both and the point" {gate 12_damage_banks}} \
      {figure "canary P(fail below lower neighbour)" "< 1 % (tt 27 C Monte Carlo, fixed seeds)" {gate 14_banks}} \
      {figure "canary P(fail below core)" "< 0.1 % (tt 27 C Monte Carlo, fixed seeds)" {gate 14_banks}} \
      {usecase "uc3 puf_array symmetry" "every puf_xc mirror-symmetric in devices and wiring, in the array" {gate 15_puf}} \
      {usecase "uc3 puf_array Monte Carlo" "power-up ones and die-to-die Hamming distance 40-60 % (fixed seeds, extracted)" {gate 15_puf}} \
      {usecase "uc3 puf_array extra metal" "the two storage nodes of every bit carry equal extracted C within 1 %" {gate 15_puf}} \
      {usecase "uc4 ro_11 f vs VDD" "ro_11 oscillates after extraction; f rises monotonically with VDD over the sweep" {gate 16_ro}} \
      {usecase "uc4 dly_chain divider" "the divide-by stage gives f/N exactly; delay per stage reported" {gate 16_ro}} \
      {figure "constraint tables interpolation" "bilinear interpolation within 5 % or 2 ps of a direct simulation at the table-cell centres gate 07 checks (<= 1.00 x limit; issue 6 item 3)" {figure xc_interp_worst <= 1.0}} \
      {corner "block at every RC pair" "routed block timed with the SPEF of each rc_pairs corner, no violation" {gate 10_block_corners}} \
      {view "site LEF" "a committed LEF defines the library's site; OpenROAD reads it without a warning (issue 8)" {grep {lib/*.lef lib/*.tlef} {(?n)^SITE ecsite\s*$}}} \
      {view "clock pins USE CLOCK" "every clock pin USE CLOCK in the LEF, as the kit (issue 8)" {grep cells/ret_msff/ret_msff.lef {PIN CK\s+DIRECTION INPUT ;\s+USE CLOCK ;}}} \
      {view "kit-style Verilog" "zero-delay simulation without X; setuphold check with notifier; USE_POWER_PINS (issue 8)" {grep cells/ret_msff/ret_msff.v {(?n)^\s*\$setuphold\s*\(}}}
    # use case 1's canary check (issue 7 item 6): measured by make sweep (scripts/sweep_canary.tcl),
    # gated by tests/14_canary.tcl; the smallest gap of any canary at any point against the margin
    lappend D [list usecase "uc1 canary above core" "the first canary fails above ret_msff in its own state at all 15 PVT points by the spec margin" \
        [list figure canary_gap_min >= $S(canary_margin_mv)]]
    return $D
    } ::spec}]
}

# Refuse any kit other than the embedded default, before any tool starts.
proc spec::check_kit {{kit ""}} {
    variable S
    if {$kit eq ""} {
        set kit [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : $S(kit)}]
    }
    if {[lsearch -exact $S(kits_known) $kit] < 0} {
        error "nokit: kit '$kit' is not supported (this library is drawn for $S(kit) only)"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "nokit: kit '$kit' not found under PDK_ROOT=[expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {(unset)}}]"
    }
    return $kit
}

proc spec::get {key} {
    variable S
    if {![info exists S($key)]} { error "spec: no key '$key'" }
    return $S($key)
}
