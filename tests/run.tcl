#!/usr/bin/env tclsh
# CI short form: runs every test of tests/tests.tcl, JOBS at a time (default 2), each logging
# to build/tests/<name>.log, and ends with 'N passed, N failed' (exit 1 on any failure).
# Each test's CPU time (user+sys of all its processes, bash 'times') is printed beside its wall
# time: on a shared machine the CPU total / JOBS estimates the run on JOBS dedicated cores.
# With no glob (the whole list), the unmet list (check/unmet.tcl -check 1) runs last, is printed,
# and counts as one more test.
# Usage: tclsh tests/run.tcl [name-glob ...]
set top [file normalize [file join [file dirname [info script]] ..]]
# one line at a time, so a log of the run shows each result as it comes
fconfigure stdout -buffering line
cd $top
set tests {}
proc test {name cmd} { lappend ::tests $name $cmd }
source [file join $top tests tests.tcl]

set pats $argv
if {![llength $pats]} { set pats * }
set queue {}
foreach {n c} $tests { foreach p $pats { if {[string match $p $n]} { lappend queue $n $c; break } } }
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
file mkdir build/tests
# Shared inputs first, once, so parallel tests never build the same file at the same time.
foreach k {sky130 sg13g2} {
    if {[catch {exec make --no-print-directory KIT=$k netlist layouts >@ stdout 2>@ stderr}]} {
        puts "FAIL netlist-$k"; puts "0 passed, 1 failed"; exit 1
    }
}
set running 0; set npass 0; set nfail 0; set failed {}
set t_start [clock seconds]

proc finish {chan name t0} {
    global running npass nfail failed done status
    append status($name) [read $chan]
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    catch {close $chan}
    # The shell prints the test's exit status and its children's CPU times (bash 'times').
    lassign [string trim $status($name)] rc ut st
    set ok [expr {$rc eq "0"}]
    set dt [expr {[clock seconds] - $t0}]
    set cpu [expr {round([cpu_s $ut] + [cpu_s $st])}]
    set ::cpu_total [expr {$::cpu_total + $cpu}]
    if {$ok} { incr npass; puts "PASS $name (${dt}s, cpu ${cpu}s)" } else { incr nfail; lappend failed $name; puts "FAIL $name (${dt}s, cpu ${cpu}s, log build/tests/$name.log)" }
    incr running -1
    set done 1
}
# bash 'times' format: 1m2.345s
proc cpu_s {t} {
    if {[regexp {^(\d+)m([\d.]+)s$} $t -> m sec]} { return [expr {$m*60 + $sec}] }
    return 0
}
set cpu_total 0
proc launch {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue name cmd]
        # braces: a test may be a chain (a && b); all of its output goes to the log
        set tf build/tests/$name.times
        set chan [open [list | bash -c "{ $cmd\n} > build/tests/$name.log 2>&1; rc=\$?; times > $tf; echo \$rc \$(tail -n 1 $tf)"] r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list finish $chan $name [clock seconds]]
        incr running
    }
}
launch
while {$running > 0} { vwait done; launch }
# The whole run ends with the one list of unmet figures (check/unmet.tcl), printed in full and
# held against spec/unmet.tcl both ways and against the committed results: the last test.
if {$pats eq "*"} {
    set rc [catch {exec tclsh [file join $top check unmet.tcl] -check 1 2>@1} out]
    set fh [open build/tests/unmet-list.log w]; puts $fh $out; close $fh
    puts "---- unmet list (make unmet)"
    puts [regsub {\s*child process exited abnormally\s*$} $out {}]
    if {$rc} { incr nfail; lappend failed unmet-list; puts "FAIL unmet-list (log build/tests/unmet-list.log)" } else { incr npass; puts "PASS unmet-list" }
}
puts "total [expr {[clock seconds] - $t_start}]s with $jobs jobs; cpu ${cpu_total}s in all ([expr {$cpu_total / $jobs}]s on $jobs dedicated cores)"
if {[llength $failed]} { puts "failed: $failed" }
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
