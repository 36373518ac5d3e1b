#!/usr/bin/env tclsh
# Fill of a finished tile: the cell flattened (labels dropped) and written through the kit's
# fill-pattern output style of Magic (kit(lay,fill,style), e.g. SG13G2 'patternfill(tiled)':
# Activ, GatPoly and metal fill with the kit's keep-outs, over the cell's bounding box); the
# finished tile <cell>_filled is the cell plus that fill cell. A kit without minimum densities
# (kit(lay,fill,style) empty) gets no fill: <cell>_filled is the cell alone.
# Usage: tclsh signoff/fill.tcl <kit> <cell>
# Output: build/<kit>/layout/<cell>_filled.gds (and <cell>_fill.gds), the line
#   FILL <kit> <cell> <style|none> -> build/<kit>/layout/<cell>_filled.gds
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] != 2} { puts stderr "usage: fill.tcl <kit> <cell>"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell
set t0 [clock milliseconds]
set run [file join $::so_build fill $cell]
file delete -force $run
file mkdir $run
set fillgds [file join $::so_laydir ${cell}_fill.gds]
set outgds [file join $::so_laydir ${cell}_filled.gds]
foreach f [list $fillgds $outgds] { file delete $f }
set out [so_magic $run fill [string map [list %STYLE% [list $kit(lay,fill,style)] %FILL% [list $fillgds] %OUT% [list $outgds]] {
    cd $::so_laydir
    drc off
    set style %STYLE%
    load $::so_cell
    if {$style ne ""} {
        select top cell
        set bb [box values]
        flatten -nolabels ${::so_cell}_fill
        load ${::so_cell}_fill
        # the fill area: the cell's bounding box (the style keeps its edge distance inside it)
        box values {*}$bb
        paint comment
        set ost [cif list ostyle]
        cif ostyle $style
        gds write %FILL%
        cif ostyle $ost
        load $::so_cell
        cellname delete ${::so_cell}_fill
        # the fill cell back as a read-only GDS cell (written as it is)
        gds readonly true
        gds rescale false
        gds read %FILL%
    }
    load ${::so_cell}_filled -silent
    box 0 0 0 0
    getcell $::so_cell child 0 0 parent 0 0
    if {$style ne ""} {
        box 0 0 0 0
        getcell ${::so_cell}_fill child 0 0 parent 0 0
    }
    gds write %OUT%
    puts "FILL_OK"
}]]
if {![regexp {FILL_OK} $out] || ![file exists $outgds]} { so_die "no filled tile written (see $run/fill.log)" }
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
puts "FILL $kitname $cell [expr {$kit(lay,fill,style) eq {} ? {none} : $kit(lay,fill,style)}] -> $outgds (${dt}s)"
