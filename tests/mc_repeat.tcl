#!/usr/bin/env tclsh
# The Monte Carlo bench must repeat bit for bit: two runs of cp_mc (fixed seed) on the same
# kit and corner must write identical measurement and per-run files (and the same input hash),
# each a readable result with its count of runs (two empty or garbled files are no repeat).
# Usage: tclsh tests/mc_repeat.tcl <kit>
set top [file normalize [file join [file dirname [info script]] ..]]
set kit [lindex $argv 0]
source [file join $top check check.tcl]
set files {}
foreach n {1 2} {
    set out [file join $top build tests mc_repeat $n]
    exec tclsh [file join $top bench run.tcl] $kit tt cp_mc -out $out >@ stdout
    set d {}
    foreach f [list [file join $out $kit tt cp_mc.meas] [file join $out $kit tt cp_mc.run cp_mc_runs.txt]] {
        # the figures, not the provenance header (its time and run time differ by nature)
        set fh [open $f]; append d [regsub -all -line {^# (result|inputs|made) .*$} [read $fh] {}]; close $fh
    }
    lappend files $d
    # two equal files that hold no figures are no repeat: each run's result must read, with its runs
    lassign [read_meas [file join $out $kit tt cp_mc.meas]] st m
    if {$st ne "ok" || ![dict exists $m runs] || [dict get $m runs] < 1} {
        puts "FAIL cp_mc run $n on $kit gave no readable result with its runs: $m"; puts "0 passed, 1 failed"; exit 1
    }
}
if {[lindex $files 0] eq [lindex $files 1]} {
    puts "PASS cp_mc repeats bit for bit on $kit"; puts "1 passed, 0 failed"; exit 0
}
puts "FAIL cp_mc differs between two runs on $kit"; puts "0 passed, 1 failed"; exit 1
