# Model files for a deck's own devices (issue 22: CI time). The kit's FET subcircuits carry every
# size bin of the device as a `.model` card (nfet_01v8: 60), and ngspice copies each card into every
# instance of the subcircuit: for the 20-transistor flip-flop that setup took 0.13 s of each 0.47 s
# constraint simulation. mdl::for CORNER TEXT... gives a models file that equals
# build/models/<corner>.spice (tools/models.tcl) except that models_fet.spice is replaced by a copy
# holding only the bins that contain a device of TEXT (the deck and every netlist it includes):
# ngspice picks a bin among the cards that contain the instance's W and L, so dropping cards that
# contain none of them leaves the choice and every result unchanged (measured: bit-identical
# Liberty and retention figures, README). A card is kept when W and L lie within its range with a
# 1e-6 relative allowance at both ends (a superset of what ngspice matches); with nf > 1 the
# per-finger width is matched too. A device whose size is not a plain number (an expression, a unit
# suffix) or a kit subcircuit that instantiates another one gives the full models file: never a
# missing bin. A device with no bin at all fails loudly in ngspice ("could not find a valid
# modelname"), as it does with the full file. Mismatch sections (*_mm) are never trimmed: the
# AGAUSS draws per instance change with the bins the subcircuit holds.
# Files: build/models/trim/fet_<key>.spice and <corner>_<key>.spice, key = crc of the device sizes;
# written to a temporary name and renamed, so parallel jobs may ask for the same file.
# Use: source scripts/models_lib.tcl; mdl::for tt $deck_text [read netlist] ...
namespace eval mdl {
    variable REPO [file dirname [file dirname [file normalize [info script]]]]
}
# any kit but the spec's stops here with "nokit" (gate 01_kit), also when run alone
if {![namespace exists ::spec]} { source [file join $mdl::REPO spec.tcl] }
if {[catch {spec::check_kit} err]} { puts stderr $err; puts $err; exit 2 }

# {type w l nf} of every kit FET instance line of TEXT (w, l in um as the netlists give them);
# returns "full" when a size is not a plain number
proc mdl::devices {text} {
    set text [regsub -all {\n\+} $text " "]
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x\S*\s(.*)$} $line -> rest]} continue
        if {![regexp -nocase {(?:^|\s)(sky130_fd_pr__[a-z0-9_]*fet[a-z0-9_]*)(\s.*)?$} $rest -> type params]} continue
        set type [string tolower $type]
        set P [dict create nf 1]
        foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $params] { dict set P [string tolower $k] $v }
        foreach k {w l nf} {
            if {![dict exists $P $k] || ![string is double -strict [dict get $P $k]]} { return full }
        }
        lappend out [list $type [dict get $P w] [dict get $P l] [dict get $P nf]]
    }
    return [lsort -unique $out]
}

# the kit's models_fet.spice as the section files include it
proc mdl::kit_fet {corner} {
    variable REPO
    set f [open [file join $REPO build models $corner.spice]]; set t [read $f]; close $f
    if {![regexp -line {^\.include\s+"([^"]*/models_fet\.spice)"} $t -> p]} { error "mdl: build/models/$corner.spice includes no models_fet.spice" }
    return $p
}

# the trimmed copy of models_fet.spice for DEVS ({type w l nf}); "" if it can't be trimmed safely
proc mdl::trim_fet {src devs out} {
    set f [open $src]; set lines [split [read $f] \n]; close $f
    # sizes per type, in m (scale 1u): W and, with nf > 1, W/nf
    foreach d $devs {
        lassign $d type w l nf
        lappend S($type) [list [expr {$w*1e-6}] [expr {$l*1e-6}]]
        if {$nf > 1} { lappend S($type) [list [expr {$w*1e-6/$nf}] [expr {$l*1e-6}]] }
    }
    set res {}; set sub ""; set blk {}; set inmodel 0; set nkeep 0; set ndrop 0
    # a finished .model block: kept unless it is a bin that contains no device of its subcircuit
    set flush {
        if {$inmodel} {
            set b [join $blk \n]
            set keep 1
            if {$sub ne "" && [regexp -nocase {\mlmin\s*=\s*(\S+)} $b -> lmin] && [regexp -nocase {\mlmax\s*=\s*(\S+)} $b -> lmax] \
                    && [regexp -nocase {\mwmin\s*=\s*(\S+)} $b -> wmin] && [regexp -nocase {\mwmax\s*=\s*(\S+)} $b -> wmax]} {
                set keep 0
                if {[info exists S($sub)]} {
                    foreach wl $S($sub) {
                        lassign $wl W L
                        if {$L >= $lmin*(1-1e-6) && $L <= $lmax*(1+1e-6) && $W >= $wmin*(1-1e-6) && $W <= $wmax*(1+1e-6)} { set keep 1; break }
                    }
                }
            }
            if {$keep} { lappend res {*}$blk; incr nkeep } else { incr ndrop }
            set blk {}; set inmodel 0
        }
    }
    foreach line $lines {
        if {[regexp -nocase {^\.model\s} $line]} { eval $flush; set inmodel 1; lappend blk $line; continue }
        if {$inmodel && [string index $line 0] eq "+"} { lappend blk $line; continue }
        eval $flush
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> n]} { set sub [string tolower $n] }
        if {[regexp -nocase {^\.ends} $line]} { set sub "" }
        # a used kit subcircuit that instantiates another subcircuit: keep everything
        if {$sub ne "" && [info exists S($sub)] && [regexp -nocase {^\s*x} $line]} { return "" }
        lappend res $line
    }
    eval $flush
    # every used type must be a subcircuit of the file
    foreach t [array names S] {
        if {![regexp -nocase -line "^\\.subckt\\s+$t\\s" [join $lines \n]]} { return "" }
    }
    set tmp $out.[pid].tmp
    set f [open $tmp w]; puts $f "* trimmed by scripts/models_lib.tcl from $src: the bins holding $devs ($nkeep cards kept, $ndrop dropped)"; puts $f [join $res \n]; close $f
    file rename -force $tmp $out
    return $out
}

# the models file for CORNER and the devices of the given texts
proc mdl::for {corner args} {
    variable REPO
    set full [file join $REPO build models $corner.spice]
    if {![file exists $full]} {
        if {[catch {exec make -C $REPO -s models 2>@1} e]} { error "make models failed: $e" }
    }
    # mismatch sections: ngspice's AGAUSS draws per instance depend on the bins the subcircuit
    # holds (measured: the spread's second device drew another value with the trimmed file), so a
    # *_mm deck keeps the full file and every seed its draw
    if {[string match *_mm $corner]} { return $full }
    set devs {}
    foreach t $args {
        set d [devices $t]
        if {$d eq "full"} { return $full }
        lappend devs {*}$d
    }
    set devs [lsort -unique $devs]
    if {![llength $devs]} { return $full }
    set src [kit_fet $corner]
    set key [format %08x [zlib crc32 "$src\n$devs"]]
    set dir [file join $REPO build models trim]
    file mkdir $dir
    set fet [file join $dir fet_$key.spice]
    set out [file join $dir ${corner}_$key.spice]
    if {[file exists $out] && [file mtime $out] >= [file mtime $full]} { return $out }
    if {![file exists $fet] || [file mtime $fet] < [file mtime $full]} {
        if {[trim_fet $src $devs $fet] eq ""} { return $full }
    }
    set f [open $full]; set t [read $f]; close $f
    set t [string map [list "\"$src\"" "\"$fet\""] $t]
    set tmp $out.[pid].tmp
    set f [open $tmp w]; puts -nonewline $f "* $corner models with the FET bins of: $devs (scripts/models_lib.tcl)\n$t"; close $f
    file rename -force $tmp $out
    return $out
}
# the text of a file (for mdl::for)
proc mdl::slurp {fn} { set f [open $fn]; set t [read $f]; close $f; return $t }
