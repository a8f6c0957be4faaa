# ret_msff retention (DRV0 / DRV1) and leakage

Netlist: `build/cells/ret_msff/ret_msff.pex.spice` (cksum 1822455807; run on a copy taken at the start: `build/retention/report/netlist.spice`).
Widths found by topology (um): I1P 0.42 I1N 0.44 I2P 1 I2N 0.64 I3P 0.42 I3N 0.42.
Conditions: tt, ss at 27 C; hold-0 = Q (N1) stores 0, hold-1 = stores 1;
D opposite to the stored state (D follows VPWR when high), CK at its hold level (CK = VPWR), VPB = VPWR, VNB = VGND = 0;
`.option gmin=1e-24 abstol=1e-18 chgtol=1e-18 reltol=1e-4` (spec ret_gmin, ret_abstol). DRV = lowest supply at which the state is kept.

Command: `make retention_report` = `tclsh scripts/retention.tcl -netlist build/cells/ret_msff/ret_msff.pex.spice -out build/retention/report -report -snapshot`
(the CI gate: `tclsh tests/08_retention.tcl` runs `make retention`, same methods without the study).

## DRV by two methods

Method 1 (m1): the master loop N1 -> I1 -> N2 -> I3 -> N5 -> T2 -> N1 is cut at I1's gate; at each supply the cut input is
swept 0..V (100 points) and the state is kept while a stable point (map crossing the diagonal downward) lies on
its side (N1 > N2 for 1). Supply swept down from 0.40 V in 10.0 mV steps, then 1.0 mV below the last kept
point; one ngspice session for all corners and both states. Resolution 1.0 mV.
Method 2 (m2): transient: write at 1.8 V (CK low, D = state, CK rises), D goes opposite, the supply (with CK and a high D)
ramps 1.8 V -> V+0.2 V in 10.0 us, V+0.2 V -> V in 2.0 s, holds 10.0 s (max step 1e-3 s), ramps back the same way,
Q read 1 us after 1.8 V is reached; 9-step bisection on [0.0, 0.40] V (resolution 0.78 mV).
The slow ramp segments keep the displacement currents C dV/dt (about 0.2 fA) below the cell's leakage in the
weak-latch range: with a plain 10 us restore the extracted cell read its power-up preference (Q = 0) after any
droop, i.e. hold-0 'passed' down to 0 V although the latch had flipped to 1 during the hold (first extraction,
I1N 0.425 um: method 1 lost hold-0 at 89 mV at tt, the 10 us transient never).
Kept (method 2, `ret::m2_judge` in scripts/ret_lib.tcl) = BOTH (a) the master's storage nodes at the end of the hold
are still on the stored side by more than 1 uV (N2 - N1 > 1 uV for 0, N1 - N2 > 1 uV for 1; N1 at T2, N2 at I1's output;
1 uV = 10 x vntol, `ret::NODE_RES`: a 0 V hold leaves the nodes 1e-16 V apart, on either side) AND (b) Q read after the
restore is the stored value (Q < 0.9 V for 0, > 0.9 V for 1). Q alone is not enough: under ss_mm mismatch, sample
1209461a read Q = 0 (the power-up preference) after 10 s holds at 21..13 mV although N1 > N2 at the end of each hold
(method 2 'DRV0' 13 mV against method 1's 29 mV); with both conditions method 2 gives 29 mV. Nodes alone are not enough
either: at ss hold-0 145.3 mV the nodes were still on side 0 but too close, and Q read 1. Near DRV the node
separation is small (that sample: N2 - N1 = 4.5 uV at 29 mV kept, N1 - N2 = 16 uV at 28 mV lost).
Figures below: m1 = lowest kept supply (fails 1 mV lower); m2 = lowest kept supply of the bisection.

| corner | m1 DRV0 | m1 DRV1 | m1 imb | m2 DRV0 | m2 DRV1 | m2 imb | agree DRV0 | agree DRV1 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 93.0 | 98.0 | 5.0 | 93.0 | 98.4 | 5.5 | 0.0 | 0.4 |
| ss | 147.0 | 147.0 | 0.0 | 145.3 | 145.3 | 0.0 | 1.7 | 1.7 |

All in mV. Limits: imbalance <= 20.0 mV (ret_balance_mv), agreement <= 10.0 mV (ret_agree_mv), resolution <= 5.0 mV.
Judge: PASS.

## Hold time, ramp and step (method 2)

Defaults: hold 10.0 s, slow ramps 2.0 s between V and V+0.2 V, 10.0 us above, max step 1e-3 s.
Point checks use the gate's DRV (lowest kept supply): kept at +2 mV and lost at -1 mV means the answer moved by less than that.

| corner | run | hold-0 (DRV0 mV or state) | hold-1 (DRV1 mV or state) | run s |
| --- | --- | --- | --- | --- |
| tt | bisection, hold 1 s | 93.0 | 97.7 | 52 |
| tt | bisection, hold 10.0 s (the gate) | 93.0 | 98.4 | 139 |
| tt | bisection, hold 100 s (5 steps from DRV10 -2/+14 mV) | 93.0 | 98.3 | 355 |
| tt | tq 10.0, hold 10.0 s, at DRV+2 mV | kept | kept | 28 |
| tt | tq 10.0, hold 10.0 s, at DRV-1 mV | lost | lost | 31 |
| tt | tmax 1e-4, hold 10.0 s, at DRV+2 mV | kept | kept | 105 |
| tt | tmax 1e-4, hold 10.0 s, at DRV-1 mV | lost | lost | 103 |
| ss | bisection, hold 1 s | 126.6 | 118.8 | 60 |
| ss | bisection, hold 10.0 s (the gate) | 145.3 | 145.3 | 147 |
| ss | bisection, hold 100 s (5 steps from DRV10 -2/+14 mV) | 146.8 | 146.8 | 365 |
| ss | tq 10.0, hold 10.0 s, at DRV+2 mV | kept | kept | 24 |
| ss | tq 10.0, hold 10.0 s, at DRV-1 mV | lost | lost | 25 |
| ss | tmax 1e-4, hold 10.0 s, at DRV+2 mV | kept | kept | 96 |
| ss | tmax 1e-4, hold 10.0 s, at DRV-1 mV | lost | lost | 98 |

Largest change over the states: tt: 1 s vs 10 s 0.8 mV, 10 s vs 100 s 0.1 mV, 100 s vs method 1 0.3 mV; ss: 1 s vs 10 s 26.6 mV, 10 s vs 100 s 1.5 mV, 100 s vs method 1 0.2 mV.
A too short hold reads low; from 10 s on the transient converges from below onto the loop-cut stability limit
(near its fold the latch leaves the lost state slowly). The gate uses 10 s for run time and checks per corner and
state that a 3x longer hold at DRV + 2.0 mV still keeps the state.

The gate also holds 30.0 s at DRV + 2.0 mV per state and corner: tt hold-0 kept, tt hold-1 kept, ss hold-0 kept, ss hold-1 kept.

## Leakage (VPWR + VPB current, state written at 1.8 V, D opposite, CK = VPWR)

DC supply continuation: the state written at 1.8 V (transient), then `dc` of VPWR = VPB = CK (= D when high) from 1.8 V down to
vret = 0.3 V (spec key `vret`) in 0.5 mV steps from the written state, every point checked on the stored state
(Q and the master's storage nodes); the current at 1.8 V and at vret. On the netlist with every resistor merged
(`ret::dc_merge`; a DC short: sum of R x current < 10.0 uV): its sub-ohm supply resistors bias fA currents
(the old 10 s transient average on the R+C netlist read ss state 0 at 10.3 fA, the C-only extraction 8.2 fA; see leak_run).

| corner | state | I at 1.8 V pA | P at 1.8 V pW | I at vret pA | P at vret pW | state at vret |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 7.56 | 13.6 | 0.0274 | 0.00821 | kept |
| tt | 1 | 12.9 | 23.3 | 0.0461 | 0.0138 | kept |
| ss | 0 | 7.75 | 14 | 0.00827 | 0.00248 | kept |
| ss | 1 | 14.4 | 25.9 | 0.0142 | 0.00427 | kept |

vret = worst DRV over states, corners and methods + 100 mV, rounded up to 50 mV.
Run time of this report: 664 s (6 ngspice processes at a time).
