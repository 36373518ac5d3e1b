#!/usr/bin/env tclsh
# DELIBERATE TEST BUG: makes a deliberately broken copy of a drawn analog cell
# (layout/analog.tcl), by script from the good cell, to prove that the checks catch it:
#   noring    every tap of the cell's own paint erased (the guard rings and tap bars around
#             the MOS regions; metal kept): signoff/guard_ring_check.tcl must flag it
#   ringgap   a 1 um gap cut through the taps of the ring's left side: the ring is open, the
#             guard-ring check must flag it (continuity, not just presence)
#   ringslit  the same cut one manufacturing grid step (kit(lay,grid)) high: the smallest
#             opening of the ring, which the guard-ring check must still flag
#   ringnotch a control, not a fault: the ringslit cut stopped one manufacturing grid step
#             short of the ring's inner edge (the tap paint of the ring side under the cut, found
#             in the cell): the ring stays closed by a one-step strand, and the guard-ring check
#             must pass it
#   mimspace  a second MIM unit beside the first at half the kit's minimum MIM-to-MIM spacing
#             (kit(ana,mim_space)): the KLayout DRC must report the MIM spacing rule
#             (kit(ana,mim_space_rule))
# Usage: tclsh signoff/faults/analog.tcl <kit> <cell> noring|ringgap|ringslit|ringnotch|mimspace
# Writes build/<kit>/layout/<cell>_<fault>.{mag,gds}; the good cell is left as it was.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]
if {[llength $argv] != 3} { puts stderr "usage: analog.tcl <kit> <cell> noring|ringgap|ringslit|ringnotch|mimspace"; exit 2 }
lassign $argv kitname cell fault
so_init $kitname $cell
if {$fault ni {noring ringgap ringslit ringnotch mimspace}} { so_die "unknown fault '$fault'" }
set new ${cell}_$fault

set out [so_magic [file join $::so_build faults] $new [string map [list %F% $fault %NEW% $new] {
    source [file join $::so_top layout analog.tcl]
    units internal
    cd $::so_laydir
    load $::so_cell
    select top cell
    set bb [select bbox]
    switch %F% {
        noring {
            # taps live only in the cell's own paint (the devices are generated without rings)
            box {*}$bb
            foreach l [concat $::kit(gr,ptap) $::kit(gr,ntap)] { erase $l }
        }
        ringgap {
            # a 1 um gap cut through the ring's left side at a quarter of the cell height
            # (inside the lower region): the ring is no longer closed
            lassign $bb x1 y1 x2 y2
            set yc [expr {$y1 + ($y2 - $y1) / 4}]
            set w [lay_u [expr {$::kit(ana,ring_w) + $::kit(ana,ring_clear) + $::kit(ana,nwell_enc)}]]
            box $x1 [expr {$yc - 100}] [expr {$x1 + $w}] [expr {$yc + 100}]
            foreach l [concat $::kit(gr,ptap) $::kit(gr,ntap)] { erase $l }
        }
        ringslit {
            # as ringgap, one manufacturing grid step high
            lassign $bb x1 y1 x2 y2
            set yc [expr {$y1 + ($y2 - $y1) / 4}]
            set w [lay_u [expr {$::kit(ana,ring_w) + $::kit(ana,ring_clear) + $::kit(ana,nwell_enc)}]]
            box $x1 $yc [expr {$x1 + $w}] [expr {$yc + [lay_u $::kit(lay,grid)]}]
            foreach l [concat $::kit(gr,ptap) $::kit(gr,ntap)] { erase $l }
            puts "FAULT ringslit: [expr {[lay_u $::kit(lay,grid)] / 200.0}] um slit through the ring's left side"
        }
        ringnotch {
            # the ringslit box, its right end pulled back to one grid step inside the inner
            # edge of the ring's tap paint in that box
            lassign $bb x1 y1 x2 y2
            set yc [expr {$y1 + ($y2 - $y1) / 4}]
            set g [lay_u $::kit(lay,grid)]
            set w [lay_u [expr {$::kit(ana,ring_w) + $::kit(ana,ring_clear) + $::kit(ana,nwell_enc)}]]
            set xr {}
            foreach l [concat $::kit(gr,ptap) $::kit(gr,ntap)] {
                box $x1 $yc [expr {$x1 + $w}] [expr {$yc + $g}]
                select clear
                select area $l
                set sb [select bbox]
                if {[llength $sb] == 4 && [lindex $sb 2] > [lindex $sb 0]} {
                    set xr [expr {$xr eq {} ? [lindex $sb 2] : max($xr, [lindex $sb 2])}]
                }
            }
            select clear
            if {$xr eq {}} { error "no tap paint under the ring cut of $::so_cell" }
            box $x1 $yc [expr {$xr - $g}] [expr {$yc + $g}]
            foreach l [concat $::kit(gr,ptap) $::kit(gr,ntap)] { erase $l }
            puts "CONTROL ringnotch: the slit stops [expr {$g / 200.0}] um short of the ring's inner edge (x [expr {$xr / 200.0}] um)"
        }
        mimspace {
            # the unit's capacitor instance and its MIM-layer extent
            set inst ""
            foreach c [cellname list children $::so_cell] {
                if {[string match *cap* $c] || [string match *mim* $c]} { set def $c }
            }
            if {![info exists def]} { error "no capacitor cell in $::so_cell" }
            set m {}
            foreach r [ana_readmag $def] {
                if {[lindex $r 0] in {mimcap mimcapcontact}} {
                    set m [expr {$m eq {} ? [lrange $r 1 4] : [lay_bbox $m [lrange $r 1 4]]}]
                }
            }
            set dx [expr {[lindex $m 2] - [lindex $m 0] + [lay_u $::kit(ana,mim_space)] / 2}]
            getcell $def child 0 0 parent $dx 0
            identify XC_fault
            puts "FAULT mimspace: second unit at [expr {[lay_u $::kit(ana,mim_space)] / 2 * 0.005}] um MIM spacing (min $::kit(ana,mim_space))"
        }
    }
    select clear
    load $::so_cell
    save %NEW%
    gds write [file join $::so_laydir %NEW%.gds]
    puts "FAULT done"
}]]
if {![regexp {FAULT done} $out]} { so_die "fault script failed (see $::so_build/faults/$new.log)" }
puts "fault $fault -> [file join $::so_laydir $new].{mag,gds}"
