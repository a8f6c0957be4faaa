# A small Liberty reader for the verification gates, kept apart from scripts/liberty.tcl on
# purpose: a reader bug would otherwise fool the writer's consistency gate and this cross-check alike.
# lr::parse TEXT -> a tree node: {type args attrs children}
#   attrs: list of {name value} (simple "a : v ;" and complex "a (v, ...) ;" attributes, values
#   unquoted; a complex attribute's value is the list of its arguments)
# lr::find NODE TYPE ?ARG?  -> child groups; lr::attr NODE NAME ?default?
# lr::table GROUP TEMPLATES -> dict {var1 .. var2 .. idx1 {..} idx2 {..} values {{row} ..}}
# lr::lookup TABLE X1 X2 -> bilinear inter/extrapolation by variable names handled by the caller.
# Run alone: tclsh scripts/libread.tcl FILE  (prints the cell/pin/timing groups; kit check first)
if {![info exists ::REPO]} { set ::REPO [file dirname [file dirname [file normalize [info script]]]] }
source [file join $::REPO spec.tcl]
if {[catch {spec::check_kit} err]} { puts stderr $err; puts $err; exit 2 }
namespace eval lr {}

proc lr::tokens {text} {
    # strip comments and line continuations
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    regsub -all {\\\n} $text { } text
    set toks {}
    set re {\s*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)}
    set i 0
    set n [string length $text]
    while {$i < $n} {
        if {![regexp -start $i -indices $re $text all tok]} break
        lassign $tok a b
        if {$b < $a} break
        lappend toks [string range $text $a $b]
        set i [expr {[lindex $all 1] + 1}]
    }
    return $toks
}

proc lr::unq {s} { if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }; return $s }

proc lr::parse {text} {
    variable T; variable P
    set T [lr::tokens $text]
    set P 0
    set root [list root {} {} {}]
    set kids {}
    while {$P < [llength $T]} { lappend kids [lr::stmt] }
    set groups {}; set attrs {}
    foreach k $kids { if {[lindex $k 0] eq "G"} { lappend groups [lindex $k 1] } elseif {[lindex $k 0] eq "A"} { lappend attrs [lindex $k 1] } }
    return [list root {} $attrs $groups]
}

# one statement: returns {G node} or {A {name value}} or {N}
proc lr::stmt {} {
    variable T; variable P
    set name [lindex $T $P]; incr P
    set t [lindex $T $P]
    if {$t eq ":"} {
        incr P
        set v {}
        while {[lindex $T $P] ni {; \}} && $P < [llength $T]} { lappend v [lindex $T $P]; incr P }
        if {[lindex $T $P] eq ";"} { incr P }
        return [list A [list $name [lr::unq [join $v { }]]]]
    }
    if {$t eq "("} {
        incr P
        set args {}
        set cur ""
        while {[lindex $T $P] ne ")"} {
            set x [lindex $T $P]; incr P
            if {$x eq ","} { lappend args [lr::unq $cur]; set cur "" } else { append cur [expr {$cur eq "" ? "" : " "}] $x }
        }
        if {$cur ne ""} { lappend args [lr::unq $cur] }
        incr P
        if {[lindex $T $P] eq "\{"} {
            incr P
            set attrs {}; set groups {}
            while {[lindex $T $P] ne "\}"} {
                if {$P >= [llength $T]} { error "liberty: unterminated group $name" }
                set s [lr::stmt]
                if {[lindex $s 0] eq "G"} { lappend groups [lindex $s 1] } elseif {[lindex $s 0] eq "A"} { lappend attrs [lindex $s 1] }
            }
            incr P
            return [list G [list $name $args $attrs $groups]]
        }
        if {[lindex $T $P] eq ";"} { incr P }
        return [list A [list $name $args]]
    }
    if {$name eq ";"} { return N }
    error "liberty: unexpected token '$t' after '$name'"
}

proc lr::find {node type {arg *}} {
    set out {}
    foreach g [lindex $node 3] {
        if {[lindex $g 0] eq $type && [string match $arg [lindex $g 1 0]]} { lappend out $g }
    }
    return $out
}
proc lr::attr {node name {default __none}} {
    foreach a [lindex $node 2] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    if {$default eq "__none"} { error "liberty: no attribute $name in [lindex $node 0] ([lindex $node 1])" }
    return $default
}
proc lr::nums {s} { return [regsub -all {[\s,]+} [string trim [join $s ,]] { }] }

# table group (cell_rise, rise_constraint, rise_power, ...) with its template -> dict
proc lr::table {grp templates} {
    set tname [lindex $grp 1 0]
    set t [dict create var1 "" var2 "" idx1 {} idx2 {}]
    if {[dict exists $templates $tname]} {
        set tp [dict get $templates $tname]
        dict set t var1 [lr::attr $tp variable_1 ""]
        dict set t var2 [lr::attr $tp variable_2 ""]
        if {[lr::attr $tp index_1 ""] ne ""} { dict set t idx1 [lr::nums [lr::attr $tp index_1]] }
        if {[lr::attr $tp index_2 ""] ne ""} { dict set t idx2 [lr::nums [lr::attr $tp index_2]] }
    }
    if {[lr::attr $grp index_1 ""] ne ""} { dict set t idx1 [lr::nums [lr::attr $grp index_1]] }
    if {[lr::attr $grp index_2 ""] ne ""} { dict set t idx2 [lr::nums [lr::attr $grp index_2]] }
    set rows {}
    foreach r [lr::attr $grp values] { lappend rows [lr::nums [list $r]] }
    dict set t values $rows
    return $t
}
proc lr::templates {lib} {
    set d [dict create]
    foreach kind {lu_table_template power_lut_template} {
        foreach g [lr::find $lib $kind] { dict set d [lindex $g 1 0] $g }
    }
    return $d
}

# bracket index for x in sorted list (extrapolate on the end segments)
proc lr::seg {idx x} {
    set n [llength $idx]
    if {$n == 1} { return [list 0 0 0.0] }
    set i 0
    while {$i < $n-2 && $x > [lindex $idx [expr {$i+1}]]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i+1}]]
    return [list $i [expr {$i+1}] [expr {($x-$a)/double($b-$a)}]]
}
# lookup by variable name: vals = dict varname -> value
proc lr::lookup {t vals} {
    set x1 [dict get $vals [dict get $t var1]]
    set rows [dict get $t values]
    lassign [lr::seg [dict get $t idx1] $x1] i0 i1 f1
    if {[dict get $t var2] eq "" || [llength [dict get $t idx2]] <= 1} {
        set r0 [lindex $rows $i0 0]; set r1 [lindex $rows $i1 0]
        if {[llength $rows] == 1} { set r0 [lindex $rows 0 $i0]; set r1 [lindex $rows 0 $i1] }
        return [expr {$r0 + $f1*($r1-$r0)}]
    }
    set x2 [dict get $vals [dict get $t var2]]
    lassign [lr::seg [dict get $t idx2] $x2] j0 j1 f2
    set v00 [lindex $rows $i0 $j0]; set v01 [lindex $rows $i0 $j1]
    set v10 [lindex $rows $i1 $j0]; set v11 [lindex $rows $i1 $j1]
    set a [expr {$v00 + $f2*($v01-$v00)}]
    set b [expr {$v10 + $f2*($v11-$v10)}]
    return [expr {$a + $f1*($b-$a)}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [llength $::argv]} {
    set f [open [lindex $::argv 0]]; set txt [read $f]; close $f
    set root [lr::parse $txt]
    foreach lib [lr::find $root library] {
        puts "library [lindex $lib 1]"
        foreach c [lr::find $lib cell] {
            puts " cell [lindex $c 1] area=[lr::attr $c area {}]"
            foreach p [lr::find $c pin] {
                puts "  pin [lindex $p 1] dir=[lr::attr $p direction {}] cap=[lr::attr $p capacitance {}]"
                foreach t [lr::find $p timing] {
                    puts "   timing related=[lr::attr $t related_pin {}] type=[lr::attr $t timing_type {}] groups=[lmap g [lindex $t 3] {lindex $g 0}]"
                }
            }
        }
    }
}
