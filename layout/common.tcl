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
    foreach f [glob -nocomplain -directory $::lay_dir $cell.mag] { file delete $f }
    load $cell -silent
    set ::lay_cell $cell
    set ::lay_inst {}
}

# um -> internal units, on the 5 nm grid.
proc lay_u {um} { return [expr {int(round($um * 200.0))}] }

# --- Reading generated cells back -------------------------------------------------------
# Magic has no call listing a cell's rectangles, so a generated cell is written out and its
# .mag text is read: rectangles per layer, labels, FIXED_BBOX.
proc lay_readmag {name} {
    set fh [open [file join $::lay_dir $name.mag]]; set text [read $fh]; close $fh
    set layer ""
    set d [dict create rects {} labels {} fbb {}]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend d rects [list $layer $x1 $y1 $x2 $y2]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> ly x y t]} {
            dict lappend d labels [list $t $ly $x $y]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict set d fbb [list $a $b $c $e]
        }
    }
    return $d
}

# Instance placement (cell name and translation) read from the parent's .mag.
proc lay_instances {parent} {
    set fh [open [file join $::lay_dir $parent.mag]]; set text [read $fh]; close $fh
    set res {}
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^use (\S+) +(\S+)} $line -> c i]} { set cur [list $c $i] }
        if {$cur ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            if {$a != 1 || $b != 0 || $d != 0 || $e != 1} { error "lay_instances: only unrotated instances" }
            set tr [list $c $f]
        }
        if {$cur ne "" && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lassign $tr c f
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
