# Damage cases for gate 06 (LEF pins on their shapes), on copies of each cell's regenerated LEF
# in build/damage/lef/:
#   untouched     unchanged copy                                              must pass
#   off_<pin>     the pin's first RECT moved 1 um beyond the cell's right edge  must fail
#   onto_<pin>    the pin's first RECT moved onto another pin's shape (same layer) must fail
# for the first signal pin of each cell (or the first pin when there is none), checked with
# scripts/lefcheck.tcl against the cell's layout.
# Run: tclsh tests/12_damage_lef.tcl
source [file join [file dirname [info script]] views_lib.tcl]
make_targets lef
# own run folder (tests may run concurrently); removed again when the test passes
set D $::REPO/build/damage/lef/run_[pid]
file delete -force $D; file mkdir $D
set fails {}
proc pinrects {lines} {   ;# list of {pin layer lineindex x0 y0 x1 y1 use}
    set out {}; set pin ""; set layer ""; set use SIGNAL; set i 0
    foreach l $lines {
        set w [string trim $l]
        if {[regexp {^PIN (\S+)} $w -> pin]} { set use SIGNAL }
        if {[regexp {^USE (\S+)} $w -> u] && $pin ne ""} { set use $u }
        if {[regexp {^END (\S+)} $w -> e] && $e eq $pin} { set pin "" }
        if {[regexp {^LAYER (\S+)} $w -> layer]} {}
        if {$pin ne "" && [regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $w -> x0 y0 x1 y1]} {
            lappend out [list $pin $layer $i $x0 $y0 $x1 $y1]
        }
        incr i
    }
    # USE comes after RECTs are known per pin: mark signal pins
    return $out
}
foreach c $::CELLS {
    set lef $::REPO/build/cells/$c/$c.lef; set mag $::REPO/build/cells/$c/$c.mag
    set f [open $lef]; set lines [split [read $f] \n]; close $f
    set t [join $lines \n]
    regexp {SIZE (\S+) BY} $t -> W
    set pr [pinrects $lines]
    # signal pins: those without USE POWER/GROUND
    set sig {}
    foreach p [lsort -unique [lmap r $pr {lindex $r 0}]] {
        if {![regexp "PIN $p\\s+(?:\[^\\n\]*\\n)*?\\s*USE (POWER|GROUND)" [lindex [regexp -inline "PIN $p\\n.*?END $p\\n" $t] 0]]} { lappend sig $p }
    }
    # the victim: first signal pin (else the first pin), its first rect on a routing layer
    set route [lsearch -all -inline -regexp $pr {^\S+ (li1|met\d) }]
    set victim [expr {[llength $sig] ? [lindex $sig 0] : [lindex $route 0 0]}]
    set vr [lsearch -inline -index 0 $route $victim]
    lassign $vr - vlayer vi x0 y0 x1 y1
    set cases [list untouched $lines]
    set off $lines
    set dx [expr {$W + 1.0 - $x0}]
    lset off $vi "        RECT [format %.3f [expr {$x0 + $dx}]] $y0 [format %.3f [expr {$x1 + $dx}]] $y1 ;"
    lappend cases off_$victim $off
    set other [lsearch -inline -all -index 1 [lsearch -inline -all -not -index 0 $pr $victim] $vlayer]
    if {[llength $other]} {
        lassign [lindex $other 0] op - - ox0 oy0 ox1 oy1
        set onto $lines
        lset onto $vi "        RECT $ox0 $oy0 $ox1 $oy1 ;"
        lappend cases onto_$victim $onto
    } else {
        lappend fails "$c: no second pin on $vlayer to move $victim onto"
    }
    foreach {k ls} $cases {
        set fn $D/${c}_$k.lef
        set f [open $fn w]; puts -nonewline $f [join $ls \n]; close $f
        lassign [run tclsh $::REPO/scripts/lefcheck.tcl $fn $mag] rc out
        puts [join [lsearch -all -inline -regexp [split $out \n] {^  }] \n]
        set pass [expr {$rc == 0}]
        figure lef_damage_${c}_${k}_passes $pass bool [expr {$k eq "untouched" ? "= 1" : "= 0"}]
        if {$k eq "untouched" && !$pass} { lappend fails "$c: untouched LEF fails the check" }
        if {$k ne "untouched" && $pass} { lappend fails "$c: damage $k not caught" }
    }
}
if {[llength $fails]} { puts "FAIL: [join $fails {; }]"; exit 1 }
file delete -force $D
puts PASS
