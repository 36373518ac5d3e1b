#!/usr/bin/env tclsh
# DRC of one cell: the kit's KLayout deck on build/<kit>/layout/<cell>.gds, errors counted
# from the report database (.lyrdb), never from the exit code; Magic's DRC count (flat)
# beside it. Both must be zero.
# Usage: tclsh signoff/drc.tcl <kit> <cell>
# Output: build/<kit>/drc/<cell>/ (klayout.log, *.lyrdb, magic_drc.log), and the line
#   DRC <kit> <cell> klayout=<n> magic=<n> PASS|FAIL
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 2} { puts stderr "usage: drc.tcl <kit> <cell>"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell

set run [file join $::so_build drc $cell]
file delete -force $run
file mkdir $run
set gds [file join $::so_laydir $cell.gds]

# KLayout.
set cmd [string map [list %GDS% $gds %CELL% $cell %RUN% $run] [so_path $kit(drc,cmd)]]
set dir [expr {$kit(drc,dir) eq "" ? $run : [so_path $kit(drc,dir)]}]
set t0 [clock milliseconds]
lassign [so_exec $dir [file join $run klayout.log] $cmd] rc out
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
set dbs [glob -nocomplain -directory $run *.lyrdb]
if {![llength $dbs]} { so_die "KLayout wrote no report database (see $run/klayout.log)" }
set nk 0
set cats [dict create]
foreach db $dbs {
    dict for {c n} [so_lyrdb_count $db] { dict incr cats $c $n; incr nk $n }
}

# Magic.
lassign [so_magic_drc $run] nm mrules

dict for {c n} $cats { puts "  klayout: $c  ${n}x" }
foreach r $mrules { puts $r }
set ok [expr {$nk == 0 && $nm == 0}]
puts "DRC $kitname $cell klayout=$nk magic=$nm [expr {$ok ? {PASS} : {FAIL}}]  (klayout ${dt}s, $run)"
exit [expr {!$ok}]
