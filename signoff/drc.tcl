#!/usr/bin/env tclsh
# DRC of one cell: the kit's KLayout deck on build/<kit>/layout/<cell>.gds, errors counted
# from the report database (.lyrdb), never from the exit code; Magic's DRC count (flat)
# beside it. Both must be zero.
# Usage: tclsh signoff/drc.tcl <kit> <cell> [-deck full|density [-tile <top>]]
#   -deck full: the finished tile: every deck of kit(drc,full) (density included) on
#   build/<kit>/layout/<top>.gds, <top> = <cell>_filled (signoff/fill.tcl) unless -tile gives
#   another; Magic's count is of <cell> (the fill cell is a read-only GDS cell).
#   -deck density: the density deck alone (kit(drc,density)), same tile.
# Output: build/<kit>/drc/<cell>/ (klayout.log, *.lyrdb, magic_drc.log), and the line
#   DRC <kit> <cell> klayout=<n> magic=<n> PASS|FAIL
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 2} { puts stderr "usage: drc.tcl <kit> <cell>"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell
array set opt [so_opts [list -deck main -tile ${cell}_filled]]
if {$opt(-deck) ni {main full density}} { so_die "-deck main|full|density" }
set full [expr {$opt(-deck) ne "main"}]

set run [file join $::so_build drc [expr {$full ? "$opt(-tile).$opt(-deck)" : $cell}]]
file delete -force $run
file mkdir $run
if {$full} {
    set top $opt(-tile)
    set cmds $kit(drc,$opt(-deck))
} else {
    set top $cell
    set cmds [list $kit(drc,cmd)]
}
set gds [file join $::so_laydir $top.gds]
if {![file exists $gds]} { so_die "no $gds" }

# KLayout.
set dir [expr {$kit(drc,dir) eq "" ? $run : [so_path $kit(drc,dir)]}]
set t0 [clock milliseconds]
set i 0
foreach c $cmds {
    set cmd [string map [list %GDS% $gds %CELL% $top %RUN% $run] [so_path $c]]
    lassign [so_exec $dir [file join $run klayout[expr {$i ? $i : {}}].log] $cmd] rc out
    incr i
}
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
puts "DRC $kitname $cell [expr {$full ? "$opt(-deck) deck on $top " : {}}]klayout=$nk magic=$nm [expr {$ok ? {PASS} : {FAIL}}]  (klayout ${dt}s, $run)"
exit [expr {!$ok}]
