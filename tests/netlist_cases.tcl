#!/usr/bin/env tclsh
# The topology generator must refuse devices a kit cannot build: each tests/cases/netlist/*.sp
# names the error it must raise ('* expect: <text>') on both kits.
set top [file normalize [file join [file dirname [info script]] ..]]
set npass 0; set nfail 0
foreach f [lsort [glob [file join $top tests cases netlist *.sp]]] {
    set fh [open $f]; regexp {\* expect: ([^\n]*)} [read $fh] -> want; close $fh
    foreach kit {sky130 sg13g2} {
        set out [file join $top build tests netlist $kit.spice]
        set rc [catch {exec tclsh [file join $top netlist gen.tcl] $kit $out $f} msg]
        if {$rc && [string first $want $msg] >= 0} {
            incr npass; puts "PASS [file tail $f] $kit"
        } else {
            incr nfail; puts "FAIL [file tail $f] $kit: rc=$rc, wanted '$want', got: $msg"
        }
    }
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
