#!/usr/bin/env tclsh
# The hand-written least-value selections of the benches that choose the trim code (the code
# whose UP/DN mismatch is least in magnitude, behind the mismatch, trim_cover and SPO rows), run
# as the benches hold them: each bench's selection block (from its 'if ... < $best' line to the
# matching 'end', with cp_mc's 'let am = abs(mm)' before it) is read from the deck and run by
# ngspice (one thread) in a small control script over eight given mismatch figures, in one order
# and in the reverse; the code it picks must be the one of least magnitude both times, and its
# figure that code's (min and max changing places, or the first or last code taken, fails).
# Benches: cp_mc, pll_lock, pll_mc, spo_cb; and bench/pll_tuning.spice's nearest point already
# run at or above the control voltage (the least such voltage among points with a frequency).
# Not here: bench/vco_startup.spice's swing (ngspice's own meas max/min).
# Usage: tclsh tests/bench_select_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests bench_select]
file delete -force $work
file mkdir $work
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS bench select case $name" } else { incr ::nfail; puts "FAIL bench select case $name: $msg" }
}
# A deck's lines.
proc lines_of {deck} { set fh [open $deck]; set l [split [read $fh] \n]; close $fh; return $l }
# The lines from index i to the 'end' that closes the first block opened at or after i
# (ngspice's if, while, foreach, repeat, dowhile), trimmed; an error naming <what> if none does.
proc block_from {lines i what} {
    set out {}; set depth 0; set seen 0
    for {set k $i} {$k < [llength $lines]} {incr k} {
        set l [string trim [lindex $lines $k]]
        lappend out $l
        if {[regexp {^(if|while|foreach|repeat|dowhile)\M} $l]} { incr depth; set seen 1 }
        if {$l eq "end"} { incr depth -1; if {$seen && $depth == 0} { return $out } }
    }
    error "$what does not end"
}
# Writes a control script <name>.spice (the body lines between '.control' with one thread and
# 'quit') and runs ngspice on it: its output.
proc run_control {name title body} {
    set deck [file join $::work $name.spice]
    set fh [open $deck w]
    puts $fh "* $title (tests/bench_select_cases.tcl)"
    puts $fh ".control"
    puts $fh "set num_threads=1"
    foreach l $body { puts $fh $l }
    puts $fh "quit"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    catch {exec ngspice -b $deck 2>@1} out
    return $out
}
# the selection block of a deck: {lines} or an error
proc block {deck} {
    set lines [lines_of $deck]
    set i [lsearch -regexp $lines {^\s*if\s+(abs\(mm\)|am)\s*[<>]=?\s*\$best\s*$}]
    if {$i < 0} { error "no 'if abs(mm) < \$best' line in $deck" }
    set out {}
    if {[regexp {^\s*if\s+am\s} [lindex $lines $i]]} {
        if {![regexp {^\s*let\s+am\s*=\s*abs\(mm\)\s*$} [lindex $lines $i-1]]} { error "no 'let am = abs(mm)' before the selection in $deck" }
        lappend out [string trim [lindex $lines $i-1]]
    }
    concat $out [block_from $lines $i "the selection block of $deck"]
}
set vals {5.1 -3.2 2.4 -0.7 1.9 -4.4 3.3 0.9}
foreach b {cp_mc pll_lock pll_mc spo_cb} {
    if {[catch {block [file join $top bench $b.spice]} blk]} { ok $b 0 $blk; continue }
    foreach {order vs} [list fwd $vals rev [lreverse $vals]] {
        # the expected code: least magnitude
        set want -1; set wv {}
        set t 0
        foreach v $vs { if {$want < 0 || abs($v) < abs($wv)} { set want $t; set wv $v }; incr t }
        set body [list "let vals = vector(8)"]
        set t 0
        foreach v $vs { lappend body "let vals\[$t\] = $v"; incr t }
        lappend body "set best = 1e9" "set bestc = -1" "set mma = none" "set after = none" \
            "foreach t 0 1 2 3 4 5 6 7" "let t = \$t" "let mm = vals\[\$t\]" {*}$blk "end" \
            "echo \"CHOSEN \$bestc \$mma \$after\""
        set out [run_control $b.$order "the selection block of bench/$b.spice over given figures" $body]
        set got [expr {[regexp -line {^CHOSEN (\S+) (\S+) (\S+)} $out -> c m a] ? $c : "none"}]
        set fig [expr {[info exists m] ? ($m ne "none" ? $m : $a) : "none"}]
        ok ${b}_$order [expr {$got ne "none" && $got == $want && abs($fig - $wv) < 1e-9}] \
            "picked code $got (figure $fig), least magnitude is code $want ($wv): [string range $out 0 300]"
        unset -nocomplain c m a
    }
}
# bench/pll_tuning.spice: the nearest point already run at this or a higher control voltage
# (its VCO frequency sets the step): the block from 'let vup = 1e9' to the end of its
# 'while j < k' loop, over given points in one order and the reverse
proc tuning_block {deck} {
    set lines [lines_of $deck]
    set i [lsearch -regexp $lines {^\s*let\s+vup\s*=\s*1e9\s*$}]
    if {$i < 0} { error "no 'let vup = 1e9' line in $deck" }
    block_from $lines $i "the nearest-point block of $deck"
}
set pts {1.6 2.0e9 0.3 3.0e7 1.2 1.5e9 0.9 8.0e8 1.8 2.1e9 1.1 0}
if {[catch {tuning_block [file join $top bench pll_tuning.spice]} blk]} {
    ok pll_tuning 0 $blk
} else {
    foreach {order ps} [list fwd $pts rev [concat {*}[lreverse [lmap {a b} $pts {list $a $b}]]]] {
        set n [expr {[llength $ps] / 2}]
        set body [list "let vv = vector($n)" "let fvk = vector($n)"]
        set j 0
        foreach {v f} $ps { lappend body "let vv\[$j\] = $v" "let fvk\[$j\] = $f"; incr j }
        lappend body "let k = $n" "let v = 1.0" "let fup = 0" {*}$blk "echo \"NEAREST \$&vup \$&fup\""
        set out [run_control pll_tuning.$order "the nearest-point block of bench/pll_tuning.spice over given points" $body]
        set ok [regexp -line {^NEAREST (\S+) (\S+)} $out -> vup fup]
        # the least control voltage at or above 1.0 V among the points that ran (1.1 V gave no
        # frequency): 1.2 V, 1.5 GHz
        ok pll_tuning_$order [expr {$ok && abs($vup - 1.2) < 1e-9 && abs($fup - 1.5e9) < 1}] \
            "nearest point [expr {$ok ? "$vup V, $fup Hz" : "none"}], want 1.2 V, 1.5 GHz: [string range $out 0 300]"
    }
}

file delete -force $work
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
