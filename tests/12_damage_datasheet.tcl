# Damage cases for gate 08 datasheet (no simulation: the datasheet compare and the spread judge are fed
# damaged copies of the real outputs), must be caught:
#   ds_drv_over     committed datasheet, one nominal DRV + 2 mV                         compare must FAIL
#   ds_drv_under    the same DRV + 0.5 mV (inside 1 mV)                                 compare must PASS
#   ds_leak_over    one leakage figure x 1.02                                           compare must FAIL
#   ds_leak_under   the same figure x 1.005 (inside 1 %)                                compare must PASS
#   ds_spread_over  the spread's worst-DRV mean + 2 mV                                  compare must FAIL
#   recheck_over    spread whose method-2 re-check differs by ret_agree_mv + 0.5 mV    judge must FAIL
#   recheck_under   ... by ret_agree_mv - 0.5 mV                                        judge must PASS
#   recheck_other_draw  re-check flagged as run on another draw                         judge must FAIL
#   no_mismatch     every sample with the same DRV0/DRV1 (mismatch not applied)         judge must FAIL
# Run: tclsh tests/12_damage_datasheet.tcl   (builds through `make datasheet`; reuses up-to-date outputs)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/datasheet.tcl
make_target datasheet
set committed $::REPO/cells/ret_msff/datasheet.md
if {![file exists $committed]} { puts "FAIL: cells/ret_msff/datasheet.md missing"; exit 1 }
set D $::REPO/build/damage/datasheet
file delete -force $D; file mkdir $D
set f [open $committed]; set lines [split [read $f] \n]; close $f
# change the first number matching RE (a regexp with one number group) on the first line matching LINERE
proc damage {name linere numre op want} {
    global lines D committed
    set out {}; set done 0
    foreach l $lines {
        if {!$done && [regexp $linere $l] && [regexp -indices $numre $l -> ix]} {
            set v [string range $l {*}$ix]
            set dec [expr {[string first . $v] >= 0 ? [string length [lindex [split $v .] 1]] : 0}]
            set nv [format %.${dec}f [expr {[apply [list x $op] $v]}]]
            set l [string replace $l {*}$ix $nv]
            puts "case $name: `$v` -> `$nv` in: $l"
            set done 1
        }
        lappend out $l
    }
    if {!$done} { check 0 "$name: no line matches $linere"; return }
    set f [open $D/$name.md w]; puts -nonewline $f [join $out \n]; close $f
    set why [ds_compare $committed $D/$name.md]
    set got [expr {[llength $why] ? "FAIL" : "PASS"}]
    figure damage_$name [expr {$got eq $want}] bool "= 1 (compare must $want)"
    check [expr {$got eq $want}] "$name: compare says $got ([join $why {; }]), must $want"
}
damage ds_drv_over    {^\| tt \| [0-9.]+ mV}  {^\| tt \| ([0-9.]+) mV} {expr {$x + 2.0}}   FAIL
damage ds_drv_under   {^\| tt \| [0-9.]+ mV}  {^\| tt \| ([0-9.]+) mV} {expr {$x + 0.5}}   PASS
damage ds_leak_over   {^\| tt \| 1 \| }       {\| ([0-9.]+) pA}        {expr {$x * 1.02}}  FAIL
damage ds_leak_under  {^\| tt \| 1 \| }       {\| ([0-9.]+) pA}        {expr {$x * 1.005}} PASS
damage ds_spread_over {^\| worst of }         {\| ([0-9.]+) mV}        {expr {$x + 2.0}}   FAIL
# ---- spread judge on damaged copies of the real spread
set f [open $::REPO/build/spread/spread.tcl]; set S [read $f]; close $f
set n [dict get $S params n]
set sec [lindex [dict get $S sections] 0]
set agr [spec::get ret_agree_mv]
proc judge_case {name S want} {
    global n
    set j [spread_judge $S $n]
    set got [expr {[dict get $j ok] ? "PASS" : "FAIL"}]
    puts "case $name: judge $got ([join [dict get $j why] {; }])"
    figure damage_$name [expr {$got eq $want}] bool "= 1 (judge must $want)"
    check [expr {$got eq $want}] "$name: judge says $got, must $want"
}
# the first re-check entry that is not censored (method 1 found a failure inside the sweep)
set rc [dict get $S $sec recheck]
set k 0
for {set i 0} {$i < [llength $rc]} {incr i} { if {![dict get [lindex $rc $i] censored]} { set k $i; break } }
proc setm2 {S k dmv} {
    global sec
    set rc [dict get $S $sec recheck]
    set r [lindex $rc $k]
    set base [expr {[dict get $r censored] ? [dict get $S params vbot] : [dict get $r m1]}]
    dict set r m2 [expr {$base + $dmv/1000.0}]
    dict set r bracket 1
    lset rc $k $r
    dict set S $sec recheck $rc
    return $S
}
judge_case recheck_over  [setm2 $S $k [expr {$agr + 0.5}]] FAIL
judge_case recheck_under [setm2 $S $k [expr {$agr - 0.5}]] PASS
set rc [dict get $S $sec recheck]; set r [lindex $rc $k]; dict set r same_draw 0; lset rc $k $r
set S2 $S; dict set S2 $sec recheck $rc
judge_case recheck_other_draw $S2 FAIL
set S3 $S
dict set S3 $sec samples [lmap x [dict get $S $sec samples] {lreplace $x 2 4 0.1 0.1 0.1}]
judge_case no_mismatch $S3 FAIL
finish
