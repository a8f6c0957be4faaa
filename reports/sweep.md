# ret_msff: data-retention voltage at 15 PVT points (issue 7)

Command: `make sweep` (= `tclsh scripts/sweep.tcl -out build/sweep -cell ret_msff`, JOBS runs at a time; gate `tests/08_sweep.tcl`;
`make sweep_commit` copies build/sweep/sweep.md here). Netlist: `build/cells/ret_msff/ret_msff.pex.spice` (cksum 1822455807). Plot: `build/sweep/drv.svg`.
D opposite to the state; DRV = lowest supply that keeps it (mV). Hold level = CK high (the master loop holds,
the standby level); other level = CK low (the slave loop holds).
Solver: gmin 1e-24 S, abstol 1e-18 A (spec ret_gmin, ret_abstol) in every bench below; gate `tests/08_gmin.tcl`
reruns them all at gmin 1e-25 (`make gmin_check`): no DRV moves by more than its resolution, no current by more than 0.5 %.

Method 1 (m1): loop-cut stability (hold level: I1's gate cut; CK low: I4's gate cut), one ngspice session per level for
all 15 points, supply from 600 mV down in 50 mV steps, then bisection to 1 mV. DC netlist: the R+C
extraction with every resistor merged and the devices' nrd = nrs = 0 (at DC both only drop R x I; unmerged, one sweep at
-40 C took 5-17 s of gmin stepping instead of 0.1 s); at tt 27 C the untouched R+C netlist gives DRV0/DRV1 93/98 mV.
Each state's x sweep starts on its own stored side (state 0 from x = 0 up, state 1 from x = V down, Q set to the state's side), the first
failure re-checked on a 1000-point x grid (issue 23); every DRV is held to the uncut cell (the supply stepped down from the stored
state in 1 mV steps, each point from the previous solution): largest difference 1.0 mV over the 15 points, both levels and states.
Method 2 (m2, the same DC netlist: wire RC constants are picoseconds; at tt 27 C the pair of runs on the untouched R+C netlist gives the same verdicts, storage nodes within 3.8 uV): transient write / droop / 10.0 s hold / restore / read (supply: droop 1.8 V -> V+200 mV in 10 us, -> V in 2 s, restore V -> V+200 mV in 2 s, -> 1.8 V in 10 us) of the worst state at
DRV_m1 + 10.0 mV (must keep) and DRV_m1 - 10.0 mV (must lose; ret_agree_mv). Valid where the storage nodes settled: their
difference moved by <= 100.0 uV over the last 1.0 s of the hold in both runs (at -40 C aA leakage leaves a latch
that lost bistability holding its charge; there method 1 alone decides). "<=1" = kept down to 1 mV (lost only at 0 V,
assumed): the latch's preferred state, not retention.

| point | m1 DRV0 | m1 DRV1 | imbalance | CK low DRV0 | CK low DRV1 | m2 state | m2 at +10.0 / -10.0 mV | m2 valid |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt -40 C | 116 | 122 | 6 | <=1 | 181 | hold-1 | kept / KEPT | no: drift -1937.6 / -2139.8 uV |
| tt 27 C | 93 | 98 | 5 | <=1 | 120 | hold-1 | kept / lost | yes |
| tt 125 C | 157 | 156 | 1 | 142 | <=1 | hold-0 | kept / lost | yes |
| ss -40 C | 114 | 63 | 51 | <=1 | 207 | hold-0 | kept / KEPT | no: drift 1688.5 / 1858.2 uV |
| ss 27 C | 147 | 147 | 0 | <=1 | 167 | hold-1 | kept / lost | no: drift 0.0 / -427.3 uV |
| ss 125 C | <=1 | 245 | 244 | 207 | <=1 | hold-1 | kept / lost | yes |
| ff -40 C | 87 | 98 | 11 | <=1 | 171 | hold-1 | kept / KEPT | no: drift -163.2 / -3954.7 uV |
| ff 27 C | 77 | 91 | 14 | <=1 | 119 | hold-1 | kept / lost | yes |
| ff 125 C | 149 | 145 | 4 | 123 | 155 | hold-0 | kept / lost | yes |
| sf -40 C | 358 | 357 | 1 | 366 | 135 | hold-0 | kept / KEPT | no: drift 5234.0 / 12187.1 uV |
| sf 27 C | 306 | 276 | 30 | 321 | 122 | hold-0 | kept / lost | yes |
| sf 125 C | 240 | 259 | 19 | 265 | 126 | hold-1 | kept / lost | yes |
| fs -40 C | 203 | 186 | 17 | <=1 | 217 | hold-0 | kept / KEPT | no: drift 2131.1 / 7255.4 uV |
| fs 27 C | 262 | 239 | 23 | <=1 | 272 | hold-0 | kept / lost | yes |
| fs 125 C | 346 | 324 | 22 | 80 | 352 | hold-0 | kept / lost | yes |

Worst point (hold level, worst state): 358.0 mV at sf -40 C DRV0. Largest imbalance at tt -40/125 C: 6.0 mV (tt -40 C).

## tt 27 C: both clock levels, both droop rates, both restores (method 2 bisection)

Supply 1.8 V -> V in the droop time, hold 10.0 s, restore slow (V -> V+200 mV in 2 s, -> 1.8 V in 10 us) or fast (V -> 1.8 V in 1 us, spec ret_restore_fast_s); 6-step bisection on [0, 256] mV
(4 mV; lowest kept supply).

| clock level | droop | restore | DRV0 | DRV1 |
| --- | --- | --- | --- | --- |
| CK high (hold) | fast (1 us) | slow | 96 | 100 |
| CK high (hold) | slow (100 us) | slow | 96 | 100 |
| CK high (hold) | fast (1 us) | fast (1 us) | 112 | 100 |
| CK low | fast (1 us) | slow | 4 | 120 |
| CK low | slow (100 us) | slow | 4 | 120 |
| CK low | fast (1 us) | fast (1 us) | 4 | 120 |

DRV tt 27 C, worst of both clock levels and droops (slow restore): 120.0 mV (CK low, fast droop, DRV1).

## Standby leakage at the hold level (VPWR + VPB, CK = VPWR, D opposite)

Operating point of the loop-cut cell (DC netlist as method 1) with I1's cut gate iterated onto its own fixed point
(|V(N1) - V(XC)| <= 10.0 uV, at most 40 ops): the closed cell in the stored state, one ngspice session per corner.
VRET = worst hold-level DRV + 100 mV rounded up to 50 mV. Power = current x supply.

| point | VRET | state 0 at 1.8 V | state 1 at 1.8 V | state 0 at VRET | state 1 at VRET |
| --- | --- | --- | --- | --- | --- |
| tt -40 C | 250 mV | 13.4 pW | 22.8 pW | 7.46 aW | 11.5 aW |
| tt 27 C | 200 mV | 13.6 pW | 23.3 pW | 4.71 fW | 7.71 fW |
| tt 125 C | 300 mV | 369 pW | 399 pW | 36.7 pW | 39.4 pW |
| ss -40 C | 250 mV | 13.9 pW | 25.8 pW | 7.07 aW | 4.43 aW |
| ss 27 C | 250 mV | 14.0 pW | 25.9 pW | 2.05 fW | 3.42 fW |
| ss 125 C | 350 mV | 201 pW | 238 pW | 34.7 pW | 37.2 pW |
| ff -40 C | 200 mV | 13.1 pW | 19.7 pW | 52.9 aW | 87.5 aW |
| ff 27 C | 200 mV | 16.6 pW | 24.3 pW | 36.0 fW | 59.8 fW |
| ff 125 C | 250 mV | 3.33 nW | 2.40 nW | 78.9 pW | 94.0 pW |
| sf -40 C | 500 mV | 13.4 pW | 22.8 pW | 735 aW | 1.09 fW |
| sf 27 C | 450 mV | 17.5 pW | 28.7 pW | 222 fW | 318 fW |
| sf 125 C | 400 mV | 731 pW | 953 pW | 69.4 pW | 83.0 pW |
| fs -40 C | 350 mV | 13.4 pW | 22.8 pW | 8.59 aW | 40.6 aW |
| fs 27 C | 400 mV | 15.3 pW | 26.1 pW | 128 fW | 245 fW |
| fs 125 C | 450 mV | 2.41 nW | 2.82 nW | 246 pW | 324 pW |

At spec vret 0.30 V, 27 C, state 0 / 1: tt 8.22 fW / 13.8 fW; ss 2.47 fW / 4.27 fW (gate 08_sweep compares them and the 1.8 V values with
`make retention`'s closed-loop DC continuation, within 5 %, spec sweep_leak_xc_rel).

Cost: 144 ngspice runs (method 1: 2 sessions + 1 reference, the uncut cell: 60, tt 27 C bisections: 42, closed-loop check: 2, method-2 checks: 30, method-2 reference on the R+C netlist: 2, leakage: 5).
Run time: 42 s with JOBS=6 (printed only: gate 08_sweep compares every other line).
