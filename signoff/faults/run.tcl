#!/usr/bin/env tclsh
# Plants the layout faults in a drawn cell (signoff/faults/make.tcl) and fails unless each is
# caught: a metal1 short and a mis-sized device must fail LVS, a spacing cut must fail DRC.
# Usage: tclsh signoff/faults/run.tcl <kit> <cell> <portA> <portB> <inst>
#   e.g. run.tcl sky130 inv a y XN
set so [file normalize [file join [file dirname [info script]] ..]]
lassign $argv kit cell pa pb inst
set caught 0; set missed 0
# fault name, make.tcl args, checker script, checker args
set faults [list \
    short [list short $pa $pb]   lvs.tcl [list -ref $cell] \
    size  [list size $inst w 1.5] lvs.tcl [list -ref $cell] \
    space [list space $pa e]      drc.tcl {} ]
foreach {f margs checker cargs} $faults {
    exec tclsh [file join $so faults make.tcl] $kit $cell {*}$margs >@ stdout 2>@ stderr
    set rc [catch {exec tclsh [file join $so $checker] $kit ${cell}_$f {*}$cargs 2>@ stderr} out]
    puts $out
    if {$rc} {
        incr caught; puts "FAULT $kit $cell $f caught by $checker"
    } else {
        incr missed; puts "FAULT $kit $cell $f MISSED by $checker"
    }
}
puts "$caught passed, $missed failed"
exit [expr {$missed ? 1 : 0}]
