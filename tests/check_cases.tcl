#!/usr/bin/env tclsh
# Runs the checker on tests/cases/check/<case>: the 'good' set of measurement files with the
# case's files laid over it (<file>.delete removes one), at sky130/tt, and compares the exit
# code and one output pattern with the case's 'expect'. Most cases are inputs that must FAIL.
set top [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $top tests cases check]
set work [file join $top build tests check]
set npass 0; set nfail 0
foreach dir [lsort [glob -type d [file join $cases *]]] {
    set name [file tail $dir]
    set b [file join $work $name]
    file delete -force $b
    file mkdir [file join $b sky130 tt]
    foreach f [glob [file join $cases good *.meas]] { file copy $f [file join $b sky130 tt] }
    foreach f [glob -nocomplain [file join $dir *.meas]] { file copy -force $f [file join $b sky130 tt] }
    foreach f [glob -nocomplain [file join $dir *.delete]] { file delete [file join $b sky130 tt [file rootname [file tail $f]]] }
    set fh [open [file join $dir expect]]; set exp [read $fh]; close $fh
    set want_exit [lindex [regexp -inline {expect_exit (\d+)} $exp] 1]
    regexp {expect_match \{([^\n]*)\}} $exp -> want_re
    set rc [catch {exec tclsh [file join $top check check.tcl] -build $b -kits sky130 -corners tt} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    if {$code eq "NONE"} { set code 0 }
    if {$code == $want_exit && [regexp -- $want_re $out]} {
        incr npass; puts "PASS check case $name"
    } else {
        incr nfail; puts "FAIL check case $name: exit $code (want $want_exit), pattern {$want_re}\n$out"
    }
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
