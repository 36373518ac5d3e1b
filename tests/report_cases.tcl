#!/usr/bin/env tclsh
# DELIBERATE TEST BUGS: this script writes removed, garbled and failing sign-off result files into
# a scratch copy of the project (build/tests/report/tree), never into the product's build.
# signoff/report.tcl (the cell sign-off report, docs/signoff-<kit>.md) fed its inputs intact, one
# removed and one garbled at a time: the intact set must pass (exit 0, no problem), every other
# case must fail (exit 1) with a problem line that names the file or cell, never a bare Tcl error
# (a crash is no verdict) and never a pass. The scratch tree holds copies of signoff/ and kits/
# (report.tcl reads the kit table through kits/kit.tcl and writes docs/ beside them) and fixtures
# written here in its build/sky130/signoff/:
#   control        two cells, the KLayout gallery, one abutment row, one composite and the whole
#                  PLL's steps, all passing
#   res_removed    a cell's result removed               -> "zz_b: no result"
#   res_garbled    a cell's result with an unclosed brace -> "zz_b: result unreadable"
#   res_no_pex     a cell's result without its pex line   -> "zz_b: result unreadable ... no pex line"
#   drc_one        a cell's KLayout DRC count 1 (just past 0 errors) -> "zz_b: DRC"
#   lvs_fail       a cell's LVS line FAIL                  -> "zz_b: LVS"
#   gallery_removed, gallery_garbled (no 'time' line)      -> "KLayout DRC gallery: ..."
#   gallery_stray  one DRC item outside every cell box     -> "outside every cell box"
#   abut_removed, abut_garbled                             -> "abutment: ..."
#   comp_garbled   a composite's (vco) result with no lvs line -> "vco: result unreadable"
#   top_garbled    a whole-PLL step line whose time is no number -> "pll: unreadable line"
# Usage: tclsh tests/report_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests report]
set tree [file join $work tree]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS report case $name" } else { incr ::nfail; puts "FAIL report case $name: $msg" }
}
proc wr {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

set kit sky130
set so [file join $tree build $kit signoff]
proc cellres {c {drc 0} {lvs PASS}} {
    set dv [expr {$drc == 0 ? "PASS" : "FAIL"}]
    return "drc {DRC sky130 $c klayout=$drc magic=0 $dv  (klayout: gallery gallery)} 1.0 {}\nlvs {LVS sky130 $c $lvs netgen: circuits match uniquely, no property errors; ports: 5 in the schematic's order} 0.5 {}\npex {PEX sky130 $c subckt(a y vdd vss) devices=4 R=10 C=8 Ctotal=3.1fF} 0.4\n"
}
proc fixtures {} {
    global tree so kit
    file delete -force $tree
    file mkdir $tree
    foreach d {signoff kits} { file copy [file join $::top $d] [file join $tree $d] }
    wr [file join $so zz_a.res] [cellres zz_a]
    wr [file join $so zz_b.res] [cellres zz_b]
    wr [file join $so gallery.res] "gds build/sky130/layout/gallery.gds\ngap 20.0\nmargin 2.0\ntime 12.5\ndeck {klayout -b}\ncell zz_a {0 0 2 6} 0 {}\ncell zz_b {20 0 24 6} 0 {}\nstray 0 {}\n"
    wr [file join $so abut_logic.res] "logic {zz_a zz_b} {DRC sky130 abut_logic klayout=0 magic=0 PASS  (klayout 1s)}\n"
    wr [file join $so vco.res] [cellres vco]
    wr [file join $so pll_top.res] "drc PASS 43.5 {DRC sky130 pll full deck klayout=0 magic=0 PASS}\nlvs PASS 12.6 {LVS sky130 pll PASS}\n"
}
# {rc output} of the scratch tree's report.tcl
proc report {} {
    list [catch {exec tclsh [file join $::tree signoff report.tcl] $::kit -cells "zz_a zz_b" -benches {} -gallery gallery 2>@1} out] $out
}
# a case: fixtures, one change (a script), the report; it must fail naming <pattern>
proc bad {name change pattern} {
    fixtures
    uplevel #0 $change
    lassign [report] rc out
    set named [regexp -line -- "^SIGNOFF sky130 problem: .*$pattern" $out]
    ok $name [expr {$rc == 1 && $named && ![regexp {while executing} $out]}] "rc $rc, problem line naming /$pattern/: $named: [string range $out 0 600]"
}

fixtures
lassign [report] rc out
ok control [expr {$rc == 0 && [regexp {SIGNOFF sky130: 2 cells, 0 problem\(s\)} $out]}] "rc $rc: $out"

bad res_removed     {file delete [file join $so zz_b.res]} {zz_b: no result}
bad res_garbled     {wr [file join $so zz_b.res] "drc \{DRC sky130 zz_b klayout=0 magic=0 PASS 1.0\nlvs \{LVS\n"} {zz_b: result unreadable}
bad res_no_pex      {wr [file join $so zz_b.res] [join [lrange [split [cellres zz_b] \n] 0 1] \n]} {zz_b: result unreadable .*no pex line}
bad drc_one         {wr [file join $so zz_b.res] [cellres zz_b 1]} {zz_b: DRC}
bad lvs_fail        {wr [file join $so zz_b.res] [cellres zz_b 0 FAIL]} {zz_b: LVS}
bad gallery_removed {file delete [file join $so gallery.res]} {KLayout DRC gallery: no result}
bad gallery_garbled {wr [file join $so gallery.res] "gds x.gds\ngap 20.0\nmargin 2.0\ncell zz_a {0 0 2 6} 0 {}\ncell zz_b {20 0 24 6} 0 {}\nstray 0 {}\n"} {KLayout DRC gallery: result unreadable .*no time}
bad gallery_stray   {wr [file join $so gallery.res] "gds x.gds\ngap 20.0\nmargin 2.0\ntime 12.5\ncell zz_a {0 0 2 6} 0 {}\ncell zz_b {20 0 24 6} 0 {}\nstray 1 {{m1.1 30 30}}\n"} {outside every cell box}
bad abut_removed    {file delete [file join $so abut_logic.res]} {abutment: no result}
bad abut_garbled    {wr [file join $so abut_logic.res] "logic \{zz_a zz_b\n"} {abutment: .*unreadable}
bad comp_garbled    {wr [file join $so vco.res] [join [lmap l [split [cellres vco] \n] {expr {[string match lvs* $l] ? [continue] : $l}}] \n]} {vco: result unreadable .*no lvs line}
bad top_garbled     {wr [file join $so pll_top.res] "drc PASS fast {DRC sky130 pll}\n"} {pll: unreadable line}

file delete -force $work
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
