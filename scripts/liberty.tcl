# Minimal Liberty reader (Tcl) for the lib tests and the Verilog specify generator.
#   lib::parse TEXT      -> list of statements; statement = {attr NAME VALUE} |
#                           {complex NAME ARGS} | {group NAME ARGS BODY}
#   lib::flatten STMTS   -> flat list {path value path value ...}; path = group path joined by '/',
#                           unnamed repeated groups numbered (timing#2); value = list of words
#                           (a quoted list of numbers "a, b, c" becomes its numbers)
#   lib::find STMTS PATH -> statement at a path like {cell ret_msff} {pin Q} {timing 0} cell_rise
#   lib::table GROUP     -> dict index_1 index_2 values (values as list of rows)
#   lib::interp2 TABLE X Y -> bilinear interpolation (extrapolates linearly at the edges)
source [file join [file dirname [file normalize [info script]]] .. tools kitcheck.tcl]
namespace eval lib {}

proc lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\s*\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
}

proc lib::parse {text} {
    set toks [tokens $text]
    set pos 0
    set r [parse_body toks pos]
    if {$pos != [llength $toks]} { error "liberty: trailing tokens at $pos: [lrange $toks $pos [expr {$pos+5}]]" }
    return $r
}

proc lib::unq {t} { if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }; return $t }

proc lib::parse_body {tv pv} {
    upvar $tv toks $pv pos
    set out {}
    set n [llength $toks]
    while {$pos < $n} {
        set t [lindex $toks $pos]
        if {$t eq "\}"} break
        set name $t; incr pos
        set nx [lindex $toks $pos]
        if {$nx eq ":"} {
            incr pos
            set val {}
            while {$pos < $n && [lindex $toks $pos] ni {; \}}} { lappend val [unq [lindex $toks $pos]]; incr pos }
            if {[lindex $toks $pos] eq ";"} { incr pos }
            lappend out [list attr $name [join $val " "]]
        } elseif {$nx eq "("} {
            incr pos
            set args {}
            while {$pos < $n && [lindex $toks $pos] ne ")"} {
                set a [lindex $toks $pos]
                if {$a ne ","} { lappend args [unq $a] }
                incr pos
            }
            incr pos
            if {[lindex $toks $pos] eq "\{"} {
                incr pos
                set body [parse_body toks pos]
                if {[lindex $toks $pos] ne "\}"} { error "liberty: unbalanced group $name" }
                incr pos
                lappend out [list group $name $args $body]
            } else {
                if {[lindex $toks $pos] eq ";"} { incr pos }
                lappend out [list complex $name $args]
            }
        } else {
            error "liberty: unexpected token '$nx' after '$name' at $pos"
        }
    }
    return $out
}

# numbers of a value/arg list: split quoted "a, b" strings
proc lib::words {vals} {
    set w {}
    foreach v $vals { foreach x [split $v ", "] { if {$x ne ""} { lappend w $x } } }
    return $w
}

proc lib::flatten {stmts {prefix ""}} {
    set out {}
    array set cnt {}
    foreach s $stmts {
        set kind [lindex $s 0]; set name [lindex $s 1]
        switch $kind {
            attr {
                set key "$prefix$name"
                if {[info exists cnt($key)]} { incr cnt($key); set key "$key#$cnt($key)" } else { set cnt($key) 1 }
                lappend out $key [words [list [lindex $s 2]]]
            }
            complex {
                set key "$prefix$name"
                if {[info exists cnt($key)]} { incr cnt($key); set key "$key#$cnt($key)" } else { set cnt($key) 1 }
                lappend out $key [words [lindex $s 2]]
            }
            group {
                set args [lindex $s 2]
                set key "$prefix$name\([join $args ,]\)"
                if {[info exists cnt($key)]} { incr cnt($key); set key "$key#$cnt($key)" } else { set cnt($key) 1 }
                lappend out "$key" {}
                lappend out {*}[flatten [lindex $s 3] "$key/"]
            }
        }
    }
    return $out
}

# find: path elements are {NAME ARG} for groups (ARG "" for unnamed; {NAME "" K} = K-th unnamed,
# counting from 0) or a plain attribute name as the last element.
proc lib::find {stmts path} {
    set cur $stmts
    set last [expr {[llength $path]-1}]
    for {set i 0} {$i <= $last} {incr i} {
        set p [lindex $path $i]
        lassign $p nm arg k
        if {$k eq ""} { set k 0 }
        set hit ""
        set seen 0
        foreach s $cur {
            if {[lindex $s 1] ne $nm} continue
            if {[llength $p] == 1 && [lindex $s 0] eq "attr"} { set hit $s; break }
            if {[llength $p] >= 2 && [lindex $s 0] eq "group" && [lindex $s 2 0] eq $arg} {
                if {$seen == $k} { set hit $s; break }
                incr seen
            }
            if {[llength $p] == 1 && [lindex $s 0] in {group complex}} { set hit $s; break }
        }
        if {$hit eq ""} { return "" }
        if {$i == $last} { return $hit }
        set cur [lindex $hit 3]
    }
}

# all groups named NAME directly in stmts, with a given attribute value (e.g. timing_type)
proc lib::groups {stmts name {attr ""} {val ""}} {
    set out {}
    foreach s $stmts {
        if {[lindex $s 0] ne "group" || [lindex $s 1] ne $name} continue
        if {$attr ne ""} {
            set a [find [lindex $s 3] [list $attr]]
            if {$a eq "" || [lindex $a 2] ne $val} continue
        }
        lappend out $s
    }
    return $out
}

proc lib::table {g} {
    set d [dict create index_1 {} index_2 {} values {}]
    foreach s [lindex $g 3] {
        if {[lindex $s 0] ne "complex"} continue
        switch [lindex $s 1] {
            index_1 { dict set d index_1 [words [lindex $s 2]] }
            index_2 { dict set d index_2 [words [lindex $s 2]] }
            values  { dict set d values [lmap r [lindex $s 2] { words [list $r] }] }
        }
    }
    return $d
}

proc lib::seg {idx x} {
    set n [llength $idx]
    if {$n == 1} { return [list 0 0 0.0] }
    set i 0
    while {$i < $n-2 && $x > [lindex $idx [expr {$i+1}]]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i+1}]]
    return [list $i [expr {$i+1}] [expr {($x - $a)/double($b - $a)}]]
}

proc lib::interp2 {t x y} {
    set v [dict get $t values]
    lassign [seg [dict get $t index_1] $x] i0 i1 fx
    if {[llength [dict get $t index_2]] == 0} {
        set r [lindex $v 0]
        return [expr {[lindex $r $i0] + $fx*([lindex $r $i1] - [lindex $r $i0])}]
    }
    lassign [seg [dict get $t index_2] $y] j0 j1 fy
    set a [expr {[lindex $v $i0 $j0] + $fy*([lindex $v $i0 $j1] - [lindex $v $i0 $j0])}]
    set b [expr {[lindex $v $i1 $j0] + $fy*([lindex $v $i1 $j1] - [lindex $v $i1 $j0])}]
    return [expr {$a + $fx*($b - $a)}]
}
