#!/usr/bin/env tclsh
# DELIBERATE TEST BUGS: this script writes planted pairs of cp_mc output folders (in
# build/tests/mc_repeat_cases/), never results of the product.
# tests/mc_repeat.tcl -compare fed planted pairs of cp_mc output folders (no simulation):
#   same            two equal readable results with their runs: must pass (the control)
#   one_figure      one figure differs in its last digit: must fail
#   runs_file_diff  the per-run files differ in one run's line: must fail
#   both_empty      two equal results without a figure: must fail (no repeat)
#   both_garbled    two equal results with a line that is not 'name value': must fail
#   no_runs         two equal results without the 'runs' count: must fail
#   removed         the second folder's result removed: must fail (not a crash)
#   runs_removed    the second folder's per-run file removed: must fail
# Usage: tclsh tests/mc_repeat_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests mc_repeat_cases]
file delete -force $work
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS mc_repeat case $name" } else { incr ::nfail; puts "FAIL mc_repeat case $name: $msg" }
}
proc wr {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set hdr "# result kit=sky130 corner=tt view=schematic bench=cp_mc mode=short\n# inputs sha256=0\n# made 2026-01-01T00:00:00Z commit=0 sim=ngspice-45 seconds=%s\n"
set meas "runs 30\nmm_before_mean 3.25\nmm_after_abs_max 0.52\n"
set runs "1 3.1 0.4\n2 3.4 0.5\n"
# a folder <case>/<n> with the result (body) and per-run file (rbody; {} = not written)
proc folder {c n body rbody {sec 10}} {
    set d [file join $::work $c $n]
    if {$body ne "-"} { wr [file join $d sky130 tt cp_mc.meas] "[format $::hdr $sec]$body" }
    if {$rbody ne "-"} { wr [file join $d sky130 tt cp_mc.run cp_mc_runs.txt] $rbody }
    return $d
}
proc cmp {c} {
    set rc [catch {exec tclsh [file join $::top tests mc_repeat.tcl] sky130 -compare [file join $::work $c 1] [file join $::work $c 2] 2>@1} out]
    list $rc $out
}
proc case {c b1 r1 b2 r2 want} {
    folder $c 1 $b1 $r1 10
    folder $c 2 $b2 $r2 12
    lassign [cmp $c] rc out
    set crash [regexp {while executing} $out]
    if {$want eq "pass"} {
        ok $c [expr {$rc == 0 && [regexp -line {^PASS } $out] && !$crash}] "rc $rc: $out"
    } else {
        ok $c [expr {$rc == 1 && [regexp -line {^FAIL } $out] && !$crash}] "rc $rc: $out"
    }
}
case same           $meas $runs $meas $runs pass
case one_figure     $meas $runs [string map {0.52 0.53} $meas] $runs fail
case runs_file_diff $meas $runs $meas [string map {3.4 3.5} $runs] fail
case both_empty     "\n" $runs "\n" $runs fail
case both_garbled   "${meas}mm_x = 3\n" $runs "${meas}mm_x = 3\n" $runs fail
case no_runs        [string map {"runs 30\n" ""} $meas] $runs [string map {"runs 30\n" ""} $meas] $runs fail
case removed        $meas $runs - $runs fail
case runs_removed   $meas $runs $meas - fail
file delete -force $work
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
