#!/usr/bin/env tclsh
# Sign-off of one drawn cell: DRC (signoff/drc.tcl), LVS (signoff/lvs.tcl), RC extraction
# (signoff/pex.tcl), each run whatever the others gave. Their result lines and run times go to
# build/<kit>/signoff/<cell>.res for signoff/report.tcl; the exit code is 0 once all three ran
# (the report decides pass or fail), 2 when a step could not run at all.
# Usage: tclsh signoff/cell.tcl <kit> <cell> [-lvs lvs.tcl|lvs_analog.tcl] [-klayout deck|<gallery>]
#   -klayout <gallery>: the cell's KLayout DRC count is taken from the one deck run on the
#   gallery (signoff/gallery.tcl; signoff/drc.tcl -klayout), not run on the cell alone.
set so [file dirname [file normalize [info script]]]
lassign $argv kit cell
array set opt {-lvs lvs.tcl -klayout deck}
array set opt [lrange $argv 2 end]
if {$cell eq ""} { puts stderr "usage: cell.tcl <kit> <cell>"; exit 2 }
set out [file join [file dirname $so] build $kit signoff]
file mkdir $out
set res [file join $out $cell.res]
file delete $res
set lines {}
foreach {step script sargs} [list drc drc.tcl [list -klayout $opt(-klayout)] lvs $opt(-lvs) {} pex pex.tcl {}] {
    set t0 [clock milliseconds]
    set rc [catch {exec tclsh [file join $so $script] $kit $cell {*}$sargs 2>@1} o]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set o [regsub {\s*child process exited abnormally\s*$} $o {}]
    set key [string toupper $step]
    set main [lsearch -inline -regexp [split $o \n] "^$key $kit $cell "]
    if {$main eq ""} {
        puts stderr "cell.tcl: $step of $cell gave no result line:\n$o"
        set main "$key $kit $cell FAIL (no result: [lindex [split [string trim $o] \n] end])"
    }
    puts $main
    lappend lines [list $step $main $dt [lsearch -all -inline -regexp [split $o \n] {^  (klayout|magic DRC):}]]
}
set fh [open $res w]
foreach l $lines { puts $fh $l }
close $fh
