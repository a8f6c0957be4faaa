# Working rules for this repository (read before you change anything; written for the team
# and the helpers that work in parallel)

- Repository: this checkout (git). Helpers do NOT run git commit/add/stash/reset/checkout: the lead commits.
  Edit only the files your brief gives you. spec.tcl belongs to the lead: if you need a new key,
  add it in one small edit at the end of the `namespace eval spec` block under a comment
  `# ---- <your area> ----` and say so in your report; never change an existing value silently.
- Read first: ../shared/notes/toolchain.md (measured facts about every tool here, with the
  false passes: Magic exits 0 on a failed script, netgen says "match" on swapped pins, KLayout deck
  checks nothing without feol/beol/offgrid, OpenSTA silently accepts bad Liberty...).
  Then spec.tcl and cells/ret_msff/ret_msff.cdl.
- Registry rules: Ask a package registry only for packages that the project imports, never for
  another project's source or test data. What was refused is not asked for again by another name,
  route or site.
- Never waive a rule or loosen a check to pass. Never copy or rename a kit cell; copy no tool/kit
  file into the repository (make run-time copies under build/). Don't compile with -march=native.
- Outputs go under build/<area>/ (gitignored). One run folder per worker; ngspice one thread
  (`set num_threads=1` in a .spiceinit in the run folder); fixed seeds; limits by count, not time.
- Shared tools: `tools/magic.sh SCRIPT.tcl [ARGS]` (catch-wrapped batch Magic, args in $::margs,
  repo in $::REPO, fails unless the script completes); `tclsh tools/spec_get.tcl KEY`;
  `tclsh tools/spec_json.tcl` (spec as JSON); in Tcl: `source $REPO/spec.tcl; spec::check_kit;
  spec::get KEY`. `make models` makes fast ngspice model files build/models/<sec>.spice
  (tt ss ff sf fs, *_mm): use `.include "<repo>/build/models/tt.spice"` (same results as the kit's
  combined lib, 0.2 s instead of 6 s to load).
- Python: use $PYTHON_EXE (has klayout + numpy), never bare `python3`.
  Tcl is the preferred language.
- Makefile: the lead owns ./Makefile, which includes mk/*.mk. Put your targets in mk/<area>.mk.
  Variables available: REPO, BUILD, SPEC, CELLS, PDK_ROOT, PDK.
- File interface between areas (produce / consume exactly these):
  - build/cells/<cell>/<cell>.gds          (make gds)
  - build/cells/<cell>/<cell>.lvs.spice    (make ext; devices only, for LVS)
  - build/cells/<cell>/<cell>.pex.spice    (make ext; extresist's R network with the C-only
                                            extraction's capacitors (tools/capmerge.tcl), for simulation;
                                            .subckt port order = the layout's (the .mag's port
                                            indices, as Magic writes it), which LVS holds equal to
                                            the CDL's: CK D Q VGND VNB VPB VPWR)
  - cells/<cell>/<cell>.lef (committed) and build/cells/<cell>/<cell>.lef (regenerated)  (make lef)
  - cells/<cell>/<cell>.cdl                (hand-written schematic, source of device sizes)
  - lib/estray_canary__tt_027C_1v80.lib (committed) and build/lib/ same name (make lib)
  - cells/<cell>/<cell>.v                  (Verilog model, committed; specify from the Liberty)
  Until the layout exists, develop benches against the CDL (add `.include build/models/tt.spice`);
  switch by a netlist-path variable, so that the extracted netlist drops in unchanged.
- Tests: tests/NN_<gate>.tcl, run as `tclsh tests/NN_x.tcl` from the repo root; exit 0 = pass,
  1 = fail, 3 = "unmet" (only allowed for a check listed in unmet.tsv). A test builds what it needs
  through make targets (incremental), prints each figure it checked as
  `FIGURE <name> = <value> <unit> (limit <...>)`, and ends with `PASS`, `FAIL: why` or `UNMET: why`.
  Every gate also needs damaged/near-limit cases that must fail (the issue's item 12): put them in
  tests/12_damage_<gate>.tcl; a damaged case that is NOT caught makes that test fail.
- Cores: 8 in all, shared by six helpers: use at most 2 parallel heavy processes yourself.
- Every reported number comes with the command that reproduces it.
