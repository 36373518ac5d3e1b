#!/usr/bin/env tclsh
# Makes a deliberately broken variant of a drawn cell, to prove that DRC and LVS fail.
# Usage: tclsh signoff/faults/make.tcl <kit> <cell> <fault> [args]
#   short <portA> <portB>          metal1 bridge between the metal under two port labels
#   space <port> [e|w|n|s]         a metal1 block at half the metal1 spacing beside a port's
#                                  metal (default e): a spacing violation
#   size <inst> <param> <factor>   regenerates a generated device with param*factor
#                                  (e.g. size XN w 1.5): a mis-sized device
# Writes build/<kit>/layout/<cell>_<fault>.{mag,gds}; the original is left as it was.
# Check with:  signoff/drc.tcl <kit> <cell>_<fault>
#              signoff/lvs.tcl <kit> <cell>_<fault> -ref <cell>
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]
if {[llength $argv] < 3} { puts stderr "usage: make.tcl <kit> <cell> short|space|size args..."; exit 2 }
lassign $argv kitname cell fault
set args [lrange $argv 3 end]
so_init $kitname $cell
set new ${cell}_$fault
if {$fault ni {short space size}} { so_die "unknown fault '$fault'" }

set out [so_magic [file join $::so_build faults] $new [string map [list %F% $fault %A% [list $args] %NEW% $new] {
    # Box of the metal1 rectangle under a port label (Magic's largest-rectangle "chunk").
    # (Label positions are read from the .mag: findlabel proved unreliable in batch mode.)
    proc chunk {port} {
        load $::so_cell
        set p {}
        foreach l [dict get [lay_readmag $::so_cell] labels] {
            if {[lindex $l 0] eq $port} { set p [lrange $l 2 3] }
        }
        if {$p eq {}} { error "no label $port in $::so_cell" }
        box [lindex $p 0] [lindex $p 1] [lindex $p 0] [lindex $p 1]
        select clear
        select chunk $::kit(mag,m1)
        set b [select bbox]
        select clear
        if {[lindex $b 2] - [lindex $b 0] <= 2} { error "no metal1 under port $port" }
        return $b
    }
    units internal
    cd $::so_laydir
    load $::so_cell
    set a %A%
    switch %F% {
        short {
            lassign [chunk [lindex $a 0]] ax1 ay1 ax2 ay2
            lassign [chunk [lindex $a 1]] bx1 by1 bx2 by2
            set w [lay_u $::kit(lay,m1w)]
            # Bridge across the gap between the two, inside their common extent.
            set y1 [expr {max($ay1,$by1)}]; set y2 [expr {min($ay2,$by2)}]
            set x1 [expr {max($ax1,$bx1)}]; set x2 [expr {min($ax2,$bx2)}]
            if {$y2 > $y1} {
                set ym [expr {($y1+$y2)/2}]
                lay_paint $::kit(mag,m1) [expr {min($ax2,$bx2)}] [expr {$ym-$w/2}] [expr {max($ax1,$bx1)}] [expr {$ym+$w/2}]
            } else {
                set xm [expr {($x1+$x2)/2}]
                lay_paint $::kit(mag,m1) [expr {$xm-$w/2}] [expr {min($ay2,$by2)}] [expr {$xm+$w/2}] [expr {max($ay1,$by1)}]
            }
        }
        space {
            lassign $a port dir
            if {$dir eq ""} { set dir e }
            lassign [chunk $port] x1 y1 x2 y2
            set g [expr {[lay_u $::kit(lay,m1s)] / 2}]
            set w [expr {max([lay_u $::kit(lay,m1w)], 2*[lay_u $::kit(lay,m1s)])}]
            set ym [expr {($y1+$y2)/2}]; set xm [expr {($x1+$x2)/2}]
            switch $dir {
                e { lay_paint $::kit(mag,m1) [expr {$x2+$g}] [expr {$ym-$w}] [expr {$x2+$g+$w}] [expr {$ym+$w}] }
                w { lay_paint $::kit(mag,m1) [expr {$x1-$g-$w}] [expr {$ym-$w}] [expr {$x1-$g}] [expr {$ym+$w}] }
                n { lay_paint $::kit(mag,m1) [expr {$xm-$w}] [expr {$y2+$g}] [expr {$xm+$w}] [expr {$y2+$g+$w}] }
                s { lay_paint $::kit(mag,m1) [expr {$xm-$w}] [expr {$y1-$g-$w}] [expr {$xm+$w}] [expr {$y1-$g}] }
            }
        }
        size {
            lassign $a inst param factor
            select top cell; expand
            set def [instance list celldef $inst]
            if {$def eq ""} { error "no instance $inst in $::so_cell" }
            set lib [cellname list property $def library]
            set type [cellname list property $def gencell]
            set pars [cellname list property $def parameters]
            set v [expr {round([dict get $pars $param] * $factor * 200.0) / 200.0}]
            magic::gencell ${lib}::$type $inst $param $v
            set ::newsub [instance list celldef $inst]
            puts "FAULT size: $inst $param [dict get $pars $param] -> $v"
        }
    }
    select clear
    # Write only the new cells: rewriting the loaded generated cells in this session wrote
    # them at lambda scale and corrupted them.
    load $::so_cell
    save %NEW%
    if {[info exists ::newsub]} { writeall force $::newsub }
    gds write [file join $::so_laydir %NEW%.gds]
    puts "FAULT done"
}]]
if {![regexp {FAULT done} $out]} { so_die "fault script failed (see $::so_build/faults/$new.log)" }
if {[regexp -line {^FAULT size: (.*)$} $out -> msg]} { puts "  $msg" }
puts "fault $fault $args -> [file join $::so_laydir $new].{mag,gds}"
