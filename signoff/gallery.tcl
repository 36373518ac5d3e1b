#!/usr/bin/env tclsh
# KLayout DRC of many cells in ONE run of the kit's deck (the deck's start-up, not the cells,
# dominates a per-cell run): a "gallery" cell holding every given cell once, on a grid whose
# cells are kit(drc,gallery_gap) um apart (more than the deck's largest spacing, enclosure or
# distance rule, kits/<kit>.tcl, so no rule sees two cells at once), written in plain Tcl
# (signoff/gds.tcl) from the cells' own sign-off GDS, byte for byte, into
# build/<kit>/layout/<name>.gds, checked with kit(drc,cmd) like a single cell (density stays
# off, nothing waived). The report database's items are then attributed by location: an item
# belongs to the cell whose placed bounding box (of its GDS), grown by kit(drc,gallery_margin)
# um, holds the whole item. Items in no box ("stray") are never dropped: they fail every cell
# of the gallery (signoff/drc.tcl -klayout <name>).
# (Why not Magic: a gallery drawn by Magic from the cells' .mag is not the cells' GDS: on
# SG13G2 the .mag of a generated rppd has lost its EXTBlock and part of its GatPoly.)
# Usage: tclsh signoff/gallery.tcl <kit> [-name gallery] <cell> ...
# Output: build/<kit>/layout/<name>.gds, build/<kit>/drc/<name>/ (klayout logs, .lyrdb), and
#   build/<kit>/signoff/<name>.res, read by signoff/drc.tcl and signoff/report.tcl:
#     gds <file>  gap <um>  margin <um>  time <s>  deck <command>
#     cell <cell> <x1 y1 x2 y2 um> <n> <{category n ...}>      (one line per cell)
#     stray <n> <{category {x1 y1 x2 y2} ...}>
#     end                                                    (written last)
#   (an item of a subcell placed in several cells counts once for each: each holds the error)
# Lines GALLERY <kit> <cell> klayout=<n> and a summary; exit 0 once the deck ran and its report
# passed its deck's record (the cells' results are judged by signoff/drc.tcl), 2 when it could
# not run or its run cannot be believed (signoff/lib.tcl so_klayout_drc; a cell's GDS that is
# not whole, signoff/gds.tcl; an empty cell): no result is written then.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] gds.tcl]
set argv [lassign $argv kitname]
set name gallery
if {[lindex $argv 0] eq "-name"} { set argv [lassign $argv - name] }
set cells $argv
if {$kitname eq "" || ![llength $cells]} { puts stderr "usage: gallery.tcl <kit> \[-name gallery\] <cell> ..."; exit 2 }
so_init $kitname $name 0
if {[llength [lsort -unique $cells]] != [llength $cells]} { so_die "a cell is listed twice" }
foreach k {drc,gallery_gap drc,gallery_margin} {
    if {![info exists kit($k)]} { so_die "kit $kitname has no kit($k)" }
}
set gap $kit(drc,gallery_gap)
set margin $kit(drc,gallery_margin)
if {$margin * 2 >= $gap} { so_die "kit(drc,gallery_margin) must be under half of kit(drc,gallery_gap)" }
set run [file join $::so_build drc $name]
file delete -force $run
file mkdir $run
set res [file join $::so_build signoff $name.res]
file mkdir [file dirname $res]
file delete $res
file delete [file join $::so_laydir $name.gds]

# ---- the gallery, from the cells' own sign-off GDS (signoff/gds.tcl): every structure
# byte for byte, those under a cell renamed <cell>__<name> (two cells' GDS may hold different
# structures of one name), a top structure placing each cell's bounding box on a grid of
# pitch (largest cell + gap).
set libs [dict create]
set bbs [dict create]
set units ""
foreach c $cells {
    set f [file join $::so_laydir $c.gds]
    if {[catch {gds::read $f} lib]} { so_die "cannot read $f: $lib" }
    if {![dict exists $lib str $c]} { so_die "$f holds no structure $c" }
    if {$units eq ""} {
        set units [dict get $lib units]; set dbu [dict get $lib dbu]
        set head [dict get $lib head]; set bgn [lindex [dict get $lib str $c] 0]
    } elseif {[dict get $lib units] ne $units} { so_die "$f: database units differ from the other cells'" }
    array unset memo
    set bb [gds::bbox $lib $c memo]
    if {$bb eq {}} { so_die "$f: cell $c is empty" }
    dict set libs $c $lib
    dict set bbs $c $bb
}
set g [expr {int(round($gap / $dbu))}]
set mw 0; set mh 0
dict for {c b} $bbs {
    lassign $b x1 y1 x2 y2
    set mw [expr {max($mw, $x2 - $x1)}]; set mh [expr {max($mh, $y2 - $y1)}]
}
set px [expr {int($mw) + $g}]; set py [expr {int($mh) + $g}]
set ncol [expr {int(ceil(sqrt([llength $cells])))}]
set body ""
set places {}
set boxes [dict create]
set names [dict create]
set k 0
foreach c $cells {
    set lib [dict get $libs $c]
    set rename [dict create]
    foreach s [dict get $lib order] {
        if {$s ne $c} { dict set rename $s ${c}__$s }
    }
    foreach s [dict get $lib order] {
        set nn [expr {[dict exists $rename $s] ? [dict get $rename $s] : $s}]
        if {[dict exists $names $nn] || $nn eq $name} { so_die "structure name $nn twice in the gallery" }
        dict set names $nn 1
    }
    append body [gds::structures $lib $rename]
    lassign [dict get $bbs $c] x1 y1 x2 y2
    # the cell's bounding-box corner on the grid point
    set gx [expr {($k % $ncol) * $px}]; set gy [expr {($k / $ncol) * $py}]
    set x [expr {int($gx - $x1)}]; set y [expr {int($gy - $y1)}]
    lappend places [list $c $x $y]
    dict set boxes $c [lmap v [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]] {expr {$v * $dbu}}]
    incr k
}
set gf [file join $::so_laydir $name.gds]
set fh [open $gf wb]
puts -nonewline $fh $head[gds::rec 2 6 [gds::str $name]]$units$body[gds::top $bgn $name $places][gds::rec 4 0 ""]
close $fh

# ---- one run of the deck, its report held against the deck's record (so_klayout_drc: a
# deck that did not run whole, a report missing, cut short or not the command's own, fails)
lassign [so_klayout_drc $run $name [list [so_kitval drc,cmd]] [so_kitval drc,decks,cmd]] reps dt

# ---- attribution by location
set items {}
foreach r $reps {
    lassign $r db counts
    set located [so_lyrdb_located $db $name]
    # every item the check counted is located (or stray), none is lost on the way
    set n 0; dict for {- k} $counts { incr n $k }
    if {[llength $located] != $n} { so_die "$db: $n item(s) counted, [llength $located] located" }
    lappend items {*}$located
}
lassign [so_attribute $items $boxes $margin] counts stray
set nitems [llength $items]
set fh [open $res w]
puts $fh [list gds [file join $::so_laydir $name.gds]]
puts $fh [list gap $gap]
puts $fh [list margin $margin]
puts $fh [list time $dt]
puts $fh [list deck $kit(drc,cmd)]
set tot 0
dict for {c d} $counts {
    set n 0; dict for {- k} $d { incr n $k }
    incr tot $n
    puts $fh [list cell $c [dict get $boxes $c] $n $d]
    puts "GALLERY $kitname $c klayout=$n[expr {$n ? " ([join [lmap {k v} $d {string cat $k " " $v x}] {, }])" : {}}]"
}
puts $fh [list stray [expr {[llength $stray] / 2}] $stray]
# the last line: the result was written whole (signoff/drc.tcl -klayout refuses it without)
puts $fh [list end]
close $fh
foreach {k loc} $stray { puts "  klayout: $k outside every cell box at {$loc} um" }
puts "GALLERY $kitname $name: [llength $cells] cells, gap $gap um, one KLayout run ${dt}s, $nitems item(s); in cells: $tot, outside every cell box: [expr {[llength $stray] / 2}] -> $res"
