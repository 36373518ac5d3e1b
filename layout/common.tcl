# Shared batch-Magic layout helpers for both kits. Kit differences come only from the
# kit table (kits/<kit>.tcl, keys mag,* and lay,*). Sourced by layout/<kit>/<cell>.tcl
# inside magic:  magic -dnull -noconsole -rcfile <kit magicrc> layout/<kit>/<cell>.tcl
#
# Coordinates are Magic internal units (sky130 and sg13g2: 1 unit = 5 nm); um values from
# the kit table go through lay_u.

set ::lay_top [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $::lay_top kits kit.tcl]

# Starts a layout session for a kit: loads the table, moves into build/<kit>/layout
# (generated device cells are written there), creates the top cell.
proc lay_begin {kitname cell} {
    global kit
    load_kit $kitname
    set ::lay_dir [file join $::lay_top build $kitname layout]
    file mkdir $::lay_dir
    cd $::lay_dir
    units internal
    snap internal
    drc off
    # A failed run must not leave the previous drawing behind.
    foreach f [glob -nocomplain -directory $::lay_dir $cell.mag $cell.gds $cell.abut] { file delete $f }
    load $cell -silent
    set ::lay_cell $cell
    set ::lay_inst {}
}

# um -> internal units, on the 5 nm grid.
proc lay_u {um} { return [expr {int(round($um * 200.0))}] }

# --- Reading generated cells back -------------------------------------------------------
# Magic has no call listing a cell's rectangles, so a generated cell is written out and its
# .mag text is read: rectangles per layer, labels, FIXED_BBOX.
# Coordinates are returned in internal units (half a lambda): a file with "magscale 1 2" is
# in internal units already; Magic writes a file without magscale (in lambda) when all of
# its coordinates are even, and those are scaled by 2 here.
proc lay_magscale {text} {
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> a b]} { return [expr {2*$a/$b}] }
    return 2
}
proc lay_readmag {name} {
    set fh [open [file join $::lay_dir $name.mag]]; set text [read $fh]; close $fh
    set k [lay_magscale $text]
    set layer ""
    set d [dict create rects {} labels {} fbb {}]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend d rects [list $layer [expr {$k*$x1}] [expr {$k*$y1}] [expr {$k*$x2}] [expr {$k*$y2}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> ly x y t]} {
            dict lappend d labels [list $t $ly [expr {$k*$x}] [expr {$k*$y}]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict set d fbb [list [expr {$k*$a}] [expr {$k*$b}] [expr {$k*$c}] [expr {$k*$e}]]
        }
    }
    return $d
}

# Instance placement (cell name and translation) read from the parent's .mag.
proc lay_instances {parent} {
    set fh [open [file join $::lay_dir $parent.mag]]; set text [read $fh]; close $fh
    set k [lay_magscale $text]
    set res {}
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^use (\S+) +(\S+)} $line -> c i]} { set cur [list $c $i] }
        if {$cur ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            if {$a != 1 || $b != 0 || $d != 0 || $e != 1} { error "lay_instances: only unrotated instances" }
            set tr [list [expr {$k*$c}] [expr {$k*$f}]]
        }
        if {$cur ne "" && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lassign $tr c f
            foreach v {x1 y1 x2 y2} { set $v [expr {$k*[set $v]}] }
            dict set res [lindex $cur 1] [list [lindex $cur 0] $c $f \
                [list [expr {$x1+$c}] [expr {$y1+$f}] [expr {$x2+$c}] [expr {$y2+$f}]]]
            set cur ""
        }
    }
    return $res
}

# Connected components (touching or overlapping rectangles) of the given layers.
proc lay_components {rects layers} {
    set rs {}
    foreach r $rects { if {[lindex $r 0] in $layers} { lappend rs [lrange $r 1 4] } }
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} { set par($i) $i }
    proc _find {i} { upvar par par; while {$par($i) != $i} { set i $par($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rs $i] a1 b1 a2 b2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $rs $j] c1 d1 c2 d2
            if {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2} {
                set par([_find $i]) [_find $j]
            }
        }
    }
    set comp [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend comp [_find $i] [lindex $rs $i] }
    set out {}
    dict for {k lst} $comp {
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach r $lst {
            lassign $r a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
        lappend out [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
    }
    return $out
}

# --- Devices ----------------------------------------------------------------------------
# Places a generated MOS (type nmos|pmos) with its fixed bbox lower-left at (x,y) and
# returns a dict of its metal1 terminals in top-cell coordinates:
#   g (gate contact on side gside, top|bottom), s (left diffusion), d (right diffusion),
#   tap (left guard-ring side), bbox (all layers, wells included). Generator options: one
#   finger, gate contacts on both ends, guard ring contacted on the left side only, so that
#   metal1 may cross the other ring sides.
proc lay_mos {type inst w l x y gside} {
    global kit
    set topc [expr {$gside eq "top"}]
    box $x $y $x $y
    # Gate contacts on both ends (sg13g2: without one the ring sits too close, pSD.i/j).
    magic::gencell $kit(mag,$type) $inst w $w l $l nf 1 m 1 guard 1 full_metal 0 \
        glc 1 grc 0 gtc 0 gbc 0 topc 1 botc 1 {*}$kit(mag,mosargs)
    writeall force
    dict set ::lay_inst $inst [dict create topc $topc]
    return [lay_mos_reread $inst]
}

# The unused gate contact alone is below metal1 minimum area: stretch it outward.
# Call once the instance is at its final place.
proc lay_mos_pad {inst} {
    global kit
    set res [dict get $::lay_inst $inst]
    lassign [dict get $res gx] x1 y1 x2 y2
    set need [expr {int(ceil($kit(lay,m1area) * 40000.0 / ($x2 - $x1)))}]
    if {$y2 - $y1 < $need} {
        if {[dict get $res topc]} {
            lay_paint $kit(mag,m1) $x1 [expr {$y2 - $need}] $x2 $y2
        } else {
            lay_paint $kit(mag,m1) $x1 $y1 $x2 [expr {$y1 + $need}]
        }
    }
}

# (Re)reads a placed MOS instance's terminals after it was generated or moved.
proc lay_mos_reread {inst} {
    global kit
    set topc [dict get $::lay_inst $inst topc]
    lassign [dict get [lay_instances $::lay_cell] $inst] sub dx dy bb
    set m [lay_readmag $sub]
    set comps {}
    foreach c [lay_components [dict get $m rects] $kit(mag,m1layers)] {
        lassign $c x1 y1 x2 y2
        lappend comps [list [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
    }
    # Classify by position: the left-most is the tap; of the rest, the one highest (top) or
    # lowest (bottom) is the gate contact; then left = s, right = d.
    set comps [lsort -integer -index 0 $comps]
    if {[llength $comps] != 5} { error "lay_mos $inst: expected 5 metal1 groups, got [llength $comps]: $comps" }
    set tap [lindex $comps 0]
    set rest [lsort -integer -index 1 [lrange $comps 1 end]]
    set g [expr {$topc ? [lindex $rest end] : [lindex $rest 0]}]
    set sd [lsort -integer -index 0 [lrange $rest 1 2]]
    set res [dict create g $g s [lindex $sd 0] d [lindex $sd 1] tap $tap bbox $bb cell $sub topc $topc \
        gx [expr {$topc ? [lindex $rest 0] : [lindex $rest end]}]]
    dict set ::lay_inst $inst $res
    return $res
}

# --- Drawing ----------------------------------------------------------------------------
proc lay_paint {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Bounding box of a list of boxes.
proc lay_bbox {args} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $args {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Port label on a layer, centred in box r. Ports are numbered in call order.
proc lay_port {name layer r {use signal}} {
    lassign $r x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2}]; set cy [expr {($y1+$y2)/2}]
    box $cx $cy $cx $cy
    label $name c $layer
    port $name make [incr ::lay_nport]
    port $name use $use
    port $name class inout
}
set ::lay_nport 0

# Magic DRC error count of a cell, checked flat (a generated device cell checked on its
# own can show errors that the parent's paint fixes; the flat copy is what counts).
# Prints one line per rule. Leaves the flat copy loaded; reload the cell afterwards.
proc lay_drc_count {{cell ""}} {
    if {$cell eq ""} { set cell $::lay_cell }
    load $cell
    set flat ${cell}__drcflat
    catch {cellname delete $flat}
    flatten $flat
    load $flat
    drc style drc(full)
    drc euclidean on
    drc on
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        puts "  magic DRC: $why  [llength $boxes]x  e.g. [lindex $boxes 0]"
        incr n [llength $boxes]
    }
    load $cell
    cellname delete $flat
    return $n
}

# Saves .mag of all cells and the GDS of the top cell into build/<kit>/layout.
proc lay_finish {} {
    load $::lay_cell
    select top cell
    writeall force
    gds write [file join $::lay_dir $::lay_cell.gds]
    set n [lay_drc_count]
    puts "LAYOUT $::kit(name) $::lay_cell magic_drc=$n -> [file join $::lay_dir $::lay_cell].{mag,gds}"
}

# --- Cells ------------------------------------------------------------------------------
# Inverter: nmos at the bottom, pmos above; gates joined on metal1 straight up the middle;
# drains joined by a metal1 strip placed right of the gate strip; sources tied to their
# guard rings (the bulks). Ports a y vdd vss on metal1.
proc lay_inv {} {
    global kit sz
    set m1 $kit(mag,m1)
    set s1 [lay_u $kit(lay,m1s)]
    set n [lay_mos nmos XN $sz(inv_wn) $sz(l) 0 0 top]
    set ny [lindex [dict get $n bbox] 3]
    set p [lay_mos pmos XP $sz(inv_wp) $sz(l) 0 0 bottom]
    # Generated cells land with their fixed bbox at the box; move the pmos up so that its
    # full bbox (wells included) starts np_gap above the nmos one.
    set up [expr {$ny + [lay_u $kit(lay,np_gap)] - [lindex [dict get $p bbox] 1]}]
    select cell XP
    move n $up
    select clear
    writeall force
    set p [lay_mos_reread XP]
    lay_mos_pad XN
    lay_mos_pad XP
    # Move the pmos so that its gate contact sits straight above the nmos one.
    set dx [expr {([lindex [dict get $n g] 0] + [lindex [dict get $n g] 2] - [lindex [dict get $p g] 0] - [lindex [dict get $p g] 2]) / 2}]
    if {$dx != 0} { error "lay_inv: gate contacts not aligned (dx=$dx)" }
    # Gate: one strip as wide as the gate contacts.
    set gn [dict get $n g]; set gp [dict get $p g]
    set gx1 [expr {min([lindex $gn 0],[lindex $gp 0])}]
    set gx2 [expr {max([lindex $gn 2],[lindex $gp 2])}]
    set gw [expr {max($gx2-$gx1, [lay_u $kit(lay,m1w)])}]
    lay_paint $m1 $gx1 [lindex $gn 1] [expr {$gx1+$gw}] [lindex $gp 3]
    set gstrip [list $gx1 [lindex $gn 1] [expr {$gx1+$gw}] [lindex $gp 3]]
    # Drain: vertical strip right of the gate strip at metal1 spacing, tied to each drain.
    set dn [dict get $n d]; set dp [dict get $p d]
    set dw [expr {max([lindex $dn 2]-[lindex $dn 0], [lay_u $kit(lay,m1w)])}]
    set x1 [expr {max([lindex $dn 0], $gx1 + $gw + $s1)}]
    set x2 [expr {$x1 + $dw}]
    set ymid_n [expr {([lindex $dn 1]+[lindex $dn 3])/2}]
    set ymid_p [expr {([lindex $dp 1]+[lindex $dp 3])/2}]
    lay_paint $m1 $x1 [lindex $dn 1] $x2 [lindex $dp 3]
    foreach d [list $dn $dp] { lay_paint $m1 [lindex $d 0] [lindex $d 1] $x2 [lindex $d 3] }
    set ystrip [list $x1 $ymid_n $x2 $ymid_p]
    # Sources to the guard rings.
    foreach dev [list $n $p] {
        set s [dict get $dev s]; set t [dict get $dev tap]
        lay_paint $m1 [lindex $t 0] [lindex $s 1] [lindex $s 2] [lindex $s 3]
    }
    lay_port a $m1 $gstrip
    lay_port y $m1 $ystrip
    lay_port vdd $m1 [dict get $p tap] power
    lay_port vss $m1 [dict get $n tap] ground
}

# Extraction probe (not a circuit): one resistor and one capacitor from the kit generators,
# side by side, for checking that Magic extracts their model names and sizes (and, through
# signoff/rc_probe.tcl, that the extracted devices give the model's R and C).
#   resistor: width kit(res_w), length rl um;  capacitor: cw x cl um.
proc lay_rc_probe {{rl 2.0} {cw 5.0} {cl 5.0}} {
    global kit
    box 0 0 0 0
    magic::gencell $kit(mag,res) XR w $kit(res_w) l $rl
    writeall force
    set bb [lindex [dict get [lay_instances $::lay_cell] XR] 3]
    set x [expr {[lindex $bb 2] + [lay_u 2.0]}]
    box $x 0 $x 0
    magic::gencell $kit(mag,cap) XC w $cw l $cl
    writeall force
    puts "RC_PROBE res w=$kit(res_w) l=$rl cap w=$cw l=$cl"
}

# ===========================================================================================
# --- Row cells: the logic and ring leaf cells (layout/cells/<cell>.tcl) --------------------
# One engine for every kit and cell, driven by the kit table and the cell's generic
# subcircuit (netlist/cells/<cell>.sp, sizes through sz()):
#   - vss rail (metal1) centred on y=0, vdd rail centred on y=H; H = kit(lay,row,<group>),
#     the same for every cell of a row group ("logic", "ring"); width W a multiple of the
#     track pitch P; rails run from x=0 to x=W, so cells abut on their rails.
#   - nmos devices in a row above the vss rail, pmos devices in a row under the vdd rail; each
#     device from the kit generator with its own guard ring (neighbours share ring sides); the
#     nmos ring is tied to vss, the pmos ring to vdd; nwell over the whole pmos row.
#   - between the rows a routing channel: one horizontal metal1 track per net on the grid
#     y = k*P, vertical metal2 columns from every source/drain strip and from every gate
#     (gates reach their column through a metal1 stub and jog in a band next to the row),
#     via1 where a column meets its net's track. A column from the pmos row and one from the
#     nmos row that would touch force an order of their tracks (vertical constraint); tracks
#     are packed by the constrained left-edge rule; the pmos row is slid sideways to find the
#     placement with the fewest tracks.
#   - strips tied to the device's own rail: the left-most joins the ring with metal1, others
#     drop a metal2 column onto the rail.
#   - pins: every signal port is its track, reaching the left cell edge (or the right edge for
#     ports listed in -right) to m1s/2 from it, labelled there: pins sit on the grid (x at the
#     cell edges, y = k*P); vdd and vss are labelled on the rails.
# ===========================================================================================

# Reads a cell's generic subcircuit: returns dict ports {..} devs {name {type d g s b w l nf} ..}
# with sizes (um) evaluated from the kit table through netlist/gen.tcl.
proc lay_subckt {cell} {
    if {![llength [info procs size_value]]} {
        uplevel #0 [list source [file join $::lay_top netlist gen.tcl]]
    }
    set f [file join $::lay_top netlist cells $cell.sp]
    set fh [open $f]; set text [read $fh]; close $fh
    set text [regsub -all {\n\+} $text { }]
    set ports {}; set devs {}; set on 0
    foreach line [split $text \n] {
        set t [regexp -inline -all {\S+} $line]
        if {![llength $t] || [string index [lindex $t 0] 0] eq "*"} continue
        if {[string equal -nocase [lindex $t 0] .subckt] && [lindex $t 1] eq $cell} {
            set ports [lrange $t 2 end]; set on 1; continue
        }
        if {!$on} continue
        if {[string match -nocase .ends* [lindex $t 0]]} break
        if {![string match -nocase M* [lindex $t 0]]} { error "lay_subckt $cell: unsupported line '$line'" }
        array set p {nf 1 m 1}
        foreach tok [lrange $t 6 end] { if {[regexp {^([a-z]+)=(.+)$} $tok -> k v]} { set p($k) $v } }
        if {[size_value $p(m)] != 1} { error "lay_subckt $cell: m>1 not supported ($line)" }
        lassign [lrange $t 1 5] d g s b type
        dict set devs [lindex $t 0] [dict create type $type d $d g $g s $s b $b \
            w [size_value $p(w)] l [size_value $p(l)] nf [expr {int([size_value $p(nf)])}]]
        array unset p
    }
    if {!$on} { error "lay_subckt: no subckt $cell in $f" }
    return [dict create ports $ports devs $devs]
}

# Geometry of a generated MOS cell (internal units, the cell's own coordinates): fbb,
# ring (metal1 of the contacted ring side), strips (source/drain metal1, left to right),
# tpads/bpads (gate contact metal1 above/below the channel), gy (channel y extent), well.
proc lay_devgeom {sub} {
    global kit
    set m [lay_readmag $sub]
    set gy1 1e9; set gy2 -1e9; set well {}
    foreach r [dict get $m rects] {
        lassign $r ly x1 y1 x2 y2
        if {$ly in {nmos pmos}} { set gy1 [expr {min($gy1,$y1)}]; set gy2 [expr {max($gy2,$y2)}] }
        if {$ly eq "nwell"} { lappend well [lrange $r 1 4] }
    }
    set comps [lsort -integer -index 0 [lay_components [dict get $m rects] $kit(mag,m1layers)]]
    # Contacted ring sides reach past the channel at both ends; strips lie inside it; gate
    # pads lie beyond one end.
    set rings {}; set strips {}; set tp {}; set bp {}
    foreach c $comps {
        lassign $c x1 y1 x2 y2
        if {$y1 < $gy1 && $y2 > $gy2} { lappend rings $c } elseif {$y1 >= $gy2} { lappend tp $c } elseif {$y2 <= $gy1} { lappend bp $c } else { lappend strips $c }
    }
    set ring [lindex $rings 0]
    set rring [expr {[llength $rings] > 1 ? [lindex $rings end] : {}}]
    return [dict create fbb [dict get $m fbb] ring $ring rring $rring strips [lsort -integer -index 0 $strips] \
        tpads [lsort -integer -index 0 $tp] bpads [lsort -integer -index 0 $bp] gy [list $gy1 $gy2] \
        well [expr {[llength $well] ? [lay_bbox {*}$well] : {}}]]
}

proc lay_shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
}
proc lay_cx {r} { return [expr {([lindex $r 0]+[lindex $r 2])/2}] }
proc lay_cy {r} { return [expr {([lindex $r 1]+[lindex $r 3])/2}] }

# via1 at (x,y); metal1 pad long along m1dir (h|v), metal2 pad long along m2dir.
proc lay_via1 {x y {m1dir h} {m2dir v}} {
    global kit
    set h [expr {[lay_u $kit(lay,v1)]/2}]
    lassign $kit(lay,v1m1) s1 e1; set s1 [lay_u $s1]; set e1 [lay_u $e1]
    lassign $kit(lay,v1m2) s2 e2; set s2 [lay_u $s2]; set e2 [lay_u $e2]
    if {$m1dir eq "h"} { set ax [expr {$h+$e1}]; set ay [expr {$h+$s1}] } else { set ax [expr {$h+$s1}]; set ay [expr {$h+$e1}] }
    lay_paint $kit(mag,m1) [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
    if {$m2dir eq "h"} { set ax [expr {$h+$e2}]; set ay [expr {$h+$s2}] } else { set ax [expr {$h+$s2}]; set ay [expr {$h+$e2}] }
    lay_paint $kit(mag,m2) [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
    lay_paint $kit(mag,via1) [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Direction of the metal1 pad of a via on a source/drain strip: along the strip when it is
# long enough, across it otherwise (a short strip has gate contacts close above and below).
proc lay_stripdir {r} {
    global kit
    lassign $kit(lay,v1m1) s1 e1
    set need [lay_u [expr {$kit(lay,v1) + 2*$e1}]]
    return [expr {[lindex $r 3] - [lindex $r 1] >= $need ? "v" : "h"}]
}

# via1 in the middle of source/drain strip i of a device (geometry g, relative to its fixed
# bbox). A short outer strip whose metal1 (strip and pad) stays under the minimum area is
# widened outward, towards its ring side. lay_strip_ext: {dir ext y1 y2} (ext 0: no widening).
proc lay_strip_ext {g i} {
    global kit
    set r [lindex [dict get $g strips] $i]
    set x [lay_cx $r]; set y [lay_cy $r]
    set dir [lay_stripdir $r]
    set h [expr {[lay_u $kit(lay,v1)]/2}]
    lassign $kit(lay,v1m1) s1 e1; set s1 [lay_u $s1]; set e1 [lay_u $e1]
    if {$dir eq "h"} { set ax [expr {$h+$e1}]; set ay [expr {$h+$s1}] } else { set ax [expr {$h+$s1}]; set ay [expr {$h+$e1}] }
    lassign $r a1 b1 a2 b2
    lassign [list [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]] c1 d1 c2 d2
    set ov [expr {max(0, min($a2,$c2)-max($a1,$c1)) * max(0, min($b2,$d2)-max($b1,$d1))}]
    set area [expr {($a2-$a1)*($b2-$b1) + ($c2-$c1)*($d2-$d1) - $ov}]
    set need [expr {int(ceil($kit(lay,m1area) * 40000.0))}]
    set y1 [expr {min($b1,$d1)}]; set y2 [expr {max($b2,$d2)}]
    set ext [expr {$area >= $need ? 0 : int(ceil(double($need - $area) / ($y2 - $y1))) + 2}]
    return [list $dir $ext $y1 $y2 [expr {min($a1,$c1)}] [expr {max($a2,$c2)}]]
}
# Room (internal units) to widen the last strip to the right when the next device abuts.
proc lay_strip_room_right {g} {
    global kit
    set r [lindex [dict get $g strips] end]
    set x2 [expr {max([lindex $r 2], [lay_cx $r] + [lay_u $kit(lay,v1)]/2 + [lay_u [lindex $kit(lay,v1m1) 1]])}]
    set rr [dict get $g rring]
    set lim [expr {$rr ne {} ? [lindex $rr 0] : [lindex [dict get $g fbb] 2] + [lindex [dict get $g ring] 0]}]
    return [expr {$lim - [lay_u $kit(lay,m1s)] - $x2}]
}
proc lay_strip_via {g i ox oy} {
    global kit
    set r [lay_shift [lindex [dict get $g strips] $i] $ox $oy]
    lassign [lay_strip_ext $g $i] dir ext y1 y2 x1 x2
    lay_via1 [lay_cx $r] [lay_cy $r] $dir v
    if {!$ext} return
    set y1 [expr {$y1+$oy}]; set y2 [expr {$y2+$oy}]; set x1 [expr {$x1+$ox}]; set x2 [expr {$x2+$ox}]
    set m1s [lay_u $kit(lay,m1s)]
    set last [expr {[llength [dict get $g strips]] - 1}]
    if {$i == 0} {
        set room [expr {$x1 - ([lindex [dict get $g ring] 2] + $ox + $m1s)}]
    } elseif {$i == $last} {
        set room [expr {[dict get $g rabut] ? [lay_strip_room_right $g] : $ext}]
    } else {
        error "strip via: inner strip $i below metal1 minimum area"
    }
    if {$ext <= $room} {
        if {$i == 0} { lay_paint $kit(mag,m1) [expr {$x1 - $ext}] $y1 $x1 $y2 } \
        else         { lay_paint $kit(mag,m1) $x2 $y1 [expr {$x2 + $ext}] $y2 }
        return
    }
    # Not enough room sideways: widen by the room there is and add a tongue along the outer
    # part of the strip towards the used gate contact (clear of it by m1s), up to its far edge.
    set room [expr {max(0, $room)}]
    set up [lay_bbox {*}[lmap u [dict get $g used] {lay_shift $u $ox $oy}]]
    if {$i == 0} {
        set xa [expr {$x1 - $room}]; set xb [expr {min([lindex $r 2], [lindex $up 0] - $m1s)}]
    } else {
        set xa [expr {max([lindex $r 0], [lindex $up 2] + $m1s)}]; set xb [expr {$x2 + $room}]
    }
    if {$xb - $xa < [lay_u $kit(lay,m1w)]} { error "strip via: no room to widen strip $i" }
    if {[lindex $up 1] >= $y2} { set ya $y1; set yb [lindex $up 3] } else { set ya [lindex $up 1]; set yb $y2 }
    if {$room} {
        if {$i == 0} { lay_paint $kit(mag,m1) $xa $y1 $x1 $y2 } else { lay_paint $kit(mag,m1) $x2 $y1 $xb $y2 }
    }
    lay_paint $kit(mag,m1) $xa $ya $xb $yb
}

# Derived routing dimensions (internal units) of the kit.
proc lay_rowdims {} {
    global kit
    set v1 [lay_u $kit(lay,v1)]
    lassign $kit(lay,v1m1) s1 e1; set s1 [lay_u $s1]; set e1 [lay_u $e1]
    lassign $kit(lay,v1m2) s2 e2; set s2 [lay_u $s2]; set e2 [lay_u $e2]
    set m1s [lay_u $kit(lay,m1s)]; set m2s [lay_u $kit(lay,m2s)]
    set d [dict create v1 $v1 s1 $s1 e1 $e1 s2 $s2 e2 $e2 m1s $m1s m2s $m2s \
        m1w [lay_u $kit(lay,m1w)] m2w [lay_u $kit(lay,m2w)] rw [lay_u $kit(lay,rail_w)]]
    # metal1 track width; track pitch (two vias on neighbouring tracks, in one column or in
    # two touching columns); column pitch (two via pads side by side), on the 10 nm grid.
    set tw [expr {$v1 + 2*$s1}]
    set p [expr {max($tw + $m1s, $v1 + 2*$e2 + $m2s)}]
    set p [expr {2*int(ceil($p/2.0))}]
    dict set d tw $tw; dict set d P $p
    dict set d cp [expr {$v1 + 2*$s2 + $m2s}]
    dict set d jh $tw
    return $d
}

# Over-the-cell pins of a row cell (lay_rowcell -pins over): for every signal port a via stack
# from its metal1 track through metal2 up to a pad on kit(lay,tile,v), placed where one of the
# port's own columns meets its track (the via1 is there already). Candidates are kept when the
# stack's metal2 pad (either orientation of the via's one-way enclosure) keeps the metal2
# space from every metal2 shape not touching the column, and the pads of the ports can stand in
# distinct columns: two pad centres at least a pad plus the layer's space apart, and half that
# from the cell edges (so that pads of abutted cells, and the vertical wires the ring group
# drops from them, keep the space too). Ports with fewer candidates are placed first; ports
# listed in -right prefer the right-most candidate, others the left-most. Returns a dict
# port -> {x y layer padbox} (internal units).
proc lay_rowcell_pins {cell ports ty cols novia W D right span} {
    global kit
    dict with D {}
    set mets $kit(lay,tile,metals)
    set m2 [lindex $mets 1]; set m3 [lindex $mets 2]
    if {$kit(lay,tile,v) ne $m3 || [lindex $kit(lay,tile,vias) 1] eq ""} { error "lay_rowcell_pins: the pads go on metal3, the tiler's vertical layer is $kit(lay,tile,v)" }
    set vt2 [lindex $kit(lay,tile,vias) 1]
    lassign $kit(lay,tile,via,$vt2) c2 lx2 ly2 ux2 uy2
    set c2 [lay_u $c2]; set lx2 [lay_u $lx2]; set ly2 [lay_u $ly2]; set ux2 [lay_u $ux2]; set uy2 [lay_u $uy2]
    lassign $kit(lay,tile,metal,$m3) w3 s3sp a3
    set w3 [lay_u $w3]; set s3sp [lay_u $s3sp]
    # metal3 pad: the via's upper pad, at least the layer's width, a square of the minimum area
    set p3 [expr {max($c2 + 2*max($ux2,$uy2), $w3, int(ceil(sqrt($a3) * 200.0)))}]
    set p3 [expr {$p3 + ($p3 % 2)}]
    set colpitch [expr {$p3 + $s3sp}]
    set edge [expr {$p3/2 + ($s3sp+1)/2}]
    # half side of a metal2 square of the minimum area (the stack's metal2 may be all there is)
    set q2 [expr {int(ceil(sqrt($kit(lay,m2area)) * 100.0))}]
    # metal2 of the cell (own paint; the generated devices carry none), by component
    writeall force $::lay_cell
    set r2 [lmap r [dict get [lay_readmag $::lay_cell] rects] { expr {[lindex $r 0] eq $m2 ? [lrange $r 1 4] : [continue]} }]
    set comps [lay_components [lmap r $r2 {list $m2 {*}$r}] [list $m2]]
    set cand [dict create]
    foreach p $ports {
        if {$p in {vdd vss}} continue
        set yt [dict get $ty $p]
        set xs {}
        foreach c $cols {
            lassign $c net t x
            if {$net ne $p || [dict exists $novia $c]} continue
            if {$x < $edge || $x > $W - $edge} continue
            # the column's own metal2: the component under the via
            set own {}
            foreach k $comps { lassign $k a b cc d; if {$a <= $x && $x <= $cc && $b <= $yt && $yt <= $d} { set own $k } }
            foreach rot {0 1} {
                set ex [expr {max($c2/2 + ($rot ? $ly2 : $lx2), $q2)}]; set ey [expr {max($c2/2 + ($rot ? $lx2 : $ly2), $q2)}]
                set box [list [expr {$x-$ex}] [expr {$yt-$ey}] [expr {$x+$ex}] [expr {$yt+$ey}]]
                set ok 1
                foreach r $r2 {
                    lassign $r a b cc d
                    # shapes of the column's own component are the same wire
                    if {$own ne {} && $a >= [lindex $own 0] && $cc <= [lindex $own 2] && $b >= [lindex $own 1] && $d <= [lindex $own 3]} continue
                    if {$a < [lindex $box 2] + $m2s && $cc > [lindex $box 0] - $m2s && $b < [lindex $box 3] + $m2s && $d > [lindex $box 1] - $m2s} { set ok 0; break }
                }
                if {$ok} { lappend xs [list $x $rot $box]; break }
            }
        }
        # elsewhere on the track (or on its extension, clear of the other nets' spans on the
        # same track): a new via1 and the via2 stack, its metal2 clear of every shape that is
        # not the port's own
        set xs [lsort -unique -index 0 -integer $xs]
        if {$p in $right} { set xs [lreverse $xs] }
        set xcol $xs
        set xs {}
        if {1} {
            set ownc {}
            foreach c $cols {
                lassign $c net t x
                if {$net ne $p} continue
                foreach k $comps { lassign $k a b cc d; if {$a <= $x && $x <= $cc && $b <= $yt && $yt <= $d} { lappend ownc $k } }
            }
            lassign [dict get $span $p] sa sb
            set lo $edge; set hi [expr {$W - $edge}]
            dict for {q ab} $span {
                if {$q eq $p || [dict get $ty $q] != $yt} continue
                lassign $ab qa qb
                if {$qb <= $sa} { set lo [expr {max($lo, $qb + $m1s + $v1/2 + $e1)}] }
                if {$qa >= $sb} { set hi [expr {min($hi, $qa - $m1s - $v1/2 - $e1)}] }
            }
            set h1 [expr {$v1/2}]
            for {set x [expr {$lo + ($lo % 2)}]} {$x <= $hi} {incr x 10} {
                foreach rot {0 1} {
                    set ex [expr {max($c2/2 + ($rot ? $ly2 : $lx2), $h1 + $s2, $q2)}]; set ey [expr {max($c2/2 + ($rot ? $lx2 : $ly2), $h1 + $e2, $q2)}]
                    set box [list [expr {$x-$ex}] [expr {$yt-$ey}] [expr {$x+$ex}] [expr {$yt+$ey}]]
                    set ok 1
                    foreach r $r2 {
                        lassign $r a b cc d
                        set mine 0
                        foreach k $ownc { if {$a >= [lindex $k 0] && $cc <= [lindex $k 2] && $b >= [lindex $k 1] && $d <= [lindex $k 3]} { set mine 1; break } }
                        if {$mine} continue
                        if {$a < [lindex $box 2] + $m2s && $cc > [lindex $box 0] - $m2s && $b < [lindex $box 3] + $m2s && $d > [lindex $box 1] - $m2s} { set ok 0; break }
                    }
                    if {$ok} { lappend xs [list $x $rot $box new]; break }
                }
            }
            # nearest to the track's own span first
            set mid [expr {($sa + $sb)/2}]
            set xs [lsort -command [list apply {{m a b} { expr {abs([lindex $a 0]-$m) - abs([lindex $b 0]-$m)} }} $mid] $xs]
        }
        set xs [concat $xcol $xs]
        if {![llength $xs]} { error "lay_rowcell $cell -pins over: no room for the pin of $p on any of its columns" }
        dict set cand $p $xs
    }
    # distinct columns: depth-first over the ports, fewest candidates first
    set order [lsort -command [list apply {{c a b} { expr {[llength [dict get $c $a]] - [llength [dict get $c $b]]} }} $cand] [dict keys $cand]]
    proc _pick {order cand chosen colpitch} {
        if {![llength $order]} { return $chosen }
        set p [lindex $order 0]
        foreach c [dict get $cand $p] {
            set x [lindex $c 0]
            set ok 1
            dict for {q cq} $chosen { if {abs([lindex $cq 0] - $x) < $colpitch} { set ok 0; break } }
            if {!$ok} continue
            set r [_pick [lrange $order 1 end] $cand [dict replace $chosen $p $c] $colpitch]
            if {$r ne {}} { return $r }
        }
        return {}
    }
    set chosen [_pick $order $cand [dict create] $colpitch]
    if {$chosen eq {}} {
        set cs [lmap p [dict keys $cand] { format "%s at %s" $p [join [lmap c [dict get $cand $p] {expr {[lindex $c 0]/200.0}}] ,] }]
        error "lay_rowcell $cell -pins over: the pins do not fit in distinct columns ([expr {$colpitch/200.0}] um apart); candidates (um): [join $cs {; }]"
    }
    set res [dict create]
    dict for {p c} $chosen {
        lassign $c x rot box new
        set yt [dict get $ty $p]
        if {$new ne ""} {
            # a new via1 on the track, the track carried on to it
            lassign [dict get $span $p] sa sb
            set hx [expr {$v1/2 + $e1}]
            lay_paint $kit(mag,m1) [expr {min($sa, $x-$hx)}] [expr {$yt-$tw/2}] [expr {max($sb, $x+$hx)}] [expr {$yt+$tw/2}]
            lay_via1 $x $yt h v
        }
        lay_paint $m2 {*}$box
        lay_paint $vt2 [expr {$x-$c2/2}] [expr {$yt-$c2/2}] [expr {$x-$c2/2+$c2}] [expr {$yt-$c2/2+$c2}]
        set pad [list [expr {$x-$p3/2}] [expr {$yt-$p3/2}] [expr {$x+$p3/2}] [expr {$yt+$p3/2}]]
        lay_paint $m3 {*}$pad
        dict set res $p [list $x $yt $m3 $pad]
    }
    return $res
}

# Draws a row cell. Options:
#   -group logic|ring   row height kit(lay,row,<group>)
#   -n {names} -p {names}  device order in the nmos / pmos row (default: netlist order);
#                       "|" leaves a ring gap
#   -flip {names}       put the d net (not s) on the device's even (outer-left) strips
#   -right {ports}      ports whose pin is on the right cell edge (others: left)
#   -pins over          pins over the cell instead of at its edges (the ring cells, issue 14):
#                       every signal port is a via stack on its own track up to a pad on the
#                       tiler's vertical layer (kit(lay,tile,v)), labelled there, and its track
#                       spans its own columns only. The pads of one cell stand in distinct
#                       columns (a pad and a wire of that layer's width fit between any two,
#                       and between a pad and the cell edge), so that the tiler's ring group
#                       (layout/tiler.tcl tile_ring) joins abutted cells with a vertical from
#                       each pad to a horizontal lane on kit(lay,tile,h) over the cells: a net
#                       of two neighbouring cells no longer leaves them for a routing channel.
proc lay_rowcell {cell args} {
    global kit sz
    array set o [list -group logic -n {} -p {} -flip {} -right {} -pins edge]
    array set o $args
    set D [lay_rowdims]
    dict with D {}
    set sc [lay_subckt $cell]
    set ports [dict get $sc ports]
    set devs [dict get $sc devs]
    set H [lay_u $kit(lay,row,$o(-group))]
    if {$H % $P} { error "kit(lay,row,$o(-group)) = $kit(lay,row,$o(-group)) um is not a multiple of the track pitch [expr {$P/200.0}] um" }
    set railn(nmos) vss; set railn(pmos) vdd
    set order(nmos) $o(-n); set order(pmos) $o(-p)
    foreach t {nmos pmos} {
        set all [lmap n [dict keys $devs] {expr {[dict get $devs $n type] eq $t ? $n : [continue]}}]
        if {![llength $order($t)]} { set order($t) $all }
        # An order that no longer matches the netlist (a device added, renamed or removed by
        # a netlist change) is not fatal: unknown names are dropped, missing devices appended.
        set keep {}
        foreach n $order($t) {
            if {$n eq "|" || $n in $all} { lappend keep $n } else { puts "lay_rowcell $cell: warning: no $t $n in the netlist, left out of the order" }
        }
        foreach n $all {
            if {$n ni $keep} { lappend keep $n; puts "lay_rowcell $cell: warning: $t $n not in the order, appended" }
        }
        set order($t) $keep
    }
    # --- generate every device (far apart), then read their geometry
    set i 0
    dict for {n dv} $devs {
        foreach k {type g b w l nf} { set $k [dict get $dv $k] }
        if {$b ne $railn($type)} { error "lay_rowcell $cell: $n bulk $b is not $railn($type)" }
        if {$g in {vdd vss}} { error "lay_rowcell $cell: $n gate on a rail is not supported" }
        set wf [expr {round($w / $nf * 200.0) / 200.0}]
        if {abs($wf * $nf - $w) > 1e-6} { error "lay_rowcell $cell: $n w=$w is not nf=$nf fingers on the 5 nm grid" }
        box [expr {$i*40000}] 0 [expr {$i*40000}] 0
        magic::gencell $kit(mag,$type) $n w $wf l $l nf $nf m 1 guard 1 full_metal 0 \
            glc 1 grc [expr {$nf > 1}] gtc 0 gbc 0 topc 1 botc 1 {*}$kit(mag,mosargs) {*}[expr {$nf > 1 ? $kit(mag,mosargs_row) : {}}]
        incr i
    }
    writeall force
    set inst [lay_instances $::lay_cell]
    foreach n [dict keys $devs] {
        lassign [dict get $inst $n] sub ox oy
        set g [lay_devgeom $sub]
        set nf [dict get $devs $n nf]
        if {[llength [dict get $g strips]] != $nf+1 || [llength [dict get $g tpads]] != $nf || [llength [dict get $g bpads]] != $nf} {
            error "lay_rowcell $cell: $n ($sub): unexpected metal1 groups: [llength [dict get $g strips]] strips, [llength [dict get $g tpads]]/[llength [dict get $g bpads]] gate pads for nf=$nf"
        }
        # Everything relative to the fixed bbox lower-left from here on.
        lassign [dict get $g fbb] fx fy
        foreach k {ring rring well} { if {[dict get $g $k] ne {}} { dict set g $k [lay_shift [dict get $g $k] [expr {-$fx}] [expr {-$fy}]] } }
        foreach k {strips tpads bpads} { dict set g $k [lmap r [dict get $g $k] {lay_shift $r [expr {-$fx}] [expr {-$fy}]}] }
        dict set g gy [lmap v [dict get $g gy] {expr {$v - $fy}}]
        lassign [dict get $g fbb] a b c e
        dict set g fbb [list 0 0 [expr {$c-$a}] [expr {$e-$b}]]
        dict set g org [list [expr {$ox+$fx}] [expr {$oy+$fy}]]
        set type [dict get $devs $n type]
        # nets on the even / odd strips
        set s [dict get $devs $n s]; set dn [dict get $devs $n d]
        if {$dn eq $railn($type) || ($s ne $railn($type) && $n in $o(-flip))} { set ev $dn; set od $s } else { set ev $s; set od $dn }
        dict set g ev $ev; dict set g od $od
        # Gate side: nmos gate reaches the channel from its top pads, pmos from the bottom ones.
        set used [expr {$type eq "nmos" ? "tpads" : "bpads"}]
        set unused [expr {$type eq "nmos" ? "bpads" : "tpads"}]
        dict set g used [dict get $g $used]
        # Unused gate contacts: one pad (grown sideways, then outward, to metal1 minimum area)
        # or a bar over all of them.
        set ups [dict get $g $unused]
        set ub [lay_bbox {*}$ups]
        lassign $ub x1 y1 x2 y2
        set need [expr {int(ceil($kit(lay,m1area) * 40000.0))}]
        if {($x2-$x1)*($y2-$y1) < $need} {
            set ring [dict get $g ring]
            set lim1 [expr {[lindex $ring 2] + $m1s}]
            set rr [dict get $g rring]
            set lim2 [expr {($rr ne {} ? [lindex $rr 0] : [lindex [dict get $g fbb] 2] + [lindex $ring 0]) - $m1s}]
            set wneed [expr {int(ceil(double($need)/($y2-$y1)))}]
            set cx [expr {($x1+$x2)/2}]
            set x1 [expr {max($lim1, $cx - ($wneed+1)/2)}]
            set x2 [expr {min($lim2, $x1 + $wneed)}]
            set x1 [expr {max($lim1, $x2 - $wneed)}]
            if {($x2-$x1)*($y2-$y1) < $need} {
                set hneed [expr {int(ceil(double($need)/($x2-$x1)))}]
                if {$type eq "nmos"} { set y1 [expr {$y2-$hneed}] } else { set y2 [expr {$y1+$hneed}] }
            }
            set ub [list $x1 $y1 $x2 $y2]
        }
        dict set g ubar $ub
        # Columns (x relative): every strip, the gate column right of the last strip.
        set sx [lmap r [dict get $g strips] {lay_cx $r}]
        dict set g sx $sx
        dict set g gx [expr {[lindex $sx end] + $cp}]
        dict set G $n $g
    }
    # --- horizontal placement of a row: abut (shared ring side) unless columns would clash
    proc _cols {g x} {
        set c [lmap v [dict get $g sx] {expr {$v+$x}}]
        lappend c [expr {[dict get $g gx] + $x}]
        return $c
    }
    foreach t {nmos pmos} {
        set cur [lay_u $kit(lay,edge)]
        set prev {}
        set xs {}
        set gap 0
        foreach n $order($t) {
            if {$n eq "|"} { set gap 1; continue }
            set g [dict get $G $n]
            set x $cur
            if {$prev ne {} && [lindex [lay_strip_ext [lindex $prev 0] end] 1] > [lay_strip_room_right [lindex $prev 0]]} { set gap 1 }
            if {$gap} { set x [expr {$cur + [lay_u $kit(lay,ringgap)]}] }
            if {$prev ne {}} {
                lassign $prev pg px
                set pc [_cols $pg $px]
                set ok 0
                while {!$ok} {
                    set ok 1
                    foreach a [_cols $g $x] { foreach bb $pc { if {abs($a-$bb) < $cp} { set ok 0 } } }
                    if {!$ok} {
                        if {$x == $cur} { set x [expr {$cur + [lay_u $kit(lay,ringgap)]}] } else { incr x 10 }
                    }
                }
            }
            dict set xs $n $x
            set cur [expr {$x + [lindex [dict get $g fbb] 2]}]
            set prev [list $g $x]
            # a contacted right ring side is not shared (contact arrays of two heights clash)
            set gap [expr {[dict get $g rring] ne {}}]
        }
        set X($t) $xs
        # rabut: the next device shares the right ring side
        set nl [dict keys $xs]
        foreach a $nl b [lrange $nl 1 end] {
            set ab [expr {$b ne {} && [dict get $xs $b] == [dict get $xs $a] + [lindex [dict get $G $a fbb] 2]}]
            dict set G $a rabut $ab
        }
    }
    # --- vertical placement: unused gate pads a (wide-metal) metal1 space from the rails
    set rgap [lay_u $kit(lay,m1s_rail)]
    set ys {}
    foreach n [dict keys $devs] {
        set g [dict get $G $n]
        if {[dict get $devs $n type] eq "nmos"} {
            dict set ys $n [expr {$rw/2 + $rgap - [lindex [dict get $g ubar] 1]}]
        } else {
            dict set ys $n [expr {$H - $rw/2 - $rgap - [lindex [dict get $g ubar] 3]}]
        }
    }
    # Bands of the gate jogs.
    set ybn [expr {$rw/2 + $m1s + $jh/2}]
    set ybp [expr {$H - $rw/2 - $m1s - $jh/2}]
    foreach n [dict keys $devs] {
        set g [dict get $G $n]; set y [dict get $ys $n]
        set r [dict get $g ring]; set u [lay_bbox {*}[dict get $g used]]
        if {[dict get $devs $n type] eq "nmos"} {
            set ybn [expr {max($ybn, max([lindex $r 3], [lindex $u 3]) + $y + $m1s + $jh/2)}]
        } else {
            set ybp [expr {min($ybp, min([lindex $r 1], [lindex $u 1]) + $y - $m1s - $jh/2)}]
        }
    }
    set kmin [expr {int(ceil(double($ybn + $jh/2 + $m1s + $tw/2) / $P))}]
    set kmax [expr {int(floor(double($ybp - $jh/2 - $m1s - $tw/2) / $P))}]
    # --- columns and track assignment for a sideways offset of the pmos row
    proc _route {devs G X ports right W off D rail} {
        dict with D {}
        set cols {}
        foreach t {nmos pmos} {
            set dx [expr {$t eq "pmos" ? $off : 0}]
            dict for {n x} [dict get $X $t] {
                set g [dict get $G $n]
                set x [expr {$x + $dx}]
                set i 0
                foreach sx [dict get $g sx] {
                    set net [dict get $g [expr {$i % 2 ? "od" : "ev"}]]
                    if {$net ne [dict get $rail $t]} { lappend cols [list $net $t [expr {$sx+$x}] strip $n $i] }
                    incr i
                }
                lappend cols [list [dict get $devs $n g] $t [expr {[dict get $g gx]+$x}] gate $n -1]
            }
        }
        # spans, constraints
        set hw [expr {$v1/2 + $e1}]
        set nets {}
        foreach c $cols {
            lassign $c net t x
            if {![dict exists $nets $net]} { dict set nets $net [list $x $x] }
            lassign [dict get $nets $net] a b
            dict set nets $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        }
        foreach p $ports {
            if {$p in {vdd vss}} continue
            if {![dict exists $nets $p]} { error "port $p has no device terminal" }
        }
        set span {}
        dict for {net ab} $nets {
            lassign $ab a b
            set a [expr {$a - $hw}]; set b [expr {$b + $hw}]
            if {$net in $ports} {
                if {$net in $right} { set b [expr {$W - $m1s/2}] } else { set a [expr {$m1s/2}] }
            }
            dict set span $net [list $a $b]
        }
        set above {}
        foreach c $cols {
            lassign $c na ta xa
            if {$ta ne "pmos"} continue
            foreach d $cols {
                lassign $d nb tb xb
                if {$tb ne "nmos" || $na eq $nb} continue
                if {abs($xa-$xb) < $cp} { dict set above $na $nb 1 }
            }
        }
        # constrained left edge, tracks from the top
        set left [dict keys $nets]
        set tracks {}
        set gapm [expr {max($m1s,$m2s)}]
        while {[llength $left]} {
            set cand {}
            foreach b $left {
                set free 1
                foreach a $left { if {$a ne $b && [dict exists $above $a $b]} { set free 0; break } }
                if {$free} { lappend cand [list $b {*}[dict get $span $b]] }
            }
            if {![llength $cand]} { return [list {} $cols $span] }
            set row {}; set end -1e9
            foreach c [lsort -integer -index 1 $cand] {
                lassign $c net a b
                if {$a >= $end + $gapm} { lappend row $net; set end $b }
            }
            lappend tracks $row
            set left [lmap n $left {expr {$n in $row ? [continue] : $n}}]
        }
        return [list $tracks $cols $span]
    }
    # Cell width: right-most feature of either row plus the edge space, a multiple of P.
    proc _width {devs G X D off} {
        dict with D {}
        set wmax 0
        foreach t {nmos pmos} {
            set dx [expr {$t eq "pmos" ? $off : 0}]
            dict for {n x} [dict get $X $t] {
                set g [dict get $G $n]
                set x [expr {$x+$dx}]
                set r [lindex [dict get $g fbb] 2]
                set rr [expr {max($r + max(0, -[lindex [dict get $g ring] 0]), [dict get $g gx] + $v1/2 + $s2 + $m2s/2, [lindex [dict get $g ubar] 2])}]
                set wmax [expr {max($wmax, $x + $rr)}]
            }
        }
        set w [expr {$wmax + [lay_u $::kit(lay,edge)]}]
        return [expr {int(ceil(double($w)/$P))*$P}]
    }
    set best {}
    set rail [dict create nmos vss pmos vdd]
    for {set off 0} {$off <= 2*$P} {incr off 10} {
        foreach sgn {1 -1} {
            set oo [expr {$sgn*$off}]
            if {$oo < 0 && [llength $order(pmos)]} {
                # slide the nmos row instead
                set XX [dict create nmos [dict map {k v} $X(nmos) {expr {$v-$oo}}] pmos $X(pmos)]
                set oe 0
            } else {
                set XX [dict create nmos $X(nmos) pmos $X(pmos)]
                set oe $oo
                if {$oo < 0} continue
            }
            set W [_width $devs $G $XX $D $oe]
            lassign [_route $devs $G $XX [expr {$o(-pins) eq "edge" ? $ports : {}}] $o(-right) $W $oe $D $rail] tr cols span
            if {![llength $tr] && [llength $cols]} continue
            set score [list [llength $tr] $W]
            if {$best eq {} || [lindex $score 0] < [lindex $best 0 0] || ([lindex $score 0] == [lindex $best 0 0] && [lindex $score 1] < [lindex $best 0 1])} {
                set best [list $score $XX $oe $W $tr $cols $span]
            }
        }
    }
    if {$best eq {}} { error "lay_rowcell $cell: no acyclic track order for any row offset; change the device order" }
    lassign $best score XX oe W tracks cols span
    set ntr [llength $tracks]
    if {$ntr > $kmax - $kmin + 1} {
        error "lay_rowcell $cell: $ntr tracks do not fit the $o(-group) row (room for [expr {$kmax-$kmin+1}]); raise kit(lay,row,$o(-group))"
    }
    # Track y per net: the tracks centred in the room between the bands.
    set ty {}
    set k [expr {$kmax - ($kmax - $kmin + 1 - $ntr) / 2}]
    # pins over the cell and no pmos row: the tracks right over the nmos row (short columns)
    if {$o(-pins) eq "over" && ![llength $order(pmos)]} { set k [expr {$kmin + $ntr - 1}] }
    foreach row $tracks { foreach net $row { dict set ty $net [expr {$k*$P}] }; incr k -1 }
    # --- move the devices into place
    foreach t {nmos pmos} {
        set dx [expr {$t eq "pmos" ? $oe : 0}]
        dict for {n x} [dict get $XX $t] {
            set g [dict get $G $n]
            lassign [dict get $g org] ox oy
            set mx [expr {$x + $dx - $ox}]; set my [expr {[dict get $ys $n] - $oy}]
            select clear
            select cell $n
            if {$mx > 0} { move e $mx } elseif {$mx < 0} { move w [expr {-$mx}] }
            if {$my > 0} { move n $my } elseif {$my < 0} { move s [expr {-$my}] }
            select clear
            dict set G $n org [list [expr {$x+$dx}] [dict get $ys $n]]
        }
    }
    # --- rails and well
    set m1 $kit(mag,m1); set m2 $kit(mag,m2)
    if {"vdd" in $ports} { lay_paint $m1 0 [expr {$H-$rw/2}] $W [expr {$H+$rw/2}] }
    lay_paint $m1 0 [expr {-$rw/2}] $W [expr {$rw/2}]
    if {[llength $order(pmos)]} {
        # One nwell over the row and every device well (a device well sticking out of the row
        # well would leave notches at the cell edges when cells abut).
        set wb 1e9; set wt [expr {$H + $rw/2}]; set wl 0; set wr $W
        foreach n [dict keys [dict get $XX pmos]] {
            lassign [dict get $G $n org] ox oy
            lassign [lay_shift [dict get $G $n well] $ox $oy] a b c d
            set wb [expr {min($wb, $b)}]; set wt [expr {max($wt, $d)}]
            set wl [expr {min($wl, $a)}]; set wr [expr {max($wr, $c)}]
        }
        lay_paint $kit(mag,nwell) $wl $wb $wr $wt
    }
    # --- per device: ring to rail, rail strips, unused pads, gate stub and jog
    foreach n [dict keys $devs] {
        set g [dict get $G $n]
        set t [dict get $devs $n type]
        lassign [dict get $g org] ox oy
        set ring [lay_shift [dict get $g ring] $ox $oy]
        set strips [lmap r [dict get $g strips] {lay_shift $r $ox $oy}]
        set used [lmap r [dict get $g used] {lay_shift $r $ox $oy}]
        set ubar [lay_shift [dict get $g ubar] $ox $oy]
        set isn [expr {$t eq "nmos"}]
        set ry [expr {$isn ? 0 : $H}]
        foreach rg [list $ring [expr {[dict get $g rring] eq {} ? {} : [lay_shift [dict get $g rring] $ox $oy]}]] {
            if {$rg eq {}} continue
            if {$isn} { lay_paint $m1 [lindex $rg 0] 0 [lindex $rg 2] [lindex $rg 3] } \
            else      { lay_paint $m1 [lindex $rg 0] [lindex $rg 1] [lindex $rg 2] $H }
        }
        lay_paint $m1 {*}$ubar
        set i 0
        foreach r $strips {
            set net [dict get $g [expr {$i % 2 ? "od" : "ev"}]]
            if {$net eq [dict get $rail $t]} {
                if {$i == 0} {
                    lay_paint $m1 [lindex $ring 2] [lindex $r 1] [lindex $r 0] [lindex $r 3]
                } else {
                    set x [lay_cx $r]; set y [lay_cy $r]
                    lay_strip_via $g $i $ox $oy
                    lay_via1 $x $ry h v
                    lay_paint $m2 [expr {$x-$m2w/2}] [expr {min($y,$ry)}] [expr {$x+$m2w/2}] [expr {max($y,$ry)}]
                }
            }
            incr i
        }
        # gate: bar over the used pads, stub from the right-most one to the band, jog, via
        set ub [lay_bbox {*}$used]
        lay_paint $m1 {*}$ub
        set lp [lindex $used end]
        set yb [expr {$isn ? $ybn : $ybp}]
        set gx [expr {[dict get $g gx] + $ox}]
        if {$isn} { lay_paint $m1 [lindex $lp 0] [lindex $lp 1] [lindex $lp 2] [expr {$yb + $jh/2}] } \
        else      { lay_paint $m1 [lindex $lp 0] [expr {$yb - $jh/2}] [lindex $lp 2] [lindex $lp 3] }
        lay_paint $m1 [lindex $lp 0] [expr {$yb - $jh/2}] [expr {$gx + $v1/2 + $e1}] [expr {$yb + $jh/2}]
        lay_via1 $gx $yb h v
    }
    # --- columns, tracks
    # One via per group of same-net columns closer than the column pitch on a track (the
    # metal2 between them is filled below).
    set lastv {}; set novia {}
    foreach c [lsort -integer -index 2 $cols] {
        lassign $c net t x
        if {[dict exists $lastv $net] && $x - [dict get $lastv $net] < $cp} { dict set novia $c 1 } else { dict set lastv $net $x }
    }
    foreach c $cols {
        lassign $c net t x kind n i
        set yt [dict get $ty $net]
        set g [dict get $G $n]
        lassign [dict get $g org] ox oy
        if {$kind eq "strip"} {
            set r [lay_shift [lindex [dict get $g strips] $i] $ox $oy]
            set y0 [lay_cy $r]
            lay_strip_via $g $i $ox $oy
        } else {
            set y0 [expr {$t eq "nmos" ? $ybn : $ybp}]
        }
        if {![dict exists $novia $c]} { lay_via1 $x $yt h v }
        # two via pads closer than a pad plus the metal2 space (a track right by the gate band):
        # the column between them as wide as the pads, no notch
        set cw [expr {abs($y0-$yt) < $v1 + 2*$e2 + $m2s ? $v1 + 2*$s2 : $m2w}]
        lay_paint $m2 [expr {$x-$cw/2}] [expr {min($y0,$yt)}] [expr {$x+$cw/2}] [expr {max($y0,$yt)}]
    }
    dict for {net ab} $span {
        lassign $ab a b
        set y [dict get $ty $net]
        lay_paint $m1 $a [expr {$y-$tw/2}] $b [expr {$y+$tw/2}]
    }
    # Same-net metal2 pads closer than the spacing on one track: fill the gap.
    foreach row $tracks {
        foreach net $row {
            set xs [lsort -integer [lmap c $cols {expr {[lindex $c 0] eq $net ? [lindex $c 2] : [continue]}}]]
            set y [dict get $ty $net]
            set pw [expr {$v1 + 2*$s2}]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a > 0 && $b - $a < $pw + $m2s} {
                    lay_paint $m2 [expr {$a - $pw/2}] [expr {$y - $v1/2 - $e2}] [expr {$b + $pw/2}] [expr {$y + $v1/2 + $e2}]
                }
            }
        }
    }
    if {$o(-pins) eq "over"} {
        foreach p $ports {
            if {$p ni {vdd vss} && ![dict exists $ty $p]} { error "lay_rowcell $cell: port $p has no device terminal" }
        }
        set pinxy [lay_rowcell_pins $cell $ports $ty $cols $novia $W $D $o(-right) $span]
    }
    # --- ports, in subcircuit order
    set pins {}
    foreach p $ports {
        if {$o(-pins) eq "over" && $p ni {vdd vss}} {
            lassign [dict get $pinxy $p] x y lyr r
            lay_port $p $lyr $r
            lappend pins [list $p over $y $x]
            continue
        }
        if {$p eq "vdd"} { lay_port vdd $m1 [list 0 [expr {$H-$rw/2}] $tw [expr {$H+$rw/2}]] power; lappend pins [list vdd rail $H]; continue }
        if {$p eq "vss"} { lay_port vss $m1 [list 0 [expr {-$rw/2}] $tw [expr {$rw/2}]] ground; lappend pins [list vss rail 0]; continue }
        set y [dict get $ty $p]
        lassign [dict get $span $p] a b
        if {$p in $o(-right)} {
            lay_port $p $m1 [list [expr {$b-$tw}] [expr {$y-$tw/2}] $b [expr {$y+$tw/2}]]
            lappend pins [list $p right $y]
        } else {
            lay_port $p $m1 [list $a [expr {$y-$tw/2}] [expr {$a+$tw}] [expr {$y+$tw/2}]]
            lappend pins [list $p left $y]
        }
    }
    # Abutment data for the tiler (um): width, height, pitch, pins {name side y} (side over:
    # {name over y x}, the pad's centre).
    set fh [open [file join $::lay_dir $::lay_cell.abut] w]
    puts $fh [list cell $::lay_cell group $o(-group) width [expr {$W/200.0}] height [expr {$H/200.0}] \
        pitch [expr {$P/200.0}] pins [lmap p $pins {list [lindex $p 0] [lindex $p 1] [expr {[lindex $p 2]/200.0}] {*}[lmap x [lrange $p 3 end] {expr {$x/200.0}}]}]]
    close $fh
    puts "ROWCELL $::lay_cell: W=[expr {$W/200.0}] H=[expr {$H/200.0}] um, $ntr tracks (room [expr {$kmax-$kmin+1}]), pmos offset [expr {$oe/200.0}] um"
}

# ===========================================================================================
# --- Compact ring cells (issue 14) ---------------------------------------------------------
# The ring stage and the cross-coupled amplifier drawn for the least wiring on their nets (the
# row-cell engine's channel put 2.2 fF on a stage output and 1.8 fF on an amplifier node of
# SKY130): every device from the kit generator in its own guard ring, each ring contacted on
# the side its rail strip lies on only (kit(mag,side,*)), so that a drain leaves its device
# straight through the free sides; the pins over the cell as lay_rowcell -pins over draws
# them (a pad on kit(lay,tile,v) per signal port, in distinct columns: lay_pin3_geom), for the
# tiler's ring group. Row geometry and the .abut file as the row cells of the ring group.

# Pad geometry of the over-the-cell pins (internal units): dict p3 (pad side), colpitch (least
# distance of two pad centres), edge (least distance of a pad centre from the cell edge), via2
# {cut lx ly ux uy}, layers m2 m3 via2.
proc lay_pin3_geom {} {
    global kit
    set mets $kit(lay,tile,metals)
    set m2 [lindex $mets 1]; set m3 [lindex $mets 2]
    if {$kit(lay,tile,v) ne $m3} { error "lay_pin3_geom: the pads go on metal3, the tiler's vertical layer is $kit(lay,tile,v)" }
    set vt2 [lindex $kit(lay,tile,vias) 1]
    lassign $kit(lay,tile,via,$vt2) c2 lx2 ly2 ux2 uy2
    set c2 [lay_u $c2]; set lx2 [lay_u $lx2]; set ly2 [lay_u $ly2]; set ux2 [lay_u $ux2]; set uy2 [lay_u $uy2]
    lassign $kit(lay,tile,metal,$m3) w3 s3 a3
    set w3 [lay_u $w3]; set s3 [lay_u $s3]
    set p3 [expr {max($c2 + 2*max($ux2,$uy2), $w3, int(ceil(sqrt($a3) * 200.0)))}]
    set p3 [expr {$p3 + ($p3 % 2)}]
    return [dict create p3 $p3 colpitch [expr {$p3 + $s3}] edge [expr {$p3/2 + ($s3+1)/2}] \
        via2 [list $c2 $lx2 $ly2 $ux2 $uy2] m2 $m2 m3 $m3 vt2 $vt2 m2s [lay_u $kit(lay,m2s)]]
}
# A via1 on a small metal1 shape (a gate contact) at (x,y): the via's metal1 pad widened
# sideways to the metal1 minimum area (the contact's own metal1 counts for nothing here).
proc lay_rc_via1 {x y} {
    global kit
    set v1 [lay_u $kit(lay,v1)]
    lassign $kit(lay,v1m1) s1 e1
    set b1 [expr {$v1/2 + [lay_u $s1]}]
    set a1 [expr {max($v1/2 + [lay_u $e1], int(ceil($kit(lay,m1area) * 40000.0 / (4.0*$b1))))}]
    lay_via1 $x $y h v
    lay_paint $kit(mag,m1) [expr {$x-$a1}] [expr {$y-$b1}] [expr {$x+$a1}] [expr {$y+$b1}]
}
# A pin stack at (x,y) on metal1: via1 (lay_rc_via1), a metal2 square of the minimum area
# holding both vias, via2 and the metal3 pad; returns the pad box.
proc lay_pin3_stack {x y {m1dir h}} {
    global kit
    set g [lay_pin3_geom]
    dict with g {}
    lassign $via2 c2 lx2 ly2 ux2 uy2
    lay_rc_via1 $x $y
    set v1 [lay_u $kit(lay,v1)]
    lassign $kit(lay,v1m2) a b
    set q [expr {max($v1/2 + max([lay_u $a],[lay_u $b]), $c2/2 + max($lx2,$ly2), int(ceil(sqrt($kit(lay,m2area)) * 100.0)))}]
    lay_paint $m2 [expr {$x-$q}] [expr {$y-$q}] [expr {$x+$q}] [expr {$y+$q}]
    lay_paint $vt2 [expr {$x-$c2/2}] [expr {$y-$c2/2}] [expr {$x-$c2/2+$c2}] [expr {$y-$c2/2+$c2}]
    set pad [list [expr {$x-$p3/2}] [expr {$y-$p3/2}] [expr {$x+$p3/2}] [expr {$y+$p3/2}]]
    lay_paint $m3 {*}$pad
    return $pad
}
# via2 and the metal3 pad only, on metal2 already there.
proc lay_pin3_on_m2 {x y} {
    set g [lay_pin3_geom]
    dict with g {}
    lassign $via2 c2 lx2 ly2 ux2 uy2
    lay_paint $m2 [expr {$x-$c2/2-$ly2}] [expr {$y-$c2/2-$lx2}] [expr {$x+$c2/2+$ly2}] [expr {$y+$c2/2+$lx2}]
    lay_paint $vt2 [expr {$x-$c2/2}] [expr {$y-$c2/2}] [expr {$x-$c2/2+$c2}] [expr {$y-$c2/2+$c2}]
    set pad [list [expr {$x-$p3/2}] [expr {$y-$p3/2}] [expr {$x+$p3/2}] [expr {$y+$p3/2}]]
    lay_paint $m3 {*}$pad
    return $pad
}

# Generates device 'name' (type nmos|pmos, total width w in nf fingers) with its guard ring,
# gate contacts on one end or both (pads top|bottom|both) and metal1 on the ring side(s) 'side'
# (left|right|both); returns its geometry relative to the lower-left corner of its fixed bbox:
# w h strips tpads bpads left right (contacted ring sides, {} if none) well gy, and the
# instance's current place (org).
proc lay_rc_dev {name type w l nf pads side} {
    global kit
    set wf [expr {round($w / $nf * 200.0) / 200.0}]
    if {abs($wf * $nf - $w) > 1e-6} { error "lay_rc_dev $name: w=$w is not nf=$nf fingers on the 5 nm grid" }
    box [expr {[incr ::lay_rc_n] * 40000}] 0 [expr {$::lay_rc_n * 40000}] 0
    magic::gencell $kit(mag,$type) $name w $wf l $l nf $nf m 1 guard 1 full_metal 0 gtc 0 gbc 0 \
        topc [expr {$pads ne "bottom"}] botc [expr {$pads ne "top"}] {*}$kit(mag,mosargs) {*}$kit(mag,side,$side)
    writeall force
    lassign [dict get [lay_instances $::lay_cell] $name] sub ox oy
    set g [lay_devgeom $sub]
    lassign [dict get $g fbb] fx fy fx2 fy2
    set sh [list apply {{r fx fy} { if {$r eq {}} { return {} }; lay_shift $r [expr {-$fx}] [expr {-$fy}] }}]
    set out [dict create w [expr {$fx2-$fx}] h [expr {$fy2-$fy}] org [list [expr {$ox+$fx}] [expr {$oy+$fy}]] inst $name]
    foreach k {strips tpads bpads} { dict set out $k [lmap r [dict get $g $k] {{*}$sh $r $fx $fy}] }
    dict set out well [{*}$sh [dict get $g well] $fx $fy]
    dict set out gy [lmap v [dict get $g gy] {expr {$v - $fy}}]
    dict set out left {}; dict set out right {}
    foreach k {ring rring} {
        set r [dict get $g $k]
        if {$r eq {}} continue
        set r [{*}$sh $r $fx $fy]
        if {[lay_cx $r] < ($fx2-$fx)/2} { dict set out left $r } else { dict set out right $r }
    }
    foreach s {left right} {
        set want [expr {$side eq "both" || $side eq $s}]
        if {$want != ([dict get $out $s] ne {})} { error "lay_rc_dev $name: ring side $s [expr {$want ? {not contacted} : {contacted}}] (kit(mag,side,$side))" }
    }
    if {[llength [dict get $out strips]] != $nf+1} { error "lay_rc_dev $name: [llength [dict get $out strips]] strips for nf=$nf" }
    foreach k [expr {$pads eq "both" ? {tpads bpads} : ($pads eq "top" ? "tpads" : "bpads")}] {
        if {[llength [dict get $out $k]] != $nf} { error "lay_rc_dev $name: not one gate contact per finger ($k)" }
    }
    return $out
}
# Moves a device so that its fixed bbox lower-left is at (x,y); returns the geometry with
# every box in cell coordinates (and x y).
proc lay_rc_put {g x y} {
    lassign [dict get $g org] ox oy
    set mx [expr {$x - $ox}]; set my [expr {$y - $oy}]
    select clear
    select cell [dict get $g inst]
    if {$mx > 0} { move e $mx } elseif {$mx < 0} { move w [expr {-$mx}] }
    if {$my > 0} { move n $my } elseif {$my < 0} { move s [expr {-$my}] }
    select clear
    dict set g org [list $x $y]
    dict set g x $x; dict set g y $y
    foreach k {strips tpads bpads} { dict set g $k [lmap r [dict get $g $k] {lay_shift $r $x $y}] }
    foreach k {well left right} { if {[dict get $g $k] ne {}} { dict set g $k [lay_shift [dict get $g $k] $x $y] } }
    return $g
}
# Metal1 from a strip to the contacted ring side beside it; the ring side down (nmos) or up
# (pmos) to its rail.
proc lay_rc_tie {g strip side H} {
    global kit
    set r [dict get $g $side]
    set s [lindex [dict get $g strips] $strip]
    if {$side eq "left"} { lay_paint $kit(mag,m1) [lindex $r 2] [lindex $s 1] [lindex $s 0] [lindex $s 3] } \
    else                 { lay_paint $kit(mag,m1) [lindex $s 2] [lindex $s 1] [lindex $r 0] [lindex $s 3] }
}
proc lay_rc_rail {g side type H} {
    global kit
    set r [dict get $g $side]
    if {$type eq "nmos"} { lay_paint $kit(mag,m1) [lindex $r 0] 0 [lindex $r 2] [lindex $r 3] } \
    else                 { lay_paint $kit(mag,m1) [lindex $r 0] [lindex $r 1] [lindex $r 2] $H }
}
# The vertical extent of a via1's metal1 pad ('h' orientation) at a pad centre.
proc lay_rc_v1half {} {
    global kit
    set v1 [lay_u $kit(lay,v1)]
    lassign $kit(lay,v1m1) s1 e1
    return [expr {$v1/2 + [lay_u $s1]}]
}
# Rails, the .abut file and the ports (subcircuit order) of a compact ring cell.
proc lay_rc_finish {cell ports W H pins} {
    global kit
    set rw [lay_u $kit(lay,rail_w)]
    set D [lay_rowdims]
    set tw [dict get $D tw]; set P [dict get $D P]
    if {"vdd" in $ports} { lay_paint $kit(mag,m1) 0 [expr {$H-$rw/2}] $W [expr {$H+$rw/2}] }
    lay_paint $kit(mag,m1) 0 [expr {-$rw/2}] $W [expr {$rw/2}]
    set ab {}
    foreach p $ports {
        if {$p eq "vdd"} { lay_port vdd $kit(mag,m1) [list 0 [expr {$H-$rw/2}] $tw [expr {$H+$rw/2}]] power; lappend ab [list vdd rail [expr {$H/200.0}]]; continue }
        if {$p eq "vss"} { lay_port vss $kit(mag,m1) [list 0 [expr {-$rw/2}] $tw [expr {$rw/2}]] ground; lappend ab [list vss rail 0.0]; continue }
        if {![dict exists $pins $p]} { error "$cell: no pin drawn for port $p" }
        lassign [dict get $pins $p] pad
        lay_port $p [lindex $kit(lay,tile,metals) 2] $pad
        lappend ab [list $p over [expr {[lay_cy $pad]/200.0}] [expr {[lay_cx $pad]/200.0}]]
    }
    set fh [open [file join $::lay_dir $::lay_cell.abut] w]
    puts $fh [list cell $::lay_cell group ring width [expr {$W/200.0}] height [expr {$H/200.0}] pitch [expr {$P/200.0}] pins $ab]
    close $fh
    puts "RINGCELL $::lay_cell: W=[expr {$W/200.0}] H=[expr {$H/200.0}] um"
}
# The devices of a ring cell's subcircuit by drain net: dict <drain> {type w l nf g s}.
proc lay_rc_devs {cell} {
    set sc [lay_subckt $cell]
    set out [dict create]
    dict for {n d} [dict get $sc devs] { dict set out $n $d }
    return [list [dict get $sc ports] $out]
}

# A gate contact not wired to anything (the generator contacts every gate at both ends: with
# one end only the SG13G2 ring sits too close, pSD.i/j) widened sideways towards 'dir' (l|r)
# to the metal1 minimum area.
proc lay_rc_padfill {pad dir} {
    global kit
    lassign $pad x1 y1 x2 y2
    set need [expr {int(ceil($kit(lay,m1area) * 40000.0 / ($y2 - $y1)))}]
    if {$x2 - $x1 >= $need} return
    if {$dir eq "r"} { lay_paint $kit(mag,m1) $x1 $y1 [expr {$x1 + $need}] $y2 } \
    else             { lay_paint $kit(mag,m1) [expr {$x2 - $need}] $y1 $x2 $y2 }
}

# vco_delay_stage: two half stages side by side, the second mirrored. A half: its load (pmos,
# 1 or 2 fingers: [vdd d] or [vdd d vdd]) over its switch (nmos, one finger [vss d]), the switch
# placed so that its drain strip lies straight under the load's: the output is one metal2 wire
# from drain via to drain via (every gate is contacted at both ends, so metal1 cannot leave a
# strip upwards or downwards). The loads share a ring side; their gates (vbp, the bar over the
# top contacts) are joined on metal2 over it. Pins: the inputs on the switches' lower gate
# contacts, the outputs one column outward of them at the end of a metal2 stub, vbp between
# the inputs.
proc lay_ringstage {} {
    global kit sz
    set cell $::lay_cell
    lassign [lay_rc_devs $cell] ports devs
    set ns [lmap n [dict keys $devs] {expr {[dict get $devs $n type] eq "nmos" ? $n : [continue]}}]
    set ps [lmap n [dict keys $devs] {expr {[dict get $devs $n type] eq "pmos" ? $n : [continue]}}]
    if {[llength $ns] != 2 || [llength $ps] != 2} { error "lay_ringstage $cell: two nmos and two pmos expected" }
    set halves {}
    foreach n $ns {
        set d [dict get $devs $n d]
        set p [lmap q $ps {expr {[dict get $devs $q d] eq $d ? $q : [continue]}}]
        if {[llength $p] != 1} { error "lay_ringstage $cell: no single load on the drain $d of $n" }
        lappend halves [list $n [lindex $p 0] $d [dict get $devs $n g] [dict get $devs [lindex $p 0] g]]
    }
    set vg [lsort -unique [lmap h $halves {lindex $h 4}]]
    if {[llength $vg] != 1} { error "lay_ringstage $cell: the loads' gates differ ($vg)" }
    set D [lay_rowdims]; dict with D {}
    set G [lay_pin3_geom]
    set cp3 [dict get $G colpitch]; set em [dict get $G edge]
    set H [lay_u $kit(lay,row,ring)]
    set rgap [lay_u $kit(lay,m1s_rail)]
    set edge [lay_u $kit(lay,edge)]
    set v1h [lay_rc_v1half]
    set g {}
    set k 0
    foreach h $halves {
        lassign $h n p d gi gv
        set pn [dict get $devs $p nf]; set nn [dict get $devs $n nf]
        if {$nn != 1} { error "lay_ringstage $cell: switch $n must be one finger (nf=$nn)" }
        if {$pn ni {1 2}} { error "lay_ringstage $cell: load $p must be 1 or 2 fingers (nf=$pn)" }
        set mirror $k
        set pside [expr {$pn == 2 ? "both" : ($mirror ? "right" : "left")}]
        set nside [expr {$mirror ? "right" : "left"}]
        dict set g P$k [lay_rc_dev $p pmos [dict get $devs $p w] [dict get $devs $p l] $pn both $pside]
        dict set g N$k [lay_rc_dev $n nmos [dict get $devs $n w] [dict get $devs $n l] 1 both $nside]
        dict set g pd$k [expr {$pn == 2 ? 1 : ($mirror ? 0 : 1)}]
        dict set g nd$k [expr {$mirror ? 0 : 1}]
        incr k
    }
    set P0 [dict get $g P0]; set P1 [dict get $g P1]; set N0 [dict get $g N0]; set N1 [dict get $g N1]
    set px0 $edge
    set px1 [expr {$px0 + [dict get $P0 w]}]
    set dx0 [expr {$px0 + [lay_cx [lindex [dict get $P0 strips] [dict get $g pd0]]]}]
    set dx1 [expr {$px1 + [lay_cx [lindex [dict get $P1 strips] [dict get $g pd1]]]}]
    set nx0 [expr {$dx0 - [lay_cx [lindex [dict get $N0 strips] [dict get $g nd0]]]}]
    set nx1 [expr {$dx1 - [lay_cx [lindex [dict get $N1 strips] [dict get $g nd1]]]}]
    if {$nx1 < $nx0 + [dict get $N0 w] + [lay_u $kit(lay,ringgap)] && $nx1 != $nx0 + [dict get $N0 w]} {
        error "lay_ringstage $cell: the switches' rings clash ([expr {($nx1 - $nx0 - [dict get $N0 w])/200.0}] um apart)"
    }
    set in0 [expr {$nx0 + [lay_cx [lindex [dict get $N0 bpads] 0]]}]
    set in1 [expr {$nx1 + [lay_cx [lindex [dict get $N1 bpads] 0]]}]
    set c_o0 [expr {$in0 - $cp3}]; set c_o1 [expr {$in1 + $cp3}]
    set c_v [expr {($in0 + $in1)/2}]
    if {$in1 - $in0 < 2*$cp3} { error "lay_ringstage $cell: no column for vbp between the inputs" }
    set shift [expr {max(0, $em - $c_o0)}]
    set shift [expr {$shift + ($shift % 2)}]
    foreach v {px0 px1 dx0 dx1 nx0 nx1 in0 in1 c_o0 c_o1 c_v} { set $v [expr {[set $v] + $shift}] }
    # y: the switches' lower gate contacts (with the pin via on them) a rail space over the
    # vss rail, the loads' upper ones (with the via of the vbp strap) a rail space under vdd
    set ny -1e9; set py 1e9
    foreach k {0 1} {
        set bp [lindex [dict get [dict get $g N$k] bpads] 0]
        set ny [expr {max($ny, $rw/2 + $rgap - min([lindex $bp 1], [lay_cy $bp] - $v1h))}]
        set tp [lay_bbox {*}[dict get [dict get $g P$k] tpads]]
        set py [expr {min($py, $H - $rw/2 - $rgap - max([lindex $tp 3], [lay_cy $tp] + $v1h))}]
    }
    set ny [expr {$ny + ($ny % 2)}]; set py [expr {$py - ($py % 2)}]
    set N0 [lay_rc_put $N0 $nx0 $ny]; set N1 [lay_rc_put $N1 $nx1 $ny]
    set P0 [lay_rc_put $P0 $px0 $py]; set P1 [lay_rc_put $P1 $px1 $py]
    set ntop [expr {$ny + max([dict get $N0 h], [dict get $N1 h])}]
    set pbot $py
    foreach k {0 1} { set pw [dict get [set P$k] well]; if {$pw ne {}} { set pbot [expr {min($pbot, [lindex $pw 1])}] } }
    if {$pbot < $ntop} { error "lay_ringstage $cell: the loads' well reaches the switches ([expr {($ntop-$pbot)/200.0}] um); raise kit(lay,row,ring)" }
    set ys [expr {($ntop + $py) / 2}]
    set hv2 [expr {$v1/2 + $s2}]
    if {$py - $ntop < 2*$m2s + 2*$hv2} { error "lay_ringstage $cell: no room for the output stubs between the rows; raise kit(lay,row,ring)" }
    set m1 $kit(mag,m1); set m2 $kit(mag,m2)
    foreach k {0 1} {
        set Pk [set P$k]; set Nk [set N$k]
        foreach s {left right} {
            if {[dict get $Pk $s] ne {}} { lay_rc_rail $Pk $s pmos $H }
            if {[dict get $Nk $s] ne {}} { lay_rc_rail $Nk $s nmos $H }
        }
        set pstr [dict get $Pk strips]
        for {set i 0} {$i < [llength $pstr]} {incr i} {
            if {$i == [dict get $g pd$k]} continue
            lay_rc_tie $Pk $i [expr {$i == 0 ? "left" : "right"}] $H
        }
        set vs [expr {1 - [dict get $g nd$k]}]
        lay_rc_tie $Nk $vs [expr {$vs == 0 ? "left" : "right"}] $H
        # drain to drain on metal2
        set sp [lindex $pstr [dict get $g pd$k]]
        set sn [lindex [dict get $Nk strips] [dict get $g nd$k]]
        set x [lay_cx $sp]
        if {$x != [lay_cx $sn]} { error "lay_ringstage $cell: drains not aligned" }
        lay_via1 $x [lay_cy $sp] v v
        lay_via1 $x [lay_cy $sn] v v
        lay_paint $m2 [expr {$x - $m2w/2}] [lay_cy $sn] [expr {$x + $m2w/2}] [lay_cy $sp]
        # the unused gate contacts: the switch's upper one widened away from its rail strip,
        # the load's lower ones joined in a bar (or widened)
        lay_rc_padfill [lindex [dict get $Nk tpads] 0] [expr {$vs == 0 ? "r" : "l"}]
        set pb [lay_bbox {*}[dict get $Pk bpads]]
        lay_paint $m1 {*}$pb
        lay_rc_padfill $pb [expr {$k == 0 ? "r" : "l"}]
    }
    # one nwell over the loads, as wide as the cell at least (as the row cells: abutted cells'
    # wells join, no notches at the cell edges)
    set wl 0; set wr -1e9; set wb 1e9
    foreach k {0 1} { lassign [dict get [set P$k] well] a b c d; set wl [expr {min($wl,$a)}]; set wr [expr {max($wr,$c)}]; set wb [expr {min($wb,$b)}] }
    # pins
    set pins [dict create]
    foreach k {0 1} c_o [list $c_o0 $c_o1] in [list $in0 $in1] dx [list $dx0 $dx1] {
        lassign [lindex $halves $k] n p d gi gv
        set bp [lindex [dict get [set N$k] bpads] 0]
        dict set pins $gi [list [lay_pin3_stack $in [lay_cy $bp] h]]
        lay_paint $m2 [expr {min($c_o, $dx) - $hv2}] [expr {$ys - $m2w/2}] [expr {max($c_o, $dx) + $hv2}] [expr {$ys + $m2w/2}]
        dict set pins $d [list [lay_pin3_on_m2 $c_o $ys]]
    }
    # vbp: a bar over each load's upper gate contacts, a via on each, joined on metal2
    set tys {}
    set vx {}
    foreach k {0 1} {
        set tb [lay_bbox {*}[dict get [set P$k] tpads]]
        lay_paint $m1 {*}$tb
        lay_via1 [lay_cx $tb] [lay_cy $tb] h v
        lappend vx [lay_cx $tb]
        lappend tys [lay_cy $tb]
    }
    if {[lindex $tys 0] != [lindex $tys 1]} { error "lay_ringstage $cell: the loads' gate contacts are not level" }
    set ty [lindex $tys 0]
    lay_paint $m2 [expr {min([lindex $vx 0], $c_v) - $hv2}] [expr {$ty - $v1/2 - $e2}] \
        [expr {max([lindex $vx 1], $c_v) + $hv2}] [expr {$ty + $v1/2 + $e2}]
    dict set pins $vg [list [lay_pin3_on_m2 $c_v $ty]]
    set W [expr {max($px1 + [dict get $P1 w], $nx1 + [dict get $N1 w]) + $edge}]
    set W [expr {max($W, $c_o1 + $em)}]
    set W [expr {int(ceil(double($W)/$P))*$P}]
    lay_paint $kit(mag,nwell) $wl $wb [expr {max($wr, $W)}] [expr {$H + $rw/2}]
    lay_rc_finish $cell $ports $W $H $pins
}

# vco_xamp: the two devices side by side, each one finger, [vss d] and [d vss] (the drains
# face each other), every gate contacted at both ends: one node on metal2 from the left drain
# down and along under the right device to its lower gate contact, the other from the right
# drain up and along over the left device to its upper gate contact. Pins: each node on its
# metal2, at the far end of its run (distinct columns).
proc lay_ringxamp {} {
    global kit sz
    set cell $::lay_cell
    lassign [lay_rc_devs $cell] ports devs
    set ns [dict keys $devs]
    if {[llength $ns] != 2} { error "lay_ringxamp $cell: two nmos expected" }
    lassign $ns a b
    if {[dict get $devs $a g] ne [dict get $devs $b d] || [dict get $devs $b g] ne [dict get $devs $a d]} { error "lay_ringxamp $cell: not a cross-coupled pair" }
    set D [lay_rowdims]; dict with D {}
    set G [lay_pin3_geom]
    set cp3 [dict get $G colpitch]; set em [dict get $G edge]
    set H [lay_u $kit(lay,row,ring)]
    set rgap [lay_u $kit(lay,m1s_rail)]
    set edge [lay_u $kit(lay,edge)]
    set v1h [lay_rc_v1half]
    foreach dn [list $a $b] { if {[dict get $devs $dn nf] != 1} { error "lay_ringxamp $cell: $dn must be one finger" } }
    set XA [lay_rc_dev $a nmos [dict get $devs $a w] [dict get $devs $a l] 1 both left]
    set XB [lay_rc_dev $b nmos [dict get $devs $b w] [dict get $devs $b l] 1 both right]
    set na [dict get $devs $a d]; set nb [dict get $devs $b d]
    set xa $edge
    set xb [expr {$xa + [dict get $XA w]}]
    set bp [lindex [dict get $XA bpads] 0]
    set y [expr {$rw/2 + $rgap - min([lindex $bp 1], [lay_cy $bp] - $v1h)}]
    set y [expr {$y + ($y % 2)}]
    set XA [lay_rc_put $XA $xa $y]; set XB [lay_rc_put $XB $xb $y]
    if {$y + max([dict get $XA h], [dict get $XB h]) > $H - $rw/2 - $m1s} { error "lay_ringxamp $cell: the pair does not fit under the vdd rail" }
    set m1 $kit(mag,m1); set m2 $kit(mag,m2)
    lay_rc_rail $XA left nmos $H
    lay_rc_rail $XB right nmos $H
    lay_rc_tie $XA 0 left $H
    lay_rc_tie $XB 1 right $H
    set hv2 [expr {$v1/2 + $s2}]
    # node a (XA's drain): down, then along to XB's lower gate contact
    set sa [lindex [dict get $XA strips] 1]
    set gb [lindex [dict get $XB bpads] 0]
    set xa1 [lay_cx $sa]; set ya1 [lay_cy $sa]; set xa2 [lay_cx $gb]; set ya2 [lay_cy $gb]
    # metal2 runs that carry a via2 pad are as tall as it (no notches beside the pads)
    lassign [dict get $G via2] c2 lx2 ly2
    set hr [expr {max($hv2, $v1/2 + $e2, $c2/2 + max($lx2, $ly2))}]
    lay_via1 $xa1 $ya1 v v
    lay_rc_via1 $xa2 $ya2
    lay_paint $m2 [expr {$xa1 - $m2w/2}] $ya2 [expr {$xa1 + $m2w/2}] $ya1
    lay_paint $m2 [expr {$xa1 - $m2w/2}] [expr {$ya2 - $hr}] [expr {$xa2 + $hv2}] [expr {$ya2 + $hr}]
    # node b (XB's drain): up, then along to XA's upper gate contact
    set sb [lindex [dict get $XB strips] 0]
    set ga [lindex [dict get $XA tpads] 0]
    set xb1 [lay_cx $sb]; set yb1 [lay_cy $sb]; set xb2 [lay_cx $ga]; set yb2 [lay_cy $ga]
    lay_via1 $xb1 $yb1 v v
    lay_rc_via1 $xb2 $yb2
    lay_paint $m2 [expr {$xb1 - $m2w/2}] $yb1 [expr {$xb1 + $m2w/2}] $yb2
    lay_paint $m2 [expr {$xb2 - $hv2}] [expr {$yb2 - $hr}] [expr {$xb1 + $m2w/2}] [expr {$yb2 + $hr}]
    # the unused gate contacts widened towards the middle
    lay_rc_padfill [lindex [dict get $XA bpads] 0] r
    lay_rc_padfill [lindex [dict get $XB tpads] 0] l
    # pins: a at the right end of its lower run, b at the left end of its upper run, each a
    # via pitch along from the gate contact's via1
    set pv [expr {$v1/2 + max($e2, $s2) + $m2s}]
    set pa [expr {$xa2 - $pv}]; set pb [expr {$xb2 + $pv}]
    if {$pa - $pb < $cp3} { error "lay_ringxamp $cell: the pins are [expr {($pa-$pb)/200.0}] um apart (columns need [expr {$cp3/200.0}])" }
    set pins [dict create]
    dict set pins $na [list [lay_pin3_on_m2 $pa $ya2]]
    dict set pins $nb [list [lay_pin3_on_m2 $pb $yb2]]
    set W [expr {$xb + [dict get $XB w] + $edge}]
    set W [expr {int(ceil(double($W)/$P))*$P}]
    if {$pb < $em || $pa > $W - $em} { error "lay_ringxamp $cell: a pin too close to the cell edge" }
    lay_rc_finish $cell $ports $W $H $pins
}

# vco_buf: two inverters side by side, each its pmos over its nmos (one finger each, [rail d]),
# the drains straight over each other and joined on metal2, the gates by a metal1 wire between
# the facing gate contacts (nmos upper, pmos lower); the first inverter's drain on to the second
# one's gate on metal1 across the gap. Pins: the input one column left of its gate wire, the
# output on a metal2 stub right of the second drain (issue 14: the row-cell buffer put 2.2 fF on
# the ring node it loads).
proc lay_ringbuf {} {
    global kit sz
    set cell $::lay_cell
    lassign [lay_rc_devs $cell] ports devs
    set D [lay_rowdims]; dict with D {}
    set G [lay_pin3_geom]
    set cp3 [dict get $G colpitch]; set em [dict get $G edge]
    set H [lay_u $kit(lay,row,ring)]
    set rgap [lay_u $kit(lay,m1s_rail)]
    set edge [lay_u $kit(lay,edge)]
    set v1h [lay_rc_v1half]
    set m1 $kit(mag,m1); set m2 $kit(mag,m2)
    set hv2 [expr {$v1/2 + $s2}]
    # the two inverters in signal order: the first takes the cell's first port
    set inp [lindex $ports 0]; set outp [lindex $ports 1]
    set invs {}
    set net $inp
    foreach k {0 1} {
        set n [lmap d [dict keys $devs] {expr {[dict get $devs $d type] eq "nmos" && [dict get $devs $d g] eq $net ? $d : [continue]}}]
        set p [lmap d [dict keys $devs] {expr {[dict get $devs $d type] eq "pmos" && [dict get $devs $d g] eq $net ? $d : [continue]}}]
        if {[llength $n] != 1 || [llength $p] != 1} { error "lay_ringbuf $cell: no single inverter on $net" }
        set out [dict get $devs $n d]
        if {[dict get $devs $p d] ne $out} { error "lay_ringbuf $cell: $n and $p drive different nets" }
        foreach d [list $n $p] { if {[dict get $devs $d nf] != 1} { error "lay_ringbuf $cell: $d must be one finger" } }
        lappend invs [list $n $p $net $out]
        set net $out
    }
    if {$net ne $outp} { error "lay_ringbuf $cell: the second inverter does not drive $outp" }
    # devices, x: each inverter's nmos under its pmos with the drain strips aligned; the first
    # one far enough from the left edge for the input pin a column left of its gate
    set x $edge
    set I {}
    foreach inv $invs {
        lassign $inv n p gi go
        set N [lay_rc_dev $n nmos [dict get $devs $n w] [dict get $devs $n l] 1 both left]
        set Pd [lay_rc_dev $p pmos [dict get $devs $p w] [dict get $devs $p l] 1 both left]
        set dxp [lay_cx [lindex [dict get $Pd strips] 1]]; set dxn [lay_cx [lindex [dict get $N strips] 1]]
        if {![llength $I]} {
            # the gate wire lies over the nmos gate contact: its pin column cp3 to the left
            set gxr [expr {max(0, $dxn - $dxp) + $dxp - $dxn + [lay_cx [lindex [dict get $N tpads] 0]]}]
            set x [expr {max($x, $em + $cp3 - $gxr)}]
        }
        set px [expr {$x + max(0, $dxn - $dxp)}]; set nx [expr {$px + $dxp - $dxn}]
        lappend I [list $N $Pd $nx $px]
        set x [expr {max($nx + [dict get $N w], $px + [dict get $Pd w])}]
    }
    # y: nmos lower gate contacts (unused, widened) a rail space over vss, pmos upper ones under vdd
    set ny -1e9; set py 1e9
    foreach i $I {
        lassign $i N Pd
        set bp [lindex [dict get $N bpads] 0]
        set ny [expr {max($ny, $rw/2 + $rgap - [lindex $bp 1])}]
        set tp [lindex [dict get $Pd tpads] 0]
        set py [expr {min($py, $H - $rw/2 - $rgap - [lindex $tp 3])}]
    }
    set ny [expr {$ny + ($ny % 2)}]; set py [expr {$py - ($py % 2)}]
    set J {}
    foreach i $I {
        lassign $i N Pd nx px
        lappend J [list [lay_rc_put $N $nx $ny] [lay_rc_put $Pd $px $py]]
    }
    set ntop -1e9; set pbot 1e9
    foreach j $J {
        lassign $j N Pd
        set ntop [expr {max($ntop, $ny + [dict get $N h])}]
        set pw [dict get $Pd well]
        set pbot [expr {min($pbot, $py, [lindex $pw 1])}]
    }
    if {$pbot < $ntop} { error "lay_ringbuf $cell: the pmos well reaches the nmos ([expr {($ntop-$pbot)/200.0}] um); raise kit(lay,row,ring)" }
    set yg [expr {($ntop + $py) / 2}]
    if {$py - $ntop < 2*$m2s + $v1 + 2*$e2} { error "lay_ringbuf $cell: no room between the rows; raise kit(lay,row,ring)" }
    set pins [dict create]
    set k 0
    set prevd {}
    foreach j $J inv $invs {
        lassign $j N Pd
        lassign $inv n p gi go
        lay_rc_rail $N left nmos $H
        lay_rc_rail $Pd left pmos $H
        lay_rc_tie $N 0 left $H
        lay_rc_tie $Pd 0 left $H
        # drains on metal2
        set sp [lindex [dict get $Pd strips] 1]; set sn [lindex [dict get $N strips] 1]
        set dx [lay_cx $sp]
        lay_via1 $dx [lay_cy $sp] v v
        lay_via1 $dx [lay_cy $sn] v v
        lay_paint $m2 [expr {$dx - $m2w/2}] [lay_cy $sn] [expr {$dx + $m2w/2}] [lay_cy $sp]
        # gate: nmos upper contact to pmos lower contact
        set gn [lindex [dict get $N tpads] 0]; set gp [lindex [dict get $Pd bpads] 0]
        set gx1 [expr {min([lindex $gn 0],[lindex $gp 0])}]; set gx2 [expr {max([lindex $gn 2],[lindex $gp 2])}]
        lay_paint $m1 $gx1 [lindex $gn 1] $gx2 [lindex $gp 3]
        set gx [expr {($gx1 + $gx2)/2}]
        # unused contacts widened away from the ring side
        lay_rc_padfill [lindex [dict get $N bpads] 0] r
        lay_rc_padfill [lindex [dict get $Pd tpads] 0] r
        if {$k == 0} {
            # the input: a metal1 stub left from the gate wire to its pin column
            set ca [expr {$gx - $cp3}]
            set hx [expr {$v1/2 + $e1}]
            lay_paint $m1 [expr {$ca - $hx}] [expr {$yg - $tw/2}] $gx1 [expr {$yg + $tw/2}]
            dict set pins $gi [list [lay_pin3_stack $ca $yg h]]
            set cin $ca
        } else {
            # the first drain on to this gate: metal2 across the gap from the first drain's wire
            # (the first gate's wire fills the gap beside it: no metal1 there), a via1 a via
            # pitch left of this gate's wire, metal1 on to it (clear of this drain's stub)
            lassign $prevd pdx
            set xj [expr {$gx1 - $v1/2 - $e1}]
            lay_paint $m2 [expr {$pdx - $m2w/2}] [expr {$yg - $hv2}] [expr {$xj + $hv2}] [expr {$yg + $hv2}]
            lay_via1 $xj $yg h v
            lay_paint $m1 $xj [expr {$yg - $tw/2}] $gx2 [expr {$yg + $tw/2}]
            # the output: a metal2 stub right from the drain to its pin column
            set cy [expr {$dx + $cp3}]
            lay_paint $m2 [expr {$dx - $m2w/2}] [expr {$yg - $hv2}] [expr {$cy + $hv2}] [expr {$yg + $hv2}]
            dict set pins $go [list [lay_pin3_on_m2 $cy $yg]]
            set cout $cy
        }
        set prevd [list $dx]
        incr k
    }
    set wl 0; set wr -1e9; set wb 1e9
    foreach j $J { lassign [dict get [lindex $j 1] well] a b c d; set wl [expr {min($wl,$a)}]; set wr [expr {max($wr,$c)}]; set wb [expr {min($wb,$b)}] }
    set W [expr {max($x + $edge, $cout + $em)}]
    if {$cin < $em} { error "lay_ringbuf $cell: the input pin is [expr {$cin/200.0}] um from the cell edge (needs [expr {$em/200.0}])" }
    set W [expr {int(ceil(double($W)/$P))*$P}]
    # one nwell as wide as the cell at least (abutted cells' wells join)
    lay_paint $kit(mag,nwell) $wl $wb [expr {max($wr, $W)}] [expr {$H + $rw/2}]
    lay_rc_finish $cell $ports $W $H $pins
}
