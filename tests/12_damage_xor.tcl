# Damage cases for gate 9 (XOR): the XOR must find a copied kit cell. Run-time copies under
# build/xor/ctrl/ (never in the repository), made by scripts/xor.py mode=copy:
#   ctrl_r0    sky130_fd_sc_hd__dfxtp_1 copied under a new name     -> must be EQUAL to dfxtp_1 (r0)
#   ctrl_mx    the same copy mirrored in X                           -> must be EQUAL to dfxtp_1 (mx)
#   ctrl_shift the copy with one poly shape moved by 5 nm           -> must NOT be equal (XOR > 0,
#              nearest dfxtp_1): the comparison resolves a single-grid change
# Run: tclsh tests/12_damage_xor.tcl
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $::REPO scripts verif_util.tcl]
cd $::REPO
set out [file join $::REPO build xor ctrl]
file delete -force $out
file mkdir $out
set kitgds [file join $::env(PDK_ROOT) [spec::get kit] libs.ref [spec::get stdlib_ref] gds [spec::get stdlib_ref].gds]
set src [spec::get ref_ff]
set gds {}
foreach x {r0 mx shift} {
    lassign [run $::env(PYTHON_EXE) scripts/xor.py repo=$::REPO mode=copy kit=$kitgds src=$src dst=ctrl_$x \
        out=$out/ctrl_$x.gds xform=$x] rc t
    puts $t
    check [expr {$rc == 0 && [file exists $out/ctrl_$x.gds]}] "control copy ctrl_$x made"
    lappend gds $out/ctrl_$x.gds
}
lassign [run klayout -b -r scripts/xor.py -rd repo=$::REPO -rd ours=[join $gds ,] -rd kit=$kitgds \
    -rd report=$out/report.txt] rc txt
puts $txt
check [expr {$rc == 0 && [regexp {XOR_DONE} $txt]}] "xor.py completed"
check [regexp -line "^XOR_EQUAL ctrl_r0 $src r0 bbox\$" $txt] "renamed copy of $src found EQUAL (r0, bbox alignment)"
check [regexp -line "^XOR_EQUAL ctrl_mx $src mx bbox\$" $txt] "X-mirrored copy of $src found EQUAL under the mirror"
check [expr {![regexp -line {^XOR_EQUAL ctrl_shift } $txt]}] "copy with one poly shape moved 5 nm NOT equal"
if {[regexp -line "^XOR_CELL ctrl_shift .*nearest=(\\S+) .*xor_um2=(\[0-9.\]+)" $txt -> near x]} {
    figure xor_ctrl_shift_nearest $x um2 "> 0, nearest $near"
    check [expr {$x > 0 && $near eq $src}] "shifted copy: nearest kit cell is $src with XOR $x um2 > 0"
} else { check 0 "shifted copy reported" }
regexp -line {^XOR_NEQUAL (\d+)} $txt -> neq
figure xor_ctrl_equal_pairs [expr {[info exists neq] ? $neq : -1}] pairs "4 (r0 and mx, each in 2 alignments)"
check [expr {[info exists neq] && $neq == 4}] "exactly the expected equal pairs"
finish
