#!/usr/bin/env tclsh
# DELIBERATE TEST BUG: makes a deliberately broken copy of a drawn cell (the good cell is left
# as it was), to prove that DRC and LVS fail.
# Usage: tclsh signoff/faults/make.tcl <kit> <cell> <fault> [args]
#   short <portA> <portB> ?m1|m2?  bridge between the metal under two port labels, on metal1
#                                  (default) or metal2 (the compact ring cells' pins sit on a
#                                  via2 over metal2, with no metal1 under the label)
#   space <port> [e|w|n|s] [half|under|at]
#                                  a metal1 block beside a port's metal (default e) at half the
#                                  metal1 spacing (default), one manufacturing grid step under it
#                                  (kit(lay,grid): a violation just past the rule) or at exactly
#                                  the spacing (a control that must pass DRC)
#   size <inst> <param> <factor|over|under|inside|inside_under>
#                                  regenerates a generated device with param*factor (e.g. size
#                                  XN w 1.5): a mis-sized device; 'over' / 'under' moves param
#                                  (w or l) up / down by the smallest number of steps of the
#                                  generator grid (kit(ana,gen_grid)) past the LVS setup's
#                                  tolerance (kit(lvs,mos_tol)), 'inside' / 'inside_under' by the
#                                  largest number within it (none where the tolerance is 0);
#                                  signoff/lib.tcl so_size_step
#   noport <port>                  the port label erased: the layout has no such port (its net
#                                  stays, unnamed)
#   none                           nothing changed: a control of the copying itself
#   polyspace [under|at]           two poly blocks (1 um square) beside the cell (2 um east of its
#                                  bounding box), one manufacturing grid step (kit(lay,grid))
#                                  under the kit's poly spacing (kit(drc,poly_space), rule
#                                  kit(drc,poly_space_rule) of kits/<kit>_drc.tcl; default under)
#                                  or at exactly the spacing (a control that must pass DRC)
# -as <name> before the fault's arguments names the faulty cell <name> (default <cell>_<fault>).
#   open <port>                    cuts the metal1 wire under a port label (a row-cell track)
#                                  in the widest gap between two of its via1 (or, with one
#                                  via1, between the label and it): the net falls in two
# Writes build/<kit>/layout/<cell>_<fault>.{mag,gds}; the original is left as it was.
# Check with:  signoff/drc.tcl <kit> <cell>_<fault>
#              signoff/lvs.tcl <kit> <cell>_<fault> -ref <cell>
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]
if {[llength $argv] < 3} { puts stderr "usage: make.tcl <kit> <cell> short|space|size|open|noport|none|polyspace args..."; exit 2 }
lassign $argv kitname cell fault
set args [lrange $argv 3 end]
so_init $kitname $cell
set new ${cell}_$fault
if {[lindex $args 0] eq "-as"} { set new [lindex $args 1]; set args [lrange $args 2 end] }
if {$fault ni {short space size open noport none polyspace}} { so_die "unknown fault '$fault'" }
set pspace [expr {$fault eq "polyspace" ? [so_kitval drc,poly_space] : 0}]
set prule [expr {$fault eq "polyspace" ? [so_kitval drc,poly_space_rule] : {}}]

set sizeproc [list proc so_size_step [info args so_size_step] [info body so_size_step]]
set out [so_magic [file join $::so_build faults] $new [string map [list %F% $fault %A% [list $args] %NEW% $new %PSPACE% $pspace %PRULE% $prule %SIZEPROC% $sizeproc] {
    %SIZEPROC%
    # Box of the metal1 rectangle under a port label (Magic's largest-rectangle "chunk").
    # (Label positions are read from the .mag: findlabel proved unreliable in batch mode.)
    proc chunk {port {m m1}} {
        load $::so_cell
        set p {}
        foreach l [dict get [lay_readmag $::so_cell] labels] {
            if {[lindex $l 0] eq $port} { set p [lrange $l 2 3] }
        }
        if {$p eq {}} { error "no label $port in $::so_cell" }
        # at the label, else beside it: a label on a contact (the compact ring cells' via2 pins)
        # has the metal around the contact, not under the label point
        lassign $p px py
        foreach {dx dy} {0 0 -40 0 40 0 0 -40 0 40 -80 0 80 0 0 -80 0 80} {
            box [expr {$px+$dx}] [expr {$py+$dy}] [expr {$px+$dx}] [expr {$py+$dy}]
            select clear
            select chunk $::kit(mag,$m)
            set b [select bbox]
            select clear
            if {[lindex $b 2] - [lindex $b 0] > 2} { return $b }
        }
        error "no $::kit(mag,$m) under or beside port $port"
    }
    units internal
    cd $::so_laydir
    load $::so_cell
    set a %A%
    switch %F% {
        short {
            set m [expr {[llength $a] > 2 ? [lindex $a 2] : "m1"}]
            if {$m ni {m1 m2}} { error "short: layer m1|m2, not '$m'" }
            lassign [chunk [lindex $a 0] $m] ax1 ay1 ax2 ay2
            lassign [chunk [lindex $a 1] $m] bx1 by1 bx2 by2
            set w [lay_u $::kit(lay,${m}w)]
            # Bridge across the gap between the two, inside their common extent.
            set y1 [expr {max($ay1,$by1)}]; set y2 [expr {min($ay2,$by2)}]
            set x1 [expr {max($ax1,$bx1)}]; set x2 [expr {min($ax2,$bx2)}]
            if {$y2 > $y1} {
                set ym [expr {($y1+$y2)/2}]
                lay_paint $::kit(mag,$m) [expr {min($ax2,$bx2)}] [expr {$ym-$w/2}] [expr {max($ax1,$bx1)}] [expr {$ym+$w/2}]
            } else {
                set xm [expr {($x1+$x2)/2}]
                lay_paint $::kit(mag,$m) [expr {$xm-$w/2}] [expr {min($ay2,$by2)}] [expr {$xm+$w/2}] [expr {max($ay1,$by1)}]
            }
        }
        space {
            lassign $a port dir gap
            if {$dir eq ""} { set dir e }
            if {$gap eq ""} { set gap half }
            lassign [chunk $port] x1 y1 x2 y2
            switch $gap {
                half  { set g [expr {[lay_u $::kit(lay,m1s)] / 2}] }
                under { set g [expr {[lay_u $::kit(lay,m1s)] - [lay_u $::kit(lay,grid)]}] }
                at    { set g [lay_u $::kit(lay,m1s)] }
                default { error "space: gap half|under|at, not '$gap'" }
            }
            puts "FAULT space: metal1 block [expr {$g / 200.0}] um from $port ($gap; rule $::kit(lay,m1s) um)"
            set w [expr {max([lay_u $::kit(lay,m1w)], 2*[lay_u $::kit(lay,m1s)])}]
            set ym [expr {($y1+$y2)/2}]; set xm [expr {($x1+$x2)/2}]
            switch $dir {
                e { lay_paint $::kit(mag,m1) [expr {$x2+$g}] [expr {$ym-$w}] [expr {$x2+$g+$w}] [expr {$ym+$w}] }
                w { lay_paint $::kit(mag,m1) [expr {$x1-$g-$w}] [expr {$ym-$w}] [expr {$x1-$g}] [expr {$ym+$w}] }
                n { lay_paint $::kit(mag,m1) [expr {$xm-$w}] [expr {$y2+$g}] [expr {$xm+$w}] [expr {$y2+$g+$w}] }
                s { lay_paint $::kit(mag,m1) [expr {$xm-$w}] [expr {$y1-$g-$w}] [expr {$xm+$w}] [expr {$y1-$g}] }
            }
        }
        polyspace {
            lassign $a gap
            if {$gap eq ""} { set gap under }
            switch $gap {
                under { set g [expr {[lay_u %PSPACE%] - [lay_u $::kit(lay,grid)]}] }
                at    { set g [lay_u %PSPACE%] }
                default { error "polyspace: gap under|at, not '$gap'" }
            }
            select top cell
            lassign [select bbox] x1 y1 x2 y2
            select clear
            # 2 um clear of everything the cell holds, more than any rule between poly and
            # another layer; 1 um blocks: over every poly width and area rule
            set w [lay_u 1.0]
            set x0 [expr {$x2 + [lay_u 2.0]}]
            set y0 [expr {($y1 + $y2) / 2 - $w / 2}]
            lay_paint poly $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $w}]
            lay_paint poly [expr {$x0 + $w + $g}] $y0 [expr {$x0 + 2*$w + $g}] [expr {$y0 + $w}]
            puts "FAULT polyspace: two poly blocks [expr {$g / 200.0}] um apart ($gap; rule %PRULE% %PSPACE% um)"
        }
        open {
            set port [lindex $a 0]
            lassign [chunk $port] x1 y1 x2 y2
            set m [lay_readmag $::so_cell]
            # The chunk stops at the first via1 (a contact is its own tile type): grow it
            # along x through metal1 and via1 tiles within its y range (5 nm units, 50 nm slack).
            set grown 1
            while {$grown} {
                set grown 0
                foreach r [dict get $m rects] {
                    lassign $r ly a b c d
                    if {$ly ni [list $::kit(mag,m1) $::kit(mag,via1)] || $b < $y1 - 10 || $d > $y2 + 10 || $d <= $y1 || $b >= $y2} continue
                    if {$c >= $x1 && $a <= $x2 && ($a < $x1 || $c > $x2)} {
                        set x1 [expr {min($x1,$a)}]; set x2 [expr {max($x2,$c)}]; set grown 1
                    }
                }
            }
            set lx {}
            foreach l [dict get $m labels] {
                if {[lindex $l 0] eq $port} { set lx [lindex $l 2] }
            }
            # via1 centres on the wire (drawn in the cell itself, not in generated devices)
            set xs {}
            foreach r [dict get $m rects] {
                lassign $r ly a b c d
                if {$ly eq $::kit(mag,via1) && $a >= $x1 && $c <= $x2 && $b >= $y1 && $d <= $y2} {
                    lappend xs [expr {($a+$c)/2}]
                }
            }
            set xs [lsort -integer -unique $xs]
            if {![llength $xs]} { error "open: no via1 on the metal1 under port $port" }
            if {[llength $xs] == 1} { set xs [lsort -integer [list $lx {*}$xs]] }
            set best -1
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a > $best} { set best [expr {$b-$a}]; set xm [expr {($a+$b)/2}] }
            }
            set g [lay_u $::kit(lay,m1s)]
            if {$best < 2*$g + [lay_u $::kit(lay,v1)] + 2*[lay_u [lindex $::kit(lay,v1m1) 1]]} {
                error "open: no gap on the wire of $port wide enough to cut"
            }
            box [expr {$xm-$g}] $y1 [expr {$xm+$g}] $y2
            erase $::kit(mag,m1)
            puts "FAULT open: $port metal1 cut at x=[expr {$xm/200.0}] um"
        }
        size {
            lassign $a inst param factor
            select top cell; expand
            set def [instance list celldef $inst]
            if {$def eq ""} { error "no instance $inst in $::so_cell" }
            set lib [cellname list property $def library]
            set type [cellname list property $def gencell]
            set pars [cellname list property $def parameters]
            set v0 [dict get $pars $param]
            set tol $::kit(lvs,mos_tol)
            set v [so_size_step $v0 $factor $tol $::kit(ana,gen_grid)]
            if {abs($v - $v0) < 1e-9} {
                # no step (inside an exact tolerance): the device is left as it is; Magic
                # regenerates an unchanged device into its own shared cell, and writing that
                # back would rewrite a cell of the good layout
                puts "FAULT size: $inst $param $v0 unchanged (no generator step within the LVS tolerance [expr {100.0 * $tol}] %)"
            } else {
                # Keep the device centred where it was (the generators draw about the cell origin;
                # Magic keeps a regenerated instance's lower-left): a small factor then changes the
                # size without moving the terminals off the wiring.
                select clear; select cell $inst; set ob [select bbox]; select clear
                magic::gencell ${lib}::$type $inst $param $v
                select clear; select cell $inst; set nb [select bbox]
                set dx [expr {(([lindex $ob 0]+[lindex $ob 2]) - ([lindex $nb 0]+[lindex $nb 2]))/2}]
                set dy [expr {(([lindex $ob 1]+[lindex $ob 3]) - ([lindex $nb 1]+[lindex $nb 3]))/2}]
                if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
                if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
                select clear
                set ::newsub [instance list celldef $inst]
                set got [dict get [cellname list property $::newsub parameters] $param]
                if {abs($got - $v) > 1e-6} { error "the generator drew $param=$got, not $v" }
                puts "FAULT size: $inst $param [dict get $pars $param] -> $v ([format %+.2f [expr {100.0 * ($v / $v0 - 1)}]] %; LVS tolerance [expr {100.0 * $tol}] %)"
            }
        }
        noport {
            set port [lindex $a 0]
            set p {}
            foreach l [dict get [lay_readmag $::so_cell] labels] {
                if {[lindex $l 0] eq $port} { set p [lrange $l 2 3] }
            }
            if {$p eq {}} { error "no label $port in $::so_cell" }
            box [lindex $p 0] [lindex $p 1] [lindex $p 0] [lindex $p 1]
            erase labels
            puts "FAULT noport: label $port erased"
        }
        none { }
    }
    select clear
    # Write only the new cells: rewriting the loaded generated cells in this session wrote
    # them at lambda scale and corrupted them.
    load $::so_cell
    save %NEW%
    if {[info exists ::newsub]} { writeall force $::newsub }
    # The resistor mask hints of everything the cell places, as the drawing scripts and the
    # tiler write them (layout/tiler.tcl tile_reshints): Magic writes them empty into the .mag,
    # so a cell loaded from its .mag has lost them, and without them its GDS gives the kit's
    # KLayout LVS another resistor (a copy of bias with nothing changed failed SG13G2's LVS).
    source [file join $::so_top layout tiler.tcl]
    load %NEW%
    select top cell
    array unset ::ana_hintr
    set hints [tile_reshints %NEW%]
    if {[llength $hints]} { ana_mask_hints $hints 0 0 }
    gds write [file join $::so_laydir %NEW%.gds]
    puts "FAULT done"
}]]
if {![regexp {FAULT done} $out]} { so_die "fault script failed (see $::so_build/faults/$new.log)" }
if {[regexp -line {^FAULT (?:size|open|space|noport|polyspace): (.*)$} $out -> msg]} { puts "  $msg" }
puts "fault $fault $args -> [file join $::so_laydir $new].{mag,gds}"
