#!/usr/bin/env tclsh
# DELIBERATE TEST BUG: makes a copy of a finished tile with a planted density fault, to prove
# that the kit's density deck fails on it; the good tile is left as it was.
# A new cell <cell>_<name> holds the tile as its child and a plate of the top routing layer the
# fault needs (metal3) over the tile's whole bounding box: far over the deck's maximum metal3
# density (kit(drc,density_rule): SKY130 m3.pd.1d, SG13G2 M3.k).
# Usage: tclsh signoff/faults/density.tcl <kit> <cell> <name>
#   writes build/<kit>/layout/<cell>_<name>.gds and prints 'FAULT <cell>_<name>: ...'
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]
if {[llength $argv] != 3} { puts stderr "usage: density.tcl <kit> <cell> <name>"; exit 2 }
lassign $argv kitname cell name
so_init $kitname $cell
set fcell ${cell}_$name
if {![file exists [file join $::so_laydir $cell.mag]]} { so_die "no layout $cell.mag in $::so_laydir" }
file delete -force [file join $::so_laydir $fcell.gds]
set out [so_magic [file join $::so_build faults] $fcell [string map [list %F% $fcell] {
    cd $::so_laydir
    load $::so_cell
    select top cell
    set bb [box values]
    load %F% -silent
    box 0 0 0 0
    getcell $::so_cell child 0 0 parent 0 0
    box values {*}$bb
    paint metal3
    gds write [file join $::so_laydir %F%.gds]
    puts "FAULT-MADE $bb"
}]]
if {![regexp -line {^FAULT-MADE (.*)$} $out -> bb] || ![file exists [file join $::so_laydir $fcell.gds]]} {
    so_die "density fault $fcell not made (see $::so_build/faults/$fcell.log)"
}
puts "FAULT $fcell: metal3 plate over the whole of $cell (box $bb, internal units)"
