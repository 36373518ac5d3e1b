# Whole-PLL tiler (batch Magic): assembles a composite cell of the topology (pfd, cp, lf, vco,
# div_out, div_fb, and pll from those) from its drawn cells, by the kit's placement table
# layout/<kit>/pll_place.tcl. One script for both kits: every kit difference comes from the
# kit table (kits/<kit>.tcl, keys lay,tile,*) and the placement table.
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/tiler.tcl   with TILE_KIT=<kit> TILE_CELL=<cell>
# in the environment; output build/<kit>/layout/<cell>.{mag,gds} (the cells it places must be
# drawn first: leaf cells by their layout/<kit>/<cell>.tcl, composite cells by this script).
#
# Structure of a composite (internal units, 5 nm):
#   - items: the instances of the cell's subcircuit (netlist/cells/<cell>.sp), or groups built
#     here: 'abut' (analog slices side by side at their abutment pitch, every other one mirrored,
#     port buses joined by abutment) and 'mim'
#     (an m=N mim_unit instance as an array of units whose plates are strapped).
#   - one or two rows of items with one routing channel between them (row 0 under it, row 1
#     over it); items of row 0 stand on y=0, items of row 1 on the channel.
#   - pins: every port label of an item is an escape: its own metal run straight out of the
#     item to the left or right (the side the label is on; a label whose layer is blocked on
#     the way out first goes up one via). In the gap between two items each escape ends on its
#     own column: a via stack up to the vertical layer kit(lay,tile,v) and a vertical wire to
#     its net's track in the channel (horizontal layer kit(lay,tile,h), left-edge packed).
#     Columns of row 1 keep off the columns of row 0, so verticals from both rows never meet.
#     Nets listed in the placement entry's "spaced {..}" get track rows of their own with an empty
#     row beside each (no neighbour at the minimum space).
#   - ports of the composite: their channel track runs to the cell's left edge (the right edge for
#     the ports in the placement entry's "right {..}") and is labelled
#     there (layer kit(lay,tile,h)); a composite placed in a larger one is an item like any
#     other. Supplies are nets like the others (every rail of every item has its own escape).
# Sizes are never typed here: the cells carry them from the topology through the kit table.

source [file join [file dirname [file normalize [info script]]] analog.tcl]

# --- Kit geometry ------------------------------------------------------------------------
# Metal index of a Magic metal layer in kit(lay,tile,metals).
proc tile_mi {layer} {
    set i [lsearch -exact $::kit(lay,tile,metals) $layer]
    if {$i < 0} { error "tiler: $layer is not in kit(lay,tile,metals)" }
    return $i
}
proc tile_metal {i} { return [lindex $::kit(lay,tile,metals) $i] }
# {width space area} of metal layer (internal units, area in um^2).
proc tile_mrule {layer} {
    lassign $::kit(lay,tile,metal,$layer) w s a
    return [list [lay_u $w] [lay_u $s] $a]
}
# Via between metal i and i+1: {type size lx ly ux uy} (pad half-extents beyond the cut on the
# lower and upper metal in x and y).
proc tile_via {i} {
    set t [lindex $::kit(lay,tile,vias) $i]
    lassign $::kit(lay,tile,via,$t) c lx ly ux uy
    return [list $t [lay_u $c] [lay_u $lx] [lay_u $ly] [lay_u $ux] [lay_u $uy]]
}
# Pad of metal i in a via stack through metals a..b at a column: {width height} (x, y).
proc tile_pad {i a b} {
    set w 0; set h 0
    if {$i > $a} {
        lassign [tile_via [expr {$i-1}]] t c lx ly ux uy
        set w [expr {max($w, $c + 2*$ux)}]; set h [expr {max($h, $c + 2*$uy)}]
    }
    if {$i < $b} {
        lassign [tile_via $i] t c lx ly ux uy
        set w [expr {max($w, $c + 2*$lx)}]; set h [expr {max($h, $c + 2*$ly)}]
    }
    lassign [tile_mrule [tile_metal $i]] mw ms ma
    set w [expr {max($w, $mw)}]; set h [expr {max($h, $mw)}]
    # isolated intermediate pads: minimum area, grown along y
    if {$i > $a && $i < $b && $ma > 0} {
        set need [expr {int(ceil($ma * 40000.0 / $w))}]
        set h [expr {max($h, $need + ($need % 2))}]
    }
    return [list [expr {$w + ($w % 2)}] [expr {$h + ($h % 2)}]]
}
# Paints a via stack at (x,y) from metal a to metal b (either order), pads on every metal
# (rot 1: pads turned by 90 degrees, long along y).
proc tile_stack {x y a b {rot 0}} {
    if {$a > $b} { lassign [list $b $a] a b }
    for {set i $a} {$i <= $b} {incr i} {
        lassign [tile_pad $i $a $b] w h
        if {$rot} { lassign [list $h $w] w h }
        lay_paint [tile_metal $i] [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    }
    for {set i $a} {$i < $b} {incr i} {
        lassign [tile_via $i] t c
        lay_paint $t [expr {$x - $c/2}] [expr {$y - $c/2}] [expr {$x - $c/2 + $c}] [expr {$y - $c/2 + $c}]
    }
}
# Width of a column whose stack runs from metal a to the vertical layer, and the space it keeps.
proc tile_colw {a} {
    set v [tile_mi $::kit(lay,tile,v)]
    lassign [tile_mrule $::kit(lay,tile,v)] vw
    set w $vw; set s 0
    set lo [expr {min($a,$v)}]; set hi [expr {max($a,$v)}]
    for {set i $lo} {$i <= $hi} {incr i} {
        lassign [tile_pad $i $lo $hi] pw ph
        lassign [tile_mrule [tile_metal $i]] mw ms
        set w [expr {max($w, $pw)}]; set s [expr {max($s, $ms)}]
    }
    return [list $w $s]
}

# --- Netlist ----------------------------------------------------------------------------
# Composite subcircuit: dict ports, insts (ordered names), inst,<name> {cell nets m}.
proc tile_subckt {cell} {
    set text [regsub -all {\n\+} [ana_generic_text $cell] { }]
    set on 0
    set d [dict create ports {} insts {}]
    foreach line [split $text \n] {
        set t [regexp -inline -all {\S+} $line]
        if {![llength $t] || [string index [lindex $t 0] 0] eq "*"} continue
        if {[string equal -nocase [lindex $t 0] .subckt] && [lindex $t 1] eq $cell} {
            set on 1; dict set d ports [lrange $t 2 end]; continue
        }
        if {!$on} continue
        if {[string match -nocase .ends* [lindex $t 0]]} break
        if {[string toupper [string index [lindex $t 0] 0]] ne "X"} { error "tile_subckt $cell: '$line' is not an instance (every MOS sits in a leaf cell)" }
        set m 1; set rest {}
        foreach tok [lrange $t 1 end] {
            if {[regexp {^m=(.+)$} $tok -> e]} { set m [expr {int(round([size_value $e]))}] } else { lappend rest $tok }
        }
        dict lappend d insts [lindex $t 0]
        dict set d inst,[lindex $t 0] [dict create cell [lindex $rest end] nets [lrange $rest 0 end-1] m $m]
    }
    if {!$on} { error "tile_subckt: no .subckt $cell" }
    return $d
}
# Port order of any cell (leaf or composite).
proc tile_ports {cell} {
    set t [regsub -all {\n\+} [ana_generic_text $cell] { }]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $t -> p]} { error "no .subckt $cell" }
    return [regexp -inline -all {\S+} $p]
}

# --- Items ------------------------------------------------------------------------------
# Reads a cell definition: its bbox (all layers, subcells included) and top-level rects and
# labels. Placed once at the origin to measure, then deleted.
proc tile_defgeom {def} {
    if {[info exists ::tile_geom($def)]} { return $::tile_geom($def) }
    set m [lay_readmag $def]
    box 0 0 0 0
    getcell $def child 0 0 parent 0 0
    identify tile_probe
    select clear
    select cell tile_probe
    set bb [select bbox]
    delete
    select clear
    set g [dict create bbox $bb rects [dict get $m rects] labels [dict get $m labels]]
    set ::tile_geom($def) $g
    return $g
}

# Every rectangle of a cell definition and its subcells, in the definition's coordinates
# (internal units): {layer x1 y1 x2 y2} ...; read from the .mag files of build/<kit>/layout.
proc tile_deeprects {def} {
    if {[info exists ::tile_deep($def)]} { return $::tile_deep($def) }
    set fh [open [file join $::lay_dir $def.mag]]; set text [read $fh]; close $fh
    set k [lay_magscale $text]
    set out [lmap r [dict get [lay_readmag $def] rects] { expr {[lindex $r 0] in {checkpaint} ? [continue] : $r} }]
    set cur {}
    foreach line [split $text \n] {
        if {[regexp {^use (\S+)} $line -> c]} { set cur $c }
        if {$cur ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            set c [expr {$k*$c}]; set f [expr {$k*$f}]
            foreach r [tile_deeprects $cur] {
                lassign $r ly x1 y1 x2 y2
                set p1x [expr {$a*$x1 + $b*$y1 + $c}]; set p1y [expr {$d*$x1 + $e*$y1 + $f}]
                set p2x [expr {$a*$x2 + $b*$y2 + $c}]; set p2y [expr {$d*$x2 + $e*$y2 + $f}]
                lappend out [list $ly [expr {min($p1x,$p2x)}] [expr {min($p1y,$p2y)}] [expr {max($p1x,$p2x)}] [expr {max($p1y,$p2y)}]]
            }
            set cur ""
        }
    }
    set ::tile_deep($def) $out
    return $out
}

# Resistor mask hints of a cell definition and its subcells (def coordinates): {name rect} of
# every resistor of the kit generator (cells named after kit(mag,res)) per kit(ana,res_hints).
# Magic keeps mask hints in memory but writes them empty into the .mag, so a cell loaded from
# its .mag has lost them: the composite carries the hints of everything it places.
proc tile_reshints {def} {
    global kit
    if {[info exists ::tile_hint($def)]} { return $::tile_hint($def) }
    set out {}
    set gen [namespace tail $kit(mag,res)]
    if {[string match ${gen}_* $def]} {
        set rects [ana_readmag $def]
        foreach h $kit(ana,res_hints) {
            lassign $h hname grow layers
            set bb [ana_layer_bbox $rects $layers]
            if {$bb eq {}} continue
            lassign $bb a1 b1 a2 b2
            set g [lay_u $grow]
            lappend out [list $hname [list [expr {$a1-$g}] [expr {$b1-$g}] [expr {$a2+$g}] [expr {$b2+$g}]]]
        }
    } else {
        set fh [open [file join $::lay_dir $def.mag]]; set text [read $fh]; close $fh
        set k [lay_magscale $text]
        set cur ""
        foreach line [split $text \n] {
            if {[regexp {^use (\S+)} $line -> c]} { set cur $c }
            if {$cur ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
                set c [expr {$k*$c}]; set f [expr {$k*$f}]
                foreach h [tile_reshints $cur] {
                    lassign $h hname r
                    lassign $r x1 y1 x2 y2
                    set p1x [expr {$a*$x1 + $b*$y1 + $c}]; set p1y [expr {$d*$x1 + $e*$y1 + $f}]
                    set p2x [expr {$a*$x2 + $b*$y2 + $c}]; set p2y [expr {$d*$x2 + $e*$y2 + $f}]
                    lappend out [list $hname [list [expr {min($p1x,$p2x)}] [expr {min($p1y,$p2y)}] [expr {max($p1x,$p2x)}] [expr {max($p1y,$p2y)}]]]
                }
                set cur ""
            }
        }
    }
    set ::tile_hint($def) $out
    return $out
}

# Escapes of a cell definition's port labels (def coordinates): list of
#   {port side y layer x0 w via}: the escape runs on metal 'layer' (index) from x0 to the item
#   edge on 'side', width w; via 1: a via from the label's layer up to 'layer' at x0 first.
proc tile_escapes {def} {
    global kit
    set g [tile_defgeom $def]
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    set rects [tile_deeprects $def]
    set out {}
    foreach l [dict get $g labels] {
        lassign $l name ly x y
        if {[lsearch -exact $kit(lay,tile,metals) $ly] < 0} {
            # a label on a contact: the lowest metal the contact carries
            set m {}
            foreach mm $kit(lay,tile,metals) { if {$ly in $kit(lay,tile,carry,$mm)} { set m $mm; break } }
            if {$m eq {}} { error "tile_escapes $def: label $name on $ly (not a routing metal)" }
            set ly $m
        }
        set side [expr {$x - $bx1 <= $bx2 - $x ? "left" : "right"}]
        set mi [tile_mi $ly]
        # the label's shape and everything touching it on its layer
        set same {}; set carry {}
        foreach r $rects {
            if {[lindex $r 0] eq $ly} { lappend same [lrange $r 1 4] }
            if {[lindex $r 0] in $kit(lay,tile,carry,$ly)} { lappend carry [lrange $r 1 4] }
        }
        set comps [lay_components [lmap r $same {list $ly {*}$r}] [list $ly]]
        set own {}
        foreach c $comps { lassign $c a b cc d; if {$a <= $x && $x <= $cc && $b <= $y && $y <= $d} { set own $c } }
        if {$own eq {}} { error "tile_escapes $def: label $name has no $ly paint of the cell under it" }
        # width: the shape's height at the label, at most kit(lay,tile,escw_max)
        set w 0
        foreach r $same {
            lassign $r a b cc d
            if {$a <= $x && $x <= $cc && $b <= $y && $y <= $d} { set w [expr {max($w, $d - $b)}] }
        }
        set w [expr {max(min($w, [lay_u $kit(lay,tile,escw_max)]), [lindex [tile_mrule $ly] 0])}]
        set ex [expr {$side eq "left" ? $bx1 : $bx2}]
        if {![tile_blocked $carry $own $x $ex $y $w [lindex [tile_mrule $ly] 1]]} {
            lappend out [list $name $side $y $mi $x $w 0]
            continue
        }
        # blocked on its own layer: one via up, the escape on the next metal, which must be free
        set up [tile_metal [expr {$mi+1}]]
        set w2 [tcl::mathfunc::max {*}[tile_pad [expr {$mi+1}] $mi [expr {$mi+1}]]]
        set w2 [expr {max($w2, [lindex [tile_mrule $up] 0])}]
        set other {}
        foreach r $rects { if {[lindex $r 0] in $kit(lay,tile,carry,$up)} { lappend other [lrange $r 1 4] } }
        if {[tile_blocked $other {} $x $ex $y $w2 [lindex [tile_mrule $up] 1]]} { error "tile_escapes $def: no way out for $name on $ly or $up" }
        lappend out [list $name $side $y [expr {$mi+1}] $x $w2 1]
    }
    return $out
}
# Does a run at y (width w) from x to ex meet a shape of 'rects' outside component 'own'?
proc tile_blocked {rects own x ex y w {s 0}} {
    global kit
    set a [expr {min($x,$ex)}]; set b [expr {max($x,$ex)}]
    set y1 [expr {$y - $w/2 - $s}]; set y2 [expr {$y + $w/2 + $s}]
    foreach r $rects {
        lassign $r c1 d1 c2 d2
        if {$c2 <= $a || $c1 >= $b || $d2 <= $y1 || $d1 >= $y2} continue
        if {$own ne {}} {
            lassign $own o1 p1 o2 p2
            if {$c1 >= $o1 && $c2 <= $o2 && $d1 >= $p1 && $d2 <= $p2} continue
        }
        return 1
    }
    return 0
}

# Item of the placement table -> dict def name pins {{net side y layer x0 w via} ...} (def
# coordinates); groups are built into their own cell first.
proc tile_item {sub spec} {
    set kind [lindex $spec 0]
    if {$kind eq "abut"} { return [tile_abut $sub {*}[lrange $spec 1 end]] }
    if {$kind eq "mim"}  { return [tile_mim  $sub {*}[lrange $spec 1 end]] }
    if {$kind eq "ring"} { return [tile_ring $sub {*}[lrange $spec 1 end]] }
    set inst $spec
    if {![dict exists $sub inst,$inst]} { error "tiler: no instance $inst in [dict get $sub ports]" }
    set iv [dict get $sub inst,$inst]
    if {[dict get $iv m] != 1} { error "tiler: $inst has m=[dict get $iv m]: place it as {mim $inst <columns>}" }
    set def [dict get $iv cell]
    return [dict create def $def name $inst pins [tile_map_pins $def [dict get $iv nets] $inst]]
}
# Escapes of def with their nets (the instance's nets in the def's port order).
proc tile_map_pins {def nets inst} {
    set ports [tile_ports $def]
    set pins {}
    foreach e [tile_escapes $def] {
        set i [lsearch -exact $ports [lindex $e 0]]
        if {$i < 0} { error "tiler: $def label [lindex $e 0] is not a port" }
        lappend pins [lreplace $e 0 0 [lindex $nets $i]]
    }
    foreach p $ports {
        if {![tile_has_label $def $p]} { error "tiler: $inst ($def) port $p has no label" }
    }
    return $pins
}
proc tile_has_label {def p} {
    foreach l [dict get [tile_defgeom $def] labels] { if {[lindex $l 0] eq $p} { return 1 } }
    return 0
}

# --- Groups -----------------------------------------------------------------------------
# abut: analog slices 'insts' (same cell, same nets) side by side at the abutment pitch (the
# cell's FIXED_BBOX width: the edge ring sides lie on each other, wells and tap bars merge, the
# port buses join), every other one mirrored (the slices' interdigitated rows then continue
# ABBA across the group). Labels of the first slice are repeated on own paint of the group
# cell.
proc tile_abut {sub name insts} {
    global kit
    set first [dict get $sub inst,[lindex $insts 0]]
    set cell [dict get $first cell]
    foreach i $insts {
        set iv [dict get $sub inst,$i]
        if {[dict get $iv cell] ne $cell || [dict get $iv nets] ne [dict get $first nets]} {
            error "tiler: abut group $name: $i differs from [lindex $insts 0] (cell or nets)"
        }
    }
    set def ${::lay_cell}_$name
    set parent $::lay_cell
    tile_subcell_begin $def
    lassign [tile_fbb $cell] fx1 fy1 fx2 fy2
    set pitch [expr {$fx2 - $fx1}]
    lassign [dict get [tile_defgeom $cell] bbox] gx1 gy1 gx2 gy2
    set x 0
    set k 0
    foreach i $insts {
        box 0 0 0 0
        getcell $cell child 0 0 parent [expr {$x - $fx1}] [expr {-$fy1}]
        identify $i
        if {$k % 2} {
            # mirror: 'sideways' flips about the instance's bbox centre, so a def point u lands
            # at gx1+gx2+ox-u; the abutment box's left edge (image of fx2) is moved back to x
            select clear; select cell $i
            sideways
            set dx [expr {$fx1 + $fx2 - $gx1 - $gx2}]
            if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
        }
        select clear
        set x [expr {$x + $pitch}]
        incr k
    }
    # labels of the first slice, on own paint (a label on subcell paint only is not a net of
    # the flat extraction)
    set hw [expr {[lay_u $kit(lay,tile,escw_max)]/4}]
    foreach l [dict get [tile_defgeom $cell] labels] {
        lassign $l lname ly lx lyy
        set r [list [expr {$lx-$fx1-$hw}] [expr {$lyy-$fy1-$hw}] [expr {$lx-$fx1+$hw}] [expr {$lyy-$fy1+$hw}]]
        lay_paint $ly {*}$r
        lay_port $lname $ly $r
    }
    tile_subcell_end $def $parent
    return [dict create def $def name $name pins [tile_map_pins_as $def $cell [dict get $first nets] $name]]
}
# ring: row cells drawn with their pins over the cell (lay_rowcell -pins over, or the compact
# ring cells of layout/common.tcl: a pad on kit(lay,tile,v) per signal port, in distinct
# columns) abutted in the given order on one row, rails on each other (a cell without a vdd
# port gets the vdd rail painted across it); optionally a second row above, upside down on the
# first one's vdd rail (row1), placed so that its instance align1 stands over the first row's
# align0: a ring folded in two, every ring net between neighbours. Their nets are joined over
# the cells: one lane per net on kit(lay,tile,h) spanning its pads only (left-edge packed,
# each net on the free lane nearest its pads, a free lane between two nets where there is
# room), a vertical on kit(lay,tile,v) from every pad to its lane. Issue 14: the ring's nets
# no longer leave the row for a routing channel (18..45 fF of wiring per ring net on the
# tiled SKY130 VCO before). Nets that leave the group (ports of the composite or nets of its
# other items) run on their lane to the group edge, the right one for the nets in 'right', and
# are labelled there; vdd and vss on the rails at their left ends (the second row's vss rail
# too: the composite joins the two). Writes build/<kit>/layout/<group>.route (lanes as tracks,
# verticals as columns: row 1 for a pad above its lane, 0 below), as tile_cell does for its
# channel.
proc tile_ring {sub name insts {right {}} {row1 {}} {align {}}} {
    global kit
    set def ${::lay_cell}_$name
    set parent $::lay_cell
    # nets of the composite used outside the group
    set outside [dict get $sub ports]
    foreach i [dict get $sub insts] {
        if {$i in $insts || $i in $row1} continue
        lappend outside {*}[dict get $sub inst,$i nets]
    }
    set rw [lay_u $kit(lay,rail_w)]
    lassign [tile_mrule $kit(mag,m1)] m1w m1s
    # cells, widths, x of each row
    set H {}
    foreach r {0 1} lst [list $insts $row1] {
        set x 0
        foreach i $lst {
            if {![dict exists $sub inst,$i]} { error "tiler: ring group $name: no instance $i" }
            set cell [dict get $sub inst,$i cell]
            set f [file join $::lay_dir $cell.abut]
            if {![file exists $f]} { error "tiler: ring group $name: $i ($cell) is not a row cell (no $f)" }
            set fh [open $f]; set a [string trim [read $fh]]; close $fh
            if {$H eq {}} { set H [dict get $a height] } elseif {[dict get $a height] != $H} { error "tiler: ring group $name: $cell is [dict get $a height] um high, not $H" }
            set ab($i) $a
            set xi($i) $x
            # the cell's bounding box measured now, before anything is placed (tile_defgeom
            # places and deletes a probe instance)
            tile_defgeom $cell
            set x [expr {$x + [lay_u [dict get $a width]]}]
        }
    }
    set Hu [lay_u $H]
    set off0 0; set off1 0
    if {[llength $row1]} {
        lassign $align a1 a0
        if {![info exists xi($a1)] || ![info exists xi($a0)] || $a1 ni $row1 || $a0 ni $insts} { error "tiler: ring group $name: align {$align} names no instance of each row" }
        set d [expr {$xi($a0) - $xi($a1)}]
        if {$d >= 0} { set off1 $d } else { set off0 [expr {-$d}] }
    }
    # The second row's vdd rail g over the first one's: its devices' diffusions and gates
    # mirrored over those of the first row keep kit(lay,ringgap) apart (the rings of the loads
    # come close to the rail); the rails are joined by metal1 and the wells by nwell over it.
    set g 0
    if {[llength $row1]} {
        set skip [list nwell pwell checkpaint]
        foreach m $kit(lay,tile,metals) { lappend skip {*}$kit(lay,tile,carry,$m) }
        set t -1e9
        foreach i [concat $insts $row1] {
            foreach r [tile_deeprects [dict get $sub inst,$i cell]] {
                if {[lindex $r 0] in $skip} continue
                set t [expr {max($t, [lindex $r 4] - $Hu)}]
            }
        }
        set g [expr {max(0, 2*$t + [lay_u $kit(lay,ringgap)])}]
        set g [expr {$g + ($g % 2)}]
    }
    set Y1 [expr {2*$Hu + $g}]
    tile_subcell_begin $def
    set pads {}
    set fills {}
    set Wg 0
    set rx {}; set cx {}
    foreach r {0 1} lst [list $insts $row1] off [list $off0 $off1] {
        foreach i $lst {
            set iv [dict get $sub inst,$i]
            set cell [dict get $iv cell]
            set a $ab($i)
            set x [expr {$xi($i) + $off}]
            set W [lay_u [dict get $a width]]
            # (the second row placed 2H up first: Magic places no instance exactly over an
            # instance of the same cell, as the first row's would be before the flip)
            set y0 [expr {$r == 1 ? $Y1 : 0}]
            box 0 0 0 0
            getcell $cell child 0 0 parent $x $y0
            identify $i
            if {$r == 1} {
                # upside down over the vdd rails: y -> 2H + g - y ('upsidedown' flips about
                # the instance's bounding box)
                lassign [dict get [tile_defgeom $cell] bbox] bx1 by1 bx2 by2
                select clear; select cell $i
                upsidedown
                set dy [expr {$Y1 - $by1 - $by2 - $y0}]
                if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
            }
            select clear
            set pmap [dict create]
            foreach p [tile_ports $cell] n [dict get $iv nets] { dict set pmap $p $n }
            set hasvdd 0
            foreach pin [dict get $a pins] {
                lassign $pin pn side py px
                if {$pn eq "vdd"} { set hasvdd 1 }
                if {$side eq "rail"} continue
                if {$side ne "over"} { error "tiler: ring group $name: $cell pin $pn is on the cell edge (draw it with -pins over)" }
                set yy [lay_u $py]
                if {$r == 1} { set yy [expr {$Y1 - $yy}] }
                lappend pads [list [dict get $pmap $pn] [expr {$x + [lay_u $px]}] $yy $i]
            }
            if {!$hasvdd} { lappend fills [list $x [expr {$x + $W}] $cell [expr {$r == 1 ? $Hu + $g : $Hu}]] }
            set Wg [expr {max($Wg, $x + $W)}]
            dict lappend rx $r $x
            dict lappend cx $r [list $x [expr {$x + $W}] $cell $hasvdd]
        }
    }
    # the vdd rail across cells without one (nothing of theirs on metal1 within a space of it)
    foreach fl $fills {
        lassign $fl x1 x2 cell yr
        foreach r [tile_deeprects $cell] {
            lassign $r ly a b c d
            if {$ly in $kit(lay,tile,carry,$kit(mag,m1)) && $d > $Hu - $rw/2 - $m1s} { error "tiler: ring group $name: $cell has metal1 under the vdd rail" }
        }
        lay_paint $kit(mag,m1) $x1 [expr {$yr - $rw/2}] $x2 [expr {$yr + $rw/2}]
    }
    # the two vdd rails joined into one over the whole group (where one row stands alone the
    # other's side is empty), and the n-wells of both rows joined by a well under it (the
    # wells of the two rows would otherwise face each other closer than their spacing)
    if {[llength $row1]} {
        lay_paint $kit(mag,m1) 0 [expr {$Hu - $rw/2}] $Wg [expr {$Hu + $g + $rw/2}]
        set wn [expr {max($g, [lay_u $kit(lay,nwell_w)])/2}]
        lay_paint $kit(mag,nwell) 0 [expr {$Hu + $g/2 - $wn}] $Wg [expr {$Hu + $g/2 + $wn}]
        foreach c0 [dict get $cx 0] {
            lassign $c0 a0 b0 cell0 v0
            foreach c1 [dict get $cx 1] {
                lassign $c1 a1 b1 cell1 v1
                set xa [expr {max($a0,$a1)}]; set xb [expr {min($b0,$b1)}]
                if {$xa >= $xb || !$v0 || !$v1} continue
                set w0 [lmap r [tile_deeprects $cell0] {expr {[lindex $r 0] eq $kit(mag,nwell) ? $r : [continue]}}]
                set w1 [lmap r [tile_deeprects $cell1] {expr {[lindex $r 0] eq $kit(mag,nwell) ? $r : [continue]}}]
                if {![llength $w0] || ![llength $w1]} continue
                set wa [expr {max($a0 + [tcl::mathfunc::min {*}[lmap r $w0 {lindex $r 1}]], $a1 + [tcl::mathfunc::min {*}[lmap r $w1 {lindex $r 1}]])}]
                set wb [expr {min($a0 + [tcl::mathfunc::max {*}[lmap r $w0 {lindex $r 3}]], $a1 + [tcl::mathfunc::max {*}[lmap r $w1 {lindex $r 3}]])}]
                if {$wa < $wb} { lay_paint $kit(mag,nwell) $wa $Hu $wb [expr {$Hu + $g}] }
            }
        }
    }
    set Ht [expr {[llength $row1] ? $Y1 : $Hu}]
    # lanes
    set v [tile_mi $kit(lay,tile,v)]; set h [tile_mi $kit(lay,tile,h)]
    lassign [tile_mrule $kit(lay,tile,v)] vw vs
    lassign [tile_mrule $kit(lay,tile,h)] hw hs
    lassign [tile_via $v] vt vc vlx vly vux vuy
    set lw [expr {max($hw, $vc + 2*$vuy)}]; set lw [expr {$lw + ($lw % 2)}]
    set lwx [expr {max($hw, $vc + 2*$vux)/2}]
    set lp [expr {$lw + $hs}]
    # verticals as wide as the via pads they meet (no notches)
    set vww [expr {max($vw, [lindex [tile_pad $v $v $h] 0])}]
    set nl [expr {int(($Ht - $lw) / $lp) + 1}]
    set y0 [expr {($Ht - ($nl-1)*$lp) / 2}]
    set y0 [expr {$y0 - ($y0 % 2)}]
    set lanes {}
    for {set k 0} {$k < $nl} {incr k} { lappend lanes [expr {$y0 + $k*$lp}] }
    set nets [dict create]
    foreach p $pads { dict lappend nets [lindex $p 0] $p }
    set spans {}
    dict for {n ps} $nets {
        if {[llength $ps] < 2 && $n ni $outside} continue
        set xs [lmap p $ps {lindex $p 1}]
        set a [expr {[tcl::mathfunc::min {*}$xs] - $lwx}]; set b [expr {[tcl::mathfunc::max {*}$xs] + $lwx}]
        if {$n in $outside} { if {$n in $right} { set b $Wg } else { set a 0 } }
        # at least the layer's minimum area
        lassign [tile_mrule $kit(lay,tile,h)] - - ha
        set need [expr {int(ceil($ha * 40000.0 / $lw))}]
        if {$b - $a < $need} { set e [expr {($need - ($b - $a) + 1)/2}]; set a [expr {$a - $e}]; set b [expr {$b + $e}] }
        lappend spans [list $n $a $b]
    }
    # lane occupation: list of {a b} per lane
    set occ [dict create]
    foreach y $lanes { dict set occ $y {} }
    proc _free {occ y a b gap} {
        if {![dict exists $occ $y]} { return 1 }
        foreach ab [dict get $occ $y] { lassign $ab c d; if {$a < $d + $gap && $c < $b + $gap} { return 0 } }
        return 1
    }
    set ly [dict create]
    foreach s [lsort -integer -index 1 $spans] {
        lassign $s n a b
        set ys [lmap p [dict get $nets $n] {lindex $p 2}]
        set ym [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        set best {}; set bc {}
        foreach y $lanes {
            if {![_free $occ $y $a $b $hs]} continue
            # a neighbouring lane taken over the same stretch costs a lane pitch of distance
            set c [expr {abs($y - $ym)}]
            foreach yn [list [expr {$y - $lp}] [expr {$y + $lp}]] { if {![_free $occ $yn $a $b 0]} { set c [expr {$c + $lp}] } }
            if {$best eq {} || $c < $bc} { set best $y; set bc $c }
        }
        if {$best eq {}} { error "tiler: ring group $name: no free lane for $n ($nl lanes over the [expr {$Ht/200.0}] um group)" }
        dict lappend occ $best [list $a $b]
        dict set ly $n [list $best $a $b]
    }
    set fh [open [file join $::lay_dir $def.route] w]
    dict for {n yab} $ly {
        lassign $yab y a b
        lay_paint $kit(lay,tile,h) $a [expr {$y - $lw/2}] $b [expr {$y + $lw/2}]
        puts $fh [list track $n $y $a $b $lw]
        foreach p [dict get $nets $n] {
            lassign $p - px py
            lay_paint $kit(lay,tile,v) [expr {$px - $vww/2}] [expr {min($py,$y)}] [expr {$px + $vww/2}] [expr {max($py,$y)}]
            tile_stack $px $y $v $h
            puts $fh [list col $n $px [expr {$py > $y ? 1 : 0}]]
        }
    }
    close $fh
    # labels: nets leaving the group at their lane's end, the rails at their left ends
    foreach n [dict keys $ly] {
        if {$n ni $outside} continue
        lassign [dict get $ly $n] y a b
        set e [expr {$n in $right ? $b - $lw : $a}]
        lay_port $n $kit(lay,tile,h) [list $e [expr {$y - $lw/2}] [expr {$e + $lw}] [expr {$y + $lw/2}]]
    }
    # (vdd in the middle of the joined rails: its escape, at most kit(lay,tile,escw_max) wide,
    # then stays inside them)
    set rails [list vss 0 [tcl::mathfunc::min {*}[dict get $rx 0]] vdd [expr {$Hu + $g/2}] [tcl::mathfunc::min {*}[dict get $rx 0]]]
    if {[llength $row1]} { lappend rails vss $Y1 [tcl::mathfunc::min {*}[dict get $rx 1]] }
    set seen {}
    foreach {n y x} $rails {
        if {$n ni $outside} continue
        set r [list $x [expr {$y - $rw/2}] [expr {$x + $lw}] [expr {$y + $rw/2}]]
        lay_paint $kit(mag,m1) {*}$r
        if {$n in $seen} {
            # a second label of the net (not a second port): the composite joins the rails
            box [lay_cx $r] [lay_cy $r] [lay_cx $r] [lay_cy $r]
            label $n c $kit(mag,m1)
        } else {
            lay_port $n $kit(mag,m1) $r [expr {$n eq "vdd" ? "power" : "ground"}]
        }
        lappend seen $n
    }
    tile_subcell_end $def $parent
    puts "TILE ring $name: [join $insts { }][expr {[llength $row1] ? " / [join $row1 { }]" : ""}], [format %.2f [expr {$Wg/200.0}]] um wide, [dict size $ly] nets on $nl lanes"
    set pins {}
    foreach e [tile_escapes $def] { lappend pins $e }
    return [dict create def $def name $name pins $pins]
}
# As tile_map_pins, the port order of cell 'ports_of'.
proc tile_map_pins_as {def ports_of nets inst} {
    set ports [tile_ports $ports_of]
    set pins {}
    foreach e [tile_escapes $def] {
        set i [lsearch -exact $ports [lindex $e 0]]
        if {$i < 0} { error "tiler: $def label [lindex $e 0] is not a port of $ports_of" }
        lappend pins [lreplace $e 0 0 [lindex $nets $i]]
    }
    return $pins
}
# FIXED_BBOX of a cell definition (internal units).
proc tile_fbb {cell} {
    set fb [dict get [lay_readmag $cell] fbb]
    if {$fb eq {}} { error "tiler: $cell has no FIXED_BBOX (abutment box)" }
    return $fb
}
# A sub-cell built in the same session: switch to it, later back to the parent.
proc tile_subcell_begin {def} {
    foreach f [glob -nocomplain -directory $::lay_dir $def.mag] { file delete $f }
    catch {unset ::tile_geom($def)}
    load $def -silent
    set ::lay_cell $def
    set ::lay_nport 0
}
proc tile_subcell_end {def parent} {
    select top cell
    save $def
    load $parent
    set ::lay_cell $parent
}

# mim: instance 'inst' (mim_unit with m=N) as an array of N units, 'cols' per row, at the
# unit's abutment pitch. Bottom plates (kit(lay,tile,mim,bot)) joined by bridges between
# neighbours; top plates (kit(lay,tile,mim,top)) joined column by column by bridges and the
# columns by a bus under the array; both brought to the array's left edge, where the ports
# are labelled.
proc tile_mim {sub inst cols} {
    global kit
    set iv [dict get $sub inst,$inst]
    set unit [dict get $iv cell]
    set n [dict get $iv m]
    set def ${::lay_cell}_$inst
    set parent $::lay_cell
    tile_subcell_begin $def
    lassign [tile_fbb $unit] fx1 fy1 fx2 fy2
    set px [expr {$fx2-$fx1}]; set py [expr {$fy2-$fy1}]
    # the capacitor inside the unit: plate and top-contact geometry (unit coordinates)
    set capdef [lindex [dict values [lay_instances $unit]] 0 0]
    set cr [ana_readmag $capdef]
    set T $kit(lay,tile,mim,top); set B $kit(lay,tile,mim,bot)
    set bot [ana_layer_bbox $cr [list $B]]
    set topc [ana_layer_bbox $cr {mimcapcontact}]
    set mim [ana_layer_bbox $cr {mimcap mimcapcontact}]
    set bw [lay_u $kit(lay,tile,mim,bridge)]
    lassign [tile_mrule $T] tw ts
    lassign [tile_mrule $B] bmw bms
    set rowsn [expr {int(ceil(double($n)/$cols))}]
    set k 0
    for {set j 0} {$j < $rowsn} {incr j} {
        for {set i 0} {$i < $cols && $k < $n} {incr i} {
            set x [expr {$i*$px - $fx1}]; set y [expr {$j*$py - $fy1}]
            box 0 0 0 0
            getcell $unit child 0 0 parent $x $y
            identify U$k
            select clear
            set at($i,$j) [list $x $y]
            incr k
        }
    }
    proc _sh {r x y} { lassign $r a b c d; list [expr {$a+$x}] [expr {$b+$y}] [expr {$c+$x}] [expr {$d+$y}] }
    set cx [expr {([lindex $topc 0]+[lindex $topc 2])/2}]
    set tcy [expr {([lindex $topc 1]+[lindex $topc 3])/2}]
    set cy [expr {([lindex $bot 1]+[lindex $bot 3])/2}]
    set bcx [expr {([lindex $bot 0]+[lindex $bot 2])/2}]
    foreach key [array names at] {
        lassign [split $key ,] i j
        lassign $at($key) x y
        # bottom plates: bridge to the right and upper neighbours
        if {[info exists at([expr {$i+1}],$j)]} {
            lay_paint $B [expr {[lindex $bot 2]+$x-$bw}] [expr {$cy+$y-$bw/2}] [expr {[lindex $bot 0]+$x+$px+$bw}] [expr {$cy+$y+$bw/2}]
        }
        if {[info exists at($i,[expr {$j+1}])]} {
            lay_paint $B [expr {$bcx+$x-$bw/2}] [expr {[lindex $bot 3]+$y-$bw}] [expr {$bcx+$x+$bw/2}] [expr {[lindex $bot 1]+$y+$py+$bw}]
        }
        # top contacts: (via up to the strap layer,) bridge to the upper neighbour
        if {[llength $kit(lay,tile,mim,topvia)]} {
            lassign $kit(lay,tile,mim,topvia) vt vs
            set vs [lay_u $vs]
            lay_paint $T [expr {$cx+$x-$bw/2}] [expr {$tcy+$y-$bw/2}] [expr {$cx+$x+$bw/2}] [expr {$tcy+$y+$bw/2}]
            lay_paint $vt [expr {$cx+$x-$vs/2}] [expr {$tcy+$y-$vs/2}] [expr {$cx+$x-$vs/2+$vs}] [expr {$tcy+$y-$vs/2+$vs}]
        }
        if {[info exists at($i,[expr {$j+1}])]} {
            lay_paint $T [expr {$cx+$x-$bw/2}] [expr {$tcy+$y}] [expr {$cx+$x+$bw/2}] [expr {$tcy+$y+$py}]
        }
    }
    # bus under the array (top net), below every unit shape by the larger metal space
    set ub [dict get [tile_defgeom $unit] bbox]
    set sp [expr {max($ts, $bms) + [lay_u $kit(lay,tile,mim,busgap)]}]
    set busw [expr {max($tw, $bw)}]
    set ybt [expr {[lindex $ub 1] - $fy1 - $sp}]
    set yb [expr {$ybt - $busw}]
    set ncol [expr {min($cols, $n)}]
    set edge [expr {-[lay_u $kit(lay,tile,mim,edge)]}]
    lay_paint $T $edge $yb [expr {($ncol-1)*$px - $fx1 + $cx + $bw/2}] $ybt
    for {set i 0} {$i < $ncol} {incr i} {
        lassign $at($i,0) x y
        lay_paint $T [expr {$cx+$x-$bw/2}] $yb [expr {$cx+$x+$bw/2}] [expr {$tcy+$y}]
    }
    # bottom plate to the left edge, halfway up the first unit
    lassign $at(0,0) x y
    set bb [list $edge [expr {$cy+$y-$bw/2}] [expr {[lindex $bot 0]+$x+$bw}] [expr {$cy+$y+$bw/2}]]
    lay_paint $B {*}$bb
    set ports [tile_ports $unit]
    set lw [lay_u $kit(lay,tile,escw_max)]
    lay_port [lindex $ports 1] $B [list $edge [lindex $bb 1] [expr {$edge+$lw}] [lindex $bb 3]]
    lay_port [lindex $ports 0] $T [list $edge $yb [expr {$edge+$lw}] $ybt]
    tile_subcell_end $def $parent
    puts "TILE mim $inst: $n units of $unit, $cols per row, $rowsn rows"
    return [dict create def $def name $inst pins [tile_map_pins_as $def $unit [dict get $iv nets] $inst]]
}

# --- Rows, columns, channel ---------------------------------------------------------------
# Builds composite 'cell' from the placement table entry tile($cell): rows {row0 ?row1?}.
proc tile_cell {cell} {
    global kit tile
    if {![info exists tile($cell)]} { error "tiler: no entry tile($cell) in layout/$kit(name)/pll_place.tcl" }
    set sub [tile_subckt $cell]
    set rows [dict get $tile($cell) rows]
    if {[llength $rows] < 1 || [llength $rows] > 2} { error "tiler: $cell: one or two rows" }
    # every instance placed exactly once
    set placed {}
    set R {}
    foreach row $rows {
        set items {}
        foreach spec $row {
            set it [tile_item $sub $spec]
            if {[lindex $spec 0] eq "ring"} { lappend placed {*}[lindex $spec 2] {*}[lindex $spec 4] } \
            elseif {[lindex $spec 0] eq "abut"} { lappend placed {*}[lindex $spec 2] } \
            elseif {[lindex $spec 0] eq "mim"} { lappend placed [lindex $spec 1] } \
            else { lappend placed $spec }
            lappend items $it
        }
        lappend R $items
    }
    foreach i [dict get $sub insts] { if {$i ni $placed} { error "tiler: $cell: instance $i not in the placement table" } }
    # nets with more than one pin (or a port) are routed
    set cnt [dict create]
    foreach items $R { foreach it $items { foreach p [dict get $it pins] { dict incr cnt [lindex $p 0] } } }
    set ports [dict get $sub ports]
    set clear [lay_u $kit(lay,tile,clear)]
    set mingap [lay_u $kit(lay,tile,gap)]
    set v [tile_mi $kit(lay,tile,v)]
    # --- horizontal placement row by row
    set cols {}
    set r 0
    foreach items $R {
        set x 0
        set prev {}
        set k 0
        foreach it [concat $items [list {}]] {
            # gap: right escapes of prev, left escapes of it
            # Column order: an escape passes the columns nearer its item; their verticals run from
            # their pins towards the channel (up from row 0, down from row 1), so the nearer
            # column must have its pin further towards the channel (no escape on the vertical
            # layer meets a vertical).
            set er {}; set el {}
            if {$prev ne {}} { foreach p [dict get $prev pins] { if {[lindex $p 1] eq "right"} { lappend er [list $prev $p] } } }
            if {$it ne {}}   { foreach p [dict get $it pins]   { if {[lindex $p 1] eq "left"}  { lappend el [list $it $p] } } }
            set up [expr {$r == 0 ? "-decreasing" : "-increasing"}]
            set dn [expr {$r == 0 ? "-increasing" : "-decreasing"}]
            set er [lsort $up -command [list apply {{a b} { expr {[lindex $a 1 2] - [lindex $b 1 2]} }}] $er]
            set el [lsort $dn -command [list apply {{a b} { expr {[lindex $a 1 2] - [lindex $b 1 2]} }}] $el]
            set esc [concat $er $el]
            set cur [expr {$prev eq {} ? $x : $x + $clear}]
            set last {}
            foreach e $esc {
                lassign $e owner p
                set net [lindex $p 0]
                if {[dict get $cnt $net] < 2 && $net ni $ports} continue
                lassign [tile_colw [lindex $p 3]] cw cs
                set cx [expr {$cur + $cw/2}]
                if {$last ne {}} { set cx [expr {max($cx, [lindex $last 0] + ([lindex $last 1] + $cw)/2 + max([lindex $last 2], $cs))}] }
                # row 1: keep off the columns of row 0
                if {$r == 1} {
                    set moved 1
                    while {$moved} {
                        set moved 0
                        foreach c $cols {
                            if {[dict get $c row] != 0} continue
                            set need [expr {([dict get $c w] + $cw)/2 + max([dict get $c s], $cs)}]
                            if {abs($cx - [dict get $c x]) < $need} { set cx [expr {[dict get $c x] + $need}]; set moved 1 }
                        }
                    }
                }
                set cx [expr {$cx + ($cx % 2)}]
                lappend cols [dict create row $r x $cx w $cw s $cs net $net owner [dict get $owner name] pin $p]
                set last [list $cx $cw $cs]
                set cur [expr {$cx + $cw/2}]
            }
            if {$it eq {}} break
            # place the item: its bbox left at cur + clear (or x + gap)
            lassign [dict get [tile_defgeom [dict get $it def]] bbox] bx1 by1 bx2 by2
            # x: right edge of the previous item; cur: right edge of the last column
            if {$prev eq {}} { set left [expr {$last eq {} ? 0 : $cur + $clear}] } \
            else { set left [expr {max($x + $mingap, $last eq {} ? 0 : $cur + $clear)}] }
            set left [expr {$left + ($left % 2)}]
            dict set it dx [expr {$left - $bx1}]
            dict set it row $r
            set x [expr {$left + $bx2 - $bx1}]
            set prev $it
            lset R $r $k $it
            incr k
        }
        set rowx($r) $x
        incr r
    }
    # --- direct nets: a net of two pins only, a right escape of one item and a left escape of
    # its neighbour in the same row (not a port, neither escape on the vertical layer), is joined
    # in the gap between them: the left item's column runs from its pin to the right item's
    # pin height only, and the right item's escape runs on to that column; no channel track
    # (issue 14: the VCO outputs and the duty corrector's clocks crossed the channel and back).
    set vix [tile_mi $kit(lay,tile,v)]
    set direct [dict create]
    set bynet [dict create]
    foreach c $cols { dict lappend bynet [dict get $c net] $c }
    # ports named in the placement entry's "local {..}" may be joined so too: their label then
    # lies on the column (a pin beside its driver rather than at the cell edge)
    set plocal [expr {[dict exists $tile($cell) local] ? [dict get $tile($cell) local] : {}}]
    dict for {n cs} $bynet {
        if {[llength $cs] != 2 || ($n in $ports && $n ni $plocal)} continue
        lassign $cs ca cb
        if {[dict get $ca row] != [dict get $cb row]} continue
        set r [dict get $ca row]
        set names [lmap it [lindex $R $r] {dict get $it name}]
        set ka [lsearch -exact $names [dict get $ca owner]]; set kb [lsearch -exact $names [dict get $cb owner]]
        if {$kb == $ka - 1} { lassign [list $cb $ca $kb $ka] ca cb ka kb }
        if {$kb != $ka + 1} continue
        if {[lindex [dict get $ca pin] 1] ne "right" || [lindex [dict get $cb pin] 1] ne "left"} continue
        if {[lindex [dict get $ca pin] 3] == $vix || [lindex [dict get $cb pin] 3] == $vix} continue
        dict set direct $n [list $ca $cb]
    }
    # a port on the right edge with one pin only, a right escape of the last item of its row:
    # the escape runs on to the edge and is the port there (no column, no track)
    set pright0 [expr {[dict exists $tile($cell) right] ? [dict get $tile($cell) right] : {}}]
    set edgep [dict create]
    dict for {n cs} $bynet {
        if {$n ni $pright0 || [llength $cs] != 1} continue
        set c [lindex $cs 0]
        set r [dict get $c row]
        if {[dict get [lindex $R $r end] name] ne [dict get $c owner] || [lindex [dict get $c pin] 1] ne "right"} continue
        dict set edgep $n $c
    }
    set cols [lmap c $cols {expr {[dict exists $direct [dict get $c net]] || [dict exists $edgep [dict get $c net]] ? [continue] : $c}}]
    # --- vertical placement: row 0 on y=0, channel, row 1
    set top0 -1e9
    foreach it [lindex $R 0] {
        lassign [dict get [tile_defgeom [dict get $it def]] bbox] bx1 by1 bx2 by2
        set top0 [expr {max($top0, $by2 - $by1)}]
    }
    set chb [expr {int($top0) + $clear}]
    # channel tracks: left-edge packing of the nets' column spans
    lassign [tile_mrule $kit(lay,tile,h)] hw hs
    lassign [tile_via [expr {[tile_mi $kit(lay,tile,h)] - 1}]] vt vc vlx vly vux vuy
    set thw [expr {max($hw, $vc + 2*$vuy)}]
    set thw [expr {$thw + ($thw % 2)}]
    set tp [expr {$thw + $hs}]
    set xl 0
    set span [dict create]
    foreach c $cols {
        set n [dict get $c net]; set cx [dict get $c x]
        set h [expr {max([dict get $c w], $vc + 2*$vux)/2}]
        if {![dict exists $span $n]} { dict set span $n [list [expr {$cx-$h}] [expr {$cx+$h}]] }
        lassign [dict get $span $n] a b
        dict set span $n [list [expr {min($a,$cx-$h)}] [expr {max($b,$cx+$h)}]]
        set xl [expr {min($xl, $cx - [dict get $c w]/2 - $clear)}]
    }
    # ports on the right edge (placement table 'right {ports}'): their track runs to the right
    set pright [expr {[dict exists $tile($cell) right] ? [dict get $tile($cell) right] : {}}]
    set xr 0
    foreach r [array names rowx] { set xr [expr {max($xr, $rowx($r))}] }
    foreach c $cols { set xr [expr {max($xr, [dict get $c x] + [dict get $c w]/2 + $clear)}] }
    set xr [expr {$xr + ($xr % 2)}]
    foreach p $ports {
        if {[dict exists $direct $p] || [dict exists $edgep $p]} continue
        if {![dict exists $span $p]} { error "tiler: $cell: port $p has no pin" }
        if {$p in $pright} {
            dict set span $p [list [lindex [dict get $span $p] 0] $xr]
        } else {
            dict set span $p [list $xl [lindex [dict get $span $p] 1]]
        }
    }
    # nets of the placement entry's 'spaced {nets}' are packed after the others, on rows of their
    # own with an empty track row under, between and over them: no track runs beside them at the
    # minimum space (the fast nets of a divider, whose coupling to their neighbours was most of
    # their load, issue 35)
    set spaced [expr {[dict exists $tile($cell) spaced] ? [dict get $tile($cell) spaced] : {}}]
    foreach n $spaced { if {![dict exists $span $n]} { error "tiler: $cell: spaced net $n has no track" } }
    set tracks {}
    foreach class {plain spaced} {
        set left [lmap n [dict keys $span] {expr {($n in $spaced) == ($class eq "spaced") ? $n : [continue]}}]
        while {[llength $left]} {
            set row {}; set end -1e12
            foreach c [lsort -real -index 1 [lmap n $left {list $n {*}[dict get $span $n]}]] {
                lassign $c n a b
                if {$a >= $end + $hs} { lappend row $n; set end $b }
            }
            if {$class eq "spaced"} { lappend tracks {} }
            lappend tracks $row
            set left [lmap n $left {expr {$n in $row ? [continue] : $n}}]
        }
    }
    if {[llength $spaced]} { lappend tracks {} }
    set ty [dict create]
    set k 0
    foreach row $tracks {
        foreach n $row { dict set ty $n [expr {$chb + $tp/2 + $k*$tp}] }
        incr k
    }
    set cht [expr {$chb + [llength $tracks]*$tp + $clear}]
    set cht [expr {$cht + ($cht % 2)}]
    # --- place the items
    set hints {}
    set r 0
    foreach items $R {
        foreach it $items {
            lassign [dict get [tile_defgeom [dict get $it def]] bbox] bx1 by1 bx2 by2
            set dy [expr {$r == 0 ? -$by1 : $cht - $by1}]
            box 0 0 0 0
            getcell [dict get $it def] child 0 0 parent [dict get $it dx] $dy
            identify [dict get $it name]
            select clear
            set ydx([dict get $it name]) [list [dict get $it dx] $dy $bx1 $bx2]
            foreach h [tile_reshints [dict get $it def]] { lappend hints [list [lindex $h 0] [lay_shift [lindex $h 1] [dict get $it dx] $dy]] }
        }
        incr r
    }
    # resistor mask hints of everything placed: set on the composite by tile_finish, just
    # before the GDS is written (set here, before the routing is painted, Magic wrote only
    # some of them)
    set ::tile_hints $hints
    # --- escapes, column stacks, verticals, tracks
    set vw [lindex [tile_mrule $kit(lay,tile,v)] 0]
    set hmi [tile_mi $kit(lay,tile,h)]
    foreach c $cols {
        lassign [dict get $c pin] net side y mi x0 w via
        lassign $ydx([dict get $c owner]) dx dy bx1 bx2
        set y [expr {$y + $dy}]; set x0 [expr {$x0 + $dx}]
        set cx [dict get $c x]
        set L [tile_metal $mi]
        if {$via} { tile_stack $x0 $y [expr {$mi-1}] $mi 1 }
        lay_paint $L [expr {min($x0,$cx)}] [expr {$y - $w/2}] [expr {max($x0,$cx)}] [expr {$y - $w/2 + $w}]
        tile_stack $cx $y $mi $v
        set yt [dict get $ty $net]
        tile_stack $cx $yt $v $hmi
        set cw [dict get $c w]
        set vww [expr {max($vw, [lindex [tile_pad $v $v $hmi] 0])}]
        lay_paint $kit(lay,tile,v) [expr {$cx - $vww/2}] [expr {min($y,$yt)}] [expr {$cx + $vww/2}] [expr {max($y,$yt)}]
    }
    dict for {n ab} $span {
        lassign $ab a b
        set y [dict get $ty $n]
        lay_paint $kit(lay,tile,h) $a [expr {$y - $thw/2}] $b [expr {$y + $thw/2}]
    }
    dict for {n pair} $direct {
        lassign $pair ca cb
        set cx [dict get $ca x]
        set yy {}
        foreach c $pair {
            lassign [dict get $c pin] net side y mi x0 w via
            lassign $ydx([dict get $c owner]) dx dy bx1 bx2
            set y [expr {$y + $dy}]; set x0 [expr {$x0 + $dx}]
            set L [tile_metal $mi]
            if {$via} { tile_stack $x0 $y [expr {$mi-1}] $mi 1 }
            lay_paint $L [expr {min($x0,$cx)}] [expr {$y - $w/2}] [expr {max($x0,$cx)}] [expr {$y - $w/2 + $w}]
            tile_stack $cx $y $mi $v
            lappend yy $y
        }
        set vww $vw
        foreach c $pair {
            set mi [lindex [dict get $c pin] 3]
            set vww [expr {max($vww, [lindex [tile_pad $v [expr {min($mi,$v)}] [expr {max($mi,$v)}]] 0])}]
        }
        # at least the layer's minimum area (two pins at one height leave only the via pads)
        lassign [tile_mrule $kit(lay,tile,v)] - - va
        set ya [tcl::mathfunc::min {*}$yy]; set yb [tcl::mathfunc::max {*}$yy]
        set need [expr {int(ceil($va * 40000.0 / $vww))}]
        if {$yb - $ya < $need} { set e [expr {($need - ($yb - $ya) + 1)/2}]; set e [expr {$e + ($e % 2)}]; set ya [expr {$ya - $e}]; set yb [expr {$yb + $e}] }
        set vbox [list [expr {$cx - $vww/2}] $ya [expr {$cx + $vww/2}] $yb]
        lay_paint $kit(lay,tile,v) {*}$vbox
        dict set direct $n [list $ca $cb $vbox]
    }
    # the channel by net (internal units), for scripts that change the drawn cell by net name
    # (signoff/faults/pll.tcl): track <net> <y> <x1> <x2> <width>; col <net> <x> <row>
    set fh [open [file join $::lay_dir $cell.route] w]
    dict for {n ab} $span { puts $fh [list track $n [dict get $ty $n] {*}$ab $thw] }
    foreach c $cols { puts $fh [list col [dict get $c net] [dict get $c x] [dict get $c row]] }
    close $fh
    # --- ports on the left end of their tracks
    foreach p $ports {
        if {[dict exists $edgep $p]} {
            set c [dict get $edgep $p]
            lassign [dict get $c pin] net side y mi x0 w via
            lassign $ydx([dict get $c owner]) dx dy bx1 bx2
            set y [expr {$y + $dy}]; set x0 [expr {$x0 + $dx}]
            set L [tile_metal $mi]
            if {$via} { tile_stack $x0 $y [expr {$mi-1}] $mi 1 }
            lay_paint $L $x0 [expr {$y - $w/2}] $xr [expr {$y - $w/2 + $w}]
            lay_port $p $L [list [expr {$xr - $w}] [expr {$y - $w/2}] $xr [expr {$y - $w/2 + $w}]]
            continue
        }
        if {[dict exists $direct $p]} {
            lassign [lindex [dict get $direct $p] 2] a b c d
            set m [expr {($b + $d)/2}]
            lay_port $p $kit(lay,tile,v) [list $a [expr {$m - ($c-$a)/2}] $c [expr {$m + ($c-$a)/2}]]
            continue
        }
        set y [dict get $ty $p]
        set use [expr {$p eq "vdd" ? "power" : ($p eq "vss" ? "ground" : "signal")}]
        set e [expr {$p in $pright ? $xr - $thw : $xl}]
        lay_port $p $kit(lay,tile,h) [list $e [expr {$y - $thw/2}] [expr {$e + $thw}] [expr {$y + $thw/2}]] $use
    }
    # the finished tile: its bounding box as the abutment box (written as the kit's boundary
    # layer, which the density decks take as the chip area)
    if {[dict exists $tile($cell) boundary] && [dict get $tile($cell) boundary]} {
        select top cell
        property FIXED_BBOX [box values]
    }
    puts "TILE $cell: [llength [dict get $sub insts]] instances in [llength $R] rows, [llength $cols] columns,\
 [llength $tracks] tracks, [format %.1f [expr {(max($rowx(0), [expr {[info exists rowx(1)] ? $rowx(1) : 0}]) - $xl)/200.0}]] um wide"
}

# Saves the composite (and the group cells it made) and its GDS. Only cells made here are
# written: rewriting the loaded leaf and generated device cells from this session would
# change them (Magic writes them back at another scale).
proc tile_finish {} {
    load $::lay_cell
    select top cell
    save $::lay_cell
    array unset ::ana_hintr
    if {[info exists ::tile_hints]} { ana_mask_hints $::tile_hints 0 0 }
    gds write [file join $::lay_dir $::lay_cell.gds]
    set n [lay_drc_count]
    puts "LAYOUT $::kit(name) $::lay_cell magic_drc=$n -> [file join $::lay_dir $::lay_cell].{mag,gds}"
}

# --- Session ------------------------------------------------------------------------------
if {[info exists ::env(TILE_KIT)] && [info exists ::env(TILE_CELL)]} {
    ana_begin $::env(TILE_KIT) $::env(TILE_CELL)
    addpath $::lay_dir
    source [file join $::lay_top layout $::env(TILE_KIT) pll_place.tcl]
    tile_cell $::env(TILE_CELL)
    tile_finish
    quit -noprompt
}
