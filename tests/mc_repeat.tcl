#!/usr/bin/env tclsh
# The Monte Carlo bench must repeat bit for bit: two runs of cp_mc (fixed seed) on the same
# kit and corner must write identical measurement and per-run files (and the same input hash),
# each a readable result with its count of runs (two empty or garbled files are no repeat, nor
# is a missing file).
# Usage: tclsh tests/mc_repeat.tcl <kit>
#        tclsh tests/mc_repeat.tcl <kit> -compare <dir1> <dir2>
#   (-compare: no simulation, the two output folders' results compared as the runs' would be;
#   tests/mc_repeat_cases.tcl feeds it planted pairs)
set top [file normalize [file join [file dirname [info script]] ..]]
set kit [lindex $argv 0]
source [file join $top check check.tcl]
proc fail {msg} { puts "FAIL $msg"; puts "0 passed, 1 failed"; exit 1 }
# the figures of one run's output folder (its result and per-run file), without the provenance
# header (its time and run time differ by nature); a run whose result does not read with its
# count of runs, or whose files are missing, fails
proc figures {out n} {
    global kit
    set d {}
    foreach f [list [file join $out $kit tt cp_mc.meas] [file join $out $kit tt cp_mc.run cp_mc_runs.txt]] {
        if {[catch {open $f} fh]} { fail "cp_mc run $n on $kit: no [file tail $f] ($fh)" }
        append d [regsub -all -line {^# (result|inputs|made) .*$} [read $fh] {}]; close $fh
    }
    lassign [read_meas [file join $out $kit tt cp_mc.meas]] st m
    if {$st ne "ok" || ![dict exists $m runs] || ![string is double -strict [dict get $m runs]] || [dict get $m runs] < 1} {
        fail "cp_mc run $n on $kit gave no readable result with its runs: $m"
    }
    return $d
}
if {[lindex $argv 1] eq "-compare"} {
    set outs [lrange $argv 2 3]
} else {
    set outs {}
    foreach n {1 2} {
        set out [file join $top build tests mc_repeat $n]
        exec tclsh [file join $top bench run.tcl] $kit tt cp_mc -out $out >@ stdout
        lappend outs $out
    }
}
set files {}
set n 0
foreach out $outs { lappend files [figures $out [incr n]] }
if {[lindex $files 0] eq [lindex $files 1]} {
    puts "PASS cp_mc repeats bit for bit on $kit"; puts "1 passed, 0 failed"; exit 0
}
fail "cp_mc differs between two runs on $kit"
