# tests/cases: test inputs the project writes

- `ret_msff_vectors.tcl`: the functional vector sequence of gate 04 (ngspice vs Icarus).

The damage cases (items 12 of the gates) are made at run time from the built views, as copies under
`build/damage/`, by the `tests/12_damage_*.tcl` that judge them; their definitions live in those tests.
