# canary0_c2: I1 sizing sweep (issue 7 item 6)

Command: `JOBS=6 tclsh scripts/canary_sizing.tcl -cell canary0_c2 -report reports/canary_sizing.md` (runs in build/canary_sizing/).
Each size: a copy of cells/ret_msff/ret_msff.cdl with only XI1N/XI1P changed, laid out by cells/ret_msff/ret_msff_lay.tcl
(name= cdl=), extracted by scripts/ext.tcl (R+C), method 1 of `make sweep` (loop-cut DC, CK = VPWR hold level, D opposite,
resistors merged, nrd = nrs = 0; 0.60 V down, 1.0 mV resolution) at the 15 PVT points, one ngspice session per size.
Settings: gmin 1e-24 S (spec ret_gmin), method 1 with each state's sweep from its own stored side and the first failure re-checked on 1000 points (issue 23).
canary0_c2 is a hold-0 canary: the paper (shared/refs 000, section IV-A) lowers I1's P/N for the hold-0 bank and raises
it for the hold-1 bank. Its state is 0: DRV0 is its failure voltage; the core is ret_msff.
Gap = DRV0(size) - DRV0(ret_msff row) in mV; limit >= spec canary_margin_mv = 5.0 mV at every point.

| I1N / I1P (P/N) | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 | smallest gap (point) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.44 / 0.42 (0.95) | 116 | 93 | 157 | 114 | 147 | <=1 | 87 | 77 | 149 | 358 | 306 | 240 | 203 | 262 | 346 | (core) |
| 0.55 / 0.42 (0.76) | 139 | 109 | 165 | 192 | 183 | 260 | 79 | <=1 | 125 | 364 | 311 | 246 | 207 | 266 | 350 | -77 (ff 27 C) < 5.0 |
| 0.64 / 0.42 (0.66) | 153 | 119 | 169 | 214 | 197 | 266 | 102 | 90 | 155 | 369 | 316 | 252 | 209 | 268 | 351 | 5 (fs 125 C) |
| 0.75 / 0.42 (0.56) | 163 | 127 | 173 | 212 | 197 | 268 | 117 | 100 | 160 | 372 | 318 | 256 | 211 | 269 | 353 | 7 (fs 27 C) |
| 0.84 / 0.42 (0.50) | 168 | 131 | 176 | 210 | 196 | 270 | 126 | 105 | 162 | 373 | 319 | 259 | 211 | 270 | 354 | 8 (fs -40 C) |
| 0.91 / 0.42 (0.46) | 171 | 134 | 177 | 208 | 196 | 271 | 132 | 109 | 164 | 373 | 320 | 261 | 212 | 270 | 354 | 8 (fs 27 C) |
| 1.00 / 0.42 (0.42) | 174 | 136 | 179 | 206 | 196 | 273 | 139 | 113 | 166 | 374 | 321 | 263 | 212 | 271 | 355 | 9 (fs -40 C) |

(DRV0 in mV, "<=1" = kept down to 1 mV.) Core row vs `make sweep` (build/cells/ret_msff/ret_msff.pex.spice): largest difference 0.0 mV over 15 points x 2 states (missing 0): the generator at the core's widths reproduces the core's extraction.
Run time: 62 s with JOBS=6 (7 sizes; printed only).

## canary1_c2: I1 sizing sweep (issue 7 item 6)

Command: `JOBS=6 tclsh scripts/canary_sizing.tcl -cell canary1_c2 -out build/canary_sizing_1 -report reports/canary_sizing.md -append 1` (runs in build/canary_sizing_1/).
Each size: a copy of cells/ret_msff/ret_msff.cdl with only XI1N/XI1P changed, laid out by cells/ret_msff/ret_msff_lay.tcl
(name= cdl=), extracted by scripts/ext.tcl (R+C), method 1 of `make sweep` (loop-cut DC, CK = VPWR hold level, D opposite,
resistors merged, nrd = nrs = 0; 0.60 V down, 1.0 mV resolution) at the 15 PVT points, one ngspice session per size.
Settings: gmin 1e-24 S (spec ret_gmin), method 1 with each state's sweep from its own stored side and the first failure re-checked on 1000 points (issue 23).
canary1_c2 is a hold-1 canary: the paper (shared/refs 000, section IV-A) lowers I1's P/N for the hold-0 bank and raises
it for the hold-1 bank. Its state is 1: DRV1 is its failure voltage; the core is ret_msff.
Gap = DRV1(size) - DRV1(ret_msff row) in mV; limit >= spec canary_margin_mv = 5.0 mV at every point.

| I1N / I1P (P/N) | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 | smallest gap (point) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.44 / 0.42 (0.95) | 122 | 98 | 156 | 63 | 147 | 245 | 98 | 91 | 145 | 357 | 276 | 259 | 186 | 239 | 324 | (core) |
| 0.42 / 0.84 (2.00) | 122 | 103 | 176 | 113 | 163 | 271 | 79 | 76 | 145 | 367 | 322 | 267 | 169 | 226 | 325 | -19 (ff -40 C) < 5.0 |
| 0.42 / 1.50 (3.57) | 122 | 103 | 181 | 114 | 166 | 280 | <=1 | 69 | 138 | 368 | 323 | 270 | 166 | 222 | 318 | -98 (ff -40 C) < 5.0 |

(DRV1 in mV, "<=1" = kept down to 1 mV.) Core row vs `make sweep` (build/cells/ret_msff/ret_msff.pex.spice): largest difference 0.0 mV over 15 points x 2 states (missing 0): the generator at the core's widths reproduces the core's extraction.
Run time: 32 s with JOBS=6 (3 sizes; printed only).

## Choice (by hand, from the two tables above)
- Direction: hold 0. Raising I1's P/N (hold-1 bank) lowers DRV1 below the core's at ff -40/27 C and
  fs -40/27 C already at P/N 2.00 (and at ff/fs 125 C at 3.57): no hold-1 canary by I1 alone here.
  Lowering it (hold-0 bank) raises DRV0 at every point from I1N 0.64 on; 0.55 loses at ff 27 C (the
  cell keeps 0 down to 1 mV there: 0 becomes its preferred state).
- Size: I1N 1.00 / I1P 0.42, the end of the generator's range (LAYOUT.md; I1N > 0.91 raises the
  nwell over the I1 end). The smallest gap grows 5 -> 7 -> 8 -> 8 -> 9 mV from I1N 0.64 to 1.00 and
  always sits at the fs points: there, as at sf, the failure voltage is set by the latch's gain, and
  I1's ratio moves it by 9 mV at the fs points and 15-23 mV at the sf points. 1.00 gives the most: 9 mV at fs -40, 27 and 125 C.
- Margin: spec canary_margin_mv = 5 mV (ret_res_mv; reason in spec.tcl). `make sweep` re-measures
  the cell (scripts/sweep_canary.tcl) and gate 14_canary holds it; the transient method confirms the
  order (core keeps, canary loses) halfway between the two DRVs at the 9 points where it is valid.
