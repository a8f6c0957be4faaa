# estray-canary

Standard cells and test structures for SKY130 (`sky130A`) for a university shuttle's
retention-voltage and random-bit experiments. This first spine carries one central cell,
`ret_msff` (the master-slave flip-flop of Calhoun & Chandrakasan's canary paper, Fig. 4, T1-T4 and
I1-I4, re-sized for SKY130 so its hold-0 and hold-1 failure voltages balance), through every
sign-off step, with the row cells `tap_slice` and `fill_slice` it needs. The other 15 cells of the
release are on the unmet list (`unmet.tsv`).

## Set-up on a fresh machine: two commands

```
make all      # the main job: build every view of every cell and sign them off (kit sky130A)
make test     # the gates, in CI order; ends with "N passed, N failed"
```

`.ci/run` installs the Debian packages it uses (`tcl tcllib make git time`), checks the tools,
prints the unmet list, runs `make test` and ends with the `N passed, N failed` line. It needs
`PDK_ROOT` (default `/opt/pdk`), `FLOW_HOME` (default `/opt/orfs/flow`) and `PYTHON_EXE`
(default `/opt/eda/bin/python3`, a Python with the `klayout` module).

Any kit other than `sky130A` (`PDK=...`) stops every entry point with an error that says `nokit`.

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
| `reports/` | short committed reports (sizing sweep, retention, figures) |
| `unmet.tsv` | the unmet list: figure, target, measured |
| `build/` | every output (GDS, extraction, Liberty, runs, logs); never committed |

## Tools

Magic 8.3 (8.3.629), netgen 1.5, KLayout 0.30 (the kit's `sky130A_mr.drc` deck), ngspice 45,
Icarus Verilog 13, OpenSTA 3.1 (`sta`), OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`),
Yosys. The ngspice model files are made at build time from the kit's
`libs.tech/combined/sky130.lib.spice` sections without its legacy RF/SONOS lines
(`tools/models.tcl`; same results, 30x faster load).
