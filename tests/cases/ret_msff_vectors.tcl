# Functional vector set of ret_msff (test input written by the project), read by
# scripts/func_vectors.tcl for both the ngspice deck and the Icarus testbench (tests/04_function.tcl).
# It captures 0 and 1, holds while CK stays high and while it stays low, and moves D between edges
# (format: see the header of scripts/func_vectors.tcl).
namespace eval fv {
    variable PER  5.0     ;# clock period, ns
    variable T0   3.0     ;# first rising edge, ns
    variable RAMP 0.125   ;# 0-100 % ramp of CK and D, ns (100 ps 10-90 %)
    variable D0   0       ;# D before the first edge
    # one row per cycle (after rising edge k): D events {fraction value}
    variable CYC {
        {{0.25 1}}                          {{0.20 0} {0.30 1}}
        {{0.70 0}}                          {}
        {{0.70 1} {0.80 0}}                 {{0.25 1}}
        {{0.75 0}}                          {{0.70 1}}
        {{0.20 0} {0.80 1}}                 {{0.70 0} {0.75 1} {0.80 0}}
        {{0.30 1}}                          {{0.65 0}}
        {{0.20 1} {0.30 0} {0.70 1}}        {}
        {{0.75 0}}                          {{0.25 1} {0.35 0} {0.65 1}}
        {}
    }
}
