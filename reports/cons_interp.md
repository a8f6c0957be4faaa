# Interpolation of the constraint and pulse-width tables (issue 6 item 3)

> Status (lead, issue 6 close): this study ran on the extraction of 08:27 with the search resolution then in the spec (0.1 ps); the committed Liberty is characterised at 0.5 ps (spec `char_cons_res_ns`, for CI time) on the final extraction. It was not re-run (3199 s at 2 jobs). Gate 07 re-checks interpolation at table-cell centres (the corner cells and the middle one) on every CI run; its worst ratio is the unmet-list figure "constraint tables interpolation".


Command: `make cons_interp` (scripts/cons_interp.tcl, -jobs 2; 658 points, 4497 simulations of about 1 s each;
0 points simulated in this run, 0 s; the others taken from earlier runs with the same key).
Liberty: build/lib/estray_canary__tt_027C_1v80.lib, netlist build/cells/ret_msff/ret_msff.pex.spice, tt 27 C.

Index of the setup_rising / hold_rising (index_1 = D transition, index_2 = CK transition) and
min_pulse_width (CK transition) tables: spec `char_cons_slews` = {0.01 0.05 0.2 0.35 0.5 0.75 1.0 1.5} ns.

Method: at the midpoint between consecutive indices in each direction (at every index of the
other) and at every cell centre, the value is simulated directly with the Liberty's own bench
and search (same decks, criterion, resolution 0.1 ps) and compared with the
bilinear interpolation of the written table (what OpenSTA does inside a table). Limit: spec
resim_tol_rel 5.0 % of the direct value or resim_tol_abs_ns 2.0 ps, whichever is larger.

| table | points | worst \|interp - direct\| / limit | at (D, CK slew ns) | interp ns | direct ns | error ps | limit ps |
|---|---|---|---|---|---|---|---|
| setup_rising D rise | 161 | 1.40 | 0.125, 0.03 (centre) | 0.0052 | 0.0024 | +2.79 | 2.00 |
| setup_rising D fall | 161 | 1.60 | 0.03, 1.25 (centre) | -0.0219 | -0.0251 | +3.19 | 2.00 |
| hold_rising D rise | 161 | 0.70 | 1.25, 1.5 (midD) | 0.1148 | 0.1108 | +3.91 | 5.54 |
| hold_rising D fall | 161 | 1.31 | 0.2, 0.125 (midCK) | -0.0430 | -0.0403 | -2.64 | 2.02 |
| min_pulse_width high | 7 | 0.73 | CK 0.125 (mid) | 0.1681 | 0.1622 | +5.93 | 8.11 |
| min_pulse_width low | 7 | 0.54 | CK 0.125 (mid) | 0.2389 | 0.2327 | +6.25 | 11.63 |

Worst |interp - direct| / limit per index interval (D: midpoints along D and centres; CK:
midpoints along CK and centres; a value above 1 is outside the limit):

- setup_rising D rise: D: 0.01-0.05 0.76, 0.05-0.2 1.40, 0.2-0.35 0.69, 0.35-0.5 0.55, 0.5-0.75 1.05, 0.75-1 0.61, 1-1.5 0.52; CK: 0.01-0.05 1.40, 0.05-0.2 1.16, 0.2-0.35 1.08, 0.35-0.5 0.66, 0.5-0.75 0.55, 0.75-1 0.71, 1-1.5 0.73
- setup_rising D fall: D: 0.01-0.05 1.60, 0.05-0.2 1.46, 0.2-0.35 0.57, 0.35-0.5 0.68, 0.5-0.75 0.18, 0.75-1 0.11, 1-1.5 0.15; CK: 0.01-0.05 0.11, 0.05-0.2 0.17, 0.2-0.35 0.52, 0.35-0.5 0.59, 0.5-0.75 1.13, 0.75-1 0.76, 1-1.5 1.60
- hold_rising D rise: D: 0.01-0.05 0.43, 0.05-0.2 0.64, 0.2-0.35 0.58, 0.35-0.5 0.28, 0.5-0.75 0.47, 0.75-1 0.41, 1-1.5 0.70; CK: 0.01-0.05 0.50, 0.05-0.2 0.47, 0.2-0.35 0.43, 0.35-0.5 0.42, 0.5-0.75 0.45, 0.75-1 0.47, 1-1.5 0.65
- hold_rising D fall: D: 0.01-0.05 1.09, 0.05-0.2 1.06, 0.2-0.35 0.89, 0.35-0.5 0.44, 0.5-0.75 0.43, 0.75-1 0.08, 1-1.5 0.12; CK: 0.01-0.05 0.34, 0.05-0.2 1.31, 0.2-0.35 0.55, 0.35-0.5 0.77, 0.5-0.75 0.66, 0.75-1 0.56, 1-1.5 1.06
- min_pulse_width high: CK: 0.01-0.05 0.04, 0.05-0.2 0.73, 0.2-0.35 0.13, 0.35-0.5 0.08, 0.5-0.75 0.13, 0.75-1 0.08, 1-1.5 0.16
- min_pulse_width low: CK: 0.01-0.05 0.11, 0.05-0.2 0.54, 0.2-0.35 0.11, 0.35-0.5 0.07, 0.5-0.75 0.09, 0.75-1 0.04, 1-1.5 0.09

Points outside the limit:

| table | where | D, CK slew ns | interp ns | direct ns | error ps | limit ps | ratio |
|---|---|---|---|---|---|---|---|
| setup rise | midD | 0.125, 0.01 | 0.0108 | 0.0081 | +2.75 | 2.00 | 1.38 |
| setup rise | midD | 0.625, 1 | 0.0096 | 0.0116 | -2.00 | 2.00 | 1.00 |
| setup rise | midD | 0.625, 1.5 | -0.0119 | -0.0098 | -2.09 | 2.00 | 1.05 |
| setup rise | centre | 0.125, 0.03 | 0.0052 | 0.0024 | +2.79 | 2.00 | 1.40 |
| setup rise | centre | 0.125, 0.125 | -0.0174 | -0.0197 | +2.32 | 2.00 | 1.16 |
| setup rise | centre | 0.125, 0.275 | -0.0476 | -0.0503 | +2.72 | 2.52 | 1.08 |
| setup fall | midCK | 0.01, 1.25 | -0.0274 | -0.0300 | +2.62 | 2.00 | 1.31 |
| setup fall | midCK | 0.05, 1.25 | -0.0163 | -0.0189 | +2.57 | 2.00 | 1.29 |
| setup fall | midCK | 0.2, 1.25 | 0.0385 | 0.0363 | +2.14 | 2.00 | 1.07 |
| setup fall | centre | 0.03, 0.625 | 0.0232 | 0.0209 | +2.27 | 2.00 | 1.13 |
| setup fall | centre | 0.03, 1.25 | -0.0219 | -0.0251 | +3.19 | 2.00 | 1.60 |
| setup fall | centre | 0.125, 0.625 | 0.0529 | 0.0503 | +2.61 | 2.52 | 1.04 |
| setup fall | centre | 0.125, 1.25 | 0.0111 | 0.0082 | +2.91 | 2.00 | 1.46 |
| hold fall | midCK | 0.2, 0.125 | -0.0430 | -0.0403 | -2.64 | 2.02 | 1.31 |
| hold fall | centre | 0.03, 0.125 | 0.0077 | 0.0098 | -2.18 | 2.00 | 1.09 |
| hold fall | centre | 0.125, 0.125 | -0.0202 | -0.0181 | -2.05 | 2.00 | 1.03 |
| hold fall | centre | 0.125, 1.25 | 0.0217 | 0.0239 | -2.13 | 2.00 | 1.06 |

Result: 658 points, 17 outside the limit (FAIL); 4497 simulations.
Every point: build/cons_interp/points.tsv.
