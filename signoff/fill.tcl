#!/usr/bin/env tclsh
# Fill of a finished tile: the cell flattened (labels dropped) and written through the kit's
# fill-pattern output style of Magic (kit(lay,fill,style), e.g. SG13G2 'patternfill(tiled)':
# Activ, GatPoly and metal fill with the kit's keep-outs, over the cell's bounding box) into
# <cell>_fill.gds; the finished tile <cell>_filled is the cell's DELIVERED GDS
# (build/<kit>/layout/<cell>.gds, every structure byte for byte, signoff/gds.tcl) plus that fill
# cell, both placed at the origin. A kit without minimum densities (kit(lay,fill,style) empty)
# gets no fill: <cell>_filled is the delivered cell alone.
# (Why not Magic's own writing of the tile: the cell Magic loads from its .mag is not the
# delivered GDS: on SG13G2 it lacks the rppd resistors' EXTBlock (111/0, 213 um^2 in the whole
# PLL), so the full deck would check other geometry than the one delivered.)
# Fails, naming the reason, on: no kit(lay,fill,style) entry; a delivered GDS that KLayout
# refuses, without the cell or with an empty one (so_gds_probe), or that is not a whole GDSII
# stream (cut short: gds.tcl); an empty cell; a fill style Magic
# does not have; a Magic error; a fill GDS not written or not whole; a filled tile KLayout
# refuses or whose top cell is empty (so_gds_probe), one that does not place the cell (and,
# with a style, the fill cell) or whose fill cell is empty.
# Usage: tclsh signoff/fill.tcl <kit> <cell>
# Output: build/<kit>/layout/<cell>_filled.gds (and <cell>_fill.gds; <cell>_filled.src, the
# sha256 of the delivered GDS it was made from, which signoff/drc.tcl checks), the line
#   FILL <kit> <cell> <style|none> -> build/<kit>/layout/<cell>_filled.gds
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] gds.tcl]
if {[llength $argv] != 2} { puts stderr "usage: fill.tcl <kit> <cell>"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell
set style [so_kitval lay,fill,style]
set t0 [clock milliseconds]
set run [file join $::so_build fill $cell]
file delete -force $run
file mkdir $run
set cellgds [file join $::so_laydir $cell.gds]
set fillgds [file join $::so_laydir ${cell}_fill.gds]
set outgds [file join $::so_laydir ${cell}_filled.gds]
# the tile's record of the delivered GDS it was made from (written last, below)
set srcrec [file join $::so_laydir ${cell}_filled.src]
foreach f [list $fillgds $outgds $srcrec] { file delete $f }
# the delivered GDS, as KLayout reads it (refused, top cell missing or empty: fails) and whole
set dprobe [so_gds_probe $cellgds $cell $run]
if {[catch {gds::read $cellgds} lib]} { so_die "delivered GDS refused: $lib" }
if {![dict exists $lib str $cell]} { so_die "$cellgds holds no structure $cell" }
foreach s [list ${cell}_fill ${cell}_filled] {
    if {[dict exists $lib str $s]} { so_die "$cellgds already holds a structure $s" }
}

# Magic: the fill cell alone
set out [so_magic $run fill [string map [list %STYLE% [list $style] %FILL% [list $fillgds]] {
    cd $::so_laydir
    drc off
    set style %STYLE%
    load $::so_cell
    select top cell
    set bb [box values]
    select clear
    # empty: no paint and no subcell (Magic gives such a cell the bounding box 0 0 1 1)
    box values -1000000000 -1000000000 1000000000 1000000000
    select area
    set paint [lindex [what -list] 0]
    select clear
    if {![llength $paint] && ![llength [cellname list children $::so_cell]]} { error "cell $::so_cell is empty in Magic ($::so_cell.mag): no paint, no subcell: nothing to fill" }
    if {$style ne ""} {
        flatten -nolabels ${::so_cell}_fill
        load ${::so_cell}_fill
        # the fill area: the cell's bounding box (the style keeps its edge distance inside it)
        box values {*}$bb
        paint comment
        set ost [cif list ostyle]
        cif ostyle $style
        if {[cif list ostyle] ne $style} { error "Magic has no output style '$style' (kit(lay,fill,style)): it kept [cif list ostyle]" }
        gds write %FILL%
        cif ostyle $ost
    }
    puts "FILL_OK"
}]]
if {![regexp {FILL_OK} $out]} { so_die "fill script failed (see $run/fill.log)" }

# the tile, in plain Tcl: the delivered structures, the fill's, and the top placing both
set body [gds::structures $lib {}]
set places [list [list $cell 0 0]]
if {$style ne ""} {
    if {![file exists $fillgds]} { so_die "no fill GDS $fillgds written (see $run/fill.log)" }
    if {[catch {gds::read $fillgds} flib]} { so_die "fill GDS refused: $flib" }
    if {![dict exists $flib str ${cell}_fill]} { so_die "$fillgds holds no structure ${cell}_fill" }
    if {[dict get $flib units] ne [dict get $lib units]} { so_die "$fillgds: database units differ from those of $cellgds" }
    # structures of the fill other than the fill cell get its name as a prefix (no clash)
    set rename [dict create]
    foreach s [dict get $flib order] {
        if {$s ne "${cell}_fill"} { dict set rename $s ${cell}_fill__$s }
    }
    dict for {- s} $rename { if {[dict exists $lib str $s]} { so_die "structure name $s in both $cellgds and $fillgds" } }
    append body [gds::structures $flib $rename]
    lappend places [list ${cell}_fill 0 0]
}
set bgn [lindex [dict get $lib str $cell] 0]
set fh [open $outgds wb]
puts -nonewline $fh [dict get $lib head][gds::rec 2 6 [gds::str ${cell}_filled]][dict get $lib units]$body[gds::top $bgn ${cell}_filled $places][gds::rec 4 0 ""]
close $fh

# what was written, as KLayout reads it (the reader of the DRC decks): the tile whole, not
# empty, placing the cell and, with a style, a fill cell that is not empty
set probe [so_gds_probe $outgds ${cell}_filled $run]
set kids [dict get $probe children]
set want [expr {$style eq "" ? [list $cell] : [list $cell ${cell}_fill]}]
foreach c $want {
    if {![dict exists $kids $c]} { so_die "$outgds: ${cell}_filled does not place $c (it places: [expr {[dict size $kids] ? [dict keys $kids] : {nothing}}])" }
    if {[dict get $kids $c] eq "empty"} { so_die "$outgds: $c in ${cell}_filled is empty[expr {$c eq "${cell}_fill" ? " (style $style drew no fill)" : {}}]" }
}
# the record: the delivered GDS's sha256, so that signoff/drc.tcl -deck full|density refuses a
# tile made from another (an old tile left beside a new or emptied GDS was checked as found)
set fh [open $srcrec w]; puts $fh "gds [so_sha256 $cellgds]"; close $fh
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
puts "FILL $kitname $cell [expr {$style eq {} ? {none} : $style}] -> $outgds (delivered $cell.gds[expr {$style eq {} ? {} : { + fill}}]: [dict get $probe cells] cells, [dict get $probe shapes] shapes; ${dt}s)"
