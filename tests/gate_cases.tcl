#!/usr/bin/env tclsh
# Checker gates just past every limit (issue 13): for every row of spec/spec.tcl (the request's
# rows and the design rows), every kit, every measured value and each side of its limit, a case
# a relative step of 1e-3 past the limit that must FAIL, one 1e-3 inside it and one at the
# limit itself that must PASS; a row with a cross-check ('cross {<ref> <reltol>}') gets the same
# about its tolerance on both sides. Every other value of the row sits inside its limit, so a
# case fails for the value it moves alone.
#   max    past = lim + step, inside = lim - step, at = lim
#   min    past = lim - step, inside = lim + step, at = lim
#   within each value: lo and hi sides as min and max (lo = hi: the point itself passes)
#   spans  first value: past = lo + step (the range starts above lo); second: past = hi - step
#   cross  the other method's figure off by reltol*(1 +/- 1e-3) of the value, above and below
#   runs   a Monte Carlo row's run count one run short of the row's minimum (FAIL) and at it
#          (PASS); every other case of the row carries the minimum
# (step = 1e-3 * |limit|; 1e-3 where the limit is 0.)
# The cases are generated from the spec and committed as tests/cases/gates.txt, one a line:
#   <case> <kit> <row> PASS|FAIL {<bench>.<name> <value> ...}
# Usage: tclsh tests/gate_cases.tcl           regenerate, fail if the committed table differs,
#                                              then run every case through check/check.tcl
#        tclsh tests/gate_cases.tcl -write    write tests/cases/gates.txt (commit it)
set top [file normalize [file join [file dirname [info script]] ..]]
set table [file join $top tests cases gates.txt]
set rel 1e-3
source [file join $top spec spec.tcl]

proc step {lim} { expr {$lim == 0 ? $::rel : $::rel * abs($lim)} }
proc num {v} { format %.12g $v }

# The cases of one row at one kit: a list of {case expect values}.
proc row_cases {kit row} {
    global spec rel
    set r $spec($row)
    set kind [dict get $r kind]
    set lim [dict get $r limit,$kit]
    set refs [dict get $r meas]
    lassign $lim lo hi
    # every value inside its limit: the base the cases move one value of
    set base {}
    set i 0
    foreach ref $refs {
        incr i
        switch $kind {
            max    { set v [expr {$lo - [step $lo]}] }
            min    { set v [expr {$lo + [step $lo]}] }
            within { set v [expr {($lo + $hi) / 2.0}] }
            spans  { set v [expr {$i == 1 ? $lo - [step $lo] : $hi + [step $hi]}] }
            default { error "row $row: unknown kind $kind" }
        }
        dict set base $ref $v
    }
    if {$kind eq "spans" && [llength $refs] != 2} { error "row $row: spans needs two values" }
    # the other method's figure agrees with the value exactly, but in its own cases
    set vs [lsort -unique [dict values $base]]
    if {[dict exists $r cross]} {
        if {[llength $vs] != 1} { error "row $row: a cross-check needs one base value (has $vs)" }
        dict set base [lindex [dict get $r cross] 0] $vs
    }
    # a Monte Carlo row: the run count at the row's minimum
    if {[dict exists $r runs]} { dict set base {*}[dict get $r runs] }
    set cases {}
    set i 0
    foreach ref $refs {
        incr i
        set name [lindex [split $ref .] 1]
        set sides {}
        switch $kind {
            max    { lappend sides hi $lo FAIL [expr {$lo + [step $lo]}] PASS [expr {$lo - [step $lo]}] }
            min    { lappend sides lo $lo FAIL [expr {$lo - [step $lo]}] PASS [expr {$lo + [step $lo]}] }
            within {
                if {$lo == $hi} {
                    lappend sides lo $lo FAIL [expr {$lo - [step $lo]}] {} {}
                    lappend sides hi {} FAIL [expr {$hi + [step $hi]}] {} {}
                } else {
                    lappend sides lo $lo FAIL [expr {$lo - [step $lo]}] PASS [expr {$lo + [step $lo]}]
                    lappend sides hi $hi FAIL [expr {$hi + [step $hi]}] PASS [expr {$hi - [step $hi]}]
                }
            }
            spans  {
                if {$i == 1} { lappend sides lo $lo FAIL [expr {$lo + [step $lo]}] PASS [expr {$lo - [step $lo]}] } \
                else         { lappend sides hi $hi FAIL [expr {$hi - [step $hi]}] PASS [expr {$hi + [step $hi]}] }
            }
        }
        foreach {side at past_expect past inside_expect inside} $sides {
            foreach {what v expect} [list past $past FAIL at $at PASS inside $inside PASS] {
                if {$v eq ""} continue
                set vals [dict replace $base $ref $v]
                # the other method's figure moves with the value: the limit alone decides
                if {[dict exists $r cross]} { dict set vals [lindex [dict get $r cross] 0] $v }
                lappend cases [list ${kit}_${row}_${name}_${side}_$what $expect $vals]
            }
        }
    }
    if {[dict exists $r cross]} {
        lassign [dict get $r cross] xref xtol
        set name [lindex [split $xref .] 1]
        foreach {side sign} {hi 1 lo -1} {
            foreach {what f expect} {past 1.001 FAIL inside 0.999 PASS} {
                set x [expr {$vs * (1 + $sign * $xtol * $f)}]
                lappend cases [list ${kit}_${row}_cross_${name}_${side}_$what $expect [dict replace $base $xref $x]]
            }
        }
    }
    if {[dict exists $r runs]} {
        lassign [dict get $r runs] nref nmin
        set name [lindex [split $nref .] 1]
        lappend cases [list ${kit}_${row}_runs_${name}_lo_past FAIL [dict replace $base $nref [expr {$nmin - 1}]]]
        lappend cases [list ${kit}_${row}_runs_${name}_lo_at PASS $base]
    }
    return $cases
}

# The whole table, as text.
proc generate {} {
    global spec
    set lines {}
    foreach kit {sky130 sg13g2} {
        foreach row [concat $spec(rows) [spec_extra_rows]] {
            foreach c [row_cases $kit $row] {
                lassign $c name expect vals
                lappend lines [list $name $kit $row $expect [dict map {k v} $vals {num $v}]]
            }
        }
    }
    return "[join $lines \n]\n"
}

# sourced for its generator (tests/item_cases.tcl): the procedures only
if {[info exists ::gate_lib]} return
set text [generate]
if {[lindex $argv 0] eq "-write"} {
    set fh [open $table w]; puts -nonewline $fh $text; close $fh
    puts "wrote [llength [split [string trim $text] \n]] cases to $table"
    exit 0
}
set npass 0; set nfail 0
set fh [open $table]; set committed [read $fh]; close $fh
if {$committed ne $text} {
    puts "FAIL gate table: tests/cases/gates.txt is not what spec/spec.tcl gives (a row added or a limit changed): run 'tclsh tests/gate_cases.tcl -write' and commit"
    incr nfail
}
# Every case of the committed table through a checker (check/check.tcl or a mutant of it): its
# row alone at <kit>/tt. Returns the cases that did not give what they must.
proc run_cases {checker work lines} {
    file delete -force $work
    set bad {}
    foreach line $lines {
        lassign $line name kit row expect vals
        set b [file join $work $name]
        file mkdir [file join $b $kit tt]
        set files [dict create]
        dict for {ref v} $vals {
            lassign [split $ref .] bench n
            dict append files $bench "$n $v\n"
        }
        dict for {bench body} $files {
            set f [open [file join $b $kit tt $bench.meas] w]; puts -nonewline $f $body; close $f
        }
        set rc [catch {exec tclsh $checker -build $b -kits $kit -corners tt -rows $row -spec [file join $::top spec spec.tcl]} out]
        set verdict [expr {[regexp -line "^CHECK $kit tt $row .* (PASS|FAIL)" $out -> v] ? $v : "none"}]
        set want_rc [expr {$expect eq "PASS" ? 0 : 1}]
        # a case fails for what it moves: the cross-check's message for a cross case, none else
        set why [regexp -all -line {^  -> } $out]
        set want_why [expr {[string match *_cross_*_past $name] ? [regexp {cross-check: } $out] && $why == 1
                          : [string match *_runs_*_past $name] ? [regexp {Monte Carlo of \S+ runs} $out] && $why == 1 : $why == 0}]
        if {$verdict ne $expect || $rc != $want_rc || !$want_why} {
            lappend bad [list $name "checker said $verdict (exit $rc), must $expect[expr {$want_why ? {} : { (for another reason)}}]" $out]
        }
    }
    return $bad
}
set lines [split [string trim $committed] \n]
set work [file join $top build tests gates]
foreach b [run_cases [file join $top check check.tcl] [file join $work check] $lines] {
    lassign $b name msg out
    incr nfail; puts "FAIL gate $name: $msg\n$out"
}
set ncase [llength $lines]
set nbad $nfail
set npass [expr {$ncase - $nbad}]
puts "gate cases: every row x kit x value x side past, at and inside its limit ($ncase cases, $nbad wrong)"
# The cases must catch a checker that is wrong by a little: each mutant of check/check.tcl's
# judge must be caught by at least one case.
set fh [open [file join $top check check.tcl]]; set src [read $fh]; close $fh
foreach {mutant from to} {
    max_strict     {!($v <= $lim)}                 {!($v < $lim)}
    max_loose      {!($v <= $lim)}                 {!($v <= $lim*1.01)}
    min_loose      {!($v >= $lim)}                 {!($v >= $lim*0.99)}
    within_no_hi   {!($v >= $lo && $v <= $hi)}     {!($v >= $lo)}
    spans_swapped  {!($a <= $lo && $b >= $hi)}     {!($a <= $hi && $b >= $lo)}
    cross_loose    {$xtol * abs($v)}               {2 * $xtol * abs($v)}
    runs_loose     {!($n >= $nmin)}                {!($n >= $nmin - 1)}
} {
    set m [string map [list $from $to] $src]
    if {$m eq $src} { incr nfail; puts "FAIL gate mutant $mutant: '$from' not in check/check.tcl"; continue }
    set f [file join $work mutants $mutant.tcl]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $m; close $fh
    set bad [run_cases $f [file join $work mutant_$mutant] $lines]
    if {[llength $bad]} {
        incr npass; puts "PASS gate mutant $mutant caught by [llength $bad] case(s), first [lindex $bad 0 0]"
    } else {
        incr nfail; puts "FAIL gate mutant $mutant: no case catches it"
    }
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
