# Grammar check of a Magic .mag file before any script hands it to Magic. Magic reading a .mag with
# a malformed line (`rect 1794 47 1824`, an unknown keyword) prints nothing, drops the line and exits
# 0 (toolchain notes): the GDS, LEF and extraction then silently lack the shape. So every view script
# checks the file (and, for a hierarchy, every subcell file it uses) here first and stops on the
# first complaint, naming FILE:LINE.
#   ml::problems FILE        -> list of "FILE:LINE: what is wrong: the line" (empty = clean)
#   ml::require FILE ?DIRS?  -> checks FILE and, through its `use` lines, every subcell .mag (found
#                               as Magic finds it: the use line's path from the parent's folder,
#                               then DIRS in order); error listing every problem if any. Returns a
#                               dict cell -> file of what it checked.
#   ml::layers               -> the layer names (and aliases) of the kit's Magic tech file + Magic's
#                               built-in types
# Plain Tcl: runs in tclsh and inside Magic.
# The grammar accepted (one line each; the only forms our generators and Magic's `save` write):
#   magic                                  line 1
#   tech <kit>                             line 2, the spec's kit
#   magscale N D | timestamp N             header (before any section), once each
#   << layer >>                            a paint section: a layer Magic's tech knows
#   rect x0 y0 x1 y1                       4 integers, x0 < x1, y0 < y1, inside a paint section
#   use CELL ID [PATH]                     a subcell, then (in this order, each at most once)
#     timestamp N | transform a b c d e f | box x0 y0 x1 y1
#   << labels >>  rlabel LAYER [s] x0 y0 x1 y1 POS TEXT | flabel LAYER [s] x0 y0 x1 y1 POS FONT
#                 SIZE ROT OX OY TEXT | port N DIRS...
#   << properties >>  string KEY [VALUE...]   (MASKHINTS_*: integer groups x0 y0 x1 y1)
#   << end >>                              last line
# Anything else (blank lines, `tri`, `array`, `label`, text after << end >>) is refused: add a form
# here only with a generator that writes it.
if {![info exists ::REPO]} { set ::REPO [file dirname [file dirname [file normalize [info script]]]] }
source [file join $::REPO tools kitcheck.tcl]
namespace eval ml { variable LAYERS {} }

# Layer names of the tech file's `types` section (every comma-separated name of a line is an alias
# Magic accepts) and Magic's built-in types (checkpaint: written by `save` for hierarchical cells;
# error_*: DRC error paint; magnet/fence/rotate and their short names: `tech layers` lists them).
proc ml::layers {} {
    variable LAYERS
    if {[llength $LAYERS]} { return $LAYERS }
    set kit [spec::get kit]
    set tf [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.tech]
    set f [open $tf]; set t [read $f]; close $f
    set in 0; set names {space checkpaint checksubcell error_p error_s error_ps magnet mag fence f rotate r}
    foreach line [split $t \n] {
        set l [string trim $line]
        if {!$in} { if {$l eq "types"} { set in 1 }; continue }
        if {$l eq "end"} { break }
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        if {[llength $l] != 2} { error "maglint: cannot read types line '$l' of $tf" }
        foreach n [split [lindex $l 1] ,] { lappend names $n }
    }
    if {[llength $names] < 100} { error "maglint: only [llength $names] layer names in $tf" }
    set LAYERS [lsort -unique $names]
    return $LAYERS
}

proc ml::int {s} { return [regexp {^-?[0-9]+$} $s] }
# a MASKHINTS_<layer> value: rectangles x0 y0 x1 y1, integers, in groups of four. Magic 8.3.629
# drops a partial group without a word (its "not divisible by four" message comes after every
# complete group instead: spec tool_benign), so the count is checked here (issue 6)
proc ml::hints {v} {
    if {[llength $v] == 0 || [llength $v] % 4} { return "MASKHINTS value needs integer groups of four (x0 y0 x1 y1), got [llength $v] value(s)" }
    if {![ints $v]} { return "MASKHINTS value needs integers" }
    foreach {x0 y0 x1 y1} $v { if {$x0 >= $x1 || $y0 >= $y1} { return "MASKHINTS rectangle needs x0 < x1 and y0 < y1" } }
    return ""
}
proc ml::ints {l} { foreach s $l { if {![int $s]} { return 0 } }; return 1 }

# every problem of one file; also fills uses (list of {line cell id path})
proc ml::problems {file {usesVar ""}} {
    if {$usesVar ne ""} { upvar 1 $usesVar uses }
    set uses {}
    set P {}
    if {![file isfile $file]} { return [list "$file:0: no such file"] }
    set f [open $file]; set t [read $f]; close $f
    set lines [split $t \n]
    # a file ends with a newline: the empty piece after it is not a line
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] } else {
        lappend P "$file:[llength $lines]: no newline at the end of the file: [lindex $lines end]"
    }
    set known [layers]
    set kit [spec::get kit]
    set sec header; set seen {}; set ended 0; set inuse 0; set use {}
    set n 0
    foreach line $lines {
        incr n
        set bad ""
        set w [regexp -all -inline {\S+} $line]
        set kw [lindex $w 0]
        if {$ended} {
            set bad "text after << end >>"
        } elseif {$n == 1} {
            if {$line ne "magic"} { set bad "line 1 must be 'magic'" }
        } elseif {$n == 2} {
            if {$line ne "tech $kit"} { set bad "line 2 must be 'tech $kit'" }
        } elseif {$line ne [string trim $line] || $line eq ""} {
            set bad "blank line or leading/trailing white space"
        } elseif {[regexp {^<< (\S+) >>$} $line -> s]} {
            set inuse 0
            if {$s eq "end"} { set ended 1 } elseif {$s in {labels properties}} {
                if {[dict exists $seen $s]} { set bad "second << $s >> section" }
                dict set seen $s 1; set sec $s
            } elseif {$s in $known} {
                if {$sec in {labels properties}} { set bad "paint section << $s >> after << $sec >>" }
                set sec paint
            } else { set bad "unknown layer '$s' (not in the $kit Magic tech)" }
        } elseif {[string match "<<*" $line]} {
            set bad "malformed section line (want '<< name >>')"
        } else {
            switch -- $kw {
                magscale - timestamp {
                    if {$inuse && $kw eq "timestamp"} {
                        if {[llength $w] != 2 || ![int [lindex $w 1]]} { set bad "timestamp needs 1 integer" } \
                        elseif {[dict exists $use timestamp] || [dict exists $use transform]} { set bad "timestamp out of order in a use" } \
                        else { dict set use timestamp 1 }
                    } elseif {$sec ne "header"} { set bad "$kw outside the header"
                    } elseif {[dict exists $seen $kw]} { set bad "second $kw line"
                    } elseif {$kw eq "magscale" && ([llength $w] != 3 || ![ints [lrange $w 1 end]] || [lindex $w 1] <= 0 || [lindex $w 2] <= 0)} {
                        set bad "magscale needs 2 positive integers"
                    } elseif {$kw eq "timestamp" && ([llength $w] != 2 || ![int [lindex $w 1]])} {
                        set bad "timestamp needs 1 integer"
                    }
                    dict set seen $kw 1
                }
                rect {
                    if {$sec ne "paint"} { set bad "rect outside a paint section" } \
                    elseif {[llength $w] != 5} {
                        set bad "rect needs 4 integers x0 y0 x1 y1, got [expr {[llength $w] - 1}] field(s)"
                    } elseif {![ints [lrange $w 1 end]]} { set bad "rect needs 4 integers x0 y0 x1 y1, not all are"
                    } else {
                        lassign [lrange $w 1 end] x0 y0 x1 y1
                        if {$x0 >= $x1 || $y0 >= $y1} { set bad "rect needs x0 < x1 and y0 < y1" }
                    }
                }
                use {
                    if {$sec ni {header paint}} { set bad "use after << $sec >>" } \
                    elseif {[llength $w] < 3 || [llength $w] > 4} { set bad "use needs CELL ID \[PATH\]" } \
                    else { lappend uses [list $n [lindex $w 1] [lindex $w 2] [lindex $w 3]] }
                    if {$sec eq "header"} { set sec paint }
                    set inuse 1; set use {}
                }
                transform - box {
                    set k [expr {$kw eq "transform" ? 6 : 4}]
                    if {!$inuse} { set bad "$kw without a use line before it" } \
                    elseif {[llength $w] != $k + 1 || ![ints [lrange $w 1 end]]} { set bad "$kw needs $k integers" } \
                    elseif {[dict exists $use $kw] || ($kw eq "transform" && [dict exists $use box])} { set bad "$kw out of order in a use" } \
                    elseif {$kw eq "box" && ([lindex $w 1] > [lindex $w 3] || [lindex $w 2] > [lindex $w 4])} { set bad "box needs x0 <= x1 and y0 <= y1" }
                    dict set use $kw 1
                }
                rlabel - flabel {
                    set r [lrange $w 1 end]
                    if {[lindex $r 1] eq "s"} { set r [lreplace $r 1 1] }
                    set k [expr {$kw eq "rlabel" ? 6 : 11}]
                    if {$sec ne "labels"} { set bad "$kw outside << labels >>" } \
                    elseif {[llength $r] < $k + 1} { set bad "$kw needs LAYER, [expr {$k - 1}] integers and a text" } \
                    elseif {[lindex $r 0] ni $known} { set bad "$kw on unknown layer '[lindex $r 0]'" } \
                    elseif {![ints [lrange $r 1 $k-1]]} { set bad "$kw needs [expr {$k - 1}] integers after the layer" } \
                    elseif {[lindex $r 1] > [lindex $r 3] || [lindex $r 2] > [lindex $r 4]} { set bad "$kw needs x0 <= x1 and y0 <= y1" }
                }
                port {
                    if {$sec ne "labels"} { set bad "port outside << labels >>" } \
                    elseif {[llength $w] < 3 || ![int [lindex $w 1]]} { set bad "port needs an index and directions" }
                }
                string {
                    if {$sec ne "properties"} { set bad "string outside << properties >>" } \
                    elseif {[llength $w] < 2} { set bad "string needs a key" } \
                    elseif {[string match MASKHINTS_* [lindex $w 1]]} { set bad [hints [lrange $w 2 end]] }
                }
                default { set bad "unknown keyword '$kw'" }
            }
            if {$kw ni {use timestamp transform box}} { set inuse 0 }
        }
        if {$bad ne ""} { lappend P "$file:$n: $bad: $line" }
    }
    if {!$ended} { lappend P "$file:$n: no '<< end >>' line: [lindex $lines end]" }
    return $P
}

# the file Magic reads for a subcell: the use line's path (relative to the parent's folder), then DIRS
proc ml::subfile {parent cell path dirs} {
    set cand {}
    if {$path ne ""} {
        if {[file pathtype $path] ne "absolute"} { set path [file join [file dirname $parent] $path] }
        lappend cand [file join $path $cell.mag]
    }
    foreach d $dirs { lappend cand [file join $d $cell.mag] }
    foreach c $cand { if {[file isfile $c]} { return [file normalize $c] } }
    return ""
}

proc ml::require {file {dirs {}}} {
    set file [file normalize $file]
    set todo [list $file]; set done [dict create [file rootname [file tail $file]] $file]; set P {}
    while {[llength $todo]} {
        set f [lindex $todo 0]; set todo [lrange $todo 1 end]
        lappend P {*}[problems $f uses]
        foreach u $uses {
            lassign $u ln cell id path
            if {[dict exists $done $cell]} { continue }
            set sf [subfile $f $cell $path $dirs]
            # Magic makes an empty cell of a missing subcell, silently
            if {$sf eq ""} { lappend P "$f:$ln: no $cell.mag for this use (path '$path', then [llength $dirs] folder(s)): use $cell $id $path"; continue }
            dict set done $cell $sf
            lappend todo $sf
        }
    }
    if {[llength $P]} {
        foreach p [lrange $P 0 19] { puts "MAGLINT $p" }
        if {[llength $P] > 20} { puts "MAGLINT ... [expr {[llength $P] - 20}] more" }
        error "maglint: [llength $P] problem(s); first: [lindex $P 0]"
    }
    return $done
}

# Inside Magic, right after `load`: the cells Magic now holds must be exactly the ones ml::require
# checked (a cell found elsewhere, or made up empty for a missing file, was not checked).
proc ml::loaded_match {checked} {
    set have {}
    foreach c [cellname list allcells] { if {$c ne "(UNNAMED)"} { lappend have $c } }
    if {[lsort $have] ne [lsort [dict keys $checked]]} {
        error "maglint: Magic loaded cells {[lsort $have]}, the grammar check read {[lsort [dict keys $checked]]}"
    }
}
