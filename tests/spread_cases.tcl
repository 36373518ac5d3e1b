#!/usr/bin/env tclsh
# DELIBERATE TEST INPUTS: this script writes made-up bench results (in a scratch build folder
# under build/spread_cases/) to feed check/spread.tcl; none is a measured figure.
# check/spread.tcl (issue 35): the spread of every figure of the extracted tuning bench over
# the canonical netlist and three seeded line orders. Cases:
#   spread_value   four results of one figure, 10 / 11 / 9 / 10 (canonical first): least 9,
#                  greatest 11, spread (11 - 9) / 10 = 0.2; the same values in the reverse order
#                  of the seeds (least and greatest must not depend on which order gives which)
#   canonical_zero a figure 0 in the canonical result: the spread is the difference itself
#   missing_figure a figure one order does not give: the run fails and the file says 'missing'
#   missing_result one seed's result removed: fails
#   garbled        one seed's result with an unreadable line: fails
#   wrong_view     the canonical result stamped view=other, and a seed's (a run with the
#                  schematic's wiring loads on the extracted netlist): each fails
#   wrong_mode     asked for the full form, given short-form results in the full form's folders: fails
# Usage: tclsh tests/spread_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS spread case $name" } else { incr ::nfail; puts "FAIL spread case $name: $msg" }
}
set B [file join $top build spread_cases]
proc write_result {dir view figs} {
    file mkdir $dir
    set fh [open [file join $dir pll_tuning.meas] w]
    puts $fh "# result kit=sky130 corner=tt view=$view bench=pll_tuning mode=short"
    puts $fh "# inputs sha256=0000000000000000000000000000000000000000000000000000000000000000"
    puts $fh "# made 2026-01-01T00:00:00Z commit=0000000 sim=ngspice-45 seconds=1"
    foreach {k v} $figs { puts $fh "$k $v" }
    close $fh
}
# the four results: canonical, seeds 1..3 (figures per result)
proc setup {canon s1 s2 s3 {root {}}} {
    file delete -force $::B
    if {$root eq ""} { set root $::B }
    write_result [file join $root pex sky130 tt] extracted $canon
    foreach s {1 2 3} f [list $s1 $s2 $s3] { write_result [file join $root pexs$s sky130 tt] extracted $f }
}
proc run {args} {
    set rc [catch {exec tclsh [file join $::top check spread.tcl] {*}$args -build $::B 2>@1} out]
    list $rc $out
}
proc spread_line {fig} {
    set f [file join $::B pex sky130 tt pll_tuning.short.spread]
    if {![file exists $f]} { return {} }
    set fh [open $f]; set t [read $fh]; close $fh
    foreach l [split $t \n] { if {[lindex $l 0] eq $fig} { return $l } }
    return {}
}

setup {f_p7 10 duty_p7 48} {f_p7 11 duty_p7 48} {f_p7 9 duty_p7 48} {f_p7 10 duty_p7 48}
lassign [run sky130 tt short] rc out
set l [spread_line f_p7]
ok spread_value [expr {!$rc && [lindex $l 2] == 9 && [lindex $l 3] == 11 && abs([lindex $l 4] - 0.2) < 1e-9}] "rc $rc, line '$l' ($out)"
setup {f_p7 10 duty_p7 48} {f_p7 10 duty_p7 48} {f_p7 9 duty_p7 48} {f_p7 11 duty_p7 48}
lassign [run sky130 tt short] rc out
set l [spread_line f_p7]
ok spread_value_reversed [expr {!$rc && [lindex $l 2] == 9 && [lindex $l 3] == 11 && abs([lindex $l 4] - 0.2) < 1e-9}] "rc $rc, line '$l' ($out)"
setup {f_p7 10 fbc_p7 0} {f_p7 10 fbc_p7 0} {f_p7 10 fbc_p7 1} {f_p7 10 fbc_p7 0}
lassign [run sky130 tt short] rc out
set l [spread_line fbc_p7]
ok canonical_zero [expr {!$rc && [lindex $l 4] == 1}] "rc $rc, line '$l'"
setup {f_p7 10 duty_p7 48} {f_p7 10 duty_p7 48} {f_p7 10} {f_p7 10 duty_p7 48}
lassign [run sky130 tt short] rc out
ok missing_figure [expr {$rc && [string match "*duty_p7*" $out] && [lindex [spread_line duty_p7] 4] eq "missing"}] "rc $rc: $out"
setup {f_p7 10} {f_p7 10} {f_p7 10} {f_p7 10}
file delete [file join $B pexs2 sky130 tt pll_tuning.meas]
lassign [run sky130 tt short] rc out
ok missing_result [expr {$rc && [string match "*no result*pexs2*" $out]}] "rc $rc: $out"
setup {f_p7 10} {f_p7 10} {f_p7 10} {f_p7 10}
set fh [open [file join $B pexs3 sky130 tt pll_tuning.meas] a]; puts $fh "f_p0 x y"; close $fh
lassign [run sky130 tt short] rc out
ok garbled [expr {$rc && [string match "*pexs3*" $out]}] "rc $rc: $out"
setup {f_p7 10} {f_p7 10} {f_p7 10} {f_p7 10}
write_result [file join $B pex sky130 tt] other {f_p7 10}
lassign [run sky130 tt short] rc out
ok wrong_view [expr {$rc && [string match "*view is not extracted*" $out]}] "rc $rc: $out"
setup {f_p7 10} {f_p7 10} {f_p7 10} {f_p7 10}
write_result [file join $B pexs2 sky130 tt] other {f_p7 10}
lassign [run sky130 tt short] rc out
ok wrong_view_seed [expr {$rc && [string match "*pexs2*view is not extracted*" $out]}] "rc $rc: $out"
setup {f_p7 10} {f_p7 10} {f_p7 10} {f_p7 10} [file join $B full]
lassign [run sky130 tt full] rc out
ok wrong_mode [expr {$rc && [string match "*mode is not full*" $out]}] "rc $rc: $out"
file delete -force $B
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
