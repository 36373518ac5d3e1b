# Analog leaf cells (charge-pump slice, bias mirror, MIM unit, resistor units) for both kits,
# drawn in batch Magic from the ONE generic topology (netlist/cells/*.sp) through the kit
# table: every size is evaluated from the subcircuit text with netlist/gen.tcl's size_value,
# never retyped. Kit differences come only from kits/<kit>.tcl (keys mag,*, lay,* and ana,*).
# Sourced by layout/<kit>/<cell>.tcl inside magic (see layout/common.tcl for the session).
#
# MOS cells (ana_mos_cell) are drawn as rows of single-finger devices from the kit's device
# generator (no generator guard ring); a device of nf fingers and multiplier m becomes nf*m
# fingers, so matched devices can be interdigitated finger by finger (common centroid).
#   - Regions: an NMOS region inside a p-tap ring and a PMOS region (n-well) inside an n-tap
#     ring; the rings are our own paint and tie to the region's bulk net. The ring's outer
#     edge is the cell edge left and right, so slices abut (shared ring sides, merged well).
#   - Routing: each row has a channel below (source/drain tracks) and a channel above (gate
#     tracks). Terminals reach their net's metal2 track with a straight metal1 stub and via1
#     (drains/sources down, gates up: stubs of one channel never meet stubs of another). A net
#     in several channels gets one vertical metal3 trunk (via2 on each of its tracks) placed
#     near the median of its terminals. Each port has one metal2 track across the whole cell
#     width (its bus), so identical slices connect by abutment, also when every other slice
#     is mirrored. Tap bars between the rows of a region join its ring (latch-up distance).

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::lay_top netlist gen.tcl]
source [file join $::lay_top analysis pll.tcl]

# Starts a cell: kit table, the hand-analysis sizes (loop filter, trim step), Magic session.
proc ana_begin {kitname cell} {
    lay_begin $kitname $cell
    analysis_sizes $kitname
}

# Generic subcircuit text of a cell: netlist/cells/<cell>.sp.
proc ana_generic_text {cell} {
    set f [file join $::lay_top netlist cells $cell.sp]
    if {![file exists $f]} { error "no subcircuit '$cell' in netlist/cells" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

# Parses subcircuit 'cell' (generic text): returns dict pins, devs (ordered names) and per
# device dev,<name> = dict type (nmos|pmos|res|cap) nets w l nf m (sizes evaluated and, as in
# the kit netlist, rounded to the 5 nm grid by gen.tcl's um).
# X instances of other topology cells are flattened (names <inst>/<dev>).
proc ana_subckt {cell} {
    set text [regsub -all {\n\+} [ana_generic_text $cell] { }]
    set on 0
    set d [dict create pins {} devs {}]
    foreach line [split $text \n] {
        set t [regexp -inline -all {\S+} $line]
        if {![llength $t] || [string index [lindex $t 0] 0] eq "*"} continue
        if {[string equal -nocase [lindex $t 0] .subckt] && [lindex $t 1] eq $cell} {
            set on 1; dict set d pins [lrange $t 2 end]; continue
        }
        if {!$on} continue
        if {[string match -nocase .ends* [lindex $t 0]]} break
        set name [lindex $t 0]
        set kind [string toupper [string index $name 0]]
        if {$kind eq "X"} {
            set sub [ana_subckt [lindex $t end]]
            set map [dict create]
            foreach pp [dict get $sub pins] nn [lrange $t 1 end-1] { dict set map $pp $nn }
            foreach dn [dict get $sub devs] {
                set dv [dict get $sub dev,$dn]
                set nets {}
                foreach n [dict get $dv nets] {
                    lappend nets [expr {[dict exists $map $n] ? [dict get $map $n] : "$name/$n"}]
                }
                dict set dv nets $nets
                dict lappend d devs $name/$dn
                dict set d dev,$name/$dn $dv
            }
            continue
        }
        array unset p
        array set p {nf 1 m 1}
        set nets {}; set model ""
        foreach tok [lrange $t 1 end] {
            if {[regexp {^([a-z]+)=(.+)$} $tok -> k v]} { set p($k) $v } \
            elseif {$tok in {nmos pmos res cap}} { set model $tok } \
            else { lappend nets $tok }
        }
        if {$model eq ""} { error "ana_subckt $cell: no generic model on '$line'" }
        dict lappend d devs $name
        dict set d dev,$name [dict create type $model nets $nets \
            w [um [size_value $p(w)]] l [um [size_value $p(l)]] \
            nf [expr {int([size_value $p(nf)])}] m [expr {int([size_value $p(m)])}]]
    }
    if {!$on} { error "ana_subckt: no .subckt $cell" }
    return $d
}

# um on the 5 nm grid, as the netlist writes it (gen.tcl 'um').
proc ana_um {v} { return [um $v] }

# --- Reading a generated cell ---------------------------------------------------------
# Rectangles per layer of a cell's .mag in internal units (handles 'magscale').
proc ana_readmag {name} {
    set fh [open [file join $::lay_dir $name.mag]]; set text [read $fh]; close $fh
    set f 2.0
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> a b]} { set f [expr {2.0*$a/$b}] }
    set layer ""
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {int($x1*$f)}] [expr {int($y1*$f)}] \
                [expr {int($x2*$f)}] [expr {int($y2*$f)}]]
        }
    }
    return $rects
}

proc ana_bbox_of {rects layers {exclude 1}} {
    set bb {}
    foreach r $rects {
        set in [expr {[lindex $r 0] in $layers}]
        if {$exclude ? $in : !$in} continue
        if {$bb eq {}} { set bb [lrange $r 1 4] } else { set bb [lay_bbox $bb [lrange $r 1 4]] }
    }
    return $bb
}

# Generates (once per type/w/l) a single-finger MOS template and returns its geometry:
# def, bbox (drawn layers, no wells), dbot (diffusion bottom), g/s/d metal1 boxes (local).
proc ana_mos_template {type w l} {
    global kit
    set key [list $type [ana_um $w] [ana_um $l]]
    if {[info exists ::ana_tpl($key)]} { return $::ana_tpl($key) }
    set inst T[array size ::ana_tpl]
    # The generators snap W to kit(ana,gen_grid): a width between two grid steps is generated
    # one step wider and its diffusion (channel and contacts with it) trimmed back at the
    # bottom edge, away from the gate contact, to the netlist width.
    set g [expr {int(round($kit(ana,gen_grid) * 1000))}]
    set wn [expr {int(round($w * 1000))}]
    set wgen [expr {(($wn + $g - 1) / $g) * $g}]
    box 0 0 0 0
    magic::gencell $kit(mag,$type) $inst w [ana_um [expr {$wgen/1000.0}]] l [ana_um $l] nf 1 m 1 guard 0 \
        topc 1 botc 0 full_metal 0 {*}$kit(mag,mosargs)
    set def [instance list celldef $inst]
    select cell $inst
    delete
    select clear
    writeall force $def
    set rects [ana_readmag $def]
    set bb [ana_bbox_of $rects {checkpaint nwell pwell}]
    set diff {}
    foreach r $rects { if {[lindex $r 0] in {ndiff pdiff ndiffc pdiffc}} { lappend diff [lindex $r 2] } }
    set dbot [tcl::mathfunc::min {*}$diff]
    if {$wgen > $wn} {
        set d [lay_u [expr {($wgen - $wn) / 1000.0}]]
        set gate [ana_layer_bbox $rects {nmos pmos}]
        set ct {}
        foreach r $rects { if {[lindex $r 0] in {ndiffc pdiffc}} { lappend ct [lrange $r 1 4] } }
        set cbot [tcl::mathfunc::min {*}[lmap c $ct { lindex $c 1 }]]
        set dl [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
        load $def
        # diffusion and channel one strip shorter; the gate poly continues to its end cap
        box [lindex $bb 0] $dbot [lindex $bb 2] [expr {$dbot + $d}]
        foreach ly {ndiffc pdiffc nmos pmos ndiff pdiff} { erase $ly }
        lay_paint poly [lindex $gate 0] $dbot [lindex $gate 2] [expr {$dbot + $d}]
        # contacts one strip shorter too (their diffusion enclosure stays), diffusion and the
        # contact's upper layer (kit(ana,trim_cpaint)) kept in the strip
        foreach c $ct {
            lassign $c a1 b1 a2 b2
            if {$b1 != $cbot} continue
            box $a1 $b1 $a2 [expr {$b1 + $d}]
            erase ndiffc; erase pdiffc
            lay_paint $dl $a1 $b1 $a2 [expr {$b1 + $d}]
            foreach ly $kit(ana,trim_cpaint) { lay_paint $ly $a1 $b1 $a2 [expr {$b1 + $d}] }
        }
        writeall force $def
        load $::lay_cell
        set rects [ana_readmag $def]
        set dbot [expr {$dbot + $d}]
        puts "ANA template $key: generated at w=[expr {$wgen/1000.0}], diffusion trimmed by [expr {$d*5}] nm"
    }
    set comps [lay_components $rects $kit(mag,m1layers)]
    if {[llength $comps] != 3} { error "MOS template $key: expected 3 metal1 groups, got $comps" }
    set comps [lsort -integer -index 3 $comps]
    set g [lindex $comps end]
    set sd [lsort -integer -index 0 [lrange $comps 0 1]]
    set t [dict create def $def bbox $bb dbot $dbot g $g s [lindex $sd 0] d [lindex $sd 1]]
    set ::ana_tpl($key) $t
    return $t
}

# Places a cell definition with its local origin at (x,y) under instance name inst.
proc ana_place {def inst x y} {
    getcell $def child 0 0 parent $x $y
    identify $inst
    select clear
}

# --- Painting helpers -------------------------------------------------------------------
proc ana_u {key} { return [lay_u $::kit(ana,$key)] }

# A via (Magic contact type 'ct' of size v) centred at (x,y).
proc ana_via {ct v x y} {
    set h [expr {$v/2}]
    lay_paint $ct [expr {$x-$h}] [expr {$y-$h}] [expr {$x-$h+$v}] [expr {$y-$h+$v}]
}

# A closed ring of outer box {x1 y1 x2 y2}, width w, in the kit's layer stack for tap kind
# (ptap|ntap): kit(ana,ring,<kind>) = list of {layer width part}; part 'full' goes round the
# whole ring, 'sides' stops short of the corners by kit(ana,ring_cgap).
proc ana_ring {kind box} {
    global kit
    lassign $box x1 y1 x2 y2
    set w [ana_u ring_w]
    set cg [ana_u ring_cgap]
    foreach item $kit(ana,ring,$kind) {
        lassign $item layer lw part
        set lw [lay_u $lw]
        set o [expr {($w - $lw)/2}]
        # centre line of each side
        set a1 [expr {$x1+$o}]; set b1 [expr {$y1+$o}]; set a2 [expr {$x2-$o}]; set b2 [expr {$y2-$o}]
        if {$part eq "full"} {
            lay_paint $layer $a1 $b1 $a2 [expr {$b1+$lw}]
            lay_paint $layer $a1 [expr {$b2-$lw}] $a2 $b2
            lay_paint $layer $a1 $b1 [expr {$a1+$lw}] $b2
            lay_paint $layer [expr {$a2-$lw}] $b1 $a2 $b2
        } else {
            set c [expr {$w + $cg}]
            lay_paint $layer [expr {$x1+$c}] $b1 [expr {$x2-$c}] [expr {$b1+$lw}]
            lay_paint $layer [expr {$x1+$c}] [expr {$b2-$lw}] [expr {$x2-$c}] $b2
            lay_paint $layer $a1 [expr {$y1+$c}] [expr {$a1+$lw}] [expr {$y2-$c}]
            lay_paint $layer [expr {$a2-$lw}] [expr {$y1+$c}] $a2 [expr {$y2-$c}]
        }
    }
}

# Integers a..b.
proc lseq_ {a b} { set l {}; for {set i $a} {$i <= $b} {incr i} { lappend l $i }; return $l }

# Fingers a device is drawn with: a MOS as nf*m single-finger devices; a resistor cut into
# series segments of at most kit(ana,res_lmax) um (both LVS tools merge series resistors).
proc ana_nfingers {dv} {
    if {[dict get $dv type] eq "res"} { return [lindex [ana_res_segments $dv] 0] }
    if {[dict get $dv type] ni {nmos pmos}} { error "device type [dict get $dv type] cannot go in a MOS row" }
    return [expr {[dict get $dv nf] * [dict get $dv m]}]
}
# Width of finger k of a MOS (fingers of all its nf*m copies): the total width of each copy
# split over its nf fingers on the device generator's grid kit(ana,gen_grid) (Magic's
# generators snap to it), the first fingers one grid step wider, so that the fingers add up
# exactly to the netlist width (e.g. 9.43 um in 2 fingers: 4.72 + 4.71).
proc ana_finger_w {dv k} {
    set g [expr {int(round($::kit(ana,gen_grid) * 1000))}]
    set w [expr {int(round([dict get $dv w] * 1000))}]
    # off the generator grid: split on the 5 nm grid (ana_mos_template trims the odd finger)
    if {$w % $g} { set g 5 }
    set nf [dict get $dv nf]
    set n [expr {$w / $g}]
    set base [expr {$n / $nf}]
    set r [expr {$n - $base*$nf}]
    return [expr {($base + (($k % $nf) < $r ? 1 : 0)) * $g / 1000.0}]
}

# {n {l0 l1 ...}}: segment lengths on the generator grid adding up to the drawn length.
proc ana_res_segments {dv} {
    if {[dict get $dv m] != 1} { error "resistor with m > 1 not supported" }
    set l [dict get $dv l]
    set n [expr {max(1, int(ceil($l / $::kit(ana,res_lmax) - 1e-9)))}]
    set g [expr {int(round($::kit(ana,gen_grid) * 1000))}]
    set lu [expr {int(round($l * 1000))}]
    if {$lu % $g} { error "resistor length $l um is off the generator grid $::kit(ana,gen_grid) um" }
    set s [expr {($lu / $g / $n) * $g}]
    set ls {}
    for {set i 0} {$i < $n} {incr i} { lappend ls [expr {($i < $n-1 ? $s : $lu - $s*($n-1)) / 1000.0}] }
    return [list $n $ls]
}

# Generates (once per w/l) a resistor template of the kit generator without its guard ring:
# def, bbox, dbot (bbox bottom), t/b metal1 terminal boxes (local).
proc ana_res_template {w l} {
    global kit
    set key [list res [ana_um $w] [ana_um $l]]
    if {[info exists ::ana_tpl($key)]} { return $::ana_tpl($key) }
    set inst T[array size ::ana_tpl]
    box 0 0 0 0
    magic::gencell $kit(mag,res) $inst w [ana_um $w] l [ana_um $l] guard 0 {*}$kit(ana,resargs)
    set def [instance list celldef $inst]
    select cell $inst
    delete
    select clear
    writeall force $def
    set rects [ana_readmag $def]
    set bb [ana_bbox_of $rects {checkpaint nwell pwell}]
    set comps [lay_components $rects $kit(mag,m1layers)]
    if {[llength $comps] != 2} { error "resistor template $key: expected 2 metal1 groups, got $comps" }
    set comps [lsort -integer -index 1 $comps]
    set hints {}
    foreach h $kit(ana,res_hints) {
        lassign $h hname grow layers
        lassign [ana_layer_bbox $rects $layers] a1 b1 a2 b2
        set g [lay_u $grow]
        lappend hints [list $hname [list [expr {$a1-$g}] [expr {$b1-$g}] [expr {$a2+$g}] [expr {$b2+$g}]]]
    }
    set t [dict create def $def bbox $bb dbot [lindex $bb 1] t [lindex $comps 1] b [lindex $comps 0] hints $hints]
    set ::ana_tpl($key) $t
    return $t
}

# --- MOS cells --------------------------------------------------------------------------
# Draws subcircuit 'cell' as MOS rows. regions: list (bottom to top) of {type row row ...},
# type nmos|pmos, each row a list of finger tokens: 'X' takes the next finger of device X,
# 'X*' all its remaining fingers. Every finger must be placed exactly once.
# Every cell is drawn with its tap rings; a cell without them (a planted fault) is made from a
# copy by signoff/faults/analog.tcl, never by an option here.
proc ana_mos_cell {cell regions args} {
    global kit
    if {[llength $args]} { error "$cell: no options (planted faults are made on copies)" }
    set sub [ana_subckt $cell]
    set pins [dict get $sub pins]
    # Fingers per device.
    set left [dict create]
    foreach dn [dict get $sub devs] {
        set dv [dict get $sub dev,$dn]
        set n [ana_nfingers $dv]
        set fl {}
        for {set k 0} {$k < $n} {incr k} { lappend fl $k }
        dict set left $dn $fl
    }
    # Rows: list of {type fingers}, finger = {dev k}.
    set rows {}
    set regs {}
    foreach reg $regions {
        set type [lindex $reg 0]
        set rids {}
        foreach row [lrange $reg 1 end] {
            set fs {}
            foreach tok $row {
                set all [string match {*\*} $tok]
                set dn [string trimright $tok *]
                if {![dict exists $left $dn]} { error "ana_mos_cell $cell: no device $dn (or none left)" }
                set dt [dict get $sub dev,$dn type]
                if {$dt ne $type && !($dt eq "res" && $type eq "nmos")} { error "ana_mos_cell $cell: $dn ($dt) in a $type region" }
                set avail [dict get $left $dn]
                if {![llength $avail]} { error "ana_mos_cell $cell: no finger of $dn left" }
                set take [expr {$all ? $avail : [lrange $avail 0 0]}]
                foreach k $take { lappend fs [list $dn $k] }
                dict set left $dn [lrange $avail [llength $take] end]
            }
            lappend rids [llength $rows]
            lappend rows [list $type $fs]
        }
        lappend regs [list $type $rids]
    }
    dict for {dn fl} $left { if {[llength $fl]} { error "ana_mos_cell $cell: fingers of $dn not placed: $fl" } }

    # Region bulk (ring) nets.
    foreach reg $regs {
        lassign $reg type rids
        set b {}
        foreach r $rids {
            foreach f [lindex $rows $r 1] {
                set dv [dict get $sub dev,[lindex $f 0]]
                lappend b [lindex [dict get $dv nets] [expr {[dict get $dv type] eq "res" ? 2 : 3}]]
            }
        }
        set b [lsort -unique $b]
        if {[llength $b] != 1} { error "ana_mos_cell $cell: $type region has bulk nets $b (one ring net needed)" }
        set bulk($type) [lindex $b 0]
    }

    # Geometry constants (internal units).
    set v1 [ana_u v1]; lassign $kit(ana,v1m1) e1x e1y; set e1x [lay_u $e1x]; set e1y [lay_u $e1y]
    set v2 [ana_u v2]
    lassign $kit(ana,v2m3) e3x e3y; set e3x [lay_u $e3x]; set e3y [lay_u $e3y]
    lassign $kit(ana,v2m2) f2x f2y; set f2x [lay_u $f2x]
    set padw [expr {$v1 + 2*$e1x}]
    set tw [ana_u trk_w]; set pitch [expr {$tw + [ana_u trk_s]}]
    set m3w [ana_u m3w]; set m3p [expr {$m3w + [ana_u m3s]}]
    set gap [ana_u devgap]
    set mg [ana_u ch_margin]
    set rw [ana_u ring_w]
    set cl [ana_u ring_clear]
    set ovl [ana_u stub_ovl]
    set tieu [ana_u tie_col]

    # Templates and per-finger local terminals; nets of each terminal.
    foreach row $rows {
        lassign $row type fs
        foreach f $fs {
            lassign $f dn k
            set dv [dict get $sub dev,$dn]
            if {[dict get $dv type] eq "res"} {
                # series segment k of n, serpentine: internal nodes alternate top/bottom
                lassign [ana_res_segments $dv] n ls
                set t [ana_res_template [dict get $dv w] [lindex $ls $k]]
                lassign [dict get $dv nets] na nb
                set node [lmap i [lseq_ 0 $n] { expr {$i == 0 ? $na : ($i == $n ? $nb : "$dn#$i")} }]
                set lo [lindex $node $k]; set hi [lindex $node [expr {$k+1}]]
                if {$k % 2} { lassign [list $hi $lo] lo hi }
                dict set fi($dn,$k) terms [list [list t g $hi] [list b sd $lo]]
            } else {
                set t [ana_mos_template $type [ana_finger_w $dv $k] [dict get $dv l]]
                lassign [dict get $dv nets] nd ng ns nb
                dict set fi($dn,$k) terms [list [list g g $ng] [list s sd $ns] [list d sd $nd]]
            }
            dict set fi($dn,$k) tpl $t
        }
    }

    # Channels: 2 per row (sd below, g above), bottom to top. Supply net of a region on its
    # first and last channel (ring ties).
    set chans {}
    foreach reg $regs {
        lassign $reg type rids
        foreach r $rids {
            set sdn {}; set gn {}
            foreach f [lindex $rows $r 1] {
                lassign $f dn k
                foreach tm [dict get $fi($dn,$k) terms] {
                    lassign $tm term ch net
                    if {$ch eq "g"} { lappend gn $net } else { lappend sdn $net }
                }
            }
            if {$r == [lindex $rids 0]} { lappend sdn $bulk($type) }
            if {$r == [lindex $rids end]} { lappend gn $bulk($type) }
            set rowch($r,sd) [llength $chans]; lappend chans [lsort -unique $sdn]
            set rowch($r,g) [llength $chans]; lappend chans [lsort -unique $gn]
        }
    }
    # Nets in more than one channel get a trunk.
    set trunks {}
    set allnets {}
    foreach c $chans { lappend allnets {*}$c }
    foreach n [lsort -unique $allnets] {
        set cnt 0
        foreach c $chans { if {$n in $c} { incr cnt } }
        if {$cnt > 1} { lappend trunks $n }
    }
    foreach p $pins { if {$p ni $allnets} { error "ana_mos_cell $cell: port $p has no terminal" } }

    # Horizontal plan: tie column, rows.
    set x0 [expr {$rw + $cl + $tieu}]
    set maxw 0
    foreach row $rows {
        lassign $row type fs
        set x $x0
        set prevres 0
        foreach f $fs {
            lassign $f dn k
            set isres [expr {[dict get $sub dev,$dn type] eq "res"}]
            # resistors keep kit(ana,resgap) from other devices (implant spacing)
            if {$x > $x0 && $isres != $prevres} { set x [expr {$x - $gap + [ana_u resgap]}] }
            lassign [dict get $fi($dn,$k) tpl bbox] bx1 by1 bx2 by2
            dict set fi($dn,$k) tx [expr {$x - $bx1}]
            set x [expr {$x + ($bx2 - $bx1) + $gap}]
            set prevres $isres
        }
        set maxw [expr {max($maxw, $x - $gap - $x0)}]
    }
    # symmetric margins (tie column on the left, the same width free on the right), so that a
    # mirrored slice abuts with the same ring-to-device distances
    set wcell [expr {$x0 + $maxw + $tieu + $cl + $rw}]
    set xtie [expr {$rw + $cl + $tieu/2}]

    # Vertical plan: regions bottom to top, channels and rows.
    set y 0
    set regbox {}
    set tapbars {}
    foreach reg $regs {
        lassign $reg type rids
        set ry1 $y
        set y [expr {$y + $rw + $cl}]
        foreach r $rids {
            foreach which {sd g} {
                set c $rowch($r,$which)
                set nets [lindex $chans $c]
                set ty [expr {$y + $mg + $tw/2}]
                foreach n $nets { set trk($c,$n) $ty; set ty [expr {$ty + $pitch}] }
                set y [expr {$y + 2*$mg + [llength $nets]*$pitch - [ana_u trk_s]}]
                if {$which eq "sd"} {
                    # the row: fingers aligned on their diffusion bottom
                    set below 0; set above 0
                    foreach f [lindex $rows $r 1] {
                        lassign $f dn k
                        set t [dict get $fi($dn,$k) tpl]
                        lassign [dict get $t bbox] bx1 by1 bx2 by2
                        set below [expr {max($below, [dict get $t dbot] - $by1)}]
                        set above [expr {max($above, $by2 - [dict get $t dbot])}]
                    }
                    set yd [expr {$y + $below}]
                    foreach f [lindex $rows $r 1] {
                        lassign $f dn k
                        dict set fi($dn,$k) ty [expr {$yd - [dict get $fi($dn,$k) tpl dbot]}]
                    }
                    set y [expr {$yd + $above}]
                } elseif {$r != [lindex $rids end]} {
                    # tap bar between rows (latch-up: every diffusion near a tap); joins the ring
                    set y [expr {$y + $cl}]
                    lappend tapbars [list $type [expr {$y + $rw/2}]]
                    set y [expr {$y + $rw + $cl}]
                }
            }
        }
        set y [expr {$y + $cl + $rw}]
        lappend regbox [list $type [list 0 $ry1 $wcell $y]]
        set y [expr {$y + [ana_u np_gap]}]
    }

    # Place the fingers.
    foreach row $rows {
        foreach f [lindex $row 1] {
            lassign $f dn k
            set nm [string map {/ _} $dn]_$k
            ana_place [dict get $fi($dn,$k) tpl def] $nm [dict get $fi($dn,$k) tx] [dict get $fi($dn,$k) ty]
            if {[dict exists $fi($dn,$k) tpl hints]} {
                ana_mask_hints [dict get $fi($dn,$k) tpl hints] [dict get $fi($dn,$k) tx] [dict get $fi($dn,$k) ty]
            }
        }
    }

    # Stubs (metal1) and via1 to the tracks; collect track extents.
    set m1 $kit(mag,m1)
    set vias1 {}
    set r 0
    foreach row $rows {
        foreach f [lindex $row 1] {
            lassign $f dn k
            set F $fi($dn,$k)
            set tx [dict get $F tx]; set ty [dict get $F ty]
            foreach tm [dict get $F terms] {
                lassign $tm term ch net
                lassign [dict get $F tpl $term] a1 b1 a2 b2
                set a1 [expr {$a1+$tx}]; set a2 [expr {$a2+$tx}]; set b1 [expr {$b1+$ty}]; set b2 [expr {$b2+$ty}]
                set c $rowch($r,$ch)
                set yc $trk($c,$net)
                set xc [expr {($a1+$a2)/2}]
                set sx1 [expr {$xc - $padw/2}]; set sx2 [expr {$sx1 + $padw}]
                if {$ch eq "g"} {
                    lay_paint $m1 $sx1 [expr {$b2 - $ovl}] $sx2 [expr {$yc + $v1/2 + $e1y}]
                } else {
                    lay_paint $m1 $sx1 [expr {$yc - $v1/2 - $e1y}] $sx2 [expr {$b1 + $ovl}]
                }
                lappend vias1 [list $xc $yc]
                if {$term in {t b}} { ana_res_termpad [list $a1 $b1 $a2 $b2] }
                lappend tx_of($c,$net) $xc
            }
        }
        incr r
    }
    # Ring ties: tie column, from the ring into the region's first and last channel.
    foreach reg $regs rb $regbox {
        lassign $reg type rids
        lassign [lindex $rb 1] bx1 by1 bx2 by2
        set n $bulk($type)
        set c1 $rowch([lindex $rids 0],sd)
        set c2 $rowch([lindex $rids end],g)
        set sx1 [expr {$xtie - $padw/2}]; set sx2 [expr {$sx1 + $padw}]
        lay_paint $m1 $sx1 [expr {$by1 + $rw/2}] $sx2 [expr {$trk($c1,$n) + $v1/2 + $e1y}]
        lay_paint $m1 $sx1 [expr {$trk($c2,$n) - $v1/2 - $e1y}] $sx2 [expr {$by2 - $rw/2}]
        lappend vias1 [list $xtie $trk($c1,$n)] [list $xtie $trk($c2,$n)]
        lappend tx_of($c1,$n) $xtie
        lappend tx_of($c2,$n) $xtie
    }
    # Trunk positions: each trunk as close as possible to the median x of its net's terminals
    # (short tracks, little capacitance), on the first free place at metal3 pitch: trunks
    # whose vertical extents overlap keep a metal3 pitch apart.
    set placed {}
    set want {}
    foreach n $trunks {
        set xs {}; set ys {}
        set c 0
        foreach nets $chans {
            if {$n in $nets} {
                lappend ys $trk($c,$n)
                if {[info exists tx_of($c,$n)]} { lappend xs {*}$tx_of($c,$n) }
            }
            incr c
        }
        set xs [lsort -integer $xs]
        lappend want [list $n [lindex $xs [expr {[llength $xs]/2}]] \
            [expr {[tcl::mathfunc::min {*}$ys] - $v2/2 - $e3y}] [expr {[tcl::mathfunc::max {*}$ys] + $v2/2 + $e3y}]]
    }
    set xlo [expr {$rw + $cl + $m3w}]; set xhi [expr {$wcell - $rw - $cl - $m3w}]
    foreach w [lsort -integer -index 1 $want] {
        lassign $w n xd y1 y2
        for {set k 0} {$k < 1000} {incr k} {
            set x [expr {$xd + (($k % 2) ? -(($k+1)/2) : ($k/2)) * $m3p}]
            if {$x < $xlo || $x > $xhi} continue
            set ok 1
            foreach p $placed {
                lassign $p px py1 py2
                if {abs($px - $x) < $m3p && $py1 < $y2 + [ana_u m3s] && $y1 < $py2 + [ana_u m3s]} { set ok 0; break }
            }
            if {$ok} break
        }
        if {!$ok} { error "ana_mos_cell $cell: no place for the trunk of $n" }
        set trx($n) $x
        lappend placed [list $x $y1 $y2]
    }
    # Tracks (metal2). A port runs across the whole cell in its first channel (the bus the
    # slices connect through by abutment); its other tracks are local like any net's.
    set ext [expr {max($v1/2 + [lay_u [lindex $kit(ana,v1m2) 0]], $v2/2 + $f2x) + [lay_u 0.05]}]
    foreach p $pins {
        set c 0
        foreach nets $chans { if {$p in $nets} { set bus($p) $c; break }; incr c }
    }
    set minlen [lay_u $kit(ana,trk_minlen)]
    set c 0
    foreach nets $chans {
        foreach n $nets {
            set xs [expr {[info exists tx_of($c,$n)] ? $tx_of($c,$n) : {}}]
            if {[info exists trx($n)]} { lappend xs $trx($n) }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $ext}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $ext}]
            if {$x2 - $x1 < $minlen} { set x2 [expr {$x1 + $minlen}] }
            if {[info exists bus($n)] && $bus($n) == $c} { set x1 0; set x2 $wcell }
            set yc $trk($c,$n)
            lay_paint metal2 $x1 [expr {$yc - $tw/2}] $x2 [expr {$yc - $tw/2 + $tw}]
            set trkbox($c,$n) [list $x1 [expr {$yc - $tw/2}] $x2 [expr {$yc - $tw/2 + $tw}]]
        }
        incr c
    }
    # Trunks (metal3) and via2.
    set vias2 {}
    foreach n $trunks {
        set ys {}
        set c 0
        foreach nets $chans { if {$n in $nets} { lappend ys $trk($c,$n) }; incr c }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $v2/2 - $e3y}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $v2/2 + $e3y}]
        lay_paint metal3 [expr {$trx($n) - $m3w/2}] $y1 [expr {$trx($n) - $m3w/2 + $m3w}] $y2
        foreach yc $ys { lappend vias2 [list $trx($n) $yc] }
    }
    # Rings, wells.
    foreach rb $regbox {
        lassign $rb type bx
        lassign $bx bx1 by1 bx2 by2
        if {$type eq "pmos"} {
            set e [ana_u nwell_enc]
            lay_paint nwell [expr {$bx1-$e}] [expr {$by1-$e}] [expr {$bx2+$e}] [expr {$by2+$e}]
            ana_ring ntap $bx
        } else {
            if {$kit(ana,pwell) ne ""} { lay_paint $kit(ana,pwell) $bx1 $by1 $bx2 $by2 }
            ana_ring ptap $bx
        }
    }
    foreach tb $tapbars {
        lassign $tb type yc
        ana_tapbar [expr {$type eq "pmos" ? "ntap" : "ptap"}] 0 $wcell $yc
    }
    # Vias last (painting metal over a contact must not replace it).
    foreach v $vias1 { ana_via m2contact $v1 {*}$v }
    foreach v $vias2 { ana_via m3contact $v2 {*}$v }
    # Ports: labels on the left end of each port's first track.
    foreach p $pins {
        set c 0
        foreach nets $chans {
            if {$p in $nets} {
                lassign $trkbox($c,$p) x1 y1 x2 y2
                set use signal
                if {[info exists bulk(nmos)] && $p eq $bulk(nmos)} { set use ground }
                if {[info exists bulk(pmos)] && $p eq $bulk(pmos)} { set use power }
                lay_port $p metal2 [list $x1 $y1 [expr {$x1 + $tw}] $y2] $use
                break
            }
            incr c
        }
    }
    # Abutment box: the centre lines of the outer ring sides. Slices placed at this pitch
    # (width - ring width) lay their edge ring sides exactly on each other: one shared ring
    # side, merged wells and tap bars, and the port buses joined.
    set h [expr {$rw/2}]
    property FIXED_BBOX [list $h $h [expr {$wcell - $h}] [expr {[lindex $regbox end 1 3] - $h}]]
    set ::ana_info [dict create width $wcell height [lindex $regbox end 1 3] trunks $trunks \
        channels $chans bulk [array get bulk] regions $regbox]
    puts "ANA $cell: [llength [array names fi]] fingers, [llength $rows] rows, [llength $chans] channels,\
 [llength $trunks] trunks, cell [format %.2f [expr {$wcell/200.0}]] x [format %.2f [expr {[lindex $regbox end 1 3]/200.0}]] um"
}

# Finger tokens of matched devices 'devs' (equal finger counts) interdigitated group by
# group, every other group reversed (A B B A A B ... : common centroid for an even count),
# with the fingers of the devices 'ends' split between both row ends.
proc ana_cc_row {sub devs {ends {}}} {
    set n [ana_nfingers [dict get $sub dev,[lindex $devs 0]]]
    foreach d $devs {
        if {[ana_nfingers [dict get $sub dev,$d]] != $n} { error "ana_cc_row: $devs differ in finger count" }
    }
    set head {}; set tail {}
    foreach e $ends {
        set ne [ana_nfingers [dict get $sub dev,$e]]
        for {set i 0} {$i < $ne/2} {incr i} { lappend head $e }
        lappend tail $e*
    }
    set row $head
    for {set i 0} {$i < $n} {incr i} {
        lappend row {*}[expr {$i % 2 ? [lreverse $devs] : $devs}]
    }
    return [concat $row [lreverse $tail]]
}

# Finger tokens of devices 'devs' placed mirror-symmetric about the row centre (each
# device's centroid in the middle); the odd finger of a device goes to the centre.
proc ana_sym_row {sub devs} {
    set left {}; set mid {}
    foreach d $devs {
        set n [ana_nfingers [dict get $sub dev,$d]]
        for {set i 0} {$i < $n/2} {incr i} { lappend left $d }
        if {$n % 2} { lappend mid $d }
    }
    # interleave the left half so that large devices spread out: round-robin by device
    set rr {}
    set cnt [dict create]
    foreach d $left { dict incr cnt $d }
    while {[dict size $cnt]} {
        foreach d [dict keys $cnt] {
            lappend rr $d
            dict incr cnt $d -1
            if {[dict get $cnt $d] == 0} { dict unset cnt $d }
        }
    }
    return [concat $rr $mid [lreverse $rr]]
}

# cp_unit (netlist/cells/cp_unit.sp): NMOS region below (matched row N1/N2 with the UP base
# sink SN at its ends; switch/cascode row), PMOS region above (switch/cascode row; matched
# row P1/P2 with the DN base source SP at its ends). The matched rows are the cell's outer
# rows; four slices placed side by side, every other one mirrored, give ABBA..ABBA over the
# whole charge pump; the tiler adds dummy fingers at the two ends.
proc ana_cp_unit {args} {
    set sub [ana_subckt cp_unit]
    ana_mos_cell cp_unit [list \
        [list nmos [ana_cc_row $sub {MN1 MN2} MSN] {MN1C* MN2C* MN2S* MTDN* MND* MTDSN* MNDS* MTUN* MTUSN*}] \
        [list pmos {MP1C* MP2C* MP2S* MTUP* MPU* MTUSP* MPUS* MTDP* MTDSP*} [ana_cc_row $sub {MP1 MP2} MSP]]] {*}$args
}

# bias (netlist/cells/bias.sp, the whole cell: its mirrors are the 'bias mirror' of the
# issue). NMOS region: the vbn mirror MBN/MBN2/MBN3 (L = CP base sink) interdigitated; the
# core pair MNA/MNB mirror-symmetric, Rs, start-up, inverters, cascode diode. PMOS region:
# DAC switches, inverters, start-up, cascode diode; the pgc mirror (MPA MPB MVC and the DAC
# legs MD0..MD3) mirror-symmetric; the vbp mirror MBP/MBP2 interdigitated.
proc ana_bias {args} {
    set sub [ana_subckt bias]
    set nsmall {}; set psmall {}
    foreach d [dict get $sub devs] {
        if {[string match XI* $d]} {
            lappend [expr {[dict get $sub dev,$d type] eq "nmos" ? "nsmall" : "psmall"}] $d*
        }
    }
    ana_mos_cell bias [list \
        [list nmos [ana_cc_row $sub {MBN MBN2 MBN3}] \
             [concat [ana_sym_row $sub {MNA MNB}] RS* MST2* MST3* $nsmall MBNC*]] \
        [list pmos [concat MS0* MS1* MS2* MS3* $psmall MST1* MBPC*] \
             [ana_sym_row $sub {MPA MPB MVC MD0 MD1 MD2 MD3}] \
             [ana_cc_row $sub {MBP MBP2}]]] {*}$args
}

# A horizontal tap bar x1..x2 centred at yc in the ring's layer stack (joins the ring sides).
proc ana_tapbar {kind x1 x2 yc} {
    global kit
    set w [ana_u ring_w]
    set c [expr {$w + [ana_u ring_cgap]}]
    foreach item $kit(ana,ring,$kind) {
        lassign $item layer lw part
        set lw [lay_u $lw]
        set b1 [expr {$yc - $lw/2}]
        if {$part eq "full"} {
            lay_paint $layer $x1 $b1 $x2 [expr {$b1 + $lw}]
        } else {
            lay_paint $layer [expr {$x1 + $c}] $b1 [expr {$x2 - $c}] [expr {$b1 + $lw}]
        }
    }
}

# --- Passive units ----------------------------------------------------------------------
# Places a generated passive (kit(mag,<type>), parameters) at the origin; returns its
# definition and local rectangles.
proc ana_passive {type inst args} {
    global kit
    box 0 0 0 0
    magic::gencell $kit(mag,$type) $inst {*}$args
    set def [instance list celldef $inst]
    # re-placed with its own origin at (0,0) (a generated cell lands by its bbox)
    select cell $inst
    delete
    select clear
    writeall force $def
    ana_place $def $inst 0 0
    return [list $def [ana_readmag $def]]
}

# Boxes of the given layers merged to one bbox (local rectangles).
proc ana_layer_bbox {rects layers} { return [ana_bbox_of $rects $layers 0] }

# mim_unit: one MIM capacitor of side mim_side (subcircuit mim_unit: C1 top bot). Ports top
# (kit(ana,mim,top) layer over the top plate) and bot (kit(ana,mim,bot), the bottom plate's
# border outside the MIM layer). The cell's abutment box (FIXED_BBOX) keeps half the kit's
# MIM-to-MIM spacing plus margin (kit(ana,mim_pitchgap)) on each side, so an array of units
# at the abutment pitch is legal; the loop-filter tiler straps the plates.
proc ana_mim_unit {} {
    global kit
    set sub [ana_subckt mim_unit]
    set dv [dict get $sub dev,C1]
    lassign [dict get $dv nets] ntop nbot
    lassign [ana_passive cap XC1 w [ana_um [dict get $dv w]] l [ana_um [dict get $dv l]]] def rects
    set mim [ana_layer_bbox $rects {mimcap mimcapcontact}]
    set bot [ana_layer_bbox $rects [list $kit(ana,mim,botplate)]]
    lassign $mim mx1 my1 mx2 my2
    lassign $bot bx1 by1 bx2 by2
    # top: a patch at the centre of the top plate; bot: left border of the bottom plate
    set cx [expr {($mx1+$mx2)/2}]; set cy [expr {($my1+$my2)/2}]
    set h [lay_u 1.0]
    # (labels sit on a patch of our own paint: a label over a subcell's paint only is not
    # attached to a net in the flat extraction)
    set tb [list [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]]
    lay_paint $kit(ana,mim,top) {*}$tb
    lay_port $ntop $kit(ana,mim,top) $tb
    set q [expr {($mx1-$bx1)/4}]
    set lx [expr {($bx1+$mx1)/2}]
    set bb [list [expr {$lx-$q}] [expr {$cy-$h}] [expr {$lx+$q}] [expr {$cy+$h}]]
    lay_paint $kit(ana,mim,bot) {*}$bb
    lay_port $nbot $kit(ana,mim,bot) $bb
    set g [expr {[lay_u $kit(ana,mim_pitchgap)]/2}]
    set fb [list [expr {min($bx1,$mx1)-$g}] [expr {min($by1,$my1)-$g}] [expr {max($bx2,$mx2)+$g}] [expr {max($by2,$my2)+$g}]]
    property FIXED_BBOX $fb
    set ::ana_info [dict create mim $mim fixed_bbox $fb def $def]
    puts "ANA mim_unit: [ana_um [dict get $dv w]] x [ana_um [dict get $dv l]] um, pitch\
 [format %.2f [expr {([lindex $fb 2]-[lindex $fb 0])/200.0}]] um"
}

# Resistor unit res_<which> (subcircuit res_r1 | res_r2: R1 a b sub): one straight body of
# the kit generator (its length from the hand analysis), inside our own p-tap ring, which is
# the sub port. Ports a (top terminal), b (bottom terminal) on metal1.
proc ana_res_unit {cell args} {
    global kit
    if {[llength $args]} { error "$cell: no options (planted faults are made on copies)" }
    set sub [ana_subckt $cell]
    set dv [dict get $sub dev,R1]
    lassign [dict get $dv nets] na nb ns
    set t [ana_res_template [dict get $dv w] [dict get $dv l]]
    lassign [dict get $t bbox] x1 y1 x2 y2
    set rw [ana_u ring_w]
    set cl [ana_u res_ring_clear]
    # ring outer box: the body centred with clearance cl
    set ox [expr {$rw + $cl - $x1}]; set oy [expr {$rw + $cl - $y1}]
    ana_place [dict get $t def] XR1 $ox $oy
    ana_mask_hints [dict get $t hints] $ox $oy
    foreach term {t b} {
        lassign [dict get $t $term] a1 b1 a2 b2
        ana_res_termpad [list [expr {$a1+$ox}] [expr {$b1+$oy}] [expr {$a2+$ox}] [expr {$b2+$oy}]]
    }
    set bx [list 0 0 [expr {$x2 - $x1 + 2*($rw+$cl)}] [expr {$y2 - $y1 + 2*($rw+$cl)}]]
    if {$kit(ana,pwell) ne ""} { lay_paint $kit(ana,pwell) {*}$bx }
    ana_ring ptap $bx
    foreach term {t b} net [list $na $nb] {
        lassign [dict get $t $term] a1 b1 a2 b2
        set pb [list [expr {$a1+$ox}] [expr {$b1+$oy}] [expr {$a2+$ox}] [expr {$b2+$oy}]]
        lay_paint $kit(mag,m1) {*}$pb
        lay_port $net $kit(mag,m1) $pb
    }
    set h [expr {$rw/2}]
    lay_port $ns $kit(mag,m1) [list 0 [expr {[lindex $bx 3]/2 - $h}] $rw [expr {[lindex $bx 3]/2 + $h}]] ground
    puts "ANA $cell: [dict get $sub dev,R1 type] w=[ana_um [dict get $dv w]] l=[ana_um [dict get $dv l]] um"
}

# Metal1 over a resistor terminal, grown by kit(ana,res_term_enc) (the generator without its
# metal2 vias leaves the contact bar's metal1 flush on SG13G2, CntB.h1).
proc ana_res_termpad {b} {
    set e [ana_u res_term_enc]
    if {$e > 0} {
        lassign $b a1 b1 a2 b2
        lay_paint $::kit(mag,m1) [expr {$a1-$e}] [expr {$b1-$e}] [expr {$a2+$e}] [expr {$b2+$e}]
    }
}

# Mask-hint layers of a placed resistor (kit(ana,res_hints): {HINT grow {layers}}): Magic's
# SG13G2 GDS output writes no EXTBlock (GDS 111) for rppd, so the kit's KLayout LVS cannot
# see the resistor; we draw it as a mask hint of the cell: the resistor poly grown by 'grow'
# (the rule Magic's own cifout EXTBLOCK intends: bloat-all pres (*poly), grow 0.18).
proc ana_mask_hints {hints tx ty} {
    foreach h $hints {
        lassign $h name r
        lassign $r a1 b1 a2 b2
        set r [list [expr {$a1+$tx}] [expr {$b1+$ty}] [expr {$a2+$tx}] [expr {$b2+$ty}]]
        # merge with hints closer than kit(ana,hint_merge) (the marker's own spacing rule)
        set m [lay_u $::kit(ana,hint_merge)]
        set keep {}
        foreach q [expr {[info exists ::ana_hintr($name)] ? $::ana_hintr($name) : {}}] {
            lassign $q c1 d1 c2 d2
            lassign $r e1 f1 e2 f2
            if {$c1 - $m < $e2 && $e1 - $m < $c2 && $d1 - $m < $f2 && $f1 - $m < $d2} {
                set r [lay_bbox $q $r]
            } else { lappend keep $q }
        }
        lappend keep $r
        set ::ana_hintr($name) $keep
        property MASKHINTS_$name [join [join $keep]]
    }
}

# --- Charge-pump trim legs, decoupling, VIC ---------------------------------------------
# Tokens of devices 'devs' whose finger counts are 1, 2, 4, ... (binary-weighted legs) placed
# symmetrically about the row centre, largest device spread widest (e.g. 4 2 4 1 4 2 4): each
# leg's centroid in the middle of the row.
proc ana_binary_row {sub devs} {
    set ds [lsort -command [list apply {{sub a b} {
        expr {[ana_nfingers [dict get $sub dev,$b]] - [ana_nfingers [dict get $sub dev,$a]]}
    }} $sub] $devs]
    # recursive: slots of the largest device every other place, the rest in between
    set row {}
    foreach d [lreverse $ds] {
        set n [ana_nfingers [dict get $sub dev,$d]]
        if {![llength $row]} { set row [lrepeat $n $d]; continue }
        set new {}
        if {$n != [llength $row] + 1} { error "ana_binary_row: $devs are not binary-weighted legs" }
        foreach t $row { lappend new $d $t }
        lappend new $d
        set row $new
    }
    return $row
}

# cp_trim (netlist/cells/cp_trim.sp): the binary DN trim legs (mirror length, the CP's NMOS
# output-mirror gate ng) in one row, symmetric about its centre (4 2 4 1 4 2 4), their source
# switches in a second row. The tiler places the cell beside the cp_unit slices, inside the
# same guard ring.
proc ana_cp_trim {args} {
    set sub [ana_subckt cp_trim]
    ana_mos_cell cp_trim [list \
        [list nmos [ana_binary_row $sub {MN0 MN1 MN2}] [ana_binary_row $sub {MS0 MS1 MS2}]]] {*}$args
}

# cp_decap (netlist/cells/cp_decap.sp): the MOS decoupling of the cascode biases, the NMOS
# (vbnc) in a p-tap ring below, the PMOS (vbpc) in an n-tap ring above.
proc ana_cp_decap {args} {
    ana_mos_cell cp_decap {{nmos MDN*} {pmos MDP*}} {*}$args
}

# vic (netlist/cells/vic.sp): NMOS region: the self-cascoded output mirror (MNR/MNL
# interdigitated, MNR2/MNC interdigitated), then the ib mirror (MIB MK MFB MSTB) mirror-
# symmetric with the VCR, follower and the poly resistor RV; PMOS region: the offset-current
# mirror MKP/MKS and the load diode MPL, then the main mirror MPD/MPR interdigitated. Every
# MOS inside its region's tap ring (the resistor sits in the p-tap ring too).
proc ana_vic {args} {
    set sub [ana_subckt vic]
    ana_mos_cell vic [list \
        [list nmos [ana_cc_row $sub {MNR MNL}] [ana_cc_row $sub {MNR2 MNC}] \
             [concat [ana_sym_row $sub {MIB MK MFB}] MSTB* MVR* MF1* MF2* RV*]] \
        [list pmos [concat [ana_cc_row $sub {MKP MKS}] MPL*] [ana_cc_row $sub {MPD MPR}]]] {*}$args
}
