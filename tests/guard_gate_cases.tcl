#!/usr/bin/env tclsh
# The guard-ring check (signoff/guard_ring_check.tcl reads the cell's GDS) on removed or garbled
# input, per kit, on GDS copies in the kit's layout folder (gg_* cells, removed after): a cell not
# drawn (no GDS), a GDS that does not hold its top cell (a plain copy under another name), a GDS
# whose top cell is empty (no MOS gate: nothing was checked) and a GDS cut short, each must fail
# naming why; the good cp_unit and a copy of it with its top cell renamed (KLayout) pass. Runs in
# the kit's layout chain (tests/tests.tcl): it reads build/<kit>/layout.
# Usage: tclsh tests/guard_gate_cases.tcl <kit>
set top [file normalize [file join [file dirname [info script]] ..]]
set kit [lindex $argv 0]
set lay [file join $top build $kit layout]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS guard case $::kit $name" } else { incr ::nfail; puts "FAIL guard case $::kit $name: $msg" }
}
proc guard {cell} { list [catch {exec tclsh [file join $::top signoff guard_ring_check.tcl] $::kit $cell 2>@1} out] $out }
set src [file join $lay cp_unit.gds]
if {![file exists $src]} { ok layout 0 "no $src (make KIT=$kit layouts first)"; puts "$npass passed, $nfail failed"; exit 1 }
# GDS copies by KLayout: the top cell renamed, or emptied; a .mag beside each (the check wants one)
proc kl {script} { exec $::env(PYTHON_EXE) -c $script }
foreach {c how} {gg_copy rename gg_empty empty} {
    kl "import klayout.db as db
l = db.Layout(); l.read('$src'); t = l.top_cell(); t.name = '$c'
if '$how' == 'empty':
    for ci in list(t.each_child_cell()): pass
    t.clear()
l.write('[file join $lay $c.gds]')"
    file copy -force [file join $lay cp_unit.mag] [file join $lay $c.mag]
}
# a plain copy: its top cell is still cp_unit
file copy -force $src [file join $lay gg_notop.gds]
file copy -force [file join $lay cp_unit.mag] [file join $lay gg_notop.mag]
# cut short: the renamed copy's first 60 % of bytes
set fh [open [file join $lay gg_copy.gds] rb]; set d [read $fh]; close $fh
set fh [open [file join $lay gg_cut.gds] wb]; puts -nonewline $fh [string range $d 0 [expr {int([string length $d] * 0.6)}]]; close $fh
file copy -force [file join $lay cp_unit.mag] [file join $lay gg_cut.mag]

lassign [guard cp_unit] rc out
ok control_good [expr {!$rc && [regexp -line "^GUARD $kit cp_unit PASS " $out]}] "rc $rc: $out"
lassign [guard gg_copy] rc out
ok control_copy [expr {!$rc && [regexp -line "^GUARD $kit gg_copy PASS " $out]}] "rc $rc: $out"
lassign [guard gg_not_drawn] rc out
ok not_drawn [expr {$rc && [regexp {no \S+gg_not_drawn\.mag} $out]}] "rc $rc: $out"
lassign [guard gg_notop] rc out
ok top_cell_missing [expr {$rc && [regexp -line "^GUARD $kit gg_notop FAIL .*gg_notop not found" $out]}] "rc $rc: $out"
lassign [guard gg_empty] rc out
ok empty [expr {$rc && [regexp -line "^GUARD $kit gg_empty FAIL .*(empty|no MOS gates found)" $out]}] "rc $rc: $out"
lassign [guard gg_cut] rc out
ok cut_short [expr {$rc && [regexp -line "^GUARD $kit gg_cut FAIL .*(refuses|end-of-file|cut short)" $out]}] "rc $rc: $out"
if {![info exists ::env(GG_KEEP)]} { foreach c {gg_copy gg_empty gg_cut gg_notop} { file delete [file join $lay $c.mag] [file join $lay $c.gds] } }
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
