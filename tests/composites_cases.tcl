#!/usr/bin/env tclsh
# DELIBERATE TEST BUGS: this script writes passing, failing, removed and garbled composite results
# into a scratch copy of the project (build/tests/composites/tree), never into the product's build.
# signoff/composites.tcl (make signoff-composites' verdict) on composite results written here:
#   control       two clean results: exit 0, both 'clean'
#   drc_one       one composite's KLayout count 1 (just past 0 errors): exit 1, it is named
#   drc_fail      its DRC line FAIL: exit 1, named
#   lvs_fail      its LVS line FAIL: exit 1, named
#   removed       its result missing: exit 1, named
#   garbled       its result with an unclosed brace: exit 1, named, no Tcl error
#   no_lvs        its result without an lvs line: exit 1, named
# Usage: tclsh tests/composites_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests composites]
set tree [file join $work tree]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS composites case $name" } else { incr ::nfail; puts "FAIL composites case $name: $msg" }
}
proc wr {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
file delete -force $work
file mkdir [file join $tree signoff]
file copy [file join $top signoff composites.tcl] [file join $tree signoff composites.tcl]
set so [file join $tree build sky130 signoff]
proc res {c {nk 0} {dv PASS} {lv PASS}} {
    return "drc {DRC sky130 $c klayout=$nk magic=0 $dv  (klayout 1s)} 1.0 {}\nlvs {LVS sky130 $c $lv netgen: circuits match uniquely} 0.5 {}\npex {PEX sky130 $c devices=4} 0.4\n"
}
proc run {} { list [catch {exec tclsh [file join $::tree signoff composites.tcl] sky130 zz_a zz_b 2>@1} out] $out }
proc case {name script want} {
    wr [file join $::so zz_a.res] [res zz_a]
    wr [file join $::so zz_b.res] [res zz_b]
    uplevel #0 $script
    lassign [run] rc out
    set crash [regexp {while executing} $out]
    if {$want eq "pass"} {
        ok $name [expr {$rc == 0 && [regexp -all -line {^COMPOSITE sky130 zz_[ab] clean$} $out] == 2}] "rc $rc: $out"
    } else {
        ok $name [expr {$rc == 1 && [regexp -line {^COMPOSITE sky130 zz_b: not clean} $out] && [regexp -line {^COMPOSITE sky130 zz_a clean$} $out] && !$crash}] "rc $rc: $out"
    }
}
case control  {} pass
case drc_one  {wr [file join $so zz_b.res] [res zz_b 1]} fail
case drc_fail {wr [file join $so zz_b.res] [res zz_b 0 FAIL]} fail
case lvs_fail {wr [file join $so zz_b.res] [res zz_b 0 PASS FAIL]} fail
case removed  {file delete [file join $so zz_b.res]} fail
case garbled  {wr [file join $so zz_b.res] "drc \{DRC sky130 zz_b klayout=0 magic=0 PASS\n"} fail
case no_lvs   {wr [file join $so zz_b.res] [lindex [split [res zz_b] \n] 0]} fail
file delete -force $work
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
