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
#   mimgrid   a MIM plate (3.5 x 2.6 um with its top contact) one manufacturing grid step (kit(lay,grid))
#             under the MIM spacing from the unit's MIM, west of it, on a bottom plate
#             (kit(ana,mim,bot)) joined to the unit's: just past the rule, which the KLayout DRC
#             must report, and nothing else
#   mimat     a control, not a fault: the same plate at exactly the MIM spacing: DRC must pass
#             (Why a plate and not a second unit, as mimspace: two of the kits' MIM devices at
#             the MIM spacing trip other rules first: SKY130's device has a via3 bar 1.2 um east
#             of its capm and its bottom plates want 1.2 um (capm.2b); SG13G2's TopMetal1 over
#             the MIM wants 1.64 um (TM1.b). West of the unit, on one bottom plate, only the MIM
#             spacing is left.)
# Usage: tclsh signoff/faults/analog.tcl <kit> <cell> noring|ringgap|ringslit|ringnotch|mimspace|mimgrid|mimat [-as <name>]
# Writes build/<kit>/layout/<cell>_<fault>.{mag,gds} (or <name>.{mag,gds}); the good cell is left as it was.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]
set faults {noring ringgap ringslit ringnotch mimspace mimgrid mimat}
if {[llength $argv] ni {3 5} || ([llength $argv] == 5 && [lindex $argv 3] ne "-as")} { puts stderr "usage: analog.tcl <kit> <cell> [join $faults |] \[-as <name>\]"; exit 2 }
lassign $argv kitname cell fault - asname
so_init $kitname $cell
if {$fault ni $faults} { so_die "unknown fault '$fault'" }
set new [expr {$asname eq "" ? "${cell}_$fault" : $asname}]
set topover [expr {$fault in {mimgrid mimat} ? [so_kitval drc,mim_top_over] : 0}]

set out [so_magic [file join $::so_build faults] $new [string map [list %F% $fault %NEW% $new %TOPOVER% $topover] {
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
        mimgrid - mimat {
            set def ""
            foreach c [cellname list children $::so_cell] {
                if {[string match *cap* $c] || [string match *mim* $c]} { set def $c }
            }
            if {$def eq ""} { error "no capacitor cell in $::so_cell" }
            set m {}
            foreach r [ana_readmag $def] {
                if {[lindex $r 0] in {mimcap mimcapcontact}} {
                    set m [expr {$m eq {} ? [lrange $r 1 4] : [lay_bbox $m [lrange $r 1 4]]}]
                }
            }
            if {$m eq {}} { error "no MIM layer in $def" }
            lassign $m mx1 my1 mx2 my2
            set s [lay_u $::kit(ana,mim_space)]
            set g [expr {"%F%" eq "mimgrid" ? $s - [lay_u $::kit(lay,grid)] : $s}]
            # the plate, 3.5 x 2.6 um: over both kits' least MIM width and area. Its top contact
            # (SG13G2 MIM.h: a MIM without TopVia1 is an error) is a 1.8 um square (over SG13G2's
            # TopMetal1 width, 1.64 um, which its top metal takes) 0.4 um inside the plate's west,
            # north and south edges (over both kits' MIM enclosure of the via: 0.14, 0.36 um), so
            # that its top metal stays 1.3 um from the plate's east edge: over SG13G2's TopMetal1
            # spacing (1.64 um) to the unit's top metal, 0.2 um inside the unit's MIM, even at
            # the MIM spacing. The top metal (kit(ana,mim,top)) reaches kit(drc,mim_top_over)
            # beyond the contact. Its bottom plate is one with the unit's: 1 um beyond the plate
            # to the west (over both kits' enclosure of the MIM), 2 um north and south, reaching
            # the unit's MIM edge (SKY130 capm.2b flags the gap between two bottom plates, under
            # 1.2 um, where no metal3 fills it).
            set w [lay_u 3.5]; set h [lay_u 2.6]; set e [lay_u 1.0]; set ey [lay_u 2.0]
            set c [lay_u 1.8]; set d [lay_u 0.4]; set o [lay_u %TOPOVER%]
            set px2 [expr {$mx1 - $g}]; set px1 [expr {$px2 - $w}]
            set py1 [expr {($my1 + $my2) / 2 - $h / 2}]; set py2 [expr {$py1 + $h}]
            lay_paint $::kit(ana,mim,bot) [expr {$px1 - $e}] [expr {$py1 - $ey}] $mx1 [expr {$py2 + $ey}]
            lay_paint mimcap $px1 $py1 $px2 $py2
            set cx1 [expr {$px1 + $d}]; set cy1 [expr {$py1 + $d}]
            lay_paint mimcapcontact $cx1 $cy1 [expr {$cx1 + $c}] [expr {$cy1 + $c}]
            if {$o > 0} { lay_paint $::kit(ana,mim,top) [expr {$cx1 - $o}] [expr {$cy1 - $o}] [expr {$cx1 + $c + $o}] [expr {$cy1 + $c + $o}] }
            puts "FAULT %F%: a MIM plate [expr {$g * 0.005}] um from the unit's MIM (min $::kit(ana,mim_space))"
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
