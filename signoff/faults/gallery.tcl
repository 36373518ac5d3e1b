#!/usr/bin/env tclsh
# Checker of a planted fault through the gallery DRC of signoff-cells (signoff/gallery.tcl):
# a gallery "gallery_fault" of the faulty cell and some good cells, ONE KLayout run, then the
# faulty cell's DRC as signoff-cells takes it (signoff/drc.tcl <kit> <fcell> -klayout
# gallery_fault). Caught when that DRC fails AND every item of the gallery was attributed to
# the faulty cell: the good cells none, none outside every cell box. Prints
#   GALLERY-FAULT <kit> <fcell> caught: ...        or   GALLERY-FAULT <kit> <fcell> WRONG: ...
# and exits 1 when the DRC of the faulty cell failed (the fault table wants a non-zero exit;
# its -expect wants "caught").
# Usage: tclsh signoff/faults/gallery.tcl <kit> <fcell> <good cell> ...
set so [file normalize [file join [file dirname [info script]] ..]]
set top [file dirname $so]
set good [lassign $argv kit fcell]
if {$fcell eq "" || ![llength $good]} { puts stderr "usage: gallery.tcl <kit> <fcell> <good cell> ..."; exit 2 }
set name gallery_fault
# the faulty cell in the middle of the grid, good cells on every side
set cells [linsert $good [expr {[llength $good] / 2}] $fcell]
if {[catch {exec tclsh [file join $so gallery.tcl] $kit -name $name {*}$cells 2>@1} out]} {
    puts $out; puts "GALLERY-FAULT $kit $fcell WRONG: the gallery did not run"; exit 0
}
puts $out
set fh [open [file join $top build $kit signoff $name.res]]; set res [read $fh]; close $fh
set wrong {}
set nf 0
foreach l [split [string trim $res] \n] {
    switch -- [lindex $l 0] {
        cell {
            lassign $l - c box n cats
            if {$c eq $fcell} { set nf $n; set fcats $cats } elseif {$n} { lappend wrong "$n item(s) attributed to the good cell $c" }
        }
        stray { if {[lindex $l 1]} { lappend wrong "[lindex $l 1] item(s) outside every cell box" } }
    }
}
if {!$nf} { lappend wrong "no item attributed to $fcell" }
set rc [catch {exec tclsh [file join $so drc.tcl] $kit $fcell -klayout $name 2>@1} dout]
set dline [lsearch -inline -regexp [split $dout \n] "^DRC $kit $fcell "]
puts $dline
if {!$rc} { lappend wrong "the DRC of $fcell from the gallery passed" }
if {$nf && ![regexp "^DRC $kit $fcell klayout=$nf " $dline]} { lappend wrong "the DRC of $fcell did not take its $nf KLayout item(s) from the gallery" }
if {[llength $wrong]} {
    puts "GALLERY-FAULT $kit $fcell WRONG: [join $wrong {; }]"
} else {
    puts "GALLERY-FAULT $kit $fcell caught: $nf item(s) ([join [lmap {k v} $fcats {string cat $k " " $v x}] {, }]) attributed to $fcell alone among [llength $cells] cells of one KLayout run; its DRC: [regsub {\s+\(.*$} $dline {}]"
}
exit $rc
