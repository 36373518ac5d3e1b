#!/usr/bin/env tclsh
# Plants the layout faults in a drawn cell (signoff/faults/make.tcl) and fails unless each is
# caught by its expected verdict, never by a crash or any other non-zero exit:
#   short  a metal1 bridge between two ports must fail LVS with netgen's net count mismatch and
#          one of the two ports merged away;
#   size   the device <inst> 10 % too wide must fail LVS with a property error on the w of its
#          schematic device <dev> (10 %: a larger factor moved the SKY130 inverter's terminals
#          off its wiring, an open rather than a mis-sized device);
#   space  a metal1 block at half the metal1 spacing beside a port must fail DRC with the kit's
#          metal1 spacing rule among its errors: m1.2 (SKY130), M1.b (SG13G2), named here as the
#          fault tables name their rules (signoff/faults/table.tcl): the kit table is an input of
#          every committed bench result (check/prov.tcl), and a key added there would stale them.
# and a control copy with nothing planted (make.tcl none) must pass LVS and DRC by their verdict
# lines: a fault is then caught for what was planted, not for the copying.
# Usage: tclsh signoff/faults/run.tcl <kit> <cell> <portA> <portB> <inst> <dev>
#   e.g. run.tcl sky130 inv a y XN MN
set so [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 6} { puts stderr "usage: run.tcl <kit> <cell> <portA> <portB> <inst> <dev>"; exit 2 }
lassign $argv kitname cell pa pb inst dev
proc re {s} { regsub -all {[][\\.*+?(){}^$|]} $s {\\&} }
set c [re $cell]
set rule {(m1\.2|M1\.b)}
# name, make.tcl arguments (none: the copy of the line before), checker, checker arguments,
# control (must pass), expected verdict lines (each a regular expression matched line by line;
# every one must match)
set faults [list \
    none  {none}                 lvs.tcl [list -ref $cell] 1 [list "^LVS \\S+ ${c}_none PASS "] \
    none  {}                     drc.tcl {}                1 [list "^DRC \\S+ ${c}_none klayout=0 magic=0 PASS"] \
    short [list short $pa $pb]   lvs.tcl [list -ref $cell] 0 [list "^LVS \\S+ ${c}_short FAIL .*Number of nets: \\d+ \\*\\*Mismatch\\*\\*" \
                                                                  "^LVS \\S+ ${c}_short FAIL .*port of the schematic missing in the layout: \[^;\]*\\m([re $pa]|[re $pb])\\M"] \
    size  [list size $inst w 1.1] lvs.tcl [list -ref $cell] 0 [list "^LVS \\S+ ${c}_size FAIL .*property errors: \[^;\]*\\m[re $dev]: w \\S+ layout"] \
    space [list space $pa e]     drc.tcl {}                0 [list "^DRC \\S+ ${c}_space .* FAIL" "^  klayout: $rule "] ]
set caught 0; set missed 0
foreach {f margs checker cargs control expect} $faults {
    set what [expr {$control ? "control (nothing planted)" : "fault"}]
    if {[llength $margs] && [catch {exec tclsh [file join $so faults make.tcl] $kitname $cell {*}$margs 2>@1} mout]} {
        incr missed; puts "FAULT $kitname $cell $f: MISSED, the $what could not be made: [string trim $mout]"
        continue
    }
    set rc [catch {exec tclsh [file join $so $checker] $kitname ${cell}_$f {*}$cargs 2>@1} out]
    set out [regsub {\s*child process exited abnormally\s*$} $out {}]
    puts $out
    set bad [lmap e $expect { expr {[regexp -line -- $e $out] ? [continue] : $e} }]
    set ok [expr {($control ? !$rc : $rc) && ![llength $bad]}]
    set verdict [lsearch -inline -regexp [split $out \n] {^(LVS|DRC) }]
    if {$ok} {
        incr caught
        puts "FAULT $kitname $cell $f: [expr {$control ? {passed} : {caught}}] by $checker: $verdict"
    } else {
        incr missed
        puts "FAULT $kitname $cell $f: [expr {$control ? {FAILED} : {MISSED}}] by $checker (exit $rc[expr {[llength $bad] ? ", no line /[join $bad {/, /}]/" : {}}]): $verdict"
    }
}
puts "$caught passed, $missed failed"
exit [expr {$missed ? 1 : 0}]
