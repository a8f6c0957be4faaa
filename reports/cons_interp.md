# Interpolation of the constraint and pulse-width tables (issue 6 item 3)

Command: `make cons_interp` (scripts/cons_interp.tcl, -jobs 6; 1290 points, 6973 simulations of about 1 s each;
276 points simulated in this run, 255 s; the others taken from earlier runs with the same key).
Liberty: build/lib/estray_canary__tt_027C_1v80.lib, netlist build/cells/ret_msff/ret_msff.pex.spice, tt 27 C.

Indices of the setup_rising / hold_rising tables: index_1 = D transition, spec `char_cons_slews_d` = {0.01 0.05 0.1 0.2 0.35 0.5 0.625 0.75 1.0 1.5} ns;
index_2 = CK transition and the min_pulse_width tables' index, spec `char_cons_slews_ck` = {0.01 0.03 0.05 0.1 0.2 0.35 0.5 0.625 0.75 1.0 1.25 1.5} ns.

Method: at the midpoint between consecutive indices in each direction (at every index of the
other) and at every cell centre, the value is simulated directly with the Liberty's own bench
and search (same decks, criterion, resolution 0.5 ps) and compared with the
bilinear interpolation of the written table (what OpenSTA does inside a table). Limit: spec
resim_tol_rel 5.0 % of the direct value or resim_tol_abs_ns 2.0 ps, whichever is larger.

| table | points | worst \|interp - direct\| / limit | at (D, CK slew ns) | interp ns | direct ns | error ps | limit ps |
|---|---|---|---|---|---|---|---|
| setup_rising D rise | 317 | 0.70 | 0.15, 0.275 (centre) | -0.0421 | -0.0436 | +1.54 | 2.18 |
| setup_rising D fall | 317 | 0.83 | 0.03, 0.875 (centre) | -0.0025 | -0.0041 | +1.66 | 2.00 |
| hold_rising D rise | 317 | 0.85 | 0.15, 0.01 (midD) | 0.0454 | 0.0435 | +1.86 | 2.18 |
| hold_rising D fall | 317 | 0.91 | 0.275, 0.5 (midD) | -0.0409 | -0.0428 | +1.94 | 2.14 |
| min_pulse_width high | 11 | 0.22 | CK 0.275 (mid) | 0.2419 | 0.2393 | +2.59 | 11.96 |
| min_pulse_width low | 11 | 0.28 | CK 0.275 (mid) | 0.3226 | 0.3181 | +4.50 | 15.91 |

Worst |interp - direct| / limit per index interval (D: midpoints along D and centres; CK:
midpoints along CK and centres; a value above 1 is outside the limit):

- setup_rising D rise: D: 0.01-0.05 0.50, 0.05-0.1 0.39, 0.1-0.2 0.70, 0.2-0.35 0.31, 0.35-0.5 0.50, 0.5-0.625 0.31, 0.625-0.75 0.24, 0.75-1 0.57, 1-1.5 0.53; CK: 0.01-0.03 0.50, 0.03-0.05 0.50, 0.05-0.1 0.50, 0.1-0.2 0.44, 0.2-0.35 0.70, 0.35-0.5 0.38, 0.5-0.625 0.50, 0.625-0.75 0.50, 0.75-1 0.41, 1-1.25 0.45, 1.25-1.5 0.48
- setup_rising D fall: D: 0.01-0.05 0.83, 0.05-0.1 0.70, 0.1-0.2 0.50, 0.2-0.35 0.48, 0.35-0.5 0.39, 0.5-0.625 0.15, 0.625-0.75 0.09, 0.75-1 0.08, 1-1.5 0.15; CK: 0.01-0.03 0.10, 0.03-0.05 0.10, 0.05-0.1 0.09, 0.1-0.2 0.12, 0.2-0.35 0.55, 0.35-0.5 0.67, 0.5-0.625 0.50, 0.625-0.75 0.43, 0.75-1 0.83, 1-1.25 0.50, 1.25-1.5 0.50
- hold_rising D rise: D: 0.01-0.05 0.39, 0.05-0.1 0.22, 0.1-0.2 0.85, 0.2-0.35 0.62, 0.35-0.5 0.29, 0.5-0.625 0.18, 0.625-0.75 0.14, 0.75-1 0.36, 1-1.5 0.64; CK: 0.01-0.03 0.80, 0.03-0.05 0.69, 0.05-0.1 0.49, 0.1-0.2 0.48, 0.2-0.35 0.47, 0.35-0.5 0.46, 0.5-0.625 0.40, 0.625-0.75 0.38, 0.75-1 0.35, 1-1.25 0.44, 1.25-1.5 0.61
- hold_rising D fall: D: 0.01-0.05 0.56, 0.05-0.1 0.35, 0.1-0.2 0.37, 0.2-0.35 0.91, 0.35-0.5 0.44, 0.5-0.625 0.17, 0.625-0.75 0.14, 0.75-1 0.09, 1-1.5 0.16; CK: 0.01-0.03 0.28, 0.03-0.05 0.26, 0.05-0.1 0.27, 0.1-0.2 0.50, 0.2-0.35 0.56, 0.35-0.5 0.71, 0.5-0.625 0.85, 0.625-0.75 0.78, 0.75-1 0.50, 1-1.25 0.40, 1.25-1.5 0.34
- min_pulse_width high: CK: 0.01-0.03 0.02, 0.03-0.05 0.02, 0.05-0.1 0.02, 0.1-0.2 0.14, 0.2-0.35 0.22, 0.35-0.5 0.07, 0.5-0.625 0.02, 0.625-0.75 0.00, 0.75-1 0.05, 1-1.25 0.05, 1.25-1.5 0.03
- min_pulse_width low: CK: 0.01-0.03 0.00, 0.03-0.05 0.00, 0.05-0.1 0.02, 0.1-0.2 0.22, 0.2-0.35 0.28, 0.35-0.5 0.07, 0.5-0.625 0.03, 0.625-0.75 0.02, 0.75-1 0.04, 1-1.25 0.03, 1.25-1.5 0.03

Result: 1290 points, 0 outside the limit (PASS); 6973 simulations.
Every point: build/cons_interp/points.tsv.
