#!/usr/bin/env tclsh
# DRC of one cell: the kit's KLayout deck on build/<kit>/layout/<cell>.gds, errors counted
# from the report database (.lyrdb), never from the exit code; Magic's DRC count (flat)
# beside it. Both must be zero.
# Usage: tclsh signoff/drc.tcl <kit> <cell> [-deck full|density [-tile <top>]] [-klayout deck|<gallery>] [-magic 0]
#   -deck full: the finished tile: every deck of kit(drc,full) (density included) on
#   build/<kit>/layout/<top>.gds, <top> = <cell>_filled (signoff/fill.tcl) unless -tile gives
#   another; Magic's count is of <cell> (the fill cell is a read-only GDS cell). The default
#   tile must have been made from the delivered <cell>.gds as it is now: its record
#   <cell>_filled.src (signoff/fill.tcl) missing or naming another GDS fails (a tile given by
#   -tile, a planted copy, is checked as given).
#   -deck density: the density deck alone (kit(drc,density)), same tile.
#   -klayout <gallery>: the KLayout count is not run here but taken from the one deck run on
#   a gallery of cells (signoff/gallery.tcl, build/<kit>/signoff/<gallery>.res): the items
#   attributed to this cell; any item of the gallery outside every cell box fails the cell
#   too, and so does a gallery older than the cell's GDS. Magic's count runs here as ever.
#   Default (deck): the deck runs on the cell alone (single-cell mode; planted faults).
# Output: build/<kit>/drc/<cell>/ (klayout.log, *.lyrdb, magic_drc.log), and the line
#   DRC <kit> <cell> klayout=<n> magic=<n> PASS|FAIL
# A count that cannot be believed is no count: exit 2 and a line naming why (signoff/lib.tcl
# so_klayout_drc: a deck file, program or kit-table entry missing, an exit code or error line
# of the tool, a report missing, empty, cut short, without its sections or rule categories or
# not the command's own, a GDS KLayout refuses, a top cell missing or empty; so_magic_drc: an
# empty cell; a gallery result not written whole).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 2} { puts stderr "usage: drc.tcl <kit> <cell>"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell
array set opt [so_opts [list -deck main -tile ${cell}_filled -klayout deck -magic 1]]
if {$opt(-deck) ni {main full density}} { so_die "-deck main|full|density" }
set gal [expr {$opt(-klayout) ne "deck"}]
if {$gal && $opt(-deck) ne "main"} { so_die "-klayout <gallery> is for the main deck only" }
set full [expr {$opt(-deck) ne "main"}]

set run [file join $::so_build drc [expr {$full ? "$opt(-tile).$opt(-deck)" : $cell}]]
file delete -force $run
file mkdir $run
if {$full} {
    set top $opt(-tile)
    if {$top eq "${cell}_filled"} {
        set srcrec [file join $::so_laydir ${cell}_filled.src]
        set cellgds [file join $::so_laydir $cell.gds]
        if {![file exists $srcrec]} { so_die "no record $srcrec of the GDS the tile ${cell}_filled was made from: run signoff/fill.tcl $::so_kit $cell" }
        set fh [open $srcrec]; set rec [string trim [read $fh]]; close $fh
        if {![regexp {^gds ([0-9a-f]{64})$} $rec -> made]} { so_die "record $srcrec unreadable: '$rec'" }
        set now [so_sha256 $cellgds]
        if {$now ne $made} { so_die "the tile ${cell}_filled was made from another $cell.gds (its record $srcrec: sha256 [string range $made 0 11]..., the GDS now [string range $now 0 11]...): run signoff/fill.tcl $::so_kit $cell" }
    }
    set cmds [so_kitval drc,$opt(-deck)]
    set decks [so_kitval drc,decks,$opt(-deck)]
} else {
    set top $cell
    set cmds [list [so_kitval drc,cmd]]
    set decks [so_kitval drc,decks,cmd]
}
set nk 0
set cats [dict create]
set how ""
set gbad ""
if {!$gal} {
    # KLayout: the deck on this cell alone (each report held against its deck: so_klayout_drc).
    lassign [so_klayout_drc $run $top $cmds $decks] reps dt
    foreach r $reps {
        dict for {c n} [lindex $r 1] { if {$n} { dict incr cats $c $n; incr nk $n } }
    }
    set how "klayout ${dt}s, [llength $reps] report(s) checked"
} else {
    # KLayout: this cell's share of the gallery run (its report checked by signoff/gallery.tcl,
    # which writes the result only then). A result it did not write whole fails.
    set gres [file join $::so_build signoff $opt(-klayout).res]
    if {![file exists $gres]} { so_die "no gallery result $gres (signoff/gallery.tcl)" }
    set g [dict create]; set line ""
    set fh [open $gres]
    while {[gets $fh l] >= 0} {
        if {[catch {lindex $l 0} k]} { so_die "gallery result $gres: unreadable line: $l" }
        if {$k eq "cell"} {
            if {[lindex $l 1] eq $cell} { set line $l }
        } else { dict set g $k [lrange $l 1 end] }
    }
    close $fh
    foreach k {gds time deck stray end} {
        if {![dict exists $g $k]} { so_die "gallery result $gres has no '$k' line: not written whole (signoff/gallery.tcl)" }
    }
    if {$line eq ""} { so_die "$cell is not in the gallery $gres" }
    lassign $line - - box nk cats
    if {![string is integer -strict $nk] || [llength $box] != 4 || [catch {dict size $cats}]} { so_die "gallery result $gres: unreadable line of $cell: $line" }
    set nstray [lindex [dict get $g stray] 0]
    if {![string is integer -strict $nstray]} { so_die "gallery result $gres: unreadable stray line" }
    set gbad {}
    if {$nstray} { lappend gbad "gallery $opt(-klayout): $nstray item(s) outside every cell box" }
    if {[file mtime $gres] < [file mtime [file join $::so_laydir $cell.gds]]} {
        lappend gbad "gallery $opt(-klayout) older than [file join $::so_laydir $cell.gds]"
    }
    set gbad [join $gbad "; "]
    set how "klayout: gallery $opt(-klayout), [format %.0f [lindex [dict get $g time] 0]]s for all its cells"
}

# Magic (-magic 0: not counted again, e.g. the density fault of a tile whose count was just
# taken, or a planted fault that the kit's deck must catch).
if {$opt(-magic)} {
    lassign [so_magic_drc $run] nm mrules
} else {
    set nm 0; set mrules {}
}

dict for {c n} $cats { puts "  klayout: $c  ${n}x" }
if {$gbad ne ""} { puts "  klayout: $gbad" }
foreach r $mrules { puts $r }
set ok [expr {$nk == 0 && $nm == 0 && $gbad eq ""}]
puts "DRC $kitname $cell [expr {$full ? "$opt(-deck) deck on $top " : {}}]klayout=$nk magic=[expr {$opt(-magic) ? $nm : {(not run)}}] [expr {$ok ? {PASS} : {FAIL}}][expr {$gbad ne "" ? " ($gbad)" : ""}]  ($how, $run)"
exit [expr {!$ok}]
