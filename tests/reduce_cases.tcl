#!/usr/bin/env tclsh
# The one reduction procedure (check/reduce.tcl) on unequal inputs in both orders: min, max,
# minabs and maxabs pick the right value and index whichever way the values come, an empty list
# or a non-number is an error (never a zero), and margin takes the worst value of a row for
# every row kind. A copy of check/reduce.tcl with min and max swapped (a deliberate test bug,
# made here by string replacement on a copy) must fail these same cases.
# Usage: tclsh tests/reduce_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS reduce case $name" } else { incr ::nfail; puts "FAIL reduce case $name: $msg" }
}
# The cases, run in an interpreter that sourced the given copy; returns the failing ones.
proc cases {src} {
    set i [interp create]
    $i eval [list source $src]
    set bad {}
    foreach {kind vals want} {
        min    {1.5 -2 3}   {-2 1}
        min    {3 -2 1.5}   {-2 1}
        max    {1.5 -2 3}   {3 2}
        max    {3 -2 1.5}   {3 0}
        minabs {-4 0.5 2}   {0.5 1}
        minabs {2 0.5 -4}   {0.5 1}
        maxabs {-4 0.5 2}   {-4 0}
        maxabs {2 0.5 -4}   {-4 2}
    } {
        if {[catch {$i eval [list reduce $kind $vals]} got] || $got ne $want} { lappend bad "reduce $kind {$vals}: $got, want $want" }
    }
    foreach {kind vals} {min {} max {1 x}} {
        if {![catch {$i eval [list reduce $kind $vals]}]} { lappend bad "reduce $kind {$vals}: no error" }
    }
    # margin: the worst value decides, in both orders
    foreach {kind vals lim want} {
        max    {10e-12 15e-12} 20e-12 0.25
        max    {15e-12 10e-12} 20e-12 0.25
        min    {1.2 1.05}      1      0.05
        min    {1.05 1.2}      1      0.05
        within {49 51.5}       {48 52} 0.25
        within {51.5 49}       {48 52} 0.25
        spans  {90e6 1.2e9}    {100e6 1e9} 0.1
    } {
        if {[catch {$i eval [list margin $kind $vals $lim]} got] || abs($got - $want) > 1e-9} { lappend bad "margin $kind {$vals}: $got, want $want" }
    }
    interp delete $i
    return $bad
}
set bad [cases [file join $top check reduce.tcl]]
ok reduce [expr {![llength $bad]}] [join $bad "; "]
# the deliberate test bug: min and max swapped in a copy
set fh [open [file join $top check reduce.tcl]]; set src [read $fh]; close $fh
set m [string map {{$kind in {min minabs} ? $a < $b : $a > $b} {$kind in {min minabs} ? $a > $b : $a < $b}} $src]
set f [file join $top build tests reduce swapped.tcl]
file mkdir [file dirname $f]
set fh [open $f w]; puts -nonewline $fh $m; close $fh
ok swapped_caught [expr {$m ne $src && [llength [cases $f]] > 0}] "min and max swapped in a copy of check/reduce.tcl: not caught"
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
