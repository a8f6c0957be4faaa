# Damage cases for gate 08 datasheet (no simulation: the datasheet compare and the spread judge of
# scripts/datasheet.tcl are fed damaged copies of the real outputs). A case counts as caught only
# when the check it names fails with the line it names; a copy the test cannot make is a TEST ERROR.
#   datasheet compare (ds_compare: integers equal; other numbers within 1 %, or 1 mV after " mV",
#   or 0.5 ps after " ps", whichever is larger), committed datasheet against a damaged copy, one
#   figure per copy, each moved by 1.1 x its tolerance (must FAIL with the line
#   "number <old> vs <new> in `<line>`") and by 0.9 x (must PASS), both UP and DOWN:
#     tt DRV0 (1 mV governs), ss DRV0 (1 % governs), spread worst-DRV mean, leakage pW (15-point table, tt row),
#     CK->Q rise (1 % of ps), setup D rise (the 0.5 ps floor), energy fJ, cell width um;
#   the sample count (an integer) +1 and -1 (must FAIL "integer ..."); a unit mV -> uV (must FAIL
#   "text differs"); a line deleted (must FAIL "line count"); the committed copy itself (PASS).
#   spread judge (spread_judge, counts from spec spread_n), damaged copies of build/spread/spread.tcl;
#   every case on every section (tt_mm, ss_mm: names suffixed _ss_mm for the second; the censored
#   cases where the section has a censored re-check). A FAIL case counts only when every reason
#   names the damaged re-check (its tag), or the damaged section for a section-wide damage, and
#   none names another section: the other section passes (issue 19):
#     recheck_{up,down}_over   re-check m2 = m1 +- (ret_agree_mv + 0.1 mV)        must FAIL "methods differ"
#     recheck_{up,down}_under  re-check m2 = m1 +- (ret_agree_mv - 0.1 mV)        must PASS
#     censored_over / _under   a censored re-check (m1 at the sweep bottom vbot): m2 = vbot + agree
#                              +- 0.1 mV: FAIL / PASS; m2 below vbot (its rule is one-sided): PASS
#     recheck_other_draw       re-check flagged as run on another draw          must FAIL "another draw"
#     recheck_no_m2 / _window / _one   m2 missing / outside its window / one re-check only: FAIL
#     no_mismatch              every sample with the same DRVs                    must FAIL "sigma"
#     sigma_under / sigma_over DRV0 spread with sigma 0.99 / 1.01 mV (limit > 1 mV): FAIL / PASS
#     count_minus / count_plus one sample dropped / one duplicated (limit = n)  must FAIL "samples of"
#     not_found                a sample lost at vtop                            must FAIL "not kept"
#     draws_minus / draws_plus distinct draws n-1 / n+1 (limit = n)            must FAIL "distinct draws"
#     draw_split               DRV0 and DRV1 of a sample from different draws   must FAIL "different draws"
# Run: tclsh tests/12_damage_datasheet.tcl   (builds through `make datasheet`; reuses up-to-date outputs;
# copies in build/damage/datasheet/run_<pid>, removed when the test passes)
source [file join [file dirname [info script]] testlib.tcl]
source $::REPO/scripts/datasheet.tcl
make_target datasheet
set committed $::REPO/cells/ret_msff/datasheet.md
if {![file exists $committed]} { puts "FAIL: cells/ret_msff/datasheet.md missing"; exit 1 }
set D $::REPO/build/damage/datasheet/run_[pid]
file delete -force $D; file mkdir $D
set f [open $committed]; set lines [split [read $f] \n]; close $f
set ncase 0; set nright 0
proc tally {ok} { incr ::ncase; if {$ok} { incr ::nright } }
proc terr {msg} { check 0 "TEST ERROR: $msg"; incr ::ncase }

# the compare on a copy made of `out` lines; want PASS, or FAIL with exactly one difference that
# matches the glob `line` (with `first`: the first of several differences matches it)
proc compare_case {name out want line {first 0}} {
    global D committed
    set f [open $D/$name.md w]; puts -nonewline $f [join $out \n]; close $f
    set why [ds_compare $committed $D/$name.md]
    if {$want eq "PASS"} {
        set ok [expr {[llength $why] == 0}]
    } else {
        set ok [expr {([llength $why] == 1 || ($first && [llength $why] > 1)) && [string match $line [lindex $why 0]]}]
    }
    tally $ok
    figure damage_$name [expr {$ok ? 1 : 0}] bool "= 1 (compare must $want[expr {$want eq "FAIL" ? " with `$line`" : ""}])"
    check $ok "$name: compare says [expr {[llength $why] ? "FAIL ([join $why {; }])" : "PASS"}], must $want"
}
# tolerance of the compare for a number v followed by unit (the rule of ds_compare, stated here)
proc tol_of {v unit} {
    set abs [expr {$unit eq " mV" ? 1.0 : $unit eq " ps" ? [spec::get lib_tol_abs_ns]*1000.0 : 0.0}]
    return [expr {max(0.01*abs($v), $abs)}]
}
# Move the first number (group 1 of NUMRE) on the first line matching LINERE by sign x factor x
# its tolerance, keeping its decimals. Returns {lines old new line}; the caller checks the side.
proc moved {linere numre sign factor {extra 0}} {
    global lines
    set out {}; set done {}
    foreach l $lines {
        if {$done eq "" && [regexp $linere $l] && [regexp -indices $numre $l -> ix]} {
            set v [string range $l {*}$ix]
            set unit [string range $l [expr {[lindex $ix 1]+1}] [expr {[lindex $ix 1]+3}]]
            set dec [expr {[string first . $v] >= 0 ? [string length [lindex [split $v .] 1]] : 0}]
            set nv [format %.${dec}f [expr {$v + $sign*$factor*[tol_of $v $unit] + $sign*$extra*10.0**(-$dec)}]]
            set done [list $v $nv $l $unit]
            set l [string replace $l {*}$ix $nv]
        }
        lappend out $l
    }
    return [list $out {*}$done]
}
# one figure: up and down, just past (1.1 x tolerance: FAIL) and just inside (0.9 x: PASS)
proc figure_cases {name linere numre} {
    foreach {dir sign} {up 1 down -1} {
        foreach {kind factor want} {over 1.1 FAIL under 0.9 PASS} {
            set c ${name}_${dir}_$kind
            lassign [moved $linere $numre $sign $factor] out v nv l unit
            if {$v eq ""} { terr "$c: no line matches $linere"; continue }
            # the rounded copy must lie on the intended side of the limit, or the case proves nothing;
            # where the printed digits round onto the limit (-19.1 + 1.1 x 0.5 -> -18.6: exactly 0.5),
            # one more unit of the last printed digit to the intended side
            set d [expr {abs($nv - $v)}]; set t [expr {max([tol_of $v $unit], 0.01*max(abs($v), abs($nv)))}]
            if {$want eq "FAIL" && $d <= $t + 1e-9} { lassign [moved $linere $numre $sign $factor 1] out v nv l unit }
            if {$want eq "PASS" && $d > $t + 1e-9}  { lassign [moved $linere $numre $sign $factor -1] out v nv l unit }
            set d [expr {abs($nv - $v)}]; set t [expr {max([tol_of $v $unit], 0.01*max(abs($v), abs($nv)))}]
            if {$d == 0 || ($want eq "FAIL") != ($d > $t + 1e-9)} { terr "$c: `$v` -> `$nv` is not just [expr {$want eq "FAIL" ? "past" : "inside"}] the tolerance [format %.4g $t]"; continue }
            puts "case $c: `$v$unit` -> `$nv$unit` (change [format %.4g $d], tolerance [format %.4g $t]) in: $l"
            compare_case $c $out $want "number $v vs $nv in `$l`"
        }
    }
}
compare_case ds_control $lines PASS ""
figure_cases ds_drv_tt      {^\| tt \| [0-9.]+ mV}     {^\| tt \| ([0-9.]+) mV}
figure_cases ds_drv_ss      {^\| ss \| [0-9.]+ mV}     {^\| ss \| ([0-9.]+) mV}
figure_cases ds_spread_mean {^\| worst of }            {\| ([0-9.]+) mV}
figure_cases ds_leak        {^\| tt \| [0-9<=]+ / .* [pfaz]W} {\| ([0-9.]+) [pfaz]W}
figure_cases ds_ckq_rise    {^CK->Q rise }             {^CK->Q rise (-?[0-9.]+) ps}
figure_cases ds_setup_rise  {setup D rise }            {setup D rise (-?[0-9.]+) ps}
figure_cases ds_energy      {^Energy: }                {Q rise ([0-9.]+) fJ}
figure_cases ds_width       {^Size }                   {^Size ([0-9.]+) x}
# integer: the sample count of the spread section
foreach {dir d} {up 1 down -1} {
    set out {}; set done {}
    foreach l $lines {
        if {$done eq "" && [regexp -indices {^## Failure spread.* tt_mm ([0-9]+) samples} $l -> ix]} {
            set v [string range $l {*}$ix]; set nv [expr {$v + $d}]
            set done [list $v $nv $l]; set l [string replace $l {*}$ix $nv]
        }
        lappend out $l
    }
    if {$done eq ""} { terr "ds_count_$dir: no spread header line"; continue }
    lassign $done v nv l
    compare_case ds_count_$dir $out FAIL "integer $v vs $nv in `$l`"
}
# text: a unit changed; a line deleted
set k [lsearch -regexp $lines {^\| tt \| [0-9.]+ mV}]
if {$k < 0} { terr "ds_unit: no tt DRV line" } else {
    set l [lindex $lines $k]
    set nl [llength [split [string trimright [join $lines \n] \n] \n]]   ;# lines as ds_compare counts them
    compare_case ds_unit [lreplace $lines $k $k [regsub { mV} $l { uV}]] FAIL "text differs: `$l` vs `*`"
    compare_case ds_line_deleted [lreplace $lines $k $k] FAIL "line count $nl vs [expr {$nl-1}]" 1
}
# one page (ds_one_page, limit spec ds_max_lines): the datasheet padded with comment lines to the
# limit must PASS, one line more must FAIL
set mx [spec::get ds_max_lines]
set base [split [string trimright [join $lines \n] \n] \n]
if {[llength $base] > $mx} { terr "ds_page: the committed datasheet already has [llength $base] > $mx lines" } else {
    foreach {name extra want} [list ds_page_at_limit [expr {$mx - [llength $base]}] 1 ds_page_over [expr {$mx - [llength $base] + 1}] 0] {
        set pad $base
        for {set i 0} {$i < $extra} {incr i} { lappend pad "<!-- pad $i -->" }
        lassign [ds_one_page [join $pad \n]\n] nl ok
        set right [expr {$ok == $want}]
        tally $right
        figure damage_$name $nl lines "[expr {$want ? "<=" : ">"}] $mx (must [expr {$want ? "PASS" : "FAIL"}])"
        check $right "$name: $nl lines, one-page check says [expr {$ok ? "PASS" : "FAIL"}], must [expr {$want ? "PASS" : "FAIL"}]"
    }
}

# ---- spread judge on damaged copies of the real spread
# A FAIL case counts only when every reason the judge gives names the damaged item (the re-check's
# tag, or the section for a section-wide damage: `also`) and none names another section: the other
# section(s) must pass (issue 19: a tt_mm case shows that ss_mm passes, and the other way round).
set f [open $::REPO/build/spread/spread.tcl]; set S [read $f]; close $f
set SECS [dict get $S sections]
set agr [spec::get ret_agree_mv]
set vbot [dict get $S params vbot]
proc judge_case {name S want {pat ""} {also {}}} {
    set j [spread_judge $S]
    set why [dict get $j why]
    set got [expr {[dict get $j ok] ? "PASS" : "FAIL"}]
    set stray {}
    if {$want eq "PASS"} { set ok [expr {$got eq "PASS"}] } else {
        foreach w $why {
            if {[string match $pat $w]} continue
            set allowed 0
            foreach a $also { if {[string match $a $w]} { set allowed 1 } }
            if {!$allowed} { lappend stray $w }
        }
        set ok [expr {$got eq "FAIL" && [llength [lsearch -all -glob $why $pat]] > 0 && ![llength $stray]}]
    }
    # the sections the reasons name: for a FAIL case, the others must have passed
    set named [lsort -unique [lmap w $why { lindex [split $w " :"] 0 }]]
    set others [lmap x $::SECS { expr {$x in $named ? [continue] : $x} }]
    tally $ok
    puts "case $name: judge $got ([join $why {; }])[expr {$want eq "FAIL" ? "; sections that pass: [expr {[llength $others] ? [join $others {, }] : "none"}]" : ""}]"
    figure damage_$name [expr {$ok ? 1 : 0}] bool "= 1 (judge must $want[expr {$want eq "FAIL" ? " with `$pat` alone[expr {[llength $also] ? " (or `[join $also {`, `}]`)" : ""}], the other sections passing" : ""}])"
    check $ok "$name: judge says $got, must $want[expr {$want eq "FAIL" ? " naming `$pat`[expr {[llength $stray] ? "; other reasons: [join $stray {; }]" : ""}]" : ""}]"
}
judge_case spread_control $S PASS
proc set_r {S i args} {
    global sec
    set rc [dict get $S $sec recheck]
    set r [lindex $rc $i]
    foreach {key v} $args { dict set r $key $v }
    lset rc $i $r
    dict set S $sec recheck $rc
    return $S
}
set ncens 0
foreach sec $SECS {
# case names: unsuffixed for the first section, _<section> for the others
set sx [expr {$sec eq [lindex $SECS 0] ? "" : "_$sec"}]
set n [dict get [spec::get spread_n] $sec]
set SEC [list "$sec\[ :\]*"]
# re-checks: the first entry that is not censored and the first that is
set rc [dict get $S $sec recheck]
set k -1; set kc -1
for {set i 0} {$i < [llength $rc]} {incr i} {
    set cen [dict get [lindex $rc $i] censored]
    if {!$cen && $k < 0} { set k $i }
    if {$cen && $kc < 0} { set kc $i }
}
if {$k < 0} { terr "$sec: no uncensored re-check" } else {
    set r [lindex $rc $k]; set m1 [dict get $r m1]
    set tag "$sec [dict get $r seed][dict get $r pos] ([dict get $r why]) DRV[dict get $r state]"
    foreach {dir sg} {up 1 down -1} {
        judge_case recheck_${dir}_over$sx  [set_r $S $k m2 [expr {$m1 + $sg*($agr + 0.1)/1000.0}] bracket 1] FAIL "$tag: methods differ by * mV > [format %g $agr] mV"
        judge_case recheck_${dir}_under$sx [set_r $S $k m2 [expr {$m1 + $sg*($agr - 0.1)/1000.0}] bracket 1] PASS
    }
    judge_case recheck_other_draw$sx [set_r $S $k same_draw 0] FAIL "$tag: method 2 ran on another draw"
    judge_case recheck_no_m2$sx      [set_r $S $k m2 ""] FAIL "$tag: method 2 found no DRV"
    judge_case recheck_window$sx     [set_r $S $k bracket 0] FAIL "$tag: method 2 outside its window"
    set S1 $S; dict set S1 $sec recheck [list $r]
    judge_case recheck_one$sx $S1 FAIL "$sec: no method-2 re-check"
}
if {$kc < 0} { puts "note: $sec has no censored re-check (state kept down to vbot): its censored cases are not made" } else {
    incr ncens
    set r [lindex $rc $kc]
    set tag "$sec [dict get $r seed][dict get $r pos] ([dict get $r why]) DRV[dict get $r state]"
    judge_case censored_over$sx  [set_r $S $kc m2 [expr {$vbot + ($agr + 0.1)/1000.0}]] FAIL "$tag: methods differ by * mV > [format %g $agr] mV"
    judge_case censored_under$sx [set_r $S $kc m2 [expr {$vbot + ($agr - 0.1)/1000.0}]] PASS
    judge_case censored_below$sx [set_r $S $kc m2 [expr {$vbot - 0.005}]] PASS
}
# samples: {seed pos drv0 drv1 worst ...}
set smp [dict get $S $sec samples]
set N [llength $smp]
set S3 $S
dict set S3 $sec samples [lmap x $smp {lreplace $x 2 4 0.1 0.1 0.1}]
judge_case no_mismatch$sx $S3 FAIL "$sec drv0: sigma 0.00 mV, *" $SEC
# DRV0 spread with a sample sigma just below / above the 1 mV limit: +-c alternating (mean 0.1 V)
foreach {name target want} {sigma_under 0.99 FAIL sigma_over 1.01 PASS} {
    set c [expr {$target/1000.0/sqrt(double($N)/($N-1))}]
    if {$N % 2} { terr "$name: odd sample count $N"; continue }
    set i 0
    set S4 $S; dict set S4 $sec samples [lmap x $smp { lreplace $x 2 2 [expr {0.1 + (([incr i] % 2) ? $c : -$c)}] }]
    judge_case $name$sx $S4 $want "$sec drv0: sigma [format %.2f $target] mV, *"
}
set S5 $S; dict set S5 $sec samples [lrange $smp 0 end-1]
judge_case count_minus$sx $S5 FAIL "$sec: [expr {$N-1}] samples of $n*" $SEC
set S5 $S; dict set S5 $sec samples [concat $smp [list [lindex $smp end]]]
judge_case count_plus$sx $S5 FAIL "$sec: [expr {$N+1}] samples of $n*" $SEC
set S6 $S; dict set S6 $sec not_found [list [lrange [lindex $smp 0] 0 1]]
judge_case not_found$sx $S6 FAIL "$sec: $N samples of $n, not kept at vtop: ?*"
foreach {name d} {draws_minus -1 draws_plus 1} {
    set S7 $S; dict set S7 $sec distinct_draws [expr {[dict get $S $sec distinct_draws] + $d}]
    judge_case $name$sx $S7 FAIL "$sec: [expr {[dict get $S $sec distinct_draws] + $d}] distinct draws for $N samples"
}
set S8 $S; dict set S8 $sec same_draw_all 0
judge_case draw_split$sx $S8 FAIL "$sec: DRV0 and DRV1 of a sample came from different draws"
set S9 $S; dict set S9 sections [lsearch -all -inline -not -exact $SECS $sec]
judge_case section_missing$sx $S9 FAIL "$sec: section missing from the spread (spec spread_n)"
}
if {!$ncens} { terr "no section has a censored re-check (state kept down to vbot)" }
figure datasheet_damage_right $nright/$ncase cases "all (each caught by the line it names, or passed when just inside)"
if {![llength $::T_FAILS]} { file delete -force $D } else { puts "copies kept in $D" }
finish
