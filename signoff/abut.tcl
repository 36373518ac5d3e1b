#!/usr/bin/env tclsh
# Abutment check of the row cells: per row group (the "group" of build/<kit>/layout/<cell>.abut,
# written by the row-cell engine of layout/common.tcl), every cell of the group placed side by
# side on one row at its width (the first cell again at the end, so that every cell has a
# left and a right neighbour), drawn into build/<kit>/layout/abut_<group>.{mag,gds} and run
# through the same DRC (signoff/drc.tcl). Writes build/<kit>/signoff/abut_<group>.res.
# A group the tiler places by its own rules is checked as the tiler places it instead: the
# compact ring cells (group 'ring': stage, amplifier, buffer; issue 14) are abutted in ring order
# in two rows, the second upside down over the first, with nwell and metal joins the tiler adds
# (layout/tiler.tcl tile_ring); side by side as drawn alone they were never meant to touch (the
# plain row gave nwell.2a notches). Their check is the DRC of the tiled composite that holds the
# group (spec below: group -> composite, build/<kit>/layout/<composite>.gds, which must exist).
# Usage: tclsh signoff/abut.tcl <kit> <cell> ...   (every cell named must be a row cell with an
#   .abut file: a cell without one fails the check, by name)
set so [file dirname [file normalize [info script]]]
set top [file dirname $so]
source [file join $top kits kit.tcl]
set cells [lassign $argv kitname]
load_kit $kitname
set laydir [file join $top build $kitname layout]
set groups {}
set st 0
foreach c $cells {
    set f [file join $laydir $c.abut]
    if {![file exists $f]} {
        puts "ABUT $kitname $c: FAIL (no $f: not drawn by the row-cell engine, or not drawn)"
        set st 1
        continue
    }
    # the row-cell engine's record: a dict with the cell's row group and width (um); one that does
    # not read fails by name (tests/abut_cases.tcl), never as a Tcl error
    set fh [open $f]; set a [string trim [read $fh]]; close $fh
    if {[catch {dict get $a group} g] || [catch {dict get $a width} w] || ![string is double -strict $w] || $w <= 0} {
        puts "ABUT $kitname $c: FAIL ($f unreadable: a group and a width in um expected, read '[string range $a 0 79]')"
        set st 1
        continue
    }
    dict lappend groups $g [list $c $w]
}
if {![llength $cells]} { puts "ABUT $kitname: FAIL (no cells given)"; set st 1 }
file mkdir [file join $top build $kitname signoff]
foreach f [glob -nocomplain -directory [file join $top build $kitname signoff] abut_*.res] { file delete $f }
# DRC of one drawn cell (signoff/drc.tcl): {exit status, result line}; the line says FAIL when
# the script gives none.
proc drc_line {cell} {
    global so kitname
    set rc [catch {exec tclsh [file join $so drc.tcl] $kitname $cell 2>@1} out]
    set line [lsearch -inline -regexp [split $out \n] "^DRC $kitname $cell "]
    if {$line eq ""} { set line "DRC $kitname $cell FAIL (no result: [lindex [split [string trim $out] \n] end])" }
    list $rc $line
}
# row groups placed by the tiler's own rules: the composite whose DRC checks them as placed
set tiled {ring vco}
dict for {g lst} $groups {
    set name abut_$g
    if {[dict exists $tiled $g]} {
        set comp [dict get $tiled $g]
        set gds [file join $laydir $comp.gds]
        if {![file exists $gds]} {
            set rc 1; set line "DRC $kitname $comp FAIL (no $gds: the tiled composite that places the $g group is not drawn)"
        } else {
            lassign [drc_line $comp] rc line
        }
        set fh [open [file join $top build $kitname signoff $name.res] w]
        puts $fh [list $g [lmap e $lst {lindex $e 0}] $line]
        close $fh
        puts "ABUT $kitname $g: [join [lmap e $lst {lindex $e 0}] {, }] as the tiler places them in $comp\n  $line"
        if {$rc || ![regexp { PASS } $line]} { set st 1 }
        continue
    }
    lappend lst [lindex $lst 0]
    foreach f [glob -nocomplain -directory $laydir $name.mag $name.gds] { file delete $f }
    set sc [file join $top build $kitname signoff $name.magic.tcl]
    set fh [open $sc w]
    puts $fh "units internal; snap internal; drc off"
    puts $fh "cd [list $laydir]; addpath [list $laydir]"
    puts $fh "load $name -silent"
    set x 0
    foreach e $lst {
        lassign $e c w
        puts $fh "box $x 0 $x 0; getcell $c child 0 0"
        set x [expr {$x + int(round($w * 200))}]
    }
    puts $fh "select top cell; save $name"
    puts $fh "gds write [list [file join $laydir $name.gds]]"
    puts $fh "quit -noprompt"
    close $fh
    catch {exec magic -dnull -noconsole -rcfile [kit_path $kit(magicrc)] $sc >& [file rootname $sc].log}
    if {![file exists [file join $laydir $name.gds]]} {
        set rc 1; set line "DRC $kitname $name FAIL (no layout drawn, see [file rootname $sc].log)"
    } else {
        lassign [drc_line $name] rc line
    }
    set fh [open [file join $top build $kitname signoff $name.res] w]
    puts $fh [list $g [lmap e [lrange $lst 0 end-1] {lindex $e 0}] $line]
    close $fh
    puts "ABUT $kitname $g: [join [lmap e $lst {lindex $e 0}] { | }]\n  $line"
    if {$rc || ![regexp { PASS } $line]} { set st 1 }
}
exit $st
