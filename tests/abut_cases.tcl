#!/usr/bin/env tclsh
# DELIBERATE TEST BUGS: this script writes removed and garbled row-cell records into a scratch
# copy of the project (build/tests/abut/tree), never into the product's build.
# signoff/abut.tcl (the abutment check of the row cells) fed removed and garbled inputs on a
# scratch copy (signoff/, kits/ and records written here in its build/sky130/layout/): each must
# fail (exit 1) with an ABUT line that names the cell or the missing composite, never a bare Tcl
# error. The passing control is CI's own run of the check on the drawn cells (make signoff-cells,
# build/<kit>/signoff/abut.stamp), which needs the layout: not repeated here.
#   removed        the cell's .abut record missing              -> "ABUT sky130 zz_a: FAIL (no"
#   garbled        a record that is no dict (an odd word count) -> "zz_a: FAIL (... unreadable"
#   no_group       a record without its row group                -> "zz_a: FAIL (... unreadable"
#   width_garbled  a width that is no number                     -> "zz_a: FAIL (... unreadable"
#   no_cells       no cell named                                 -> "ABUT sky130: FAIL (no cells given)"
#   tiled_missing  a ring-group cell whose tiled composite (vco.gds) is not drawn -> "FAIL (no"
# Usage: tclsh tests/abut_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests abut]
set tree [file join $work tree]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS abut case $name" } else { incr ::nfail; puts "FAIL abut case $name: $msg" }
}
proc wr {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
file delete -force $work
file mkdir $tree
foreach d {signoff kits} { file copy [file join $top $d] [file join $tree $d] }
set lay [file join $tree build sky130 layout]
file mkdir $lay
proc abut {args} {
    list [catch {exec tclsh [file join $::tree signoff abut.tcl] sky130 {*}$args 2>@1} out] $out
}
proc case {name record cells pattern} {
    foreach f [glob -nocomplain -directory $::lay *.abut] { file delete $f }
    if {$record ne "-"} { wr [file join $::lay zz_a.abut] $record }
    lassign [abut {*}$cells] rc out
    ok $name [expr {$rc == 1 && [regexp -line -- $pattern $out] && ![regexp {while executing} $out]}] "rc $rc: $out"
}
case removed       -                                  zz_a {^ABUT sky130 zz_a: FAIL \(no }
case garbled       "group logic width"                zz_a {^ABUT sky130 zz_a: FAIL \(.* unreadable}
case no_group      "width 2.3 height 6.7"             zz_a {^ABUT sky130 zz_a: FAIL \(.* unreadable}
case width_garbled "group logic width wide"           zz_a {^ABUT sky130 zz_a: FAIL \(.* unreadable}
case no_cells      -                                  {}   {^ABUT sky130: FAIL \(no cells given\)}
case tiled_missing "group ring width 2.3 height 6.7"  zz_a {^ABUT sky130 ring: .*\n.*FAIL \(no .*vco.gds}
file delete -force $work
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
