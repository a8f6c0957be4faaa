# Tool warnings (issue 6 item 6): a warning from Magic, netgen, KLayout, ngspice or OpenSTA while
# building a view fails the step, unless spec `tool_benign` lists it (tool, exact regexp, the reason
# it is harmless). Plain Tcl: tclsh, Magic and netgen source it.
#   tw::scan TOOL TEXT ?NAME?    -> list of "FILE:LINE: TOOL: <the line>" (empty = clean). FILE is the
#                                   input the tool was reading when it spoke (Magic "Cell X read from",
#                                   KLayout "Warning: In file X:", a KLayout deck's own FILE:LINE),
#                                   else NAME (the log); LINE is the line of NAME unless the tool gave one.
#   tw::assert TOOL TEXT NAME    -> prints one "TOOLWARN ..." line per warning, then errors if any
#   tw::is_warning TOOL LINE     -> 1 if LINE is a warning of TOOL by the detector below
#   tw::benign TOOL LINE PREV NEXT NAME -> the reason if spec `tool_benign` covers LINE, else ""
#   tclsh tools/toolwarn.tcl TOOL NAME [FILE]   scan FILE (default: stdin) as NAME; exit 1 if any
# What counts as a warning (per tool, below): netgen's whole console before the comparison (every
# line not on the list is a complaint: scripts/lvs.tcl); the other tools' lines that say warning,
# error or a word of trouble (KLayout: a message type "Warning:"/"ERROR:"/"file:line: warning:", a
# Python XxxWarning/XxxError or traceback; not its deck summary "0 total error(s)"). netgen's entry
# below is for a direct scan only. A tool's text is judged in full, never cut at the first warning.
source [file join [file dirname [file normalize [info script]]] kitcheck.tcl]
namespace eval tw {
    # the detector: a line of TOOL's output that matches is a warning (unless spec-listed)
    variable WARN
    array set WARN {
        magic   {(?i)\m(warning|error|cannot|can't|couldn't|could not|not found|not defined|undefined|unknown|truncat\w*|skipping|bad|illegal|fail\w*|mismatch\w*|locked|ignor\w*|invalid|missing|no such|obsolete|deprecated|lost|abort\w*|overflow|should|unable|conflict|duplicate|not handled|segmentation|crash\w*)\M}
        klayout {(?i)(^|:\s*|\[)(warning|error|fatal|exception)\M(?!\(s\))|\m\w+(Warning|Error)\M|\m(traceback|deprecat\w*|segmentation fault|abort\w*|not found|cannot|can't|undefined|ignor\w*|fail\w*)\M}
        ngspice {(?i)\m(warning|error|fatal|abort\w*|fail\w*|singular|too small|cannot|can't|unknown|undefined|ignor\w*|not found|no such|unrecognized|illegal|bad|floating|segmentation)\M}
        sta     {(?i)^\s*(\[)?(warning|error)\M}
        netgen  {(?i)\m(error|warning|fatal|missing|undefined|ignoring|segmentation|abort)}
    }
    # where the tool names the input it is reading (sub-match 1 = file; for Magic 2/1.mag)
    variable CTX
    array set CTX {
        magic   {^Cell (\S+) read from (?:path )?(\S+)$}
        klayout {^Warning: In file (\S+):$}
        netgen  {^(?:Reading netlist file|BLOCK_LVS reading|Reading setup file) (\S+)}
    }
}

# spec entries of one tool: list of {regexp reason opts}
proc tw::entries {tool} {
    set out {}
    foreach e [spec::get tool_benign] {
        lassign $e t re why opts
        if {$t eq $tool} { lappend out [list $re $why $opts] }
    }
    return $out
}

# ngspice glues a progress text without a newline in front of a message ("Reference value :  8.58e-02Note: ...")
proc tw::clean {tool line} {
    set line [string trimright $line]
    if {$tool eq "ngspice"} { regsub {^\s*Reference value :\s*\S+?(?=(Note|Warning|Error))} $line {} line }
    return $line
}

proc tw::is_warning {tool line} {
    variable WARN
    if {![info exists WARN($tool)]} { error "toolwarn: unknown tool '$tool' (known: [lsort [array names WARN]])" }
    return [regexp $WARN($tool) [clean $tool $line]]
}

# the reason LINE is harmless, or "". prev: the line before (non-blank); next: the lines after;
# name: the log's name. opts (dict): after RE (the line before must match), then RE (one of the
# next 12 lines must match), file GLOBS (the log's name must match one)
proc tw::benign {tool line {prev ""} {next {}} {name ""}} {
    set line [clean $tool $line]
    foreach e [entries $tool] {
        lassign $e re why opts
        if {![regexp -- $re $line]} continue
        if {[dict exists $opts after] && ![regexp -- [dict get $opts after] [clean $tool $prev]]} continue
        if {[dict exists $opts file]} {
            set ok 0
            foreach g [dict get $opts file] { if {[string match $g $name]} { set ok 1; break } }
            if {!$ok} continue
        }
        if {[dict exists $opts then]} {
            set ok 0
            foreach n [lrange $next 0 11] { if {[regexp -- [dict get $opts then] [clean $tool $n]]} { set ok 1; break } }
            if {!$ok} continue
        }
        return $why
    }
    return ""
}

proc tw::scan {tool text {name "(output)"}} {
    variable CTX
    set lines [split $text \n]
    set out {}; set file $name; set prev ""; set n 0
    foreach line $lines {
        incr n
        set l [clean $tool $line]
        if {[string trim $l] eq ""} continue
        # a line that names the input is context, never a warning itself
        if {[info exists CTX($tool)] && [regexp $CTX($tool) $l -> a b]} {
            set file [expr {$tool eq "magic" ? "$b/$a.mag" : $a}]
            set prev $l
            continue
        }
        if {[is_warning $tool $l]} {
            set next {}
            foreach x [lrange $lines $n [expr {$n + 24}]] { if {[string trim $x] ne ""} { lappend next $x } }
            if {[benign $tool $l $prev $next $name] eq ""} {
                # the tool's own FILE:LINE (a KLayout deck, OpenSTA "file, line N")
                if {[regexp {^(\S+):(\d+): (.*)$} $l -> f k rest] && [file exists $f]} {
                    lappend out "$f:$k: $tool: $rest (in $name line $n)"
                } elseif {$file ne $name} {
                    lappend out "$file:?: $tool: [string trim $l] ($name line $n)"
                } else {
                    lappend out "$name:$n: $tool: [string trim $l]"
                }
            }
        }
        set prev $l
    }
    return $out
}

proc tw::assert {tool text name} {
    set w [scan $tool $text $name]
    foreach x $w { puts "TOOLWARN $x" }
    if {[llength $w]} { error "toolwarn: [llength $w] $tool warning(s) not in spec tool_benign; first: [lindex $w 0]" }
    return 0
}

proc tw::assert_file {tool file {name ""}} {
    if {$name eq ""} { set name $file }
    set f [open $file]; set t [read $f]; close $f
    return [assert $tool $t $name]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv tool name file
    if {$tool eq "" || $name eq ""} { puts stderr "usage: toolwarn.tcl TOOL NAME \[FILE\]"; exit 2 }
    if {$file eq "" || $file eq "-"} { set t [read stdin] } else { set f [open $file]; set t [read $f]; close $f }
    if {[catch {tw::assert $tool $t $name} err]} { puts stderr $err; exit 1 }
    exit 0
}
