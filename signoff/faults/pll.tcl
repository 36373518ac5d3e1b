#!/usr/bin/env tclsh
# DELIBERATE TEST BUG: makes a planted fault in a copy of the whole PLL (or any tiled
# composite), by script from the good layout: the cells on an instance path from the top down
# to the faulty cell are copied under new names (<cell>_<name>; the top becomes <top>_<name>),
# the copy of the faulty cell is changed, and every other cell stays shared with the good layout, which is left as it was.
# Usage: tclsh signoff/faults/pll.tcl <kit> <top> <name> <kind> <path> [args]
#   path: instance names from <top> down, '/'-separated, as in netlist/cells/*.sp (XF/XC1:
#         C1 of the loop filter). A name not found among a cell's instances is looked for one
#         level further down (in the groups the tiler builds, e.g. the cp's abutted slices).
#         A glob (XC/XU*) takes every match; they must be instances of one cell.
#   kind, on the last cell of the path:
#     open <inst> <net>      composite: the escape wire of <inst>'s pin on <net> cut between the
#                            instance and its routing column (the pin is left unconnected)
#     short <netA> <netB>    composite: a routing column of one net carried on, on the
#                            vertical routing layer, to the other net's channel track
#     mimspace               MIM array of the tiler: unit U1 moved to half the kit's MIM
#                            spacing (kit(ana,mim_space)) from unit U0
#     noring                 analog cell: every tap of the cell's own paint erased (its guard
#                            rings and tap bars)
#     size <dev> <param> <factor|over|under|inside|inside_under> ...
#                            cell with generated devices: every finger of <dev> (instances
#                            <dev>, <dev>_<k>) regenerated with param*factor, or param moved by
#                            the smallest number of generator grid steps past the LVS setup's
#                            tolerance (over: larger, under: smaller) or the largest number
#                            within it (inside, inside_under): signoff/lib.tcl so_size_step.
#                            More triples <dev> <param> <mode> after the first change more
#                            devices of the same cell in the one copy.
#     none                   nothing changed: a control of the copying itself
#   -pex after the arguments: the faulty top extracted too (signoff/pex.tcl), into
#   build/<kit>/pex/<top>_<name>.spice (subckt <top>_<name>, the ports of <top>).
# Writes build/<kit>/layout/<top>_<name>.{mag,gds} and the copies on the path; prints
#   FAULT <top>_<name>: <what was done>
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]
if {[llength $argv] < 5} { puts stderr "usage: pll.tcl <kit> <top> <name> <kind> <path> \[args\]"; exit 2 }
set fargs [lassign $argv kitname top name kind path]
# -pex (last): the faulty top's RC extraction too (signoff/pex.tcl), for post-layout benches
set pex [expr {[lindex $fargs end] eq "-pex"}]
if {$pex} { set fargs [lrange $fargs 0 end-1] }
if {$kind ni {open short mimspace noring size none}} { so_die "unknown fault kind '$kind'" }
so_init $kitname $top

# Instances of a cell from its .mag: list of {cell id}.
proc mag_uses {cell} {
    set fh [open [file join $::so_laydir $cell.mag]]; set text [read $fh]; close $fh
    set res {}
    foreach line [split $text \n] {
        if {[regexp {^use (\S+) +(\S+)} $line -> c i]} { lappend res [list $c $i] }
    }
    return $res
}
proc matching {cell pat} {
    lmap u [mag_uses $cell] { expr {[string match $pat [lindex $u 1]] ? $u : [continue]} }
}

# The path as levels {cell ids child}: in the copy of cell, the instances ids are rewired to
# the copy of child.
set levels {}
set cur $top
foreach el [split $path /] {
    set hits [matching $cur $el]
    if {![llength $hits]} {
        foreach u [mag_uses $cur] {
            set h [matching [lindex $u 0] $el]
            if {[llength $h]} {
                lappend levels [list $cur [list [lindex $u 1]] [lindex $u 0]]
                set cur [lindex $u 0]
                set hits $h
                break
            }
        }
    }
    if {![llength $hits]} { so_die "no instance '$el' in $cur (path $path)" }
    set cells [lsort -unique [lmap h $hits {lindex $h 0}]]
    if {[llength $cells] != 1} { so_die "'$el' in $cur matches instances of several cells: $cells" }
    lappend levels [list $cur [lmap h $hits {lindex $h 1}] [lindex $cells 0]]
    set cur [lindex $cells 0]
}
set target $cur
set ftop ${top}_$name
proc copyname {cell} {
    if {$cell eq $::top} { return $::ftop }
    return ${cell}_$::name
}

# Copies (text): the .mag of each cell on the path under its new name, the path's instances
# rewired to the copies; the faulty cell copied as it is (Magic changes it below).
foreach lv $levels {
    lassign $lv cell ids child
    set fh [open [file join $::so_laydir $cell.mag]]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^use (\S+) +(\S+)(.*)$} $line -> c i rest] && $c eq $child && $i in $ids} {
            set line "use [copyname $child] $i$rest"
        }
        lappend out $line
    }
    set fh [open [file join $::so_laydir [copyname $cell].mag] w]; puts -nonewline $fh [join $out \n]; close $fh
}
file copy -force [file join $::so_laydir $target.mag] [file join $::so_laydir [copyname $target].mag]
set ftarget [copyname $target]
file delete [file join $::so_laydir $ftop.gds]

set sizeproc [list proc so_size_step [info args so_size_step] [info body so_size_step]]
set body [string map [list %NAME% $name %TGT% $ftarget %ORIG% $target %TOP% $ftop %KIND% $kind %ARGS% [list $fargs] %SIZEPROC% $sizeproc] {
    %SIZEPROC%
    source [file join $::so_top layout tiler.tcl]
    analysis_sizes $::so_kit
    units internal
    drc off
    cd $::so_laydir
    set a %ARGS%
    set tgt %TGT%
    set orig %ORIG%
    # geometry of the cells placed in the faulty cell, measured in a scratch cell
    load fault_scratch -silent
    switch %KIND% {
        open {
            lassign $a inst net
            set sub [tile_subckt $orig]
            if {![dict exists $sub inst,$inst]} { error "no instance $inst in subckt $orig" }
            set iv [dict get $sub inst,$inst]
            set pins {}
            foreach p [tile_ports [dict get $iv cell]] n [dict get $iv nets] { if {$n eq $net} { lappend pins $p } }
            if {![llength $pins]} { error "$inst of $orig has no pin on net $net" }
            lassign [dict get [lay_instances $tgt] $inst] def dx dy
            lassign [dict get [tile_defgeom $def] bbox] bx1 by1 bx2 by2
            set esc [lmap e [tile_escapes $def] { expr {[lindex $e 0] in $pins ? $e : [continue]} }]
            if {![llength $esc]} { error "no escape of $inst pins $pins" }
            set q [expr {[lay_u $::kit(lay,tile,clear)] / 4}]
            set own [dict get [lay_readmag $tgt] rects]
            set cuts {}
            foreach e $esc {
                lassign $e port side y mi x0 w via
                set L [tile_metal $mi]
                set y [expr {$y + $dy}]
                if {$side eq "right"} {
                    set cx1 [expr {$bx2 + $dx + $q}]; set cx2 [expr {$bx2 + $dx + 3*$q}]
                } else {
                    set cx1 [expr {$bx1 + $dx - 3*$q}]; set cx2 [expr {$bx1 + $dx - $q}]
                }
                set cy1 [expr {$y - $w/2 - 2}]; set cy2 [expr {$y + $w/2 + 2}]
                # the escape must be there, whole across the cut
                set hit 0
                foreach r $own {
                    lassign $r ly r1 r2 r3 r4
                    if {$ly eq $L && $r1 <= $cx1 && $r3 >= $cx2 && $r2 < $y && $r4 > $y} { set hit 1 }
                }
                if {!$hit} { error "no $L escape of $inst.$port across x [expr {$cx1*0.005}]..[expr {$cx2*0.005}] um at y [expr {$y*0.005}] um" }
                lappend cuts [list $L $cx1 $cy1 $cx2 $cy2]
                lappend what "$inst.$port (net $net) escape on $L cut at x=[format %.2f [expr {($cx1+$cx2)*0.0025}]] y=[format %.2f [expr {$y*0.005}]] um"
            }
            load $tgt
            foreach c $cuts { lassign $c L x1 y1 x2 y2; box $x1 $y1 $x2 $y2; erase $L }
        }
        short {
            # Bridge: a routing column of one net (its vertical on kit(lay,tile,v)) carried on
            # past its own track to the other net's track, with a via stack there. A column of
            # row 1 comes down from above and of row 0 up from below, so it is carried on only
            # away from its items; nothing else of the vertical layer lies at its x (the tiler
            # keeps columns apart), which is checked.
            lassign $a na nb
            set fh [open [file join $::so_laydir $orig.route]]; set rt [read $fh]; close $fh
            set cols {}
            foreach l [split [string trim $rt] \n] {
                if {[lindex $l 0] eq "track"} { set tr([lindex $l 1]) [lrange $l 2 end] }
                if {[lindex $l 0] eq "col"} { lappend cols [lrange $l 1 end] }
            }
            foreach n [list $na $nb] { if {![info exists tr($n)]} { error "no channel track of net $n in $orig.route" } }
            set v [tile_mi $::kit(lay,tile,v)]; set h [tile_mi $::kit(lay,tile,h)]
            set lo [expr {min($v,$h)}]; set hi [expr {max($v,$h)}]
            set pw 0; set ph 0
            for {set i $lo} {$i <= $hi} {incr i} { lassign [tile_pad $i $lo $hi] pw_ ph_; set pw [expr {max($pw,$pw_)}]; set ph [expr {max($ph,$ph_)}] }
            lassign [tile_mrule $::kit(lay,tile,v)] vw vs
            set vww [expr {max($vw, [lindex [tile_pad $v $v $h] 0])}]
            set vlay $::kit(lay,tile,carry,$::kit(lay,tile,v))
            set own [dict get [lay_readmag $tgt] rects]
            set found {}
            foreach {p q} [list $na $nb $nb $na] {
                lassign $tr($p) yp
                lassign $tr($q) yq q1 q2
                foreach c $cols {
                    lassign $c cn x row
                    if {$cn ne $p || $x < $q1 + $pw || $x > $q2 - $pw} continue
                    if {($row == 1 && $yq >= $yp) || ($row == 0 && $yq <= $yp)} continue
                    set y1 [expr {min($yp,$yq) - $ph/2 - $vs}]; set y2 [expr {max($yp,$yq) + $ph/2 + $vs}]
                    set free 1
                    foreach r $own {
                        lassign $r ly r1 r2 r3 r4
                        if {$ly ni $vlay || $r4 <= $y1 || $r2 >= $y2} continue
                        if {$r1 <= $x && $r3 >= $x} continue
                        if {$r3 > $x - $pw/2 - $vs && $r1 < $x + $pw/2 + $vs} { set free 0; break }
                    }
                    if {$free} { set found [list $p $q $x $yp $yq]; break }
                }
                if {$found ne {}} break
            }
            if {$found eq {}} { error "no column of $na or $nb can be carried on to the other's track" }
            lassign $found p q x yp yq
            load $tgt
            lay_paint $::kit(lay,tile,v) [expr {$x - $vww/2}] [expr {min($yp,$yq)}] [expr {$x + $vww/2}] [expr {max($yp,$yq)}]
            tile_stack $x $yq $v $h
            lappend what "nets $na and $nb bridged: a column of $p at x=[format %.2f [expr {$x*0.005}]] um carried on $::kit(lay,tile,v) from its track (y=[format %.2f [expr {$yp*0.005}]] um) to that of $q (y=[format %.2f [expr {$yq*0.005}]] um) with a via stack"
        }
        mimspace {
            set ins [lay_instances $tgt]
            foreach u {U0 U1} { if {![dict exists $ins $u]} { error "no unit $u in $orig" } }
            lassign [dict get $ins U0] unit x0 y0
            lassign [dict get $ins U1] unit1 x1 y1
            set capdef [lindex [dict values [lay_instances $unit]] 0 0]
            set m [ana_layer_bbox [ana_readmag $capdef] {mimcap mimcapcontact}]
            if {$m eq {}} { error "no MIM layer in $capdef" }
            set half [expr {[lay_u $::kit(ana,mim_space)] / 2}]
            if {$y1 == $y0} {
                set gap [expr {abs($x1 - $x0) - ([lindex $m 2] - [lindex $m 0])}]
                set dir [expr {$x1 > $x0 ? "w" : "e"}]
            } else {
                set gap [expr {abs($y1 - $y0) - ([lindex $m 3] - [lindex $m 1])}]
                set dir [expr {$y1 > $y0 ? "s" : "n"}]
            }
            set d [expr {$gap - $half}]
            set d [expr {$d - ($d % 2)}]
            if {$d <= 0} { error "units U0 U1 of $orig closer than half the MIM spacing already" }
            load $tgt
            select clear
            select cell U1
            move $dir $d
            select clear
            lappend what "unit U1 moved $dir by [format %.3f [expr {$d*0.005}]] um: MIM to MIM [format %.3f [expr {($gap-$d)*0.005}]] um (min $::kit(ana,mim_space))"
        }
        none {
            load $tgt
            lappend what "nothing changed (a control: the copies alone must pass)"
        }
        noring {
            load $tgt
            select top cell
            box {*}[select bbox]
            select clear
            foreach l [concat $::kit(gr,ptap) $::kit(gr,ntap)] { erase $l }
            lappend what "taps of $orig erased ([join [concat $::kit(gr,ptap) $::kit(gr,ntap)] { }])"
        }
        size {
            if {![llength $a] || [llength $a] % 3} { error "size: <dev> <param> <mode> triples, not '$a'" }
            load $tgt
            select top cell; expand
            set fh [open [file join $::so_laydir $tgt.mag]]; set mt [read $fh]; close $fh
            set news {}
            set k 0
            foreach {dev param factor} $a {
                set insts {}
                foreach {- u} [regexp -all -inline -line {^use \S+ +(\S+)} $mt] { if {[regexp "^${dev}(_\\d+)?\$" $u]} { lappend insts $u } }
                if {![llength $insts]} { error "no device $dev (instances $dev, ${dev}_<k>) in $orig" }
                # every finger's parameters first (fingers may share one generated cell)
                array unset p
                foreach i $insts {
                    set def [instance list celldef $i]
                    set p($i) [list [cellname list property $def library] [cellname list property $def gencell] [cellname list property $def parameters]]
                }
                foreach i $insts {
                    lassign $p($i) lib type pars
                    set v [so_size_step [dict get $pars $param] $factor $::kit(lvs,mos_tol) $::kit(ana,gen_grid)]
                    # no step (inside an exact tolerance): the finger is left as it is; Magic
                    # regenerates an unchanged device into its own shared cell, which the rename
                    # below would then take from the good layout
                    if {abs($v - [dict get $pars $param]) < 1e-9} {
                        lappend what "$i $param [dict get $pars $param] unchanged (no generator step within the LVS tolerance [expr {100.0 * $::kit(lvs,mos_tol)}] %)"
                        continue
                    }
                    # keep the device centred where it was (the generators draw about the origin)
                    select clear; select cell $i; set ob [select bbox]; select clear
                    magic::gencell ${lib}::$type $i $param $v
                    select clear; select cell $i; set nb [select bbox]
                    set dx [expr {(([lindex $ob 0]+[lindex $ob 2]) - ([lindex $nb 0]+[lindex $nb 2]))/2}]
                    set dy [expr {(([lindex $ob 1]+[lindex $ob 3]) - ([lindex $nb 1]+[lindex $nb 3]))/2}]
                    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
                    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
                    select clear
                    set nd [instance list celldef $i]
                    # a cell of its own per finger: Magic's gencell cannot place a second instance
                    # of a generated cell that exists already (the new use is not selectable)
                    cellname rename $nd ${nd}_%NAME%_[incr k]
                    set nd ${nd}_%NAME%_$k
                    set np [cellname list property $nd parameters]
                    foreach pk [dict keys $pars] {
                        if {$pk ne $param && [dict exists $np $pk] && [dict get $np $pk] ne [dict get $pars $pk]} { error "regenerating $i changed $pk too" }
                    }
                    if {abs([dict get $np $param] - $v) > 1e-6} { error "the generator drew $i $param=[dict get $np $param], not $v" }
                    lappend news $nd
                    lappend what "$i $param [dict get $pars $param] -> [dict get $np $param] ([format %+.2f [expr {100.0 * ($v / [dict get $pars $param] - 1)}]] %; LVS tolerance [expr {100.0 * $::kit(lvs,mos_tol)}] %)"
                }
            }
        }
    }
    select clear
    load $tgt
    save $tgt
    if {[info exists news]} { foreach nd [lsort -unique $news] { writeall force $nd } }
    # the whole faulty top: resistor mask hints of everything it places (as layout/tiler.tcl
    # tile_finish writes them), then its GDS
    load %TOP%
    select top cell
    array unset ::ana_hintr
    set hints [tile_reshints %TOP%]
    if {[llength $hints]} { ana_mask_hints $hints 0 0 }
    gds write [file join $::so_laydir %TOP%.gds]
    puts "FAULT_WHAT [join $what {; }]"
    puts "FAULT done"
}]
set out [so_magic [file join $::so_build faults] $ftop $body]
if {![regexp {FAULT done} $out] || ![file exists [file join $::so_laydir $ftop.gds]]} {
    so_die "fault script failed (see $::so_build/faults/$ftop.log)"
}
regexp -line {^FAULT_WHAT (.*)$} $out -> what
puts "FAULT $ftop: $kind in $target ([join [lmap l $levels {lindex $l 1}] /]): $what"
if {$pex} {
    if {[catch {exec tclsh [file join $::so_top signoff pex.tcl] $kitname $ftop -ref $top 2>@1} pout]} {
        so_die "extraction of $ftop failed: [lindex [split [string trim $pout] \n] end]"
    }
    puts [string range [lsearch -inline -regexp [split $pout \n] {^PEX }] 0 199]
}
