# ret_msff: data-retention voltage at 15 PVT points (issue 7)

Command: `make sweep` (= `tclsh scripts/sweep.tcl -out build/sweep -cell ret_msff`, JOBS runs at a time; gate `tests/08_sweep.tcl`;
`make sweep_commit` copies build/sweep/sweep.md here). Netlist: `build/cells/ret_msff/ret_msff.pex.spice` (cksum 1822455807). Plot: `build/sweep/drv.svg`.
D opposite to the state; DRV = lowest supply that keeps it (mV). Hold level = CK high (the master loop holds,
the standby level); other level = CK low (the slave loop holds).

Method 1 (m1): loop-cut stability (hold level: I1's gate cut; CK low: I4's gate cut), one ngspice session per level for
all 15 points, supply from 600 mV down in 50 mV steps, then bisection to 1 mV. DC netlist: the R+C
extraction with every resistor merged and the devices' nrd = nrs = 0 (at DC both only drop R x I; unmerged, one sweep at
-40 C took 5-17 s of gmin stepping instead of 0.1 s); at tt 27 C the untouched R+C netlist gives DRV0/DRV1 93/98 mV.
Method 2 (m2, R+C netlist): transient write / droop / 10.0 s hold / restore / read of the worst state at
DRV_m1 + 10.0 mV (must keep) and DRV_m1 - 10.0 mV (must lose; ret_agree_mv). Valid where the storage nodes settled: their
difference moved by <= 100.0 uV over the last 1.0 s of the hold in both runs (at -40 C aA leakage leaves a latch
that lost bistability holding its charge; there method 1 alone decides). "<=1" = kept down to 1 mV (lost only at 0 V,
assumed): the latch's preferred state, not retention.

| point | m1 DRV0 | m1 DRV1 | imbalance | CK low DRV0 | CK low DRV1 | m2 state | m2 at +10.0 / -10.0 mV | m2 valid |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt -40 C | 117 | 122 | 5 | <=1 | 181 | hold-1 | kept / KEPT | no: drift -1828.2 / -2015.2 uV |
| tt 27 C | 93 | 98 | 5 | <=1 | 120 | hold-1 | kept / lost | yes |
| tt 125 C | 157 | 156 | 1 | 142 | <=1 | hold-0 | kept / lost | yes |
| ss -40 C | 164 | <=1 | 163 | <=1 | 217 | hold-0 | kept / KEPT | no: drift 1521.0 / 1551.8 uV |
| ss 27 C | 147 | 147 | 0 | <=1 | 167 | hold-1 | kept / lost | no: drift 0.0 / -429.6 uV |
| ss 125 C | <=1 | 245 | 244 | 207 | <=1 | hold-1 | kept / lost | yes |
| ff -40 C | 87 | 98 | 11 | <=1 | 171 | hold-1 | kept / KEPT | no: drift -158.1 / -3925.1 uV |
| ff 27 C | 77 | 91 | 14 | <=1 | 119 | hold-1 | kept / lost | yes |
| ff 125 C | 149 | 145 | 4 | 123 | 155 | hold-0 | kept / lost | yes |
| sf -40 C | 359 | 357 | 2 | 366 | 230 | hold-0 | kept / KEPT | no: drift 4847.5 / 11730.1 uV |
| sf 27 C | 307 | 278 | 29 | 322 | 123 | hold-0 | kept / lost | yes |
| sf 125 C | 240 | 259 | 19 | 265 | 126 | hold-1 | kept / lost | yes |
| fs -40 C | 203 | 196 | 7 | <=1 | 217 | hold-0 | kept / KEPT | no: drift 2185.1 / 7359.0 uV |
| fs 27 C | 262 | 252 | 10 | <=1 | 273 | hold-0 | kept / lost | yes |
| fs 125 C | 346 | 328 | 18 | 80 | 352 | hold-0 | kept / lost | yes |

Worst point (hold level, worst state): 359.0 mV at sf -40 C DRV0. Largest imbalance at tt -40/125 C: 5.0 mV (tt -40 C).

## tt 27 C: both clock levels, both droop rates (method 2 bisection)

Supply 1.8 V -> V in the droop time, hold 10.0 s, slow restore; 6-step bisection on [0, 256] mV
(4 mV; lowest kept supply).

| clock level | droop | DRV0 | DRV1 |
| --- | --- | --- | --- |
| CK high (hold) | fast (1 us) | 96 | 100 |
| CK high (hold) | slow (100 us) | 96 | 100 |
| CK low | fast (1 us) | 4 | 120 |
| CK low | slow (100 us) | 4 | 120 |

DRV tt 27 C, worst of both clock levels and droops: 120.0 mV (CK low, fast droop, DRV1).

Cost: 63 ngspice runs (method 1: 2 sessions + 1 reference, tt 27 C bisections: 28, closed-loop check: 2, method-2 checks: 30).
Run time: 95 s with JOBS=6 (printed only: gate 08_sweep compares every other line).
