#!/usr/bin/env tclsh
# Sign-off of the whole PLL (the finished tile, layout/tiler.tcl), each step timed:
#   fill      signoff/fill.tcl: KLayout reads the delivered <cell>.gds (refused, top cell
#             missing or empty: FAIL); the tile's fill (kit(lay,fill,style)); <cell>_filled =
#             the delivered GDS byte for byte plus the fill
#   drc       signoff/drc.tcl -deck full: the kit's full KLayout deck, density included, on the
#             filled tile; Magic's DRC count of the cell beside it
#   lvs       signoff/lvs.tcl: the whole cell against its subcircuit, sizes compared
#   pex       signoff/pex.tcl: Magic RC extraction into build/<kit>/pex/<cell>.spice
#   guard     signoff/guard_ring_check.tcl on the whole cell
# (The density deck's planted fault, a metal3 plate over the tile, is a fault of
# signoff/faults/table_pll.tcl made on a copy by signoff/faults/density.tcl.)
# Writes build/<kit>/signoff/<cell>_top.res (one line per step: step result seconds line;
# result PASS|FAIL) and exits 1 unless every step passed.
# Usage: tclsh signoff/top.tcl <kit> [cell]   (cell: pll)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set so [file dirname [file normalize [info script]]]
lassign $argv kitname cell
if {$cell eq ""} { set cell pll }
so_init $kitname $cell

proc step {name cmd pat} {
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$cmd 2>@1} out]
    set out [regsub {\s*child process exited abnormally\s*$} $out {}]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set line [lsearch -inline -regexp [split $out \n] $pat]
    if {$line eq ""} { set line [lindex [split [string trim $out] \n] end] }
    set ok [expr {$rc == 0}]
    set st [expr {$ok ? "PASS" : "FAIL"}]
    puts [format "%-8s %-6s %6.1f s  %s" $name $st $dt $line]
    if {!$ok} { puts $out }
    lappend ::res [list $name $st $dt $line]
    return $ok
}

set res {}
set all 1
set all [expr {[step fill [list tclsh [file join $so fill.tcl] $kitname $cell] "^FILL "] && $all}]
set all [expr {[step drc [list tclsh [file join $so drc.tcl] $kitname $cell -deck full] "^DRC "] && $all}]

set all [expr {[step lvs [list tclsh [file join $so lvs.tcl] $kitname $cell] "^LVS "] && $all}]
set all [expr {[step pex [list tclsh [file join $so pex.tcl] $kitname $cell] "^PEX "] && $all}]
set all [expr {[step guard [list tclsh [file join $so guard_ring_check.tcl] $kitname $cell] "^GUARD "] && $all}]

file mkdir [file join $::so_build signoff]
set fh [open [file join $::so_build signoff ${cell}_top.res] w]
foreach r $res { puts $fh $r }
close $fh
set tt 0.0
foreach r $res { set tt [expr {$tt + [lindex $r 2]}] }
puts "SIGNOFF $kitname $cell [expr {$all ? {PASS} : {FAIL}}] ([format %.0f $tt] s)"
exit [expr {!$all}]
