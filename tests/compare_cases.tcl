#!/usr/bin/env tclsh
# signoff/compare.tcl (the schematic and extracted figures of a cell bench side by side, for the
# sign-off report) fed its inputs intact, one removed and one garbled: the intact pair must pass,
# the extracted result missing, a figure missing from it, and a line that is not 'name value'
# (either file) must fail. Run on files written here, for the made-up kit 'nokit' (its output
# goes to build/nokit/pex/, no kit's report reads it).
# Usage: tclsh tests/compare_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests compare]
file delete -force $work
file mkdir $work
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS compare case $name" } else { incr ::nfail; puts "FAIL compare case $name: $msg" }
}
proc wr {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc compare {fs fe} {
    list [catch {exec tclsh [file join $::top signoff compare.tcl] nokit zz_compare $fs $fe 2>@1} out] $out
}
set hdr "# result kit=nokit corner=tt view=schematic bench=zz_compare mode=short\n"
set s [file join $work s.meas]; wr $s "${hdr}tpd 1.0e-11\npower 2.0e-6\n"
set e [file join $work e.meas]; wr $e "${hdr}tpd 1.2e-11\npower 2.1e-6\n"
lassign [compare $s $e] rc out
ok intact [expr {$rc == 0 && [regexp {tpd .*change=\+20\.0%} $out]}] "rc $rc: $out"
lassign [compare $s [file join $work none.meas]] rc out
ok extracted_missing [expr {$rc != 0}] "rc $rc: $out"
set e1 [file join $work e1.meas]; wr $e1 "${hdr}tpd 1.2e-11\n"
lassign [compare $s $e1] rc out
ok figure_missing [expr {$rc != 0 && [regexp {power missing} $out]}] "rc $rc: $out"
set e2 [file join $work e2.meas]; wr $e2 "${hdr}tpd 1.2e-11\npower = 2.1e-6\n"
lassign [compare $s $e2] rc out
ok extracted_garbled [expr {$rc != 0 && [regexp {unreadable line} $out]}] "rc $rc: $out"
set s2 [file join $work s2.meas]; wr $s2 "${hdr}tpd 1.0e-11 s\npower 2.0e-6\n"
lassign [compare $s2 $e] rc out
ok schematic_garbled [expr {$rc != 0 && [regexp {unreadable line} $out]}] "rc $rc: $out"
file delete -force [file join $top build nokit]
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
